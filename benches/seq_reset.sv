// Reset test of cal_seq: unknown and toggling inputs through reset, no unknown output after it

`timescale 1ns / 1ps

module seq_reset;

    localparam real PERIOD = 100.0;

    logic       clk_cal, rst_n, wake, lo, hi;
    logic       ready, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en;
    logic [1:0] bin;

    cal_seq dut (
        .clk_cal, .rst_n, .wake, .lo, .hi,
        .ready, .bin, .rbb, .zbb, .fbb, .en_rep, .int_rst, .cmp_clr, .cmp_en
    );

    wire [9:0] outputs = {ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en};

    function automatic string name_of(input int b);
        case (b)
            9:       return "ready";
            8:       return "bin[1]";
            7:       return "bin[0]";
            6:       return "rbb";
            5:       return "zbb";
            4:       return "fbb";
            3:       return "en_rep";
            2:       return "int_rst";
            1:       return "cmp_clr";
            default: return "cmp_en";
        endcase
    endfunction

    // fixed-seed choices
    int seed = 20261223;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1000000.0);
    endfunction

    function automatic logic any_level();
        case ($dist_uniform(seed, 0, 2))
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // unknown outputs, each counted once
    bit         armed = 1'b0;
    logic [9:0] unknown = '0;
    int         checks = 0;

    task automatic sample(input string where);
        checks++;
        for (int b = 0; b < 10; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("FAIL at %0t: %s is %b %s", $realtime, name_of(b), outputs[b], where);
            end
    endtask

    function automatic int count_unknown();
        int count = 0;
        for (int b = 0; b < 10; b++) if (unknown[b]) count++;
        return count;
    endfunction

    always @(outputs) if (armed) begin
        #0.001;
        sample("after a change");
    end

    always @(clk_cal) if (armed) begin
        #0.001;
        sample("after a clk_cal edge");
    end

    // Clock unknown at first, then 10 MHz; while noisy is set it can go unknown for a half period.
    bit noisy = 1'b0;

    initial begin
        clk_cal = 1'bx;
        #300;
        forever begin
            #(PERIOD / 2);
            if (noisy && $dist_uniform(seed, 0, 9) == 0) clk_cal = 1'bx;
            else clk_cal = clk_cal === 1'b1 ? 1'b0 : 1'b1;
        end
    end

    // wake and the comparators at random levels, unknown included, while noisy is set
    always begin
        #(uniform(7.0, 41.0));
        if (noisy) begin
            wake = any_level();
            lo = any_level();
            hi = any_level();
        end
    end

    // Outside reset the comparators are unknown except while cmp_en is high, as before their
    // first clear, so a sample taken in any other cycle shows up as an unknown code.
    always @(posedge cmp_en) if (!noisy) begin
        lo = $dist_uniform(seed, 0, 1);
        hi = $dist_uniform(seed, 0, 1);
    end

    always @(negedge cmp_en) if (!noisy) begin
        #1;
        lo = 1'bx;
        hi = 1'bx;
    end

    task automatic quiet();
        noisy = 1'b0;
        wake = 1'b0;
        lo = 1'bx;
        hi = 1'bx;
    endtask

    task automatic release_reset();
        @(posedge clk_cal);
        #(uniform(5.0, 95.0));
        rst_n = 1'b1;
    endtask

    // One calibration, which must reach ready; a run that does not is stopped without its summary.
    int calibrations = 0;

    task automatic calibrate();
        @(posedge clk_cal);
        #(uniform(1.0, 99.0));
        wake = 1'b1;
        #(uniform(2.0, 300.0));
        wake = 1'b0;
        repeat (80) @(posedge clk_cal);
        #0.001;
        if (ready !== 1'b1) begin
            $display("seq_reset: calibration %0d after reset did not reach ready", calibrations + 1);
            $finish;
        end
        calibrations++;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // every input unknown, then reset with the clock still unknown
        #150;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        sample("as reset is asserted with every input unknown");

        // held in reset with every input toggling or unknown
        noisy = 1'b1;
        #2000;
        quiet();
        #(uniform(100.0, 300.0));
        release_reset();

        // retention, then two calibrations
        #1000;
        calibrate();
        #500;
        calibrate();

        // reset in the middle of a calibration, inputs unknown again while it is held
        @(posedge clk_cal);
        #(uniform(1.0, 99.0));
        wake = 1'b1;
        #20;
        wake = 1'b0;
        repeat (30) @(posedge clk_cal);
        #(uniform(5.0, 95.0));
        rst_n = 1'b0;
        noisy = 1'b1;
        #1500;
        quiet();
        release_reset();
        #1000;
        calibrate();

        // reset in the evaluate cycle, released with wake held high
        @(posedge clk_cal);
        #(uniform(1.0, 99.0));
        wake = 1'b1;
        #20;
        wake = 1'b0;
        @(posedge cmp_en);
        #(uniform(5.0, 60.0));
        rst_n = 1'b0;
        noisy = 1'b1;
        #800;
        quiet();
        wake = 1'b1;
        release_reset();
        #(uniform(200.0, 600.0));
        wake = 1'b0;
        #1000;
        calibrate();

        $display("calibrations = %0d", calibrations);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count_unknown());
        $display("seq_reset complete");
        $finish;
    end

    initial begin
        #1ms;
        $display("seq_reset stopped by its watchdog at %0t", $realtime);
        $finish;
    end

endmodule
