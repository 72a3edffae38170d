`timescale 1ns / 1ps

module seq_tb;

    // 8 MHz tclk gives the 2 us walk dwell of the testmode bench
    localparam real HALF_PERIOD = 62.5;

    localparam int PAIRS = 4;
    localparam int ALTERNATE_CYCLES = 32;
    localparam int FIRST_WALK_CYCLES = 48;
    localparam int WALK_CYCLES = 16;
    localparam int DWELLS = 2 * PAIRS + 31;
    localparam int SEQUENCE_CYCLES = 2 * PAIRS * ALTERNATE_CYCLES + FIRST_WALK_CYCLES + 30 * WALK_CYCLES;
    localparam int RECORD_CYCLES = SEQUENCE_CYCLES + 64;
    localparam real WATCHDOG_NS = 20.0 * RECORD_CYCLES * 2.0 * HALF_PERIOD;

    // supply current stand-in: the macro's static part and both halves' bias and lift per code
    localparam real STATIC_UA = 146.0;
    localparam real CODE_UA = 14.0;
    localparam real LAG_NS = 300.0;
    localparam real STEP_NS = 5.0;

    logic tclk;
    logic clock_on = 1'b0;
    logic rst_n = 1'b0;
    logic test_mode = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic [4:0] code;
    logic zero;
    logic done;

    int checks = 0;
    int failures = 0;

    seq dut (
        .tclk(tclk),
        .rst_n(rst_n),
        .test_mode(test_mode),
        .code_in(code_in),
        .code(code),
        .zero(zero),
        .done(done)
    );

    // the clock always stops low
    always #(HALF_PERIOD) begin
        if (clock_on || tclk) tclk = ~tclk;
    end

    real supply_ua;
    real decay;

    initial begin
        tclk = 1'b0;
        supply_ua = STATIC_UA;
        decay = $exp(-STEP_NS / LAG_NS);
    end

    always #(STEP_NS) begin
        real target_ua;
        target_ua = STATIC_UA + CODE_UA * real'(code);
        supply_ua = target_ua + (supply_ua - target_ua) * decay;
    end

    function automatic void check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endfunction

    // pass-through
    localparam int PATTERNS = 8;
    localparam logic [4:0] PATTERN [PATTERNS] = '{5'd0, 5'd31, 5'd6, 5'd28, 5'd1, 5'd21, 5'd10, 5'd17};

    task automatic check_pass_through(string when);
        for (int k = 0; k < PATTERNS; k++) begin
            if (clock_on) @(negedge tclk);
            code_in = PATTERN[k];
            #20;
            check(code == code_in && !zero && !done,
                $sformatf("%s: code_in %0d gave code %0d, zero %b, done %b", when, code_in, code, zero, done));
        end
    endtask

    // sequence recording, one sample at each falling edge
    logic [4:0] seen_code [RECORD_CYCLES];
    logic seen_zero [RECORD_CYCLES];
    logic seen_done [RECORD_CYCLES];
    real seen_supply [RECORD_CYCLES];

    task automatic record_sequence();
        for (int k = 0; k < RECORD_CYCLES; k++) begin
            @(negedge tclk);
            seen_code[k] = code;
            seen_zero[k] = zero;
            seen_done[k] = done;
            seen_supply[k] = supply_ua;
        end
    endtask

    // test_mode or rst_n changes between a falling and a rising edge, so the first
    // rising edge after it starts the sequence and the next falling edge is sample 0
    task automatic start_sequence();
        @(negedge tclk);
        #10;
        test_mode = 1'b1;
    endtask

    function automatic int expected_code(int dwell);
        if (dwell < 2 * PAIRS) return (dwell % 2 == 0) ? 6 : 28;
        return dwell - 2 * PAIRS + 1;
    endfunction

    function automatic int expected_length(int dwell);
        if (dwell < 2 * PAIRS) return ALTERNATE_CYCLES;
        if (dwell == 2 * PAIRS) return FIRST_WALK_CYCLES;
        return WALK_CYCLES;
    endfunction

    task automatic check_sequence(string run);
        int dwell_code[$];
        int dwell_length[$];
        int dwell_last[$];
        int finish = -1;
        int zero_low = 0;
        int not_held = 0;

        for (int k = 0; k < RECORD_CYCLES; k++) begin
            if (!seen_zero[k]) zero_low++;
            if (finish < 0 && seen_done[k]) finish = k;
            if (finish >= 0) begin
                if (!seen_done[k] || seen_code[k] != 5'd31) not_held++;
            end else if (dwell_code.size() > 0 && int'(seen_code[k]) == dwell_code[$]) begin
                dwell_length[$] = dwell_length[$] + 1;
                dwell_last[$] = k;
            end else begin
                dwell_code.push_back(int'(seen_code[k]));
                dwell_length.push_back(1);
                dwell_last.push_back(k);
            end
        end

        check(zero_low == 0, $sformatf("%s: zero low in %0d cycles", run, zero_low));
        check(dwell_code.size() == DWELLS,
            $sformatf("%s: %0d dwells before done, expected %0d", run, dwell_code.size(), DWELLS));

        // order and length of each dwell
        for (int k = 0; k < DWELLS; k++) begin
            if (k >= dwell_code.size()) begin
                check(1'b0, $sformatf("%s: dwell %0d (code %0d) missing", run, k, expected_code(k)));
            end else begin
                check(dwell_code[k] == expected_code(k) && dwell_length[k] == expected_length(k),
                    $sformatf("%s: dwell %0d is code %0d for %0d cycles, expected code %0d for %0d",
                        run, k, dwell_code[k], dwell_length[k], expected_code(k), expected_length(k)));
            end
        end

        check(finish == SEQUENCE_CYCLES,
            $sformatf("%s: done rose after %0d cycles, expected %0d", run, finish, SEQUENCE_CYCLES));
        check(finish >= 0 && not_held == 0,
            $sformatf("%s: code 31 and done not held in %0d cycles after done", run, not_held));

        // each walk step from code 2 on raises the settled current by about one code
        for (int k = 2 * PAIRS + 1; k < DWELLS && k < dwell_code.size(); k++) begin
            real rise;
            rise = seen_supply[dwell_last[k]] - seen_supply[dwell_last[k - 1]];
            check(rise > 0.5 * CODE_UA && rise < 1.5 * CODE_UA,
                $sformatf("%s: supply rose %.2f uA into code %0d", run, rise, dwell_code[k]));
        end
    endtask

    task automatic check_reset_in_sequence(string run, int cycles);
        test_mode = 1'b0;
        repeat (2) @(negedge tclk);
        start_sequence();
        repeat (cycles) @(negedge tclk);
        #10;
        rst_n = 1'b0;
        #1;
        check(code == code_in && !zero && !done,
            $sformatf("%s: reset gave code %0d, zero %b, done %b", run, code, zero, done));
        check_pass_through({run, ", in reset"});

        @(negedge tclk);
        #10;
        rst_n = 1'b1;
        record_sequence();
        check_sequence(run);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        code_in = 5'd13;

        // pass-through without a clock
        #20;
        check_pass_through("reset, no clock");
        test_mode = 1'b1;
        check_pass_through("reset with test_mode, no clock");
        test_mode = 1'b0;
        #20;
        rst_n = 1'b1;
        check_pass_through("no clock");

        // pass-through with the clock running
        clock_on = 1'b1;
        check_pass_through("tclk running");

        // whole sequence
        code_in = 5'd13;
        start_sequence();
        record_sequence();
        check_sequence("first run");

        // test_mode low hands back code_in at once, then a new sequence starts from the top
        #10;
        test_mode = 1'b0;
        #1;
        check(code == code_in && !zero && !done,
            $sformatf("test_mode low after done: code %0d, zero %b, done %b", code, zero, done));
        check_pass_through("test_mode low after done");
        code_in = 5'd13;
        start_sequence();
        record_sequence();
        check_sequence("run after test_mode low");

        // reset in the alternation and in the walk
        check_reset_in_sequence("reset in the alternation", 100);
        check_reset_in_sequence("reset in the walk", 500);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_NS);
        failures++;
        $display("FAIL: bench still running after %0t", $time);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
