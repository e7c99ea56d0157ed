// Self-checking testbench of cal_seq around the monitor model

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 100.0;
    localparam real I_REF  = 100e-9;

    // bench signals
    logic       clk_cal = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;
    logic       wake = 1'b0;
    real        wake_width = 10.0;
    real        i_rep = 100e-9;
    real        i_ref = I_REF;

    logic       lo, hi, model_lo, model_hi;
    logic       forcing = 1'b0;
    logic [1:0] forced_pair = 2'b10;
    logic [1:0] shown_pair = 2'b01;

    logic       ready, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en;
    logic [1:0] bin;

`ifdef SEQ_SIZES
    cal_seq #(`SEQ_SIZES) dut (
`else
    cal_seq dut (
`endif
        .clk_cal, .rst_n, .wake, .lo, .hi,
        .ready, .bin, .rbb, .zbb, .fbb, .en_rep, .int_rst, .cmp_clr, .cmp_en
    );

    lmon_model model (
        .en_rep, .int_rst, .cmp_clr, .cmp_en, .i_rep, .i_ref,
        .lo(model_lo), .hi(model_hi)
    );

    // A forced pair shows its complement outside the evaluate cycle, so a sample taken one
    // cycle early or late reads the wrong pair.
    assign {lo, hi} = forcing ? shown_pair : {model_lo, model_hi};
    always @(posedge cmp_en) shown_pair = forced_pair;
    always @(negedge cmp_en) #1 shown_pair = ~forced_pair;

    // 10 MHz clock that can be held at either level
    always #(PERIOD / 2) if (clock_on) clk_cal = ~clk_cal;

    always @(posedge wake) #(wake_width) wake = 1'b0;

    // edge counts and times
    int      edges = 0, gated_edges = 0, ready_rises = 0, edges_at_ready = 0;
    realtime last_clock_rise = -1.0, ready_rise_time = -1.0, ready_fall_time = -1.0;

    always @(posedge clk_cal) begin
        edges++;
        last_clock_rise = $realtime;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_time = $realtime;
        edges_at_ready = edges;
    end

    always @(negedge ready) ready_fall_time = $realtime;

    // check counts, in total and for each part of the run
    localparam int POWER_UP = 0, PAIRS = 1, RESTART = 2, STOPPED_CLOCK = 3, RESET = 4, SWEEP = 5;
    int checks = 0, failures = 0, part = POWER_UP;
    int part_failures [6] = '{0, 0, 0, 0, 0, 0};

    function automatic string part_name(input int index);
        case (index)
            POWER_UP:      return "power_up";
            PAIRS:         return "pairs";
            RESTART:       return "restart";
            STOPPED_CLOCK: return "stopped_clock";
            RESET:         return "reset";
            default:       return "sweep";
        endcase
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            part_failures[part]++;
            if (failures <= 60) $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // The gated clock may only rise with clk_cal and fall with it.
    always @(posedge dut.gclk) begin : gated_rise
        realtime rise;
        gated_edges++;
        rise = $realtime;
        #0.001;
        check(last_clock_rise == rise, "gated clock rises only with clk_cal");
    end

    always @(negedge dut.gclk) check(clk_cal === 1'b0, "gated clock falls only with clk_cal");

    // bin and code tables
    function automatic logic [1:0] bin_of(input logic [1:0] pair);
        case (pair)
            2'b10:   return 2'b00;
            2'b00:   return 2'b01;
            2'b11:   return 2'b10;
            default: return 2'b11;
        endcase
    endfunction

    function automatic logic [2:0] code_of(input logic [1:0] value);
        case (value)
            2'b01:   return 3'b001;
            2'b10:   return 3'b100;
            default: return 3'b010;
        endcase
    endfunction

    // Every output known and the code matching the bin at every falling edge after reset. The
    // table's codes are one-hot, so a match also shows the code one-hot.
    bit reset_seen = 1'b0;
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk_cal) if (reset_seen) begin
        check((^{ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en}) !== 1'bx,
              $sformatf("outputs known: ready %b bin %b code %b%b%b controls %b%b%b%b",
                        ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en));
        check({rbb, zbb, fbb} === code_of(bin),
              $sformatf("code %b%b%b one-hot and matching bin %b", rbb, zbb, fbb, bin));
    end

    // step lengths, from the sequencer itself
    int n_settle, n_win, n_bias, n_apply, n_ready;

    // {en_rep, int_rst, cmp_clr, cmp_en} at edge j after the wake
    function automatic logic [3:0] controls_at(input int j);
        if (j < 4)                        return 4'b0100;
        if (j < 4 + n_settle)             return 4'b1100;
        if (j < 4 + n_settle + n_win)     return 4'b1000;
        if (j == 4 + n_settle + n_win)    return 4'b1010;
        if (j == 5 + n_settle + n_win)    return 4'b1001;
        return 4'b0100;
    endfunction

    // calibration under way
    int         wake_edge, gated_at_wake, rises_at_wake;
    realtime    wake_time;
    logic [1:0] bin_at_wake;

    // One expected calibration: edge j counted from its origin, the gated edges counted there,
    // and the bin before its own apply edge.
    typedef struct packed {
        int         origin;
        int         gated_origin;
        logic [1:0] bin_before;
        int         carry;
        logic [1:0] carry_bin;
    } plan_t;

    function automatic plan_t plan_from_wake();
        plan_t plan;
        plan.origin = wake_edge;
        plan.gated_origin = gated_at_wake;
        plan.bin_before = bin_at_wake;
        plan.carry = -1;
        plan.carry_bin = bin_at_wake;
        return plan;
    endfunction

    // Mismatches at the present edge against a plan; empty when every output is as expected.
    // A restarted calibration keeps the interrupted one running for the two synchroniser edges
    // (plan.carry is the interrupted one's edge count at the second wake), so that one can still
    // reach its own apply edge.
    function automatic string mismatches(input plan_t plan, input logic [1:0] bin_new);
        string      text;
        int         j;
        logic [3:0] controls;
        logic [1:0] bin_expected;
        j = edges - plan.origin;
        text = "";
        controls = controls_at(j);
        bin_expected = plan.bin_before;
        if (plan.carry >= 0 && j <= 2) begin
            controls = controls_at(plan.carry + j > n_ready ? n_ready : plan.carry + j);
        end
        if (plan.carry >= 0 && plan.carry < n_apply && plan.carry + (j < 2 ? j : 2) >= n_apply)
            bin_expected = plan.carry_bin;
        if (j >= n_apply) bin_expected = bin_new;

        if ({en_rep, int_rst, cmp_clr, cmp_en} !== controls)
            text = {text, $sformatf(" en_rep,int_rst,cmp_clr,cmp_en %b%b%b%b not %b",
                                    en_rep, int_rst, cmp_clr, cmp_en, controls)};
        if (bin !== bin_expected || {rbb, zbb, fbb} !== code_of(bin_expected))
            text = {text, $sformatf(" bin %b code %b%b%b not %b %b", bin, rbb, zbb, fbb,
                                    bin_expected, code_of(bin_expected))};
        if (gated_edges - plan.gated_origin != j)
            text = {text, $sformatf(" %0d gated edges not %0d", gated_edges - plan.gated_origin, j)};
        if (j < n_ready && (ready !== 1'b0 || ready_rises != rises_at_wake))
            text = {text, $sformatf(" ready %b with %0d rises, not low", ready, ready_rises - rises_at_wake)};
        if (j == n_ready && (ready !== 1'b1 || ready_rises != rises_at_wake + 1
                             || ready_rise_time != last_clock_rise))
            text = {text, $sformatf(" ready %b with %0d rises, not rising at this edge",
                                    ready, ready_rises - rises_at_wake)};
        return text;
    endfunction

    // fixed-seed phases and widths
    int seed = 20261223;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($dist_uniform(seed, 0, 1000000) / 1000000.0);
    endfunction

    // Raises wake now; ready must fall in the same time step, clock or no clock.
    task automatic pulse_wake(input real width, input string label);
        logic was_ready;
        was_ready = ready;
        wake_edge = edges;
        gated_at_wake = gated_edges;
        rises_at_wake = ready_rises;
        bin_at_wake = bin;
        wake_time = $realtime;
        wake_width = width;
        wake = 1'b1;
        #0.001;
        check(ready === 1'b0, {label, ": ready low 1 ps after the wake edge"});
        if (was_ready === 1'b1)
            check(ready_fall_time == wake_time, {label, ": ready falls with the wake edge"});
    endtask

    // Checks every edge up to edge last of a plan.
    task automatic follow(input plan_t plan, input int last, input logic [1:0] bin_new,
                          input string label);
        string text;
        while (edges - plan.origin < last) begin
            @(posedge clk_cal);
            #0.001;
            text = mismatches(plan, bin_new);
            check(text == "", $sformatf("%s, edge %0d:%s", label, edges - plan.origin, text));
        end
    endtask

    // clk_cal running into the closed gate with ready and the code held
    task automatic retention(input int cycles, input string label);
        int         gated, rises;
        logic [1:0] held;
        gated = gated_edges;
        rises = ready_rises;
        held = bin;
        repeat (cycles) begin
            @(posedge clk_cal);
            #0.001;
            check(gated_edges == gated, {label, ": no gated clock edge in retention"});
            check(ready === 1'b1 && ready_rises == rises, {label, ": ready held in retention"});
            check({en_rep, int_rst, cmp_clr, cmp_en} === 4'b0100, {label, ": monitor idle in retention"});
            check(bin === held && {rbb, zbb, fbb} === code_of(held), {label, ": code held in retention"});
        end
    endtask

    // A decision already shown in an evaluate cycle stays until that cycle ends.
    task automatic show_pair(input logic [1:0] pair);
        forcing = 1'b1;
        forced_pair = pair;
        if (cmp_en !== 1'b1) shown_pair = ~pair;
    endtask

    // one calibration of a forced pair, wake at a random phase
    task automatic calibrate(input logic [1:0] pair, input string label);
        show_pair(pair);
        @(posedge clk_cal);
        #(uniform(0.5, 99.5));
        pulse_wake(uniform(2.0, 500.0), label);
        follow(plan_from_wake(), n_ready, bin_of(pair), label);
        retention(3 + $dist_uniform(seed, 0, 9), label);
    endtask

    // A second wake within the cycle after edge cycle of a calibration restarts it. Within the
    // sync step nothing has been measured yet, so there the sequencer may also carry on with the
    // calibration already under way, as long as it reads the comparators after the second wake.
    // The pair changes at the second wake, so an evaluate cycle still to come shows the new one.
    task automatic restart(input int cycle, input string step);
        string      label, restarted, carried;
        plan_t      first, second;
        logic [1:0] pair_one, pair_two;
        label = $sformatf("wake in %s (edge %0d)", step, cycle);
        pair_one = cycle % 2 ? 2'b00 : 2'b11;
        pair_two = cycle % 2 ? 2'b11 : 2'b00;
        calibrate(2'b10, {label, ", calibration before"});
        show_pair(pair_one);
        @(posedge clk_cal);
        if (cycle == 0) begin
            #(uniform(5.0, 30.0));
            pulse_wake(uniform(2.0, 10.0), label);
            first = plan_from_wake();
            #(uniform(15.0, 50.0));
        end else begin
            #(uniform(5.0, 70.0));
            pulse_wake(uniform(2.0, 20.0), label);
            first = plan_from_wake();
            follow(first, cycle, bin_of(pair_one), {label, ", before the second wake"});
            #(uniform(25.0, 95.0));
        end

        show_pair(pair_two);
        pulse_wake(uniform(2.0, 20.0), {label, ", second wake"});
        second = plan_from_wake();
        second.carry = edges - first.origin;
        second.carry_bin = second.carry < 5 + n_settle + n_win ? bin_of(pair_two) : bin_of(pair_one);

        if (cycle > 3) begin
            follow(second, n_ready, bin_of(pair_two), label);
        end else begin
            // both readings side by side until the calibration ends
            restarted = "";
            carried = "";
            while (edges - second.origin < n_ready) begin
                string text;
                @(posedge clk_cal);
                #0.001;
                text = mismatches(second, bin_of(pair_two));
                if (text != "" && restarted == "")
                    restarted = $sformatf("edge %0d after the second wake:%s", edges - second.origin, text);
                if (edges - first.origin <= n_ready) begin
                    text = mismatches(first, bin_of(pair_two));
                    if (text != "" && carried == "")
                        carried = $sformatf("edge %0d after the first wake:%s", edges - first.origin, text);
                end
            end
            check(restarted == "" || carried == "",
                  {label, ": neither restarted (", restarted, ") nor carried on (", carried, ")"});
        end
        if (ready === 1'b1) retention(3, label);
    endtask

    // Ready must fall with a wake while clk_cal is held, and the calibration start when it runs.
    task automatic wake_on_stopped_clock(input logic level);
        string label;
        label = $sformatf("wake with clk_cal held %s", level ? "high" : "low");
        show_pair(level ? 2'b11 : 2'b00);
        if (level) @(posedge clk_cal); else @(negedge clk_cal);
        #10;
        clock_on = 1'b0;
        #(uniform(500.0, 1500.0));
        pulse_wake(uniform(2.0, 200.0), label);
        #2000;
        check(ready === 1'b0 && edges == wake_edge && gated_edges == gated_at_wake
              && {en_rep, int_rst, cmp_clr, cmp_en} === 4'b0100 && bin === bin_at_wake,
              {label, ": ready stays low and nothing moves until clk_cal runs"});
        clock_on = 1'b1;
        follow(plan_from_wake(), n_ready, bin_of(forced_pair), label);
        retention(5, label);
    endtask

    // Asserts rst_n within the cycle after edge cycle of a calibration (or in retention for -1).
    task automatic reset_in(input int cycle, input string step, input bit wake_in_reset);
        string label;
        int    gated;
        label = $sformatf("reset in %s", step);
        calibrate(2'b00, {label, ", slow die before"});
        show_pair(2'b11);
        if (cycle >= 0) begin
            @(posedge clk_cal);
            #(uniform(5.0, 70.0));
            pulse_wake(uniform(2.0, 20.0), label);
            follow(plan_from_wake(), cycle, bin_of(2'b11), label);
        end else begin
            @(posedge clk_cal);
        end
        #(uniform(10.0, 90.0));
        rst_n = 1'b0;
        #0.001;
        check({ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en} === 10'b0_00_010_0100,
              $sformatf("%s: ZBB, ready low and monitor idle at once, not ready %b bin %b code %b%b%b controls %b%b%b%b",
                        label, ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en));

        // held in reset, with a wake that must be ignored
        gated = gated_edges;
        if (wake_in_reset) begin
            #(uniform(20.0, 60.0));
            wake_width = uniform(2.0, 30.0);
            wake = 1'b1;
        end
        repeat (3) begin
            @(posedge clk_cal);
            #0.001;
            check({ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en} === 10'b0_00_010_0100
                  && gated_edges == gated, {label, ": held in reset with no gated clock edge"});
        end
        #(uniform(5.0, 95.0));
        rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk_cal);
            #0.001;
            check({ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en} === 10'b0_00_010_0100
                  && gated_edges == gated, {label, ": idle after reset until a wake"});
        end
        calibrate(2'b11, {label, ", leaky die after"});
    endtask

    // die current sweep through the model
    int sweep_points = 0;

    task automatic sweep();
        real trip_lo, trip_hi, current;
        real currents[$];
        logic [1:0] expected;
        forcing = 1'b0;
        trip_lo = model.i_lo_trip;
        trip_hi = model.i_hi_trip;
        check(trip_lo > 3e-9 && trip_hi > trip_lo && trip_hi < 3e-6,
              $sformatf("model trips %g and %g A inside the sweep", trip_lo, trip_hi));
        $display("i_lo_trip_na = %.4f", trip_lo * 1e9);
        $display("i_hi_trip_na = %.4f", trip_hi * 1e9);

        // 1 nA to 10 uA, 12 a decade, and 2 % either side of each trip
        for (int k = 0; k <= 48; k++) currents.push_back(1e-9 * 10.0 ** (k / 12.0));
        currents.push_back(0.98 * trip_lo);
        currents.push_back(1.02 * trip_lo);
        currents.push_back(0.98 * trip_hi);
        currents.push_back(1.02 * trip_hi);

        foreach (currents[k]) begin
            current = currents[k];
            if ((current / trip_lo > 0.99 && current / trip_lo < 1.01)
                || (current / trip_hi > 0.99 && current / trip_hi < 1.01)) continue;
            expected = current < trip_lo ? 2'b01 : current < trip_hi ? 2'b00 : 2'b10;
            i_rep = current;
            @(posedge clk_cal);
            #(uniform(0.5, 99.5));
            pulse_wake(uniform(2.0, 300.0), $sformatf("die of %.4g nA", current * 1e9));
            follow(plan_from_wake(), n_ready, expected, $sformatf("die of %.4g nA", current * 1e9));
            retention(2, $sformatf("die of %.4g nA", current * 1e9));
            sweep_points++;
        end
    endtask

    // every ordered pair of pairs, each pair after each other and itself
    localparam logic [33:0] PAIR_ORDER = {2'b10, 2'b10, 2'b00, 2'b10, 2'b11, 2'b10, 2'b01, 2'b00,
                                          2'b00, 2'b11, 2'b00, 2'b01, 2'b11, 2'b11, 2'b01, 2'b01,
                                          2'b10};

    int wake_to_ready = -1;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        n_settle = dut.N_SETTLE;
        n_win = dut.N_WIN;
        n_bias = dut.N_BIAS;
        n_apply = 6 + n_settle + n_win;
        n_ready = n_apply + n_bias;

        // reset from power-up, then idle with no wake
        #1 rst_n = 1'b0;
        #(5 * PERIOD + 22.0);
        check({ready, bin, rbb, zbb, fbb, en_rep, int_rst, cmp_clr, cmp_en} === 10'b0_00_010_0100
              && gated_edges == 0, "power-up reset: ZBB, ready low, no gated clock edge");
        rst_n = 1'b1;
        repeat (8) @(posedge clk_cal);
        #0.001;
        check(gated_edges == 0 && ready === 1'b0, "no gated clock edge and ready low before the first wake");

        // pair table, every transition
        part = PAIRS;
        for (int k = 16; k >= 0; k--) begin
            logic [1:0] pair;
            pair = PAIR_ORDER[2 * k +: 2];
            calibrate(pair, $sformatf("pair lo %b hi %b", pair[1], pair[0]));
            if (k == 16) wake_to_ready = edges_at_ready - wake_edge;
        end

        // a wake in every step
        part = RESTART;
        restart(0, "sync");
        restart(1, "sync");
        restart(2, "sync");
        restart(3, "sync, handing over");
        restart(4, "settle");
        restart(3 + n_settle / 2, "settle");
        restart(3 + n_settle, "settle");
        restart(4 + n_settle, "window");
        restart(4 + n_settle + n_win / 2, "window");
        restart(3 + n_settle + n_win, "window");
        restart(4 + n_settle + n_win, "clear");
        restart(5 + n_settle + n_win, "evaluate");
        restart(n_apply, "apply");
        restart(n_apply + n_bias / 2, "apply");
        restart(n_ready - 1, "apply");

        // wake with the clock stopped
        part = STOPPED_CLOCK;
        wake_on_stopped_clock(1'b0);
        wake_on_stopped_clock(1'b1);

        // reset in every state
        part = RESET;
        reset_in(-1, "retention", 1'b1);
        reset_in(0, "sync", 1'b0);
        reset_in(2, "sync", 1'b1);
        reset_in(3, "sync, handing over", 1'b0);
        reset_in(4 + n_settle / 2, "settle", 1'b1);
        reset_in(4 + n_settle + n_win / 2, "window", 1'b0);
        reset_in(4 + n_settle + n_win, "clear", 1'b1);
        reset_in(5 + n_settle + n_win, "evaluate", 1'b0);
        reset_in(n_apply + n_bias / 2, "apply", 1'b1);

        // long retention, then the die sweep
        part = SWEEP;
        calibrate(2'b10, "before a long retention");
        retention(100, "long retention");
        sweep();

        $display("wake_to_ready_cycles = %0d", wake_to_ready);
        $display("sweep_points = %0d", sweep_points);
        for (int index = POWER_UP; index <= SWEEP; index++)
            $display("failures_%s = %0d", part_name(index), part_failures[index]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("seq_tb complete");
        $finish;
    end

    // A hang ends the run without its summary, which the bench script treats as a failed run.
    initial begin
        #20ms;
        $display("seq_tb stopped by its watchdog at %0t", $realtime);
        $finish;
    end

endmodule
