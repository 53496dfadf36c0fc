// Make-before-break gain sequencer for the jackdiffamp feedback network.
module jda_gain_control #(
    parameter int SETTLE_CYCLES = 14,
    parameter int START_CYCLES = 1024,
    parameter int WAKE_CYCLES = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  logic       enable,
    output logic       rin2_on,
    output logic       rin1_off,
    output logic       rf8_on,
    output logic       rf4_off,
    output logic       pd,
    output logic       ready,
    output logic       gain_error
);

    localparam logic [1:0] GAIN2 = 2'b00;
    localparam logic [1:0] GAIN4 = 2'b01;
    localparam logic [1:0] GAIN8 = 2'b10;
    localparam logic [1:0] REFUSED = 2'b11;

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int START_WIDTH = $clog2(START_CYCLES + 1);
    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

    // Controls in the order {rin2_on, rin1_off, rf8_on, rf4_off}; all 0 is gain 4
    function automatic logic [3:0] controls_for(input logic [1:0] code);
        case (code)
            GAIN2:   return 4'b1100;
            GAIN8:   return 4'b0011;
            default: return 4'b0000;
        endcase
    endfunction

    // Both gains' branches on: the "on" controls OR, the "off" controls AND
    function automatic logic [3:0] overlap_of(input logic [3:0] old_controls, input logic [3:0] new_controls);
        return {old_controls[3] | new_controls[3], old_controls[2] & new_controls[2],
                old_controls[1] | new_controls[1], old_controls[0] & new_controls[0]};
    endfunction

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // REQUEST SYNCHRONISER
    // The flops reset to gain 4 and on, so a release never sees a request that was not on the pins.
    logic [1:0] gain_meta, gain_sync, gain_held;
    logic       enable_meta, enable_sync, enable_held;
    logic       request_steady;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            gain_meta   <= GAIN4;
            gain_sync   <= GAIN4;
            gain_held   <= GAIN4;
            enable_meta <= 1'b1;
            enable_sync <= 1'b1;
            enable_held <= 1'b1;
        end else begin
            gain_meta   <= gain;
            gain_sync   <= gain_meta;
            gain_held   <= gain_sync;
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_held <= enable_sync;
        end

    assign request_steady = {enable_sync, gain_sync} == {enable_held, gain_held};

    // SEQUENCE
    logic [1:0]              gain_in_force;
    logic [1:0]              gain_next;
    logic [3:0]              controls;
    logic [3:0]              target;
    logic                    changing;
    logic                    overlap_second;
    logic                    entering;        // on the way down, pd not yet high
    logic                    powered;
    logic [SETTLE_WIDTH-1:0] settle_left;
    logic [START_WIDTH-1:0]  start_left;
    logic [WAKE_WIDTH-1:0]   wake_left;
    logic                    take;

    assign powered = !pd && !entering;
    assign gain_next = gain_sync == REFUSED ? gain_in_force : gain_sync;
    assign target = enable_sync ? controls_for(gain_next) : 4'b0000;
    assign take = request_steady && !changing && !entering
                  && (enable_sync != powered || gain_next != gain_in_force);

    // A code taken in power-down changes no control, so it starts no change.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            gain_in_force  <= GAIN4;
            controls       <= 4'b0000;
            changing       <= 1'b0;
            overlap_second <= 1'b0;
            settle_left    <= '0;
        end else if (take) begin
            gain_in_force  <= gain_next;
            controls       <= overlap_of(controls, target);
            changing       <= controls != target;
            overlap_second <= 1'b0;
        end else if (changing && !overlap_second) begin
            overlap_second <= 1'b1;
        end else if (changing) begin
            controls       <= entering ? 4'b0000 : controls_for(gain_in_force);
            changing       <= 1'b0;
            overlap_second <= 1'b0;
            settle_left    <= SETTLE_WIDTH'(SETTLE_CYCLES);
        end else if (settle_left != 0) begin
            settle_left    <= settle_left - 1'b1;
        end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)              start_left <= START_WIDTH'(START_CYCLES);
        else if (start_left != 0) start_left <= start_left - 1'b1;

    // POWER-DOWN
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            pd       <= 1'b0;
            entering <= 1'b0;
        end else if (take) begin
            pd       <= pd && !enable_sync;
            entering <= powered && !enable_sync;
        end else if (entering && !changing) begin
            pd       <= 1'b1;
            entering <= 1'b0;
        end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                         wake_left <= '0;
        else if (take && pd && enable_sync) wake_left <= WAKE_WIDTH'(WAKE_CYCLES);
        else if (wake_left != 0)            wake_left <= wake_left - 1'b1;

    // STATUS
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            ready      <= 1'b0;
            gain_error <= 1'b0;
        end else begin
            ready <= !take && !changing && powered && start_left <= 1 && settle_left <= 1
                     && wake_left <= 1;
            if (request_steady) gain_error <= gain_sync == REFUSED;
        end

    assign {rin2_on, rin1_off, rf8_on, rf4_off} = controls;

endmodule
