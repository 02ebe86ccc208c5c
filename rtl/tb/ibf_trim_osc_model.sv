// Behavioural trim oscillator: OTA C on the V2 node, the V1 and V3 clamps, the comparator

`timescale 1ns / 1ps

module ibf_trim_osc_model (
    input  logic       trim,      // isolated trim_en: clamps, levels and comparator on
    input  logic       drive_hi,  // isolated drive_hi: V1 at u_hi, else u_lo
    input  logic       range,     // 1 = EEG: gm divided by 3.2
    input  logic       pd,        // power-down: no bias
    input  logic [4:0] dac,       // code at the DAC
    output logic       cmp        // 1 while V2 > V1, delayed by td
);

    localparam real GM16 = 24.4e-9;  // S, OTA C at code 16, ECG, nominal die
    localparam real C2   = 54e-12;   // F, V2 node total

    // Die (the bench sets these)
    real gm_scale   = 1.0;     // gm of this die against nominal, at start-up
    real c2         = C2;      // F
    real vh         = 17e-3;   // V, u_hi - u_mid
    real vl         = 17e-3;   // V, u_mid - u_lo
    real vos        = 0.0;     // V, OTA C input offset
    real td         = 5e-6;    // s, comparator delay
    real bias_delay = 25e-3;   // s, vbp settling after power-up or a release of pd
    int  stuck      = 0;       // 0 = working, 1 = cmp stuck at 0, 2 = stuck at 1

    // State: V2 and V1 from u_mid, V3 held at u_mid
    real     v2 = 0.0;
    real     v1 = 0.0;
    real     slope = 0.0;      // V/s
    realtime t0 = 0;           // time of v2, ns
    realtime t_bias = 0;       // bias good from here, ns
    logic    raw = 1'b0;       // V2 > V1 at the comparator's input
    logic    raw_late = 1'b0;  // raw after td
    logic    trim_was = 1'b0;

    function automatic real gm_now();
        if (pd || $realtime < t_bias) return 0.0;
        return gm_scale * GM16 * (46.5 + dac) / 62.5 / (range ? 3.2 : 1.0);
    endfunction

    // Mark the start of the bias after power-up and after each release of pd
    initial t_bias = bias_delay * 1e9;
    always @(negedge pd) t_bias = $realtime + bias_delay * 1e9;

    // Delay the comparator
    always @(raw) raw_late <= #(td * 1e9) raw;

    always_comb begin
        if (stuck == 1)      cmp = 1'b0;
        else if (stuck == 2) cmp = 1'b1;
        else                 cmp = trim & raw_late;
    end

    // Integrate V2 between events: a crossing of V1, the start of the bias, a change of an input
    initial begin
        real wait_ns, v1_new;
        bit  planned, crossed;
        forever begin
            // Plan the next crossing, or the start of the bias
            wait_ns = 1e15;
            planned = 1'b0;
            if (trim && !raw && slope > 0.0) begin
                wait_ns = (v1 - v2) / slope * 1e9;
                planned = 1'b1;
            end
            if (trim && raw && slope < 0.0) begin
                wait_ns = (v2 - v1) / -slope * 1e9;
                planned = 1'b1;
            end
            if (wait_ns < 0.0) wait_ns = 0.0;
            if (t_bias > $realtime && t_bias - $realtime < wait_ns) begin
                wait_ns = t_bias - $realtime;
                planned = 1'b0;
            end
            crossed = 1'b0;
            fork
                begin #(wait_ns); crossed = 1'b1; end
                @(trim, drive_hi, range, pd, dac);
            join_any
            disable fork;

            // Bring V2 to now, exactly onto V1 at a crossing
            v2 = v2 + slope * ($realtime - t0) * 1e-9;
            t0 = $realtime;
            if (crossed && planned) begin
                v2  = v1;
                raw = ~raw;
            end

            // Start V2 at u_mid when trim mode begins
            if (trim && !trim_was) begin
                v2  = 0.0;
                raw = 1'b0;
            end
            trim_was = trim;

            // Take the new level of V1 and the new slope
            v1_new = trim ? (drive_hi ? vh : -vl) : 0.0;
            if (v1_new != v1) raw = (v2 > v1_new);
            v1    = v1_new;
            slope = trim ? gm_now() * (v1 + vos) / c2 : 0.0;
        end
    end

endmodule
