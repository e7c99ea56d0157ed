`timescale 1ns / 1ps

// Replica current of a die: 64 nfet_01v8 in parallel in weak inversion, gate at vgrep, drain at
// the replica mirror diode's voltage, source returned through the bench's 10 kOhm. dvt is the
// die's threshold shift (process and mismatch).
module lmon_replica (
    input  real vgrep,    // V
    input  real temp_c,   // C
    input  real vdd,      // V
    input  real dvt,      // V
    output real i_rep     // A
);

    // devices, fitted from replica simulations; they have no design value, so each must be given
    real units = 64.0;
    real i_unit_vt;               // unit current that defines vt0 (100 nA * W/L)
    real n_slope;                 // subthreshold slope factor
    real vt0;                     // threshold at 27 C, drain at 0 V
    real vt_tc;                   // V/C
    real dibl;                    // V of threshold per V of drain

    // mirror diode, vsg = vsg_diode0 + slope * x + curve * x * x with x = log10(I / 100 nA)
    real vsg_diode0;
    real vsg_diode_slope;
    real vsg_diode_curve;

    // bench's source return
    real r_return = 10e3;

    localparam real K_OVER_Q = 8.617333e-5;

    function automatic real current(input real vgs, input real vds, input real t, input real shift);
        real vt, thermal;
        thermal = K_OVER_Q * (t + 273.15);
        vt = vt0 + vt_tc * (t - 27.0) - dibl * vds + shift;
        current = units * i_unit_vt * $exp((vgs - vt) / (n_slope * thermal));
    endfunction

    task automatic load(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
    endtask

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("ERROR: lmon_replica needs +%s=", name);
            $fatal(1);
        end
    endtask

    initial begin
        load("units", units);
        load("r_return", r_return);
        require("i_unit_vt", i_unit_vt);
        require("n_slope", n_slope);
        require("vt0", vt0);
        require("vt_tc", vt_tc);
        require("dibl", dibl);
        require("vsg_diode0", vsg_diode0);
        require("vsg_diode_slope", vsg_diode_slope);
        require("vsg_diode_curve", vsg_diode_curve);
    end

    // The source drop and the diode voltage both follow the current, so the solution is iterated
    // in the log of the current, with damping for the high currents of a leaky die.
    always @(vgrep, temp_c, vdd, dvt) begin : operating_point
        real log_i, i, decade, v_source, v_drain;
        log_i = $ln(100e-9);
        repeat (40) begin
            i = $exp(log_i);
            decade = $log10(i / 100e-9);
            v_source = i * r_return;
            v_drain = vdd - vsg_diode0 - vsg_diode_slope * decade - vsg_diode_curve * decade * decade
                      - v_source;
            if (v_drain < 0.05) v_drain = 0.05;
            log_i = 0.5 * log_i + 0.5 * $ln(current(vgrep - v_source, v_drain, temp_c, dvt));
        end
        i_rep = $exp(log_i);
    end

endmodule
