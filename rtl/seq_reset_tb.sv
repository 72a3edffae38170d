`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 850;

    logic tclk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic [4:0] code_in = 5'd13;

    // a nonblocking assignment at time 0 lands after the sequencers wait on their
    // reset edge, so the power-up reset is seen as a falling edge and not raced
    initial rst_n <= 1'b0;

    // one sequencer held in reset with test_mode low, one with test_mode high
    logic [4:0] code_low, code_high;
    logic zero_low, zero_high;
    logic done_low, done_high;

    seq plain (
        .tclk(tclk),
        .rst_n(rst_n),
        .test_mode(1'b0),
        .code_in(code_in),
        .code(code_low),
        .zero(zero_low),
        .done(done_low)
    );

    seq testing (
        .tclk(tclk),
        .rst_n(rst_n),
        .test_mode(1'b1),
        .code_in(code_in),
        .code(code_high),
        .zero(zero_high),
        .done(done_high)
    );

    always #(HALF_PERIOD) begin
        if (clock_on || tclk) tclk = ~tclk;
    end

    int samples = 0;
    int unknowns = 0;

    task automatic sample(string when);
        logic [4:0] code [2];
        logic zero [2];
        logic done [2];
        code = '{code_low, code_high};
        zero = '{zero_low, zero_high};
        done = '{done_low, done_high};
        for (int k = 0; k < 2; k++) begin
            samples += 3;
            if ($isunknown(code[k])) begin
                unknowns++;
                $display("UNKNOWN at %0t, %s, test_mode %0d: code %b", $time, when, k, code[k]);
            end
            if ($isunknown(zero[k])) begin
                unknowns++;
                $display("UNKNOWN at %0t, %s, test_mode %0d: zero %b", $time, when, k, zero[k]);
            end
            if ($isunknown(done[k])) begin
                unknowns++;
                $display("UNKNOWN at %0t, %s, test_mode %0d: done %b", $time, when, k, done[k]);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // in reset from power-up, first without a clock
        #1;
        sample("reset, no clock");
        #20;
        code_in = 5'd22;
        #1;
        sample("reset, no clock");

        clock_on = 1'b1;
        repeat (RESET_CYCLES) begin
            @(negedge tclk);
            sample("reset, tclk running");
        end

        // release between a falling and a rising edge, then the whole sequence
        #10;
        rst_n = 1'b1;
        #1;
        sample("at release");
        repeat (RUN_CYCLES) begin
            @(negedge tclk);
            sample("after release");
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
