`timescale 1ns / 1ps

module jda_gain_control_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic gain0,
    input  logic gain1,
    input  logic enable,
    output logic rin2_on,
    output logic rin1_off,
    output logic rf8_on,
    output logic rf4_off,
    output logic ready,
    output logic gain_error,
    output logic pd
);

    logic [6:0] core_out;

    jda_gain_control dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .gain      ({gain1, gain0}),
        .enable    (enable),
        .rin2_on   (core_out[6]),
        .rin1_off  (core_out[5]),
        .rf8_on    (core_out[4]),
        .rf4_off   (core_out[3]),
        .ready     (core_out[2]),
        .gain_error(core_out[1]),
        .pd        (core_out[0])
    );

    // A register output reaches ngspice only through a delayed assign (d_cosim with Icarus
    // otherwise passes a constant 0), so every output gets 0.1 ns here and none in the RTL.
    assign #0.1 {rin2_on, rin1_off, rf8_on, rf4_off, ready, gain_error, pd} = core_out;

endmodule
