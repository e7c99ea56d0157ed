// Calibration sequencer of the leakage monitor. Each rising edge of wake steps an asynchronous
// request count, which pulls ready low at once and opens a kit clock gate on clk_cal. The sequencer
// then enables the replica, releases the integrators for a fixed window, clears and strobes the two
// comparators, turns their pair into a bias code and raises ready once the p-well has had N_BIAS
// cycles to settle; the clock gate closes again when nothing is pending. A wake during a calibration
// restarts it, and with rst_n low the code is ZBB.

`timescale 1ns / 1ps

module cal_seq #(
    parameter int N_SETTLE = 10,
    parameter int N_WIN    = 40,
    parameter int N_BIAS   = 11
) (
    input  logic       clk_cal,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       lo,
    input  logic       hi,
    output logic       ready,
    output logic [1:0] bin,
    output logic       rbb,
    output logic       zbb,
    output logic       fbb,
    output logic       en_rep,
    output logic       int_rst,
    output logic       cmp_clr,
    output logic       cmp_en
);

    typedef enum logic [2:0] {
        IDLE,
        ACK,
        SETTLE,
        WINDOW,
        CLEAR,
        EVAL,
        APPLY
    } state_t;

    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic [1:0] request, acknowledge;
    logic [1:0] request_meta, request_sync;
    logic       ready_q;
    logic       gate_enable, gclk;

    // Wake edges are counted in a two-bit Gray code rather than toggled, because two wakes within
    // one cycle of clk_cal would cancel a toggle and no calibration would run. One bit changes at
    // each edge, so the synchroniser always sees a valid count.
    always_ff @(posedge wake or negedge rst_n)
        if (!rst_n) request <= 2'b00;
        else        request <= {request[0], ~request[1]};

    // clock gate
    assign gate_enable = (request != acknowledge) | (state != IDLE);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk_cal),
        .GATE(gate_enable),
        .GCLK(gclk)
    );

    // request synchroniser
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            request_meta <= 2'b00;
            request_sync <= 2'b00;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
        end

    // Ready falls with the request itself, before any clock edge. The acknowledge lags the
    // clearing of ready_q by one cycle (state ACK), so the AND below cannot pulse high.
    assign ready = ready_q & (request == acknowledge);

    // next state
    always_comb begin
        state_next = state;
        count_next = count + 6'd1;
        case (state)
            IDLE:   count_next = '0;
            ACK:    begin state_next = SETTLE; count_next = '0; end
            SETTLE: if (count == 6'(N_SETTLE - 1)) begin state_next = WINDOW; count_next = '0; end
            WINDOW: if (count == 6'(N_WIN - 1))    begin state_next = CLEAR;  count_next = '0; end
            CLEAR:  begin state_next = EVAL;  count_next = '0; end
            EVAL:   begin state_next = APPLY; count_next = '0; end
            APPLY:  if (count == 6'(N_BIAS - 1))   begin state_next = IDLE;   count_next = '0; end
            default: begin state_next = IDLE; count_next = '0; end
        endcase
        if (request_sync != acknowledge && state != ACK) begin
            state_next = ACK;
            count_next = '0;
        end
    end

    // state, outputs and code
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            acknowledge <= 2'b00;
            ready_q     <= 1'b0;
            en_rep      <= 1'b0;
            int_rst     <= 1'b1;
            cmp_clr     <= 1'b0;
            cmp_en      <= 1'b0;
            bin         <= 2'b00;
            {rbb, zbb, fbb} <= 3'b010;
        end else begin
            state   <= state_next;
            count   <= count_next;
            en_rep  <= state_next == SETTLE || state_next == WINDOW
                       || state_next == CLEAR || state_next == EVAL;
            int_rst <= !(state_next == WINDOW || state_next == CLEAR || state_next == EVAL);
            cmp_clr <= state_next == CLEAR;
            cmp_en  <= state_next == EVAL;

            if (state == ACK) acknowledge <= request_sync;

            if (state_next == ACK || state_next == SETTLE) ready_q <= 1'b0;
            else if (state == APPLY && state_next == IDLE) ready_q <= 1'b1;

            // pair (lo, hi) to bin and code
            if (state == EVAL && state_next == APPLY)
                case ({lo, hi})
                    2'b10: begin bin <= 2'b00; {rbb, zbb, fbb} <= 3'b010; end
                    2'b00: begin bin <= 2'b01; {rbb, zbb, fbb} <= 3'b001; end
                    2'b11: begin bin <= 2'b10; {rbb, zbb, fbb} <= 3'b100; end
                    default: begin bin <= 2'b11; {rbb, zbb, fbb} <= 3'b010; end
                endcase
        end

endmodule
