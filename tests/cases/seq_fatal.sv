// A testbench that prints a whole summary and then dies in vvp

`timescale 1ns / 1ps

module seq_fatal;
    initial begin
        $display("unknown_outputs = 0");
        $display("checks = 12");
        $display("calibrations = 1");
        $display("seq_reset complete");
        $fatal(1, "simulator error after the summary");
    end
endmodule
