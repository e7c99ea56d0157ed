// A testbench that ends before its summary, as one stopped by its watchdog

`timescale 1ns / 1ps

module seq_early;
    initial begin
        $display("checks = 12");
        $display("seq_tb stopped by its watchdog at 20000000.000 ns");
        $finish;
    end
endmodule
