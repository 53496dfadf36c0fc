`timescale 1ns / 100ps

module gain_control_check #(
    parameter string NAME = "dut",
    parameter int SETTLE_CYCLES = 32,
    parameter int START_CYCLES = 1024,
    parameter int WAKE_CYCLES = 256
) (
    input logic       clk,
    input logic       rst_n,
    input logic [1:0] gain,
    input logic       enable,
    input logic [6:0] outputs  // {rin2_on, rin1_off, rf8_on, rf4_off, pd, ready, gain_error}
);

    localparam int SHOWN = 10;  // failures printed in full

    logic rin2_on, rin1_off, rf8_on, rf4_off, pd, ready, gain_error;
    assign {rin2_on, rin1_off, rf8_on, rf4_off, pd, ready, gain_error} = outputs;

    function automatic logic [3:0] controls_for(input logic [1:0] code);
        case (code)
            2'b00:   return 4'b1100;
            2'b10:   return 4'b0011;
            default: return 4'b0000;
        endcase
    endfunction

    // REFERENCE MODEL
    logic [1:0] release_stages;
    logic [2:0] request_meta, request_sync, request_held;  // {enable, gain}
    logic [1:0] in_force, next_gain, shown, wanted;
    logic [3:0] model_controls;
    logic       model_pd, model_ready, model_error;
    logic       entering;      // power-down taken, pd not yet high
    int         change_edges;  // edges left in the change in progress
    int         start_edges;   // edges since the internal reset lifted, up to START_CYCLES
    int         settle_edges;  // edges since the last change ended, up to SETTLE_CYCLES
    int         wake_edges;    // edges since pd fell, up to WAKE_CYCLES
    logic       steady, asked_on, on, take;
    logic [3:0] requested, joined;

    assign steady = request_sync == request_held;
    assign asked_on = request_sync[2];
    assign on = !model_pd && !entering;
    assign next_gain = request_sync[1:0] == 2'b11 ? in_force : request_sync[1:0];
    assign take = steady && change_edges == 0 && !entering && (asked_on != on || next_gain != in_force);

    // The gain the controls show, before and after a take; power-down shows gain 4.
    assign shown = on ? in_force : 2'b01;
    assign wanted = asked_on ? next_gain : 2'b01;

    // "On" controls are ORed and "off" controls ANDed, so both branches of a changing pair are on.
    assign requested = controls_for(wanted);
    assign joined = {model_controls[3] | requested[3], model_controls[2] & requested[2],
                     model_controls[1] | requested[1], model_controls[0] & requested[0]};

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            release_stages <= 2'b00;
            request_meta   <= 3'b101;
            request_sync   <= 3'b101;
            request_held   <= 3'b101;
            in_force       <= 2'b01;
            model_controls <= 4'b0000;
            model_pd       <= 1'b0;
            model_ready    <= 1'b0;
            model_error    <= 1'b0;
            entering       <= 1'b0;
            change_edges   <= 0;
            start_edges    <= 0;
            settle_edges   <= SETTLE_CYCLES;
            wake_edges     <= WAKE_CYCLES;
        end else begin
            release_stages <= {release_stages[0], 1'b1};
            if (release_stages[1]) begin
                request_meta <= {enable, gain};
                request_sync <= request_meta;
                request_held <= request_sync;
                if (start_edges < START_CYCLES) start_edges <= start_edges + 1;
                if (wake_edges < WAKE_CYCLES) wake_edges <= wake_edges + 1;
                if (settle_edges < SETTLE_CYCLES) settle_edges <= settle_edges + 1;

                if (take) begin
                    in_force       <= next_gain;
                    model_controls <= joined;
                    change_edges   <= shown != wanted ? 2 : 0;
                    if (on && !asked_on) entering <= 1'b1;
                    if (model_pd && asked_on) begin
                        model_pd   <= 1'b0;
                        wake_edges <= 0;
                    end
                end else if (change_edges == 2) begin
                    change_edges <= 1;
                end else if (change_edges == 1) begin
                    model_controls <= controls_for(shown);
                    change_edges   <= 0;
                    settle_edges   <= 0;
                end else if (entering) begin
                    model_pd <= 1'b1;
                    entering <= 1'b0;
                end

                model_ready <= !take && change_edges == 0 && on && start_edges + 1 >= START_CYCLES
                               && settle_edges + 1 >= SETTLE_CYCLES && wake_edges + 1 >= WAKE_CYCLES;
                if (steady) model_error <= request_sync[1:0] == 2'b11;
            end
        end

    // CHECKS
    int   cycles = 0;
    int   failures = 0;
    int   released_edges;
    int   input_run = 0;
    int   feedback_run = 0;
    int   since_fall = WAKE_CYCLES + 1;  // samples since pd was last seen high
    logic reset_seen = 1'b1;
    logic input_both, feedback_both;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("%s: cycle %0d (%0.1f ns): %s; rst_n %b, enable %b, gain %b, in force %b, expected %b, seen %b",
                     NAME, cycles, $realtime, what, rst_n, enable, gain, in_force,
                     {model_controls, model_pd, model_ready, model_error}, outputs);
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

    // A reset also lowers pd, but only a wake starts the wake count.
    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        since_fall = WAKE_CYCLES + 1;
    end

    // Outputs are sampled on the falling edge, which no stimulus change meets.
    always @(negedge clk) begin
        cycles++;
        if (!rst_n) begin
            reset_seen = 1'b1;
            since_fall = WAKE_CYCLES + 1;
        end
        if (pd === 1'b1)                    since_fall = 0;
        else if (since_fall <= WAKE_CYCLES) since_fall++;
        input_both = rin2_on === 1'b1 && rin1_off === 1'b0;
        feedback_both = rf8_on === 1'b1 && rf4_off === 1'b0;

        if (outputs !== {model_controls, model_pd, model_ready, model_error}) fail("outputs differ from the model");
        if (!(rin2_on === 1'b1 || rin1_off === 1'b0)) fail("input pair without a branch");
        if (!(rf8_on === 1'b1 || rf4_off === 1'b0)) fail("feedback pair without a branch");
        if ((input_both || feedback_both) && change_edges == 0) fail("both branches of a pair on outside a change");
        if (!input_both && !feedback_both && outputs[6:3] !== controls_for(shown))
            fail("controls are not the gain in force");
        if (pd === 1'b1 && outputs[6:3] !== 4'b0000) fail("pd high with a control at 1");
        count_run(input_run, input_both, "input");
        count_run(feedback_run, feedback_both, "feedback");
        if (ready === 1'b1 && (input_both || feedback_both)) fail("ready during a change");
        if (ready === 1'b1 && released_edges < START_CYCLES + 2) fail("ready before the start-up count");
        if (ready === 1'b1 && pd === 1'b1) fail("ready in power-down");
        if (ready === 1'b1 && since_fall <= WAKE_CYCLES) fail("ready before the wake count");

        reset_seen = 1'b0;
    end

    // Stimulus edges lie on a 1.3 ns grid after a rising edge, so 0.5 ns later is never an edge.
    always @(negedge rst_n) begin
        #0.5;
        if (!rst_n && outputs !== 7'b0000000) fail("outputs not cleared at once by the reset");
    end

endmodule

module gain_control_tb;

    localparam int PRODUCT_SETTLE = 14;  // the RTL's defaults, kept by the product instance
    localparam int PRODUCT_START = 1024;
    localparam int PRODUCT_WAKE = 256;
    localparam int QUICK_SETTLE = 6;
    localparam int QUICK_START = 40;
    localparam int QUICK_WAKE = 7;  // under SETTLE_CYCLES + 2, so a wake to gain 2 or 8 waits on the settle count
    localparam int SETTLED = PRODUCT_SETTLE + 12;  // cycles from a request until ready is back
    localparam int WOKEN = PRODUCT_WAKE + 12;      // cycles from enable's rise until ready is back
    localparam int DOWN = 20;                      // cycles from enable's fall until pd is high
    localparam int RANDOM_STEPS = 6000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] gain;
    logic       enable;
    wire  [6:0] product_outputs, quick_outputs;
    int         seed = 20;  // fixed seed

    always #10 clk = !clk;

    // A constant expression cannot name the instance's parameters, so the bench's copies of the
    // defaults are compared with them before the run.
    initial begin
        if (product.SETTLE_CYCLES != PRODUCT_SETTLE)
            $fatal(1, "the bench expects SETTLE_CYCLES %0d, the RTL's default is %0d",
                   PRODUCT_SETTLE, product.SETTLE_CYCLES);
        if (product.WAKE_CYCLES != PRODUCT_WAKE)
            $fatal(1, "the bench expects WAKE_CYCLES %0d, the RTL's default is %0d",
                   PRODUCT_WAKE, product.WAKE_CYCLES);
    end

    // INSTANCES
    jda_gain_control #(.START_CYCLES(PRODUCT_START)) product (
        .clk, .rst_n, .gain, .enable,
        .rin2_on(product_outputs[6]), .rin1_off(product_outputs[5]), .rf8_on(product_outputs[4]),
        .rf4_off(product_outputs[3]), .pd(product_outputs[2]), .ready(product_outputs[1]),
        .gain_error(product_outputs[0])
    );

    gain_control_check #(.NAME("product"), .SETTLE_CYCLES(PRODUCT_SETTLE), .START_CYCLES(PRODUCT_START),
                         .WAKE_CYCLES(PRODUCT_WAKE))
        product_check (.clk, .rst_n, .gain, .enable, .outputs(product_outputs));

    jda_gain_control #(.SETTLE_CYCLES(QUICK_SETTLE), .START_CYCLES(QUICK_START), .WAKE_CYCLES(QUICK_WAKE)) quick (
        .clk, .rst_n, .gain, .enable,
        .rin2_on(quick_outputs[6]), .rin1_off(quick_outputs[5]), .rf8_on(quick_outputs[4]),
        .rf4_off(quick_outputs[3]), .pd(quick_outputs[2]), .ready(quick_outputs[1]),
        .gain_error(quick_outputs[0])
    );

    gain_control_check #(.NAME("quick"), .SETTLE_CYCLES(QUICK_SETTLE), .START_CYCLES(QUICK_START),
                         .WAKE_CYCLES(QUICK_WAKE))
        quick_check (.clk, .rst_n, .gain, .enable, .outputs(quick_outputs));

    // STIMULUS STEPS
    // Every change lands a whole number of 1.3 ns steps (1 to 14) after a rising edge, which
    // never meets the next rising edge nor the falling edge where the checkers sample.
    task automatic after_edge(input int steps);
        @(posedge clk);
        #(1.3 * steps);
    endtask

    // The request is on the pins for exactly the given number of rising edges.
    task automatic request(input logic [1:0] code, input int edges);
        after_edge(4);
        gain = code;
        repeat (edges - 1) @(posedge clk);
    endtask

    task automatic set_enable(input logic level, input int edges);
        after_edge(4);
        enable = level;
        repeat (edges - 1) @(posedge clk);
    endtask

    task automatic request_both(input logic level, input logic [1:0] code, input int edges);
        after_edge(4);
        enable = level;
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
        enable = 1'b1;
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

        // power-down and wake at gains 4, 2 and 8
        foreach (gains[index]) begin
            request(gains[index], SETTLED);
            set_enable(1'b0, DOWN);
            set_enable(1'b1, WOKEN);
        end

        // codes and code 11 in power-down, then a wake with 11 still on the pins
        request(2'b00, SETTLED);
        set_enable(1'b0, DOWN);
        request(2'b10, 8);
        request(2'b11, 8);
        request(2'b01, 8);
        request(2'b00, 3);
        request(2'b11, 2);
        set_enable(1'b1, WOKEN);
        request(2'b10, SETTLED);

        // resets in power-down, released with enable low and with enable high
        set_enable(1'b0, DOWN);
        reset_pulse(6, 2, 3);
        repeat (PRODUCT_START + 10) @(posedge clk);
        set_enable(1'b1, WOKEN);
        set_enable(1'b0, DOWN);
        reset_low(5);
        enable = 1'b1;
        reset_high(8);
        repeat (PRODUCT_START + 10) @(posedge clk);

        // resets that fall on each cycle of the way down
        for (int delay = 1; delay <= 8; delay++) begin
            request(2'b00, SETTLED);
            set_enable(1'b0, delay);
            reset_low(3);
            enable = 1'b1;
            reset_high(5);
            repeat (20) @(posedge clk);
        end
        repeat (PRODUCT_START) @(posedge clk);

        // enable low for 1 to 5 cycles at gains 2 and 4
        foreach (gains[index]) if (index < 2) begin
            request(gains[index], SETTLED);
            for (int width = 1; width <= 5; width++) begin
                set_enable(1'b0, width);
                set_enable(1'b1, WOKEN);
            end
        end

        // enable high for 1 to 5 cycles in power-down at gains 8 and 4
        foreach (gains[index]) if (index != 1) begin
            request(gains[(index + 2) % 3], SETTLED);
            set_enable(1'b0, DOWN);
            for (int width = 1; width <= 5; width++) begin
                set_enable(1'b1, width);
                set_enable(1'b0, DOWN);
            end
            set_enable(1'b1, WOKEN);
        end

        // enable falling on each cycle of a change
        for (int delay = 1; delay <= 6; delay++) begin
            request(2'b10, SETTLED);
            request(2'b00, delay);
            set_enable(1'b0, DOWN);
            set_enable(1'b1, WOKEN);
        end

        // enable and the code changing together, both ways
        foreach (order[index]) begin
            request_both(1'b0, order[index], DOWN);
            request_both(1'b1, order[(index + 3) % 8], WOKEN);
        end

        // SEEDED RANDOM REQUESTS AND RESETS
        for (step = 0; step < RANDOM_STEPS; step++) begin
            choice = pick(0, 99);
            if (choice < 1) begin
                after_edge(pick(1, 9));
                rst_n = 1'b0;
                #(1.3 * pick(1, 5));
                rst_n = 1'b1;
            end else if (choice < 3) begin
                reset_pulse(pick(1, 14), pick(1, 4), pick(1, 14));
            end else if (choice < 12) begin
                choice = pick(0, 9);
                edges = choice < 5 ? pick(1, 6) : choice < 8 ? pick(7, 40) : pick(250, 300);
                after_edge(pick(1, 14));
                enable = !enable;
                if (pick(0, 3) == 0) gain = 2'(pick(0, 3));
                repeat (edges - 1) @(posedge clk);
            end else begin
                choice = pick(0, 9);
                edges = choice < 6 ? pick(1, 6) : choice < 9 ? pick(7, 20) : pick(30, 80);
                after_edge(pick(1, 14));
                gain = 2'(pick(0, 3));
                repeat (edges - 1) @(posedge clk);
            end
        end

        repeat (WOKEN) @(posedge clk);
        @(posedge clk);
        #15;
        $display("product: %0d failures (SETTLE_CYCLES %0d, START_CYCLES %0d, WAKE_CYCLES %0d)",
                 product_check.failures, PRODUCT_SETTLE, PRODUCT_START, PRODUCT_WAKE);
        $display("quick: %0d failures (SETTLE_CYCLES %0d, START_CYCLES %0d, WAKE_CYCLES %0d)",
                 quick_check.failures, QUICK_SETTLE, QUICK_START, QUICK_WAKE);
        $display("cycles = %0d", product_check.cycles);
        $display("failures = %0d", product_check.failures + quick_check.failures);
        $finish;
    end

endmodule
