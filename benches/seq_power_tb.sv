// cal_seq in Icarus under the stimulus of seq_power.sp, for the time at which ready must rise

`timescale 1ns / 1ps

module seq_power_tb;

    logic clk_cal = 1'b0;
    logic rst_n   = 1'b1;
    logic wake    = 1'b0;
    logic       ready, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en;
    logic [1:0] bin;

    cal_seq sequencer (
        .clk_cal(clk_cal),
        .rst_n  (rst_n),
        .wake   (wake),
        .lo     (1'b1),
        .hi     (1'b0),
        .ready  (ready),
        .bin    (bin),
        .rbb    (rbb),
        .zbb    (zbb),
        .fbb    (fbb),
        .en_rep (en_rep),
        .int_rst(int_rst),
        .cmp_clr(cmp_clr),
        .cmp_en (cmp_en)
    );

    // 10 MHz, edges at the middle of the deck's 300 ps ramps
    initial begin
        #25.15;
        forever begin
            clk_cal = 1'b1;
            #50;
            clk_cal = 1'b0;
            #50;
        end
    end

    initial begin
        #1 rst_n = 1'b0;
        #229.15 rst_n = 1'b1;
        #(`T_WAKE - 230.15) wake = 1'b1;
        #200 wake = 1'b0;
        #9000 $display("ready never rose");
        $finish;
    end

    always @(posedge ready) begin
        $display("ready_rise_ns = %0.3f", $realtime);
        $finish;
    end

endmodule
