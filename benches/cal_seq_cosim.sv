// cal_seq with one input and one output vector, as d_cosim connects them

`timescale 1ns / 1ps

module cal_seq_cosim (
    input  logic [4:0] din,
    output logic [9:0] dout
);

    cal_seq sequencer (
        .clk_cal(din[0]),
        .rst_n  (din[1]),
        .wake   (din[2]),
        .lo     (din[3]),
        .hi     (din[4]),
        .ready  (dout[0]),
        .bin    (dout[2:1]),
        .rbb    (dout[3]),
        .zbb    (dout[4]),
        .fbb    (dout[5]),
        .en_rep (dout[6]),
        .int_rst(dout[7]),
        .cmp_clr(dout[8]),
        .cmp_en (dout[9])
    );

endmodule
