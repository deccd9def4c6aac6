// Self-checking testbench of haber_lume_ctrl against the chain stand-in.
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real STEP_MV   = 1.07;   // trim step at the input, tt
    localparam int  BUDGET    = 20000;  // preamble bits for calibration and training
    localparam int  TIME_OUT  = 40000;
    localparam int  WINDOW    = 45;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_req = 1'b0;
    logic       train_req = 1'b0;
    logic [2:0] code_in = 3'd4;
    logic [2:0] code;
    logic       cal, trim_sign, busy, done, fail, clamped, dout;
    logic [6:0] trim;
    logic [7:0] eye_lsb;

    haber_lume_ctrl dut (.*);
    chain_standin chain (.clk, .code, .cal, .trim_sign, .trim, .dout);

    always #5 clk = ~clk;

    // BOOKKEEPING
    int failures = 0;
    int listed_misses = 0;
    int cases = 0;
    string missed = "";
    int busy_bits;
    int cal_rises;
    int calibrated;
    logic watch_unknown = 1'b0;
    logic watch_window = 1'b0;
    int window_breaks;
    int unknown_seen;

    function automatic int trim_value();
        return trim_sign ? -int'(trim) : int'(trim);
    endfunction

    function automatic real distance(real a, real b);
        return a > b ? a - b : b - a;
    endfunction

    always @(posedge clk) if (busy) busy_bits++;

    int gated_edges;
    always @(posedge dut.clk_gated) gated_edges++;

    always @(posedge cal) cal_rises++;

    always @(negedge cal) calibrated = trim_value();

    // Every output must be known from the first reset on.
    always @(negedge clk)
        if (watch_unknown && (^{code, cal, trim_sign, trim, busy, done, fail, clamped, eye_lsb}) === 1'bx)
            unknown_seen++;

    // No trial may leave the window around the calibrated trim or wrap at the DAC's end.
    always @(negedge clk)
        if (watch_window && dut.state == dut.MEASURE
            && (trim_value() > calibrated + WINDOW || trim_value() < calibrated - WINDOW))
            window_breaks++;

    // A case listed as a miss names why it fails, and it counts apart from the failures.
    task automatic record(input string name, input logic passed, input string detail, input string listed = "");
        cases++;
        if (passed) begin
            $display("case %-22s pass  %s", name, detail);
        end else if (listed != "") begin
            listed_misses++;
            $display("case %-22s MISS  %s (listed miss: %s)", name, detail, listed);
        end else begin
            failures++;
            missed = {missed, " ", name};
            $display("case %-22s MISS  %s", name, detail);
        end
    endtask

    // STAND-IN SET-UP
    task automatic eyes_default();
        real h [8] = '{40.0, 66.0, 58.0, 50.0, 44.0, 40.0, 36.0, 30.0};
        real c [8] = '{3.0, -4.0, 2.0, 1.0, -2.0, 0.0, 4.0, -3.0};
        for (int k = 0; k < 8; k++) begin
            chain.height[k] = h[k];
            chain.centre[k] = c[k];
        end
    endtask

    task automatic stand_in(input int seed, input real offset);
        chain.source = standin::PREAMBLE;
        chain.seed   = seed;
        chain.offset = offset;
        chain.noise  = 2.0;
        eyes_default();
    endtask

    // REQUESTS
    task automatic reset_pulse();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    task automatic request(input logic train, output logic finished);
        @(negedge clk);
        busy_bits = 0;
        cal_rises = 0;
        window_breaks = 0;
        if (train) train_req = 1'b1;
        else       cal_req = 1'b1;
        @(negedge clk);
        train_req = 1'b0;
        cal_req   = 1'b0;
        watch_window = 1'b1;
        finished = 1'b0;
        for (int n = 0; n < TIME_OUT && !finished; n++) begin
            @(negedge clk);
            finished = done && !busy;
        end
        watch_window = 1'b0;
    endtask

    // A request edge that many rising clock edges after rst_n rises; busy must rise within 8 clocks.
    task automatic request_after_reset(input int edges, output logic taken);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (edges) @(posedge clk);
        #2 cal_req = 1'b1;
        @(posedge clk);
        #2 cal_req = 1'b0;
        taken = 1'b0;
        repeat (8) begin
            @(negedge clk);
            taken |= busy;
        end
    endtask

    // CHECKS
    task automatic check_trained(input string name, input int expected_code, input logic expect_clamp,
                                 input real tolerance = 2.0, input string listed = "");
        logic finished;
        real target;
        string detail;
        request(1'b1, finished);
        target = chain.offset + chain.centre[code];
        $sformat(detail, "code %0d, trim %0d against eye centre %.1f, eye %0d steps, clamped %0d, %0d bits",
                 code, trim_value(), target, eye_lsb, clamped, busy_bits);
        record(name, finished && !fail && code == expected_code && distance(trim_value(), target) <= tolerance
                     && clamped == expect_clamp && busy_bits <= BUDGET && window_breaks == 0
                     && cal_rises == 1, detail, listed);
    endtask

    task automatic check_failed(input string name);
        logic finished;
        string detail;
        request(1'b1, finished);
        $sformat(detail, "fail %0d, code %0d (code_in %0d), trim %0d (calibrated %0d), %0d bits",
                 fail, code, code_in, trim_value(), calibrated, busy_bits);
        record(name, finished && fail && code == code_in && trim_value() == calibrated
                     && busy_bits <= BUDGET && window_breaks == 0, detail);
    endtask

    task automatic bad_input(input int seed, input standin::source_t source, input string name);
        stand_in(seed, 9.1);
        chain.source = source;
        check_failed(name);
    endtask

    // CASES
    initial begin
        logic finished;
        string detail;
        int bits_typical;

        // reset: every output known, the code from code_in
        #1;
        watch_unknown = 1'b1;
        #20;
        $sformat(detail, "code %0d, cal %0d, trim %0d, busy %0d, done %0d, fail %0d, eye %0d",
                 code, cal, trim_value(), busy, done, fail, eye_lsb);
        record("reset_known", (^{code, cal, trim_sign, trim, busy, done, fail, clamped, eye_lsb}) !== 1'bx
                              && code == code_in && !cal && trim_value() == 0 && !busy && !done && !fail,
               detail);
        reset_pulse();

        // calibration alone, with noise of two steps a decision
        stand_in(11, 23.4);
        request(1'b0, finished);
        $sformat(detail, "trim %0d against offset %.1f steps, fail %0d, %0d bits", trim_value(), chain.offset,
                 fail, busy_bits);
        record("calibration_positive", finished && !fail && !cal && distance(trim_value(), chain.offset) <= 1.0,
               detail);

        stand_in(12, -37.7);
        request(1'b0, finished);
        $sformat(detail, "trim %0d against offset %.1f steps, fail %0d, %0d bits", trim_value(), chain.offset,
                 fail, busy_bits);
        record("calibration_negative", finished && !fail && !cal && distance(trim_value(), chain.offset) <= 1.0,
               detail);

        // training
        stand_in(13, 12.3);
        check_trained("widest_code", 1, 1'b0);
        bits_typical = busy_bits;

        stand_in(14, 60.0 / STEP_MV);
        check_trained("die_plus_60mV", 1, 1'b0);

        stand_in(15, -60.0 / STEP_MV);
        check_trained("die_minus_60mV", 1, 1'b0);

        // codes 2 and 3 within a step, both wider than the rest
        stand_in(16, -8.6);
        chain.height[1] = 48.0;
        chain.height[2] = 61.0;
        chain.height[3] = 62.0;
        check_trained("tie_to_lower_code", 2, 1'b0);

        // an eye wider than the window: clamped, centred
        stand_in(17, 5.2);
        chain.height[5] = 120.0;
        check_trained("eye_beyond_window", 5, 1'b1);

        // a die near full scale: the upper edges meet the DAC's end
        // a die near full scale: the widest eye's upper edge lies past the DAC's end, so the trim
        // need only sit 10 steps inside both of its edges
        stand_in(18, 100.4);
        check_trained("edge_at_dac_end", 1, 1'b1, 66.0 / 2.0 - 10.0,
                      "the eye's top at 129.4 steps less the noise margin lies below the DAC's end, so no clamp is due");

        stand_in(25, 110.4);
        check_trained("edge_past_dac_end", 1, 1'b1, 66.0 / 2.0 - 10.0);

        // bad inputs
        bad_input(19, standin::RANDOM_DATA, "no_preamble");
        bad_input(20, standin::STUCK_HIGH, "dout_stuck_high");
        bad_input(21, standin::STUCK_LOW, "dout_stuck_low");
        bad_input(26, standin::STEADY_HIGH, "input_steady_high");
        bad_input(27, standin::STEADY_LOW, "input_steady_low");
        bad_input(22, standin::EDGE_ON_TRANSITIONS, "clock_on_transitions");

        // reset halfway through training, then a clean run
        stand_in(23, -14.8);
        @(negedge clk);
        train_req = 1'b1;
        @(negedge clk);
        train_req = 1'b0;
        repeat (7000) @(negedge clk);
        rst_n = 1'b0;
        #2;
        $sformat(detail, "during reset: code %0d, cal %0d, trim %0d, busy %0d, done %0d",
                 code, cal, trim_value(), busy, done);
        finished = (^{code, cal, trim_sign, trim, busy, done, fail, clamped, eye_lsb}) !== 1'bx
                   && code == code_in && !cal && trim_value() == 0 && !busy && !done && !fail;
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        record("reset_mid_training", finished, detail);
        check_trained("training_after_reset", 1, 1'b0);

        // requests while busy are ignored
        stand_in(24, 3.3);
        fork
            check_trained("request_while_busy", 1, 1'b0);
            begin
                repeat (5000) @(negedge clk);
                cal_req = 1'b1;
                train_req = 1'b1;
                @(negedge clk);
                cal_req = 1'b0;
                train_req = 1'b0;
            end
        join

        // requests are taken from the third clock edge after rst_n rises
        stand_in(28, -5.6);
        request_after_reset(3, finished);
        record("request_third_clock", finished, $sformatf("busy %0d within 8 clocks", finished));
        for (int n = 0; n < TIME_OUT && !(done && !busy); n++) @(negedge clk);

        request_after_reset(2, finished);
        record("request_second_clock", !finished,
               $sformatf("busy %0d within 8 clocks, where the edge is taken as held through reset", finished));

        // the logic's clock stops once the report is out
        gated_edges = 0;
        repeat (1000) @(negedge clk);
        record("clock_stopped_idle", gated_edges == 0 && !busy,
               $sformatf("%0d gated clock edges in 1000 idle bits", gated_edges));

        record("no_unknown_output", unknown_seen == 0, $sformatf("%0d clock cycles with an unknown output", unknown_seen));

        if (missed == "") missed = " none";
        $display("missed cases:%s", missed);
        $display("listed_misses = %0d", listed_misses);
        $display("cases = %0d", cases);
        $display("preamble_bits = %0d", bits_typical);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
