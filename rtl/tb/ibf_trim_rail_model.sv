// Behavioural always-on cells of the start-up trim

`timescale 1ns / 1ps

module ibf_trim_rail_model #(
    parameter real RAIL_UP_NS   = 1000.0,  // header on to vddl up: a few pF from vdd
    parameter real RAIL_GOOD_NS = 4000.0   // header on to rail_good, after the rail is up
) (
    input  logic       rst_n,
    input  logic       cal,
    input  logic       auto,
    input  logic       eeg,
    input  logic       pd,
    input  logic [4:0] b,
    input  logic [4:0] l_code,      // raw logic outputs, x while the rail is down
    input  logic       l_trim_en,
    input  logic       l_drive_hi,
    input  logic       l_done,
    input  logic       l_fault,
    output logic [4:0] dac,
    output logic       range,
    output logic       trim_en,
    output logic       drive_hi,
    output logic       done,
    output logic       fault,
    output logic       rail_up,     // vddl up: the logic's outputs are defined
    output logic       lrst_n
);

    logic       req = 1'bx;         // request latch, x until the first rst_n
    logic       header, rail_good, clear;
    logic [4:0] code_iso, code_latch;
    logic       done_iso, fault_iso, fault_bit;
    realtime    t_on = 0;

    // Set the request on a rising cal or a release of rst_n, only while pd = 0; rst_n dominates
    always @(rst_n) req = (rst_n === 1'b1) ? !pd : 1'b0;
    always @(posedge cal)   if (rst_n && !pd) req = 1'b1;
    always @(posedge clear) if (rst_n) req = 1'b0;

    // Switch the header; the rail rises, then rail_good, and both fall with the header
    assign header = req & ~pd;
    initial begin
        rail_up   = 1'b0;
        rail_good = 1'b0;
    end
    always @(header) begin
        if (header !== 1'b1) begin
            rail_up   = 1'b0;
            rail_good = 1'b0;
        end else begin
            t_on = $realtime;
            fork
                begin #(RAIL_UP_NS);   if (header === 1'b1 && $realtime - t_on >= RAIL_UP_NS - 1.0)   rail_up = 1'b1;   end
                begin #(RAIL_GOOD_NS); if (header === 1'b1 && $realtime - t_on >= RAIL_GOOD_NS - 1.0) rail_good = 1'b1; end
            join_none
        end
    end

    // Hold the logic in reset until the rail is good
    assign lrst_n = rst_n & req & ~pd & rail_good;

    // Isolate every logic output with lrst_n
    assign code_iso  = l_code & {5{lrst_n}};
    assign trim_en   = l_trim_en & lrst_n;
    assign drive_hi  = l_drive_hi & lrst_n;
    assign done_iso  = l_done & lrst_n;
    assign fault_iso = l_fault & lrst_n;

    // Clear the request one clock after done, when trim_en has fallen
    assign clear = done_iso & ~trim_en;

    // Latch the code on the strobe without fault, and the fault bit on the strobe
    // (strobe = done and auto, written out in each latch so that it closes in the step where lrst_n falls)
    always_latch begin
        if (!rst_n)                                  code_latch = 5'd16;
        else if (l_done && lrst_n && auto && !l_fault) code_latch = l_code;
    end
    always_latch begin
        if (!rst_n)                                  fault_bit = 1'b0;
        else if (l_done && lrst_n && auto)           fault_bit = l_fault;
        else if (req && !lrst_n)                     fault_bit = 1'b0;
    end

    // Select the DAC's code, the range and the pins
    assign dac   = trim_en ? code_iso : (auto ? code_latch : b);
    assign range = eeg & ~trim_en;
    assign done  = ~req;
    assign fault = fault_bit;

endmodule
