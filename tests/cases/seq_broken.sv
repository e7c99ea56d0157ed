// A testbench that does not compile: the module is never closed

`timescale 1ns / 1ps

module seq_broken;
    initial $display("seq_tb complete");
