// Bench wrapper of ibf_trim_ctrl for ngspice's d_cosim

`timescale 1ns / 1ps

// One input and one output vector: the first node of each bracket list is the most significant bit.
//   inputs  [pgood clk rst_n cal auto eeg b4 b3 b2 b1 b0 t13 ... t0 cmp]        26 nodes
//   outputs [code4 code3 code2 code1 code0 trim_en drive_hi done fault count13 ... count0]   23 nodes
// pgood comes from vddl through an adc_bridge. While it is low the controller is held in reset and
// every output is x, which a dac_bridge turns into its out_undef level (mid-rail): the level that the
// isolation of the always-on cells must absorb while the logic's rail is down or rising.
module ibf_trim_ctrl_wrap (
    input  wire [25:0] din,
    output wire [22:0] dout
);

    wire        pgood = din[25];
    wire        clk   = din[24];
    wire        rst_n = din[23];
    wire        cal   = din[22];
    wire        auto  = din[21];
    wire        eeg   = din[20];
    wire [4:0]  b     = din[19:15];
    wire [13:0] t     = din[14:1];
    wire        cmp   = din[0];

    wire [4:0]  code;
    wire        trim_en, drive_hi, done, fault;
    wire [13:0] count;

    // Hold the controller in reset unless pgood and rst_n are both a clean 1
    wire rst_i = (pgood === 1'b1) && (rst_n === 1'b1);

    ibf_trim_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_i), .cal(cal), .auto(auto), .eeg(eeg), .b(b), .t(t), .cmp(cmp),
        .code(code), .trim_en(trim_en), .drive_hi(drive_hi), .done(done), .fault(fault), .count(count)
    );

    // Drive every output x while the rail is not good
    // (out starts at 0, so that the x at time 0 is a change that reaches ngspice)
    logic [22:0] out = '0;
    always_comb out = (pgood === 1'b1) ? {code, trim_en, drive_hi, done, fault, count} : 23'bx;
    assign dout = out;

endmodule
