// Real-number model of the leakage monitor core (lmon_core). The four mirror outputs charge their
// integrators at gain * I / C while int_rst is low, and each comparator compares its two ramps when
// cmp_en rises: lo is set when the replica ramp on C is above the reference ramp on 3C, hi when the
// replica ramp on 3C is above the reference ramp on C. Every parameter has its design value here
// and is replaced at run time by a plusarg (+name=value), which model/bench.tcl writes from its fit.

`timescale 1ns / 1ps

module lmon_model (
    input  logic en_rep, int_rst, cmp_clr, cmp_en,   // from cal_seq
    input  real  i_rep,   // replica current in A (what the die draws with en_rep high)
    input  real  i_ref,   // reference current in A (100e-9 from the bench)
    output logic lo, hi   // comparator latches, as cal_seq samples them
);

    // mirror output gains, each against its own diode
    real gain_rep1 = 1.0;   // replica to C
    real gain_rep3 = 1.0;   // replica to 3C
    real gain_ref3 = 1.0;   // reference to 3C
    real gain_ref1 = 1.0;   // reference to C

    // Current that the bench's 1 GOhm shunt on iref adds to the reference diode
    real i_ref_shunt = 0.0;

    // integrating capacitors in F, parasitics included
    real c_rep1 = 0.8e-12;
    real c_rep3 = 2.4e-12;
    real c_ref3 = 2.4e-12;
    real c_ref1 = 0.8e-12;

    // step of each integrator when its reset switches open, in V
    real v_start_rep1 = 0.0;
    real v_start_rep3 = 0.0;
    real v_start_ref3 = 0.0;
    real v_start_ref1 = 0.0;

    // comparator offsets in V, referred to (replica side - reference side)
    real vos_lo = 0.0;
    real vos_hi = 0.0;

    // a mirror output stops where it runs out of headroom; the supply until a fit gives it
    real v_clamp = 1.8;

    // mismatch of one die, written by a Monte Carlo testbench
    real dgain_rep1 = 0.0;
    real dgain_rep3 = 0.0;
    real dgain_ref3 = 0.0;
    real dgain_ref1 = 0.0;
    real dvos_lo = 0.0;
    real dvos_hi = 0.0;

    // integration time that the trip currents assume until the first decision: window and clear
    real t_integrate = 4.1e-6;

    // trip currents of the two thresholds in A, replica current at which each decision flips
    real i_lo_trip, i_hi_trip;

    // integrator state
    real v_rep1, v_rep3, v_ref3, v_ref1;
    real slope_rep1, slope_rep3, slope_ref3, slope_ref1;
    real t_last, t_release;
    bit  decided = 1'b0;

    function automatic real ramp(input real v, input real slope, input real dt, input real limit);
        ramp = v + slope * dt;
        if (ramp > limit) ramp = limit;
    endfunction

    task automatic load(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) value = given;
    endtask

    task automatic trips(input real t);
        real i_ref_diode;
        i_ref_diode = i_ref + i_ref_shunt;
        i_lo_trip = c_rep1 / (gain_rep1 * (1.0 + dgain_rep1) * t)
                    * (gain_ref3 * (1.0 + dgain_ref3) * i_ref_diode * t / c_ref3
                       + v_start_ref3 - v_start_rep1 + vos_lo + dvos_lo);
        i_hi_trip = c_rep3 / (gain_rep3 * (1.0 + dgain_rep3) * t)
                    * (gain_ref1 * (1.0 + dgain_ref1) * i_ref_diode * t / c_ref1
                       + v_start_ref1 - v_start_rep3 + vos_hi + dvos_hi);
    endtask

    // Brings the ramps up to now with the slopes of the last interval, then takes new slopes.
    task automatic advance;
        real dt, i_ref_diode, i_replica;
        dt = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        v_rep1 = ramp(v_rep1, slope_rep1, dt, v_clamp);
        v_rep3 = ramp(v_rep3, slope_rep3, dt, v_clamp);
        v_ref3 = ramp(v_ref3, slope_ref3, dt, v_clamp);
        v_ref1 = ramp(v_ref1, slope_ref1, dt, v_clamp);

        if (int_rst !== 1'b0) begin
            v_rep1 = 0.0;
            v_rep3 = 0.0;
            v_ref3 = 0.0;
            v_ref1 = 0.0;
            slope_rep1 = 0.0;
            slope_rep3 = 0.0;
            slope_ref3 = 0.0;
            slope_ref1 = 0.0;
        end else begin
            i_replica = (en_rep === 1'b1) ? i_rep : 0.0;
            i_ref_diode = i_ref + i_ref_shunt;
            slope_rep1 = gain_rep1 * (1.0 + dgain_rep1) * i_replica / c_rep1;
            slope_rep3 = gain_rep3 * (1.0 + dgain_rep3) * i_replica / c_rep3;
            slope_ref3 = gain_ref3 * (1.0 + dgain_ref3) * i_ref_diode / c_ref3;
            slope_ref1 = gain_ref1 * (1.0 + dgain_ref1) * i_ref_diode / c_ref1;
        end
    endtask

    // fitted parameters
    initial begin
        load("gain_rep1", gain_rep1);
        load("gain_rep3", gain_rep3);
        load("gain_ref3", gain_ref3);
        load("gain_ref1", gain_ref1);
        load("i_ref_shunt", i_ref_shunt);
        load("c_rep1", c_rep1);
        load("c_rep3", c_rep3);
        load("c_ref3", c_ref3);
        load("c_ref1", c_ref1);
        load("v_start_rep1", v_start_rep1);
        load("v_start_rep3", v_start_rep3);
        load("v_start_ref3", v_start_ref3);
        load("v_start_ref1", v_start_ref1);
        load("vos_lo", vos_lo);
        load("vos_hi", vos_hi);
        load("v_clamp", v_clamp);
        load("t_integrate", t_integrate);
        v_rep1 = 0.0;
        v_rep3 = 0.0;
        v_ref3 = 0.0;
        v_ref1 = 0.0;
        slope_rep1 = 0.0;
        slope_rep3 = 0.0;
        slope_ref3 = 0.0;
        slope_ref1 = 0.0;
        t_last = 0.0;
        t_release = -1.0;
        lo = 1'b0;
        hi = 1'b0;
        trips(t_integrate);
    end

    // integrators
    always @(i_rep, i_ref, en_rep, int_rst) begin
        advance;
        if (int_rst === 1'b0 && t_release < 0.0) begin
            t_release = $realtime;
            v_rep1 = v_start_rep1;
            v_rep3 = v_start_rep3;
            v_ref3 = v_start_ref3;
            v_ref1 = v_start_ref1;
        end
        if (int_rst !== 1'b0) t_release = -1.0;
        if (!decided) trips(t_integrate);
    end

    // comparator latches
    always @(posedge cmp_clr) begin
        lo <= 1'b0;
        hi <= 1'b0;
    end

    always @(posedge cmp_en) begin
        advance;
        lo <= v_rep1 - v_ref3 > vos_lo + dvos_lo;
        hi <= v_rep3 - v_ref1 > vos_hi + dvos_hi;
        if (t_release >= 0.0 && $realtime > t_release) begin
            trips(($realtime - t_release) * 1e-9);
            decided = 1'b1;
        end
    end

endmodule
