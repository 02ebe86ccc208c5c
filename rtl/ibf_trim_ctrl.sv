// Start-up trim controller

`timescale 1ns / 1ps

module ibf_trim_ctrl (
    input  logic        clk,       // 32.768 kHz, free running
    input  logic        rst_n,     // lrst_n of the always-on cells
    input  logic        cal,       // start on a rising edge
    input  logic        auto,      // at the start: 1 = search, 0 = test mode at b
    input  logic        eeg,       // unused: the always-on cells gate the range
    input  logic [4:0]  b,         // pin code
    input  logic [13:0] t,         // target count T, quarter cycles
    input  logic        cmp,       // 1 while V2 > V1
    output logic [4:0]  code,      // trial code, then the final code
    output logic        trim_en,
    output logic        drive_hi,  // V1 at u_hi
    output logic        done,
    output logic        fault,     // out of range or stuck comparator
    output logic [13:0] count      // round(4ab / (a + b)) of the last measurement
);

    localparam logic [11:0] WAIT_CYCLES = 12'd1024;  // vbp and the oscillator settle
    localparam logic [11:0] TIMEOUT     = 12'd4095;  // a half period this long: stuck comparator
    localparam logic [11:0] DIV_LAST    = 12'd16;    // steps 2 to 16 of S_ARITH divide

    // states
    localparam logic [3:0] S_IDLE   = 4'd0;
    localparam logic [3:0] S_WAIT   = 4'd1;
    localparam logic [3:0] S_DROP1  = 4'd2;
    localparam logic [3:0] S_DROP2  = 4'd3;
    localparam logic [3:0] S_MEAS_A = 4'd4;
    localparam logic [3:0] S_MEAS_B = 4'd5;
    localparam logic [3:0] S_ARITH  = 4'd6;
    localparam logic [3:0] S_PICK   = 4'd7;
    localparam logic [3:0] S_DONE   = 4'd8;
    localparam logic [3:0] S_OFF    = 4'd9;

    // search phases
    localparam logic [1:0] P_HI  = 2'd0;  // code 31 under test
    localparam logic [1:0] P_LO  = 2'd1;  // code 0 under test
    localparam logic [1:0] P_BIS = 2'd2;  // bisection
    localparam logic [1:0] P_OUT = 2'd3;  // out of range, ends at the end of S_ARITH

    // ---- on clk ----------------------------------------------------------------------------

    logic [1:0] rst_sync;
    logic       rst_i;
    logic [2:0] cal_sync;
    logic       start;
    logic       cal_level;

    // Release the reset on a clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_i = rst_sync[1];

    // Synchronise cal and mark its rising edge; start is high in the first cycle after reset
    // cal_sync resets to ones, so that a cal held high across the reset starts nothing more
    always_ff @(posedge clk or negedge rst_i)
        if (!rst_i) begin
            cal_sync <= 3'b111;
            start    <= 1'b1;
        end else begin
            cal_sync <= {cal_sync[1:0], cal};
            start    <= cal_sync[1] & ~cal_sync[2];
        end
    assign cal_level = cal_sync[1];

    // ---- clock gate --------------------------------------------------------------------------

    logic [3:0] state;
    logic       gate_en;
    logic       gclk;

    // Run the gated clock from a start until the controller is idle again
    assign gate_en = start | (state != S_IDLE);
    sky130_fd_sc_hd__dlclkp_1 u_clock_gate (.GCLK(gclk), .GATE(gate_en), .CLK(clk));

    // ---- on gclk: control --------------------------------------------------------------------

    logic [1:0]  cmp_sync;
    logic [1:0]  phase;
    logic        search;             // auto at the start
    logic [11:0] hc;                 // cycles since the last toggle, or since a step began
    logic        toggle, timeout, trim_next;
    logic        counting, n2, n3, n4, arith, arith_1, arith_div, arith_end;

    // Mark a change of the synchronised cmp: drive_hi holds its last value, inverted
    assign toggle    = (cmp_sync[1] == drive_hi);
    assign timeout   = (hc == TIMEOUT);
    assign trim_next = start | (trim_en & (state != S_OFF));

    // Name the edges that close the dropped period (n2), a (n3) and b (n4), and the steps of S_ARITH
    assign counting  = (state == S_DROP1) | (state == S_DROP2) | (state == S_MEAS_A) | (state == S_MEAS_B);
    assign n2        = (state == S_DROP2) & toggle;
    assign n3        = (state == S_MEAS_A) & toggle;
    assign n4        = (state == S_MEAS_B) & toggle;
    assign arith     = (state == S_ARITH);
    assign arith_1   = arith & (hc == 12'd1);
    assign arith_div = arith & (hc != 12'd1) & (hc <= DIV_LAST);
    assign arith_end = arith & (hc > DIV_LAST);

    // ---- on gclk: datapath (no reset: each register loads before it is read) -------------------

    logic [12:0]        a_s;         // a, then s = a + b
    logic [29:0]        acc;         // D while counting, then the division
    logic [20:0]        d_lo;        // D(lo), at most 2^21 - 1
    logic signed [21:0] d_hi;        // D(hi), at least -2^21
    logic [4:0]         lo, hi;      // bracket: D(lo) >= 0 >= D(hi)

    logic [11:0] mult;
    logic [14:0] sx, sy, ssum;
    logic [29:0] acc_sh, mx, my, msum;
    logic        sub;
    logic        d_neg, d_pos, d_fits, keep_lo, keep_hi, pick_lo, closed;
    logic [21:0] d_sat;
    logic [5:0]  lo_hi;
    logic [4:0]  mid;

    // Small adder: 4a - T for each cycle of b, -T for each cycle of a, and s = a + b at n4
    // (the first cycle of b, at n3, takes a from hc, as a_s loads it on that edge)
    assign mult = (state == S_MEAS_B) ? a_s[11:0] : (n3 ? hc : 12'd0);
    assign sx   = n4 ? {2'b00, a_s} : {1'b0, mult, 2'b00};
    assign sy   = n4 ? {3'b000, hc} : {1'b1, ~t};
    assign ssum = sx + sy + {14'd0, ~n4};

    // Main adder: accumulate D; form N' = 2D + s + 2^15 s; divide N' by 2s, non-restoring, with
    // R in acc[29:15] and L in acc[14:0]; add T to the quotient for count; add D(lo) and D(hi)
    // N' is positive and its quotient is round(D / s) + 2^14, so count = T + quotient modulo 2^14
    assign acc_sh = {acc[28:0], 1'b0};
    assign sub    = arith_div & ~acc[29];
    assign mx = (arith_1 | arith_div) ? acc_sh :
                n2                    ? 30'd0 :
                (state == S_PICK)     ? {9'd0, d_lo} :
                                        acc;
    assign my = arith_1               ? {1'b0, a_s, 2'b00, a_s} :
                arith_div             ? ({1'b0, a_s, 16'd0} ^ {30{sub}}) :
                arith_end             ? {16'd0, t} :
                (state == S_PICK)     ? {{8{d_hi[21]}}, d_hi} :
                                        {{15{ssum[14]}}, ssum};
    assign msum = mx + my + {29'd0, sub};

    // Sign of D, and D saturated to 22 bits
    // At the final bracket |D| is one code step of D, under 1.5e6 with every half period below
    // 4095 cycles, so the limit of 2^21 never acts in a search that ends without a time-out
    assign d_neg  = acc[29];
    assign d_pos  = ~acc[29] & (acc != 30'd0);
    assign d_fits = (acc[29:21] == 9'h000) | (acc[29:21] == 9'h1ff);
    assign d_sat  = d_fits ? acc[21:0] : (d_neg ? 22'h200000 : 22'h1fffff);

    // Move the bracket: code 31 may only be hi, code 0 only lo
    assign keep_hi = arith_1 & search & (phase != P_LO) & (phase == P_HI ? ~d_pos : d_neg);
    assign keep_lo = arith_1 & search & (phase != P_HI) & ~d_neg;

    // Pick lo when |D(lo)| <= |D(hi)|, that is D(lo) + D(hi) <= 0
    assign pick_lo = msum[29] | (msum == 30'd0);

    // Middle of the bracket; the bracket is closed when hi = lo + 1, where the middle is lo
    assign lo_hi  = lo + hi;
    assign mid    = lo_hi[5:1];
    assign closed = (mid == lo);

    always_ff @(posedge gclk) begin
        // Count cycles; a toggle in S_ARITH is not counted
        if (start | (state == S_WAIT && hc == WAIT_CYCLES) | (counting & toggle)) hc <= 12'd1;
        else if ((state == S_WAIT) | counting | arith)                           hc <= hc + 12'd1;

        // Accumulate, then divide, shifting in the quotient bit
        if (n2 | (state == S_MEAS_A) | ((state == S_MEAS_B) & ~toggle) | arith_1) acc <= msum;
        else if (arith_div) acc <= {msum[29:1], ~msum[29]};

        // Keep a, then s
        if (n3)      a_s <= {1'b0, hc};
        else if (n4) a_s <= ssum[12:0];

        // Keep D at the ends of the bracket
        if (keep_hi) begin
            hi   <= code;
            d_hi <= d_sat;
        end
        if (keep_lo) begin
            lo   <= code;
            d_lo <= d_sat[20:0];
        end
    end

    // ---- on gclk: sequence -------------------------------------------------------------------

    always_ff @(posedge gclk or negedge rst_i) begin
        if (!rst_i) begin
            state    <= S_IDLE;
            phase    <= P_HI;
            search   <= 1'b1;
            code     <= 5'd16;
            trim_en  <= 1'b0;
            drive_hi <= 1'b0;
            done     <= 1'b0;
            fault    <= 1'b0;
            count    <= 14'd0;
            cmp_sync <= 2'b00;
        end else begin
            // Synchronise cmp, and follow it with drive_hi in trim mode
            cmp_sync <= {cmp_sync[0], cmp};
            drive_hi <= trim_next & ~cmp_sync[1];
            trim_en  <= trim_next;

            if (start) begin
                // Start a search at 31, or the test mode at b
                state  <= S_WAIT;
                phase  <= P_HI;
                search <= auto;
                code   <= auto ? 5'd31 : b;
                done   <= 1'b0;
                fault  <= 1'b0;
            end else begin
                case (state)
                    S_WAIT: if (hc == WAIT_CYCLES) state <= S_DROP1;

                    S_DROP1, S_DROP2, S_MEAS_A, S_MEAS_B: begin
                        if (timeout) begin
                            // Stop on a stuck comparator
                            state <= S_OFF;
                            done  <= 1'b1;
                            fault <= 1'b1;
                        end else if (toggle) begin
                            // Step on: S_DROP1 to S_ARITH are numbered in order
                            state <= state + 4'd1;
                        end
                    end

                    S_ARITH: begin
                        // Judge D: out of range at 31 if D > 0, at 0 if D < 0
                        if (arith_1 & search & (phase == P_HI)) phase <= d_pos ? P_OUT : P_LO;
                        if (arith_1 & search & (phase == P_LO)) phase <= d_neg ? P_OUT : P_BIS;

                        if (arith_end) begin
                            count <= msum[13:0];
                            if (!search) begin
                                // Measure again while cal is high, at the pin code of the moment
                                if (cal_level) begin
                                    code  <= b;
                                    state <= S_DROP1;
                                end else begin
                                    state <= S_DONE;
                                end
                            end else if (phase == P_OUT) begin
                                state <= S_OFF;
                                done  <= 1'b1;
                                fault <= 1'b1;
                            end else if (phase == P_LO) begin
                                code  <= 5'd0;
                                state <= S_DROP1;
                            end else if (closed) begin
                                state <= S_PICK;
                            end else begin
                                code  <= mid;
                                state <= S_DROP1;
                            end
                        end
                    end

                    S_PICK: begin
                        // Take the end of the bracket with the smaller |D|
                        code  <= pick_lo ? lo : hi;
                        state <= S_DONE;
                    end

                    S_DONE: begin
                        done  <= 1'b1;
                        state <= S_OFF;
                    end

                    S_OFF: state <= S_IDLE;

                    default: ;
                endcase
            end
        end
    end

endmodule
