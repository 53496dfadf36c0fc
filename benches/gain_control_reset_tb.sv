`timescale 1ns / 100ps

module gain_control_reset_tb;

    localparam int RESET_CYCLES = 2;  // the reset is asynchronous, so two cycles low are plenty
    localparam int START_CYCLES = 1024;
    localparam int WAKE_CYCLES = 256;
    localparam int SHOWN = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain;
    logic       enable;
    wire  [6:0] outputs;
    int         cycles = 0;
    int         unknowns = 0;
    string      names[7] = '{"gain_error", "ready", "pd", "rf4_off", "rf8_on", "rin1_off", "rin2_on"};
    logic [1:0] codes[8] = '{2'b00, 2'b10, 2'b11, 2'b01, 2'b10, 2'b00, 2'b11, 2'b01};

    always #10 clk = !clk;

    jda_gain_control dut (
        .clk, .rst_n, .gain, .enable,
        .rin2_on(outputs[6]), .rin1_off(outputs[5]), .rf8_on(outputs[4]), .rf4_off(outputs[3]),
        .pd(outputs[2]), .ready(outputs[1]), .gain_error(outputs[0])
    );

    // Each output is tested on its own, never a concatenation through $isunknown.
    always @(negedge clk) begin
        cycles++;
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknowns++;
                if (unknowns <= SHOWN)
                    $display("cycle %0d: %s is %b (rst_n %b, enable %b, gain %b)", cycles, names[index],
                             outputs[index], rst_n, enable, gain);
            end
    end

    initial begin
        rst_n = 1'b0;
        gain = 2'b01;
        enable = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #5.2 rst_n = 1'b1;

        // a change within the start-up count, then changes and code 11 after it
        repeat (100) @(posedge clk);
        #5.2 gain = 2'b10;
        repeat (START_CYCLES) @(posedge clk);
        foreach (codes[index]) begin
            #5.2 gain = codes[index];
            repeat (60) @(posedge clk);
        end

        // power-down at gain 8, a code in it, the wake, then a reset in power-down
        #5.2 gain = 2'b10;
        repeat (60) @(posedge clk);
        #5.2 enable = 1'b0;
        repeat (30) @(posedge clk);
        #5.2 gain = 2'b00;
        repeat (30) @(posedge clk);
        #5.2 enable = 1'b1;
        repeat (WAKE_CYCLES + 40) @(posedge clk);
        #5.2 enable = 1'b0;
        repeat (30) @(posedge clk);
        #5.2 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #5.2 rst_n = 1'b1;
        repeat (60) @(posedge clk);

        #15;
        $display("cycles = %0d", cycles);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
