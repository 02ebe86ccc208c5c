// Reset test of the start-up trim controller

`timescale 1ns / 1ps

module ibf_trim_ctrl_reset_tb;

    localparam real CLK_NS = 1.0e9 / 32768.0;

    logic        clk = 1'b0;
    logic        rst_n, cal, auto, eeg, cmp;
    logic [4:0]  b;
    logic [13:0] t;
    logic [4:0]  code;
    logic        trim_en, drive_hi, done, fault;
    logic [13:0] count;

    ibf_trim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cal(cal), .auto(auto), .eeg(eeg), .b(b), .t(t), .cmp(cmp),
        .code(code), .trim_en(trim_en), .drive_hi(drive_hi), .done(done), .fault(fault), .count(count)
    );

    logic [22:0] unknown_bits = '0;   // output bits found x or z at any look
    int          unknown = 0;
    int          wrong = 0;

    // Mark the output bits that are x or z
    task automatic look(input string when);
        logic [22:0] outs;
        int n;
        outs = {code, trim_en, drive_hi, done, fault, count};
        n = 0;
        for (int i = 0; i < 23; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
            n++;
            unknown_bits[i] = 1'b1;
        end
        $display("%s: code %b trim_en %b drive_hi %b done %b fault %b count %b, %0d unknown",
                 when, code, trim_en, drive_hi, done, fault, count, n);
    endtask

    initial begin
        // Assert reset with every input defined and the clock stopped
        rst_n = 1'b0; cal = 1'b0; auto = 1'b1; eeg = 1'b0; cmp = 1'b0; b = 5'd16; t = 14'd290;
        #(10 * CLK_NS);
        look("in reset, no clock");
        if (trim_en !== 1'b0 || done !== 1'b0 || fault !== 1'b0) wrong++;

        // Clock in reset
        repeat (4) begin
            #(CLK_NS / 2.0) clk = 1'b1;
            #(CLK_NS / 2.0) clk = 1'b0;
        end
        look("in reset, clocked");
        if (trim_en !== 1'b0 || done !== 1'b0 || fault !== 1'b0) wrong++;

        // Release and clock a few cycles: a search starts
        rst_n = 1'b1;
        repeat (8) begin
            #(CLK_NS / 2.0) clk = 1'b1;
            #(CLK_NS / 2.0) clk = 1'b0;
        end
        look("released, 8 cycles");
        if (trim_en !== 1'b1 || code !== 5'd31 || done !== 1'b0) wrong++;

        for (int i = 0; i < 23; i++) unknown += unknown_bits[i];
        $display("wrong_levels = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0 || wrong != 0) $fatal(1, "reset leaves outputs unknown or wrong");
        $finish;
    end

endmodule
