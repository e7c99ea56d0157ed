// Trip currents of lmon_model by a search of its own decisions, with the sequence of benches/thr.sp

`timescale 1ns / 1ps

module lmon_trip_tb;

    logic en_rep = 1'b0, int_rst = 1'b1, cmp_clr = 1'b0, cmp_en = 1'b0;
    logic lo, hi;
    real  i_rep = 0.0;
    real  i_ref = 100e-9;
    int   failures = 0;

    lmon_model dut (.*);

    // settle 1 us, window 4 us, clear and compare 100 ns each
    task automatic calibrate(input real current, output logic lo_q, output logic hi_q);
        i_rep = current;
        en_rep = 1'b1;
        #1000 int_rst = 1'b0;
        #4000 cmp_clr = 1'b1;
        #100  cmp_clr = 1'b0;
        cmp_en = 1'b1;
        #100  lo_q = lo;
        hi_q = hi;
        cmp_en = 1'b0;
        int_rst = 1'b1;
        en_rep = 1'b0;
        #200;
    endtask

    // geometric bisection between 1 nA and 10 uA
    task automatic search(input bit high, output real trip);
        real lower, upper, middle;
        logic lo_q, hi_q;
        lower = 1e-9;
        upper = 10e-6;
        calibrate(lower, lo_q, hi_q);
        if ((high ? hi_q : lo_q) !== 1'b0) begin
            $display("ERROR: %s decides 1 at %g A", high ? "hi" : "lo", lower);
            failures++;
        end
        calibrate(upper, lo_q, hi_q);
        if ((high ? hi_q : lo_q) !== 1'b1) begin
            $display("ERROR: %s decides 0 at %g A", high ? "hi" : "lo", upper);
            failures++;
        end
        repeat (40) begin
            middle = $sqrt(lower * upper);
            calibrate(middle, lo_q, hi_q);
            if ((high ? hi_q : lo_q) === 1'b1) upper = middle;
            else lower = middle;
        end
        trip = $sqrt(lower * upper);
    endtask

    real trip_lo, trip_hi;

    initial begin
        #100;
        search(1'b0, trip_lo);
        search(1'b1, trip_hi);
        $display("model_i_lo_na = %.6f", trip_lo * 1e9);
        $display("model_i_hi_na = %.6f", trip_hi * 1e9);
        $display("equation_i_lo_na = %.6f", dut.i_lo_trip * 1e9);
        $display("equation_i_hi_na = %.6f", dut.i_hi_trip * 1e9);
        $display("search_failures = %0d", failures);
        $finish;
    end

endmodule
