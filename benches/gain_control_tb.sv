`timescale 1ns / 100ps

module gain_control_check #(
    parameter string NAME = "dut",
    parameter int SETTLE_CYCLES = 32,
    parameter int START_CYCLES = 1024
) (
    input logic       clk,
    input logic       rst_n,
    input logic [1:0] gain,
    input logic [5:0] outputs  // {rin2_on, rin1_off, rf8_on, rf4_off, ready, gain_error}
);

    localparam int SHOWN = 10;  // failures printed in full

    logic rin2_on, rin1_off, rf8_on, rf4_off, ready, gain_error;
    assign {rin2_on, rin1_off, rf8_on, rf4_off, ready, gain_error} = outputs;

    function automatic logic [3:0] controls_for(input logic [1:0] code);
        case (code)
            2'b00:   return 4'b1100;
            2'b10:   return 4'b0011;
            default: return 4'b0000;
        endcase
    endfunction

    // REFERENCE MODEL
    logic [1:0] release_stages;
    logic [1:0] code_meta, code_sync, code_held, in_force;
    logic [3:0] model_controls;
    logic       model_ready, model_error;
    int         change_edges;  // edges left in the change in progress
    int         start_edges;   // edges since the internal reset lifted, up to START_CYCLES
    int         settle_edges;  // edges since the last change ended, up to SETTLE_CYCLES
    logic       steady, take;
    logic [3:0] requested, joined;

    assign steady = code_sync == code_held;
    assign take = steady && code_sync != 2'b11 && code_sync != in_force && change_edges == 0;

    // "On" controls are ORed and "off" controls ANDed, so both branches of a changing pair are on.
    assign requested = controls_for(code_sync);
    assign joined = {model_controls[3] | requested[3], model_controls[2] & requested[2],
                     model_controls[1] | requested[1], model_controls[0] & requested[0]};

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            release_stages <= 2'b00;
            code_meta      <= 2'b01;
            code_sync      <= 2'b01;
            code_held      <= 2'b01;
            in_force       <= 2'b01;
            model_controls <= 4'b0000;
            model_ready    <= 1'b0;
            model_error    <= 1'b0;
            change_edges   <= 0;
            start_edges    <= 0;
            settle_edges   <= SETTLE_CYCLES;
        end else begin
            release_stages <= {release_stages[0], 1'b1};
            if (release_stages[1]) begin
                code_meta <= gain;
                code_sync <= code_meta;
                code_held <= code_sync;
                if (start_edges < START_CYCLES) start_edges <= start_edges + 1;

                if (take) begin
                    in_force       <= code_sync;
                    model_controls <= joined;
                    change_edges   <= 2;
                end else if (change_edges == 2) begin
                    change_edges <= 1;
                end else if (change_edges == 1) begin
                    model_controls <= controls_for(in_force);
                    change_edges   <= 0;
                    settle_edges   <= 0;
                end else if (settle_edges < SETTLE_CYCLES) begin
                    settle_edges <= settle_edges + 1;
                end

                model_ready <= !take && change_edges == 0 && start_edges + 1 >= START_CYCLES
                               && settle_edges + 1 >= SETTLE_CYCLES;
                if (steady) model_error <= code_sync == 2'b11;
            end
        end

    // CHECKS
    int   cycles = 0;
    int   failures = 0;
    int   released_edges;
    int   input_run = 0;
    int   feedback_run = 0;
    logic reset_seen = 1'b1;
    logic input_both, feedback_both;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("%s: cycle %0d (%0.1f ns): %s; rst_n %b, gain %b, in force %b, expected %b, seen %b",
                     NAME, cycles, $realtime, what, rst_n, gain, in_force,
                     {model_controls, model_ready, model_error}, outputs);
    endtask

    // A run of both branches on must last exactly the two overlap cycles, unless a reset cut it.
    task automatic count_run(inout int run, input logic both, input string pair);
        if (both) begin
            run++;
            if (run > 2) fail({"both ", pair, " branches on for more than two cycles"});
        end else begin
            if (run == 1 && !reset_seen) fail({"both ", pair, " branches on for one cycle only"});
            run = 0;
        end
    endtask

    always @(posedge clk or negedge rst_n)
        if (!rst_n)                                  released_edges <= 0;
        else if (released_edges < START_CYCLES + 2) released_edges <= released_edges + 1;

    always @(negedge rst_n) reset_seen = 1'b1;

    // Outputs are sampled on the falling edge, which no stimulus change meets.
    always @(negedge clk) begin
        cycles++;
        if (!rst_n) reset_seen = 1'b1;
        input_both = rin2_on === 1'b1 && rin1_off === 1'b0;
        feedback_both = rf8_on === 1'b1 && rf4_off === 1'b0;

        if (outputs !== {model_controls, model_ready, model_error}) fail("outputs differ from the model");
        if (!(rin2_on === 1'b1 || rin1_off === 1'b0)) fail("input pair without a branch");
        if (!(rf8_on === 1'b1 || rf4_off === 1'b0)) fail("feedback pair without a branch");
        if ((input_both || feedback_both) && change_edges == 0) fail("both branches of a pair on outside a change");
        if (!input_both && !feedback_both && outputs[5:2] !== controls_for(in_force))
            fail("controls are not the gain in force");
        count_run(input_run, input_both, "input");
        count_run(feedback_run, feedback_both, "feedback");
        if (ready === 1'b1 && (input_both || feedback_both)) fail("ready during a change");
        if (ready === 1'b1 && released_edges < START_CYCLES + 2) fail("ready before the start-up count");

        reset_seen = 1'b0;
    end

    // Stimulus edges lie on a 1.3 ns grid after a rising edge, so 0.5 ns later is never an edge.
    always @(negedge rst_n) begin
        #0.5;
        if (!rst_n && outputs !== 6'b000000) fail("outputs not cleared at once by the reset");
    end

endmodule

module gain_control_tb;

    localparam int PRODUCT_SETTLE = 14;  // the RTL's default, kept by the product instance
    localparam int PRODUCT_START = 1024;
    localparam int QUICK_SETTLE = 6;
    localparam int QUICK_START = 40;
    localparam int SETTLED = PRODUCT_SETTLE + 12;  // cycles from a request until ready is back
    localparam int RANDOM_STEPS = 6000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain;
    wire  [5:0] product_outputs, quick_outputs;
    int         seed = 20;  // fixed seed

    always #10 clk = !clk;

    // A constant expression cannot name the instance's parameter, so the bench's copy of the
    // default is compared with it before the run.
    initial if (product.SETTLE_CYCLES != PRODUCT_SETTLE)
        $fatal(1, "the bench expects SETTLE_CYCLES %0d, the RTL's default is %0d",
               PRODUCT_SETTLE, product.SETTLE_CYCLES);

    // INSTANCES
    jda_gain_control #(.START_CYCLES(PRODUCT_START)) product (
        .clk, .rst_n, .gain,
        .rin2_on(product_outputs[5]), .rin1_off(product_outputs[4]), .rf8_on(product_outputs[3]),
        .rf4_off(product_outputs[2]), .ready(product_outputs[1]), .gain_error(product_outputs[0])
    );

    gain_control_check #(.NAME("product"), .SETTLE_CYCLES(PRODUCT_SETTLE), .START_CYCLES(PRODUCT_START))
        product_check (.clk, .rst_n, .gain, .outputs(product_outputs));

    jda_gain_control #(.SETTLE_CYCLES(QUICK_SETTLE), .START_CYCLES(QUICK_START)) quick (
        .clk, .rst_n, .gain,
        .rin2_on(quick_outputs[5]), .rin1_off(quick_outputs[4]), .rf8_on(quick_outputs[3]),
        .rf4_off(quick_outputs[2]), .ready(quick_outputs[1]), .gain_error(quick_outputs[0])
    );

    gain_control_check #(.NAME("quick"), .SETTLE_CYCLES(QUICK_SETTLE), .START_CYCLES(QUICK_START))
        quick_check (.clk, .rst_n, .gain, .outputs(quick_outputs));

    // STIMULUS STEPS
    // Every change lands a whole number of 1.3 ns steps (1 to 14) after a rising edge, which
    // never meets the next rising edge nor the falling edge where the checkers sample.
    task automatic after_edge(input int steps);
        @(posedge clk);
        #(1.3 * steps);
    endtask

    // The code is on the pins for exactly the given number of rising edges.
    task automatic request(input logic [1:0] code, input int edges);
        after_edge(4);
        gain = code;
        repeat (edges - 1) @(posedge clk);
    endtask

    task automatic reset_low(input int steps);
        after_edge(steps);
        rst_n = 1'b0;
    endtask

    task automatic reset_high(input int steps);
        after_edge(steps);
        rst_n = 1'b1;
    endtask

    // rst_n is low across the given number of rising edges.
    task automatic reset_pulse(input int fall_steps, input int edges, input int rise_steps);
        reset_low(fall_steps);
        repeat (edges - 1) @(posedge clk);
        reset_high(rise_steps);
    endtask

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // DIRECTED CASES
    logic [1:0] order[8] = '{2'b00, 2'b01, 2'b10, 2'b01, 2'b00, 2'b10, 2'b00, 2'b01};
    logic [1:0] gains[3] = '{2'b01, 2'b00, 2'b10};
    int step, choice, edges;

    initial begin
        gain = 2'b01;
        rst_n = 1'b0;

        // start-up
        repeat (2) @(posedge clk);
        reset_high(3);
        repeat (PRODUCT_START + 10) @(posedge clk);

        // 4-2, 2-4, 4-8, 8-4, 4-2, 2-8, 8-2, 2-4
        foreach (order[index]) request(order[index], SETTLED);

        // code 11 at each gain, held long and for one to three cycles
        foreach (gains[index]) begin
            request(gains[index], SETTLED);
            request(2'b11, SETTLED);
            request(gains[index], SETTLED);
            for (int held = 1; held <= 3; held++) begin
                request(2'b11, held);
                request(gains[index], 12);
            end
        end
        request(2'b00, SETTLED);
        request(2'b11, 8);
        request(2'b10, SETTLED);

        // a return to the gain in force after 1 to 5 cycles, from each gain
        foreach (gains[index]) begin
            request(gains[index], SETTLED);
            for (int away = 1; away <= 5; away++) begin
                request(gains[(index + 1) % 3], away);
                request(gains[index], SETTLED);
            end
        end

        // resets at gain 2 and at gain 8, held two cycles
        request(2'b00, SETTLED);
        reset_pulse(6, 2, 2);
        repeat (PRODUCT_START + 10) @(posedge clk);
        request(2'b10, SETTLED);
        reset_pulse(11, 2, 9);
        repeat (PRODUCT_START + 10) @(posedge clk);

        // resets that fall on each cycle of a change, then a release with a new code pending
        for (int delay = 1; delay <= 7; delay++) begin
            request(2'b00, SETTLED);
            request(2'b01, delay);
            reset_low(3);
            gain = 2'b10;
            reset_high(5);
            repeat (20) @(posedge clk);
        end

        // short pulses within one cycle, during a change
        for (int delay = 3; delay <= 6; delay++) begin
            request(2'b10, SETTLED);
            request(2'b00, delay);
            after_edge(2);
            rst_n = 1'b0;
            #(1.3 * 5);
            rst_n = 1'b1;
            repeat (10) @(posedge clk);
        end

        // a change that ends near the end of the start-up count
        reset_pulse(7, 2, 7);
        repeat (PRODUCT_START - 12) @(posedge clk);
        request(2'b01, SETTLED);
        request(2'b10, SETTLED);

        // SEEDED RANDOM CODES AND RESETS
        for (step = 0; step < RANDOM_STEPS; step++) begin
            choice = pick(0, 99);
            if (choice < 1) begin
                after_edge(pick(1, 9));
                rst_n = 1'b0;
                #(1.3 * pick(1, 5));
                rst_n = 1'b1;
            end else if (choice < 3) begin
                reset_pulse(pick(1, 14), pick(1, 4), pick(1, 14));
            end else begin
                choice = pick(0, 9);
                edges = choice < 6 ? pick(1, 6) : choice < 9 ? pick(7, 20) : pick(30, 80);
                after_edge(pick(1, 14));
                gain = 2'(pick(0, 3));
                repeat (edges - 1) @(posedge clk);
            end
        end

        repeat (SETTLED) @(posedge clk);
        @(posedge clk);
        #15;
        $display("product: %0d failures (SETTLE_CYCLES %0d, START_CYCLES %0d)",
                 product_check.failures, PRODUCT_SETTLE, PRODUCT_START);
        $display("quick: %0d failures (SETTLE_CYCLES %0d, START_CYCLES %0d)",
                 quick_check.failures, QUICK_SETTLE, QUICK_START);
        $display("cycles = %0d", product_check.cycles);
        $display("failures = %0d", product_check.failures + quick_check.failures);
        $finish;
    end

endmodule
