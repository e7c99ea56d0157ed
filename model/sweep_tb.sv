// Monte Carlo dies through cal_seq and the model: one calibration for each line of the dies file

`timescale 1ns / 1ps

module lmon_sweep_tb;

    logic       clk_cal = 1'b0, rst_n = 1'b1, wake = 1'b0;
    logic       lo, hi, ready, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en;
    logic [1:0] bin;
    real        i_rep;
    real        i_ref = 100e-9;
    real        vgrep, temp_c, vdd;
    real        dvt = 0.0;

    cal_seq sequencer (.*);
    lmon_model monitor (.*);
    lmon_replica replica (.vgrep, .temp_c, .vdd, .dvt, .i_rep);

    // 10 MHz calibration clock
    always #50 clk_cal = ~clk_cal;

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("ERROR: sweep needs +%s=", name);
            $fatal(1);
        end
    endtask

    initial begin
        string dies_path, out_path;
        int dies, out, index, fields, cycles, done;
        real shift, rep1, rep3, ref3, ref1, offset_lo, offset_hi;

        require("vgrep", vgrep);
        require("temp_c", temp_c);
        require("vdd", vdd);
        if (!$value$plusargs("dies=%s", dies_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("ERROR: sweep needs +dies= and +out=");
            $fatal(1);
        end
        dies = $fopen(dies_path, "r");
        out = $fopen(out_path, "w");
        if (dies == 0 || out == 0) begin
            $display("ERROR: cannot open %s or %s", dies_path, out_path);
            $fatal(1);
        end

        // a real falling edge, which the sequencer's asynchronous reset needs
        #10 rst_n = 1'b0;
        #240 rst_n = 1'b1;
        done = 0;
        while (!$feof(dies)) begin
            fields = $fscanf(dies, "%d %f %f %f %f %f %f %f\n", index, shift, rep1, rep3, ref3, ref1,
                             offset_lo, offset_hi);
            if (fields != 8) begin
                if (fields > 0) begin
                    $display("ERROR: dies file line after die %0d holds %0d fields", done, fields);
                    $fatal(1);
                end
                break;
            end

            // die and monitor mismatch
            dvt = shift;
            monitor.dgain_rep1 = rep1;
            monitor.dgain_rep3 = rep3;
            monitor.dgain_ref3 = ref3;
            monitor.dgain_ref1 = ref1;
            monitor.dvos_lo = offset_lo;
            monitor.dvos_hi = offset_hi;

            // wake, then wait for ready
            #130 wake = 1'b1;
            #100 wake = 1'b0;
            cycles = 0;
            while (ready !== 1'b1 && cycles < 200) begin
                @(posedge clk_cal);
                cycles++;
            end
            if (ready !== 1'b1) begin
                $display("ERROR: no ready for die %0d", index);
                $fatal(1);
            end
            $fdisplay(out, "%0d %.6e %b %b %b %.6e %.6e", index, i_rep, bin, lo, hi,
                      monitor.i_lo_trip, monitor.i_hi_trip);
            done++;
        end
        $fclose(out);
        $display("dies_done = %0d", done);
        $finish;
    end

endmodule
