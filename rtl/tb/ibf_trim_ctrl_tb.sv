// Self-checking bench of the start-up trim controller

`timescale 1ns / 1ps

module ibf_trim_ctrl_tb;

    localparam real CLK_NS    = 1.0e9 / 32768.0;
    localparam int  DIES      = 44;
    localparam int  SEED      = 150;
    localparam real FC_HZ     = 150.0;
    localparam real CODE_LSB_MAX = 1.0;    // code against the ideal, each die
    localparam real FC_PCT_MAX   = 4.0;    // cutoff against 150 Hz, each die
    localparam int  SEARCH_CYCLES = 12000; // limit of a search with half periods under 400 cycles
    localparam int  STUCK_CYCLES  = 1024 + 4095 + 8;
    localparam int  TEST_CYCLES   = 1024 + 5 * 4095 + 100;  // limit of one measurement

    // ---- bench and device -------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n, cal, auto, eeg, pd;
    logic [4:0]  b;
    logic [13:0] t;
    logic [4:0]  c_code, l_code, dac;
    logic        c_trim_en, c_drive_hi, c_done, c_fault;
    logic        l_trim_en, l_drive_hi, l_done, l_fault;
    logic [13:0] c_count, l_count;
    logic        range, trim_en, drive_hi, done, fault, rail_up, lrst_n, cmp;

    ibf_trim_ctrl dut (
        .clk(clk), .rst_n(lrst_n), .cal(cal), .auto(auto), .eeg(eeg), .b(b), .t(t), .cmp(cmp),
        .code(c_code), .trim_en(c_trim_en), .drive_hi(c_drive_hi), .done(c_done), .fault(c_fault),
        .count(c_count)
    );

    // Leave the logic's outputs undefined while its rail is down
    assign l_code     = rail_up ? c_code     : 5'bx;
    assign l_trim_en  = rail_up ? c_trim_en  : 1'bx;
    assign l_drive_hi = rail_up ? c_drive_hi : 1'bx;
    assign l_done     = rail_up ? c_done     : 1'bx;
    assign l_fault    = rail_up ? c_fault    : 1'bx;
    assign l_count    = rail_up ? c_count    : 14'bx;

    ibf_trim_rail_model rail (
        .rst_n(rst_n), .cal(cal), .auto(auto), .eeg(eeg), .pd(pd), .b(b),
        .l_code(l_code), .l_trim_en(l_trim_en), .l_drive_hi(l_drive_hi), .l_done(l_done),
        .l_fault(l_fault), .dac(dac), .range(range), .trim_en(trim_en), .drive_hi(drive_hi),
        .done(done), .fault(fault), .rail_up(rail_up), .lrst_n(lrst_n)
    );

    ibf_trim_osc_model osc (
        .trim(trim_en), .drive_hi(drive_hi), .range(range), .pd(pd), .dac(dac), .cmp(cmp)
    );

    always #(CLK_NS / 2.0) clk = ~clk;

    // ---- records ----------------------------------------------------------------------------

    int    cyc = 0;          // rising clock edges
    int    failures = 0;
    int    cases = 0;
    string name = "start";
    bit    watch = 1'b0;     // look for undefined levels at the filter
    int    unknown_seen = 0;

    // Half periods, in clock cycles between changes of drive_hi in trim mode
    int    half_end [0:7];   // cycle at which each of the last halves ended
    int    half_len [0:7];
    int    halves = 0;
    int    last_toggle = 0;
    logic  dh_was = 1'b0, te_was = 1'b0;

    // Counts of the test mode: each update of count, checked against the last two half periods
    bit    check_count = 1'b0;
    int    count_updates = 0;
    int    count_seen = -1;

    // Raw logic outputs a cycle earlier, and the runs that ended
    logic  done_was = 1'b0, fault_was = 1'b0, trim_was = 1'b0;
    logic [4:0] code_was;
    int    ends = 0;

    always @(posedge clk) cyc++;

    always @(negedge clk) begin
        // Record the half periods
        if (trim_en === 1'b1 && te_was === 1'b1 && drive_hi !== dh_was) begin
            half_end[halves % 8] = cyc;
            half_len[halves % 8] = cyc - last_toggle;
            halves++;
            last_toggle = cyc;
        end
        if (trim_en === 1'b1 && te_was !== 1'b1) begin
            last_toggle = cyc;
            halves = 0;
        end
        dh_was = drive_hi;
        te_was = trim_en;

        // Check that the filter never sees an undefined level
        // (a reduction xor, since Icarus 13's $isunknown misreads a concatenation)
        if (watch && (^{dac, range, trim_en, drive_hi, done, fault}) === 1'bx) begin
            unknown_seen++;
            if (unknown_seen <= 5)
                fail($sformatf("undefined level at the filter: dac %b range %b trim_en %b drive_hi %b done %b fault %b",
                               dac, range, trim_en, drive_hi, done, fault));
        end

        // Check the end of a run: code set, then done (with fault on a fault), then trim_en low
        if (rail_up && lrst_n === 1'b1) begin
            if (c_done === 1'b1 && done_was === 1'b0) begin
                if (c_trim_en !== 1'b1) fail("trim_en low as done rises");
                if (c_code !== code_was) fail("code changes as done rises");
                ends++;
            end
            if (c_fault === 1'b1 && fault_was === 1'b0 && !(c_done === 1'b1 && done_was === 1'b0))
                fail("fault rises without done");
            if (done_was === 1'b1 && trim_was === 1'b1 && c_trim_en !== 1'b0)
                fail("trim_en still high a cycle after done");
        end
        done_was  = rail_up && lrst_n === 1'b1 ? c_done : 1'b0;
        fault_was = rail_up && lrst_n === 1'b1 ? c_fault : 1'b0;
        trim_was  = c_trim_en;
        code_was  = c_code;

        // Check each count of the test mode while the logic still runs
        if (check_count && rail_up && l_trim_en === 1'b1 && l_count !== 14'(count_seen) && halves >= 2)
            take_count();
    end

    // ---- helpers ----------------------------------------------------------------------------

    int unsigned rng = SEED;

    function automatic real uniform();
        rng = rng * 32'd1664525 + 32'd1013904223;
        return (rng >> 8) / 16777216.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform() + 1e-12;
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    task automatic begin_case(input string case_name);
        name = case_name;
        cases++;
        $display("case %s", case_name);
    endtask

    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // Expected count from two half periods: round(4ab / (a + b)), half up
    function automatic int count_ref(input int a, input int bb);
        return (8 * a * bb + a + bb) / (2 * (a + bb));
    endfunction

    function automatic int last_ref();
        return count_ref(half_len[(halves - 2) % 8], half_len[(halves - 1) % 8]);
    endfunction

    task automatic take_count();
        int expect_count;
        expect_count = last_ref();
        count_seen = l_count;
        count_updates++;
        if (l_count !== 14'(expect_count))
            fail($sformatf("count %0d, expected %0d from a = %0d, b = %0d", l_count, expect_count,
                           half_len[(halves - 2) % 8], half_len[(halves - 1) % 8]));
    endtask

    // Die: the cutoff is 150 Hz g r / c at code 16; OTA C runs at g, C2 at c
    real die_g, die_c, die_r;

    task automatic set_die(input real g, input real c, input real r, input real vh, input real vl,
                           input real vos, input real td);
        die_g = g;
        die_c = c;
        die_r = r;
        osc.gm_scale = g;
        osc.c2       = 54e-12 * c;
        osc.vh       = vh;
        osc.vl       = vl;
        osc.vos      = vos;
        osc.td       = td;
        osc.stuck    = 0;
    endtask

    function automatic real fc_at(input real code);
        return FC_HZ * die_g / die_c * die_r * (46.5 + code) / 62.5;
    endfunction

    // Code, continuous, that gives the cutoff fc
    function automatic real code_for(input real fc);
        return fc / (FC_HZ * die_g / die_c * die_r) * 62.5 - 46.5;
    endfunction

    function automatic int nearest_code(input real x);
        int code;
        code = $rtoi(x + 0.5 + 100.0) - 100;
        if (code < 0)  code = 0;
        if (code > 31) code = 31;
        return code;
    endfunction

    // Power up: rst_n low with every pin defined, then released (a search follows)
    task automatic power_up();
        rst_n = 1'b0; cal = 1'b0; auto = 1'b1; eeg = 1'b0; pd = 1'b0; b = 5'd16; t = 14'd290;
        cycles(8);
        watch = 1'b1;
    endtask

    // Ask for a search or a test mode with a rising cal, and wait for done
    task automatic request(input int limit, input int hold, output int took);
        took = 0;
        cal = 1'b1;
        while (done !== 1'b1 || took < 2) begin
            @(negedge clk);
            took++;
            if (took == hold) cal = 1'b0;
            if (took > limit) begin
                fail($sformatf("no done within %0d cycles", limit));
                break;
            end
        end
        cal = 1'b0;
        cycles(2);
    endtask

    // Test mode at code c: the count at c, checked against the bench's own count
    task automatic test_mode(input int c, output int count_out);
        int took;
        auto = 1'b0;
        b = 5'(c);
        check_count = 1'b1;
        count_updates = 0;
        count_seen = 0;
        request(TEST_CYCLES, 4, took);
        check_count = 1'b0;
        if (count_updates != 1) fail($sformatf("%0d count updates in one measurement", count_updates));
        if (fault !== 1'b0) fail("fault in the test mode");
        if (dac !== 5'(c)) fail($sformatf("dac %0d after the test mode, pin code %0d", dac, c));
        count_out = count_seen;
        auto = 1'b1;
    endtask

    // Search with target t
    task automatic search(input int limit, output int code, output bit flt, output int took);
        auto = 1'b1;
        request(limit, 4, took);
        code = dac;
        flt = fault;
    endtask

    task automatic expect_search(input int limit, input int code_want, output int took);
        int  code;
        bit  flt;
        search(limit, code, flt, took);
        if (flt !== 1'b0) fail("fault");
        if (code != code_want) fail($sformatf("code %0d, expected %0d", code, code_want));
        $display("  code %0d, fault %0d, %0d cycles", code, flt, took);
    endtask

    // Trim a die at 27 C: the nearest code to 150 Hz, and T from the test mode there
    task automatic production(output int code_p, output int t_p);
        code_p = nearest_code(code_for(FC_HZ));
        test_mode(code_p, t_p);
        t = 14'(t_p);
    endtask

    // ---- cases ------------------------------------------------------------------------------

    int  code, code_ref, took, code_prev, t_nom, took_nom, cp, tp;
    bit  flt;
    real x, err, worst_code, worst_fc, delta;

    initial begin
        power_up();
        set_die(1.0, 1.0, 1.0, 17e-3, 17e-3, 0.0, 5e-6);

        begin_case("reset_state");
        if (trim_en !== 1'b0 || fault !== 1'b0 || done !== 1'b1 || dac !== 5'd16)
            fail($sformatf("in reset: trim_en %b fault %b done %b dac %0d", trim_en, fault, done, dac));

        begin_case("power_up_search");
        // The release of rst_n requests a search with t = 290
        rst_n = 1'b1;
        took = 0;
        while (done !== 1'b0 && took < 10) begin @(negedge clk); took++; end
        while (done !== 1'b1 && took < SEARCH_CYCLES) begin @(negedge clk); took++; end
        if (done !== 1'b1) fail("no done after the release of rst_n");
        $display("  code %0d, fault %0d, %0d cycles", dac, fault, took);

        begin_case("test_mode_nominal");
        test_mode(16, t_nom);
        $display("  count %0d at code 16", t_nom);
        if (t_nom < 280 || t_nom > 310) fail($sformatf("count %0d at code 16, nominal 290 to 300", t_nom));
        t = 14'(t_nom);

        begin_case("search_nominal");
        expect_search(SEARCH_CYCLES, 16, took_nom);
        if (took_nom > 8192) fail($sformatf("search of %0d cycles, over 0.25 s", took_nom));

        begin_case("search_above_middle");
        set_die(0.90, 1.03, 1.0, 16e-3, 18e-3, 2e-3, 3e-6);
        production(cp, tp);
        $display("  production code %0d, T %0d", cp, tp);
        if (cp < 20) fail($sformatf("die meant above the middle trims to %0d", cp));
        expect_search(SEARCH_CYCLES, cp, took);

        begin_case("search_below_middle");
        set_die(1.12, 0.97, 1.0, 19e-3, 15e-3, -3e-3, 8e-6);
        production(cp, tp);
        $display("  production code %0d, T %0d", cp, tp);
        if (cp > 10) fail($sformatf("die meant below the middle trims to %0d", cp));
        expect_search(SEARCH_CYCLES, cp, took);
        code_prev = cp;

        begin_case("out_of_range_high");
        // gm too low: code 31 is still too slow; the previous code stays
        set_die(0.70, 1.0, 1.0, 17e-3, 17e-3, 0.0, 5e-6);
        search(SEARCH_CYCLES, code, flt, took);
        $display("  code %0d, fault %0d, %0d cycles", code, flt, took);
        if (flt !== 1'b1) fail("no fault");
        if (code != code_prev) fail($sformatf("code %0d, previous %0d", code, code_prev));
        if (took > 1024 + 4 * 300) fail($sformatf("fault after %0d cycles, expected after code 31", took));

        begin_case("fault_cleared_by_request");
        set_die(1.12, 0.97, 1.0, 19e-3, 15e-3, -3e-3, 8e-6);
        cal = 1'b1;
        cycles(2);
        if (fault !== 1'b0) fail("fault still set after a new request");
        cal = 1'b0;
        while (done !== 1'b1) @(negedge clk);
        if (dac != code_prev || fault !== 1'b0) fail($sformatf("code %0d fault %b", dac, fault));

        begin_case("out_of_range_low");
        // gm too high: code 0 is still too fast
        set_die(1.45, 1.0, 1.0, 17e-3, 17e-3, 0.0, 5e-6);
        search(SEARCH_CYCLES, code, flt, took);
        $display("  code %0d, fault %0d, %0d cycles", code, flt, took);
        if (flt !== 1'b1) fail("no fault");
        if (code != code_prev) fail($sformatf("code %0d, previous %0d", code, code_prev));

        begin_case("stuck_low");
        set_die(1.12, 0.97, 1.0, 19e-3, 15e-3, -3e-3, 8e-6);
        osc.stuck = 1;
        search(STUCK_CYCLES + 20, code, flt, took);
        $display("  code %0d, fault %0d, %0d cycles", code, flt, took);
        if (flt !== 1'b1) fail("no fault");
        if (code != code_prev) fail($sformatf("code %0d, previous %0d", code, code_prev));
        if (took > STUCK_CYCLES + 8) fail($sformatf("fault after %0d cycles", took));

        begin_case("stuck_high_during_search");
        osc.stuck = 0;
        fork
            search(3000 + 4095 + 40, code, flt, took);
            begin cycles(3000); osc.stuck = 2; end
        join
        $display("  code %0d, fault %0d, %0d cycles", code, flt, took);
        if (flt !== 1'b1) fail("no fault");
        if (code != code_prev) fail($sformatf("code %0d, previous %0d", code, code_prev));
        osc.stuck = 0;

        begin_case("slowest_half_400");
        // A slow die, as at ss_cold, measured at code 0: caps high, Vh 15 mV and 6 mV of offset
        set_die(0.895, 1.10, 1.03, 15e-3, 15e-3, -6e-3, 10e-6);
        test_mode(0, tp);
        $display("  count %0d at code 0, longest half %0d cycles", tp, max_half());
        if (max_half() < 380) fail($sformatf("longest half %0d cycles, meant about 400", max_half()));
        production(cp, tp);
        $display("  production code %0d, T %0d", cp, tp);
        expect_search(2 * SEARCH_CYCLES, cp, took);

        begin_case("half_near_4000");
        // About ten times slower: halves near 4000 cycles at code 0, still no time-out
        set_die(0.0897, 1.10, 1.0, 15e-3, 15e-3, -6e-3, 10e-6);
        test_mode(0, tp);
        $display("  count %0d at code 0, longest half %0d cycles", tp, max_half());
        if (max_half() < 3900 || max_half() > 4094) fail($sformatf("longest half %0d cycles, meant near 4000", max_half()));
        t = 14'(tp);
        test_mode(3, tp);
        t = 14'(tp);
        expect_search(7 * 4 * 4095 + 1100, 3, took);

        begin_case("reset_during_search");
        set_die(0.93, 1.0, 1.0, 17e-3, 16e-3, 1e-3, 4e-6);
        production(cp, tp);
        search(SEARCH_CYCLES, code_ref, flt, took);
        $display("  without it: code %0d, fault %0d, %0d cycles", code_ref, flt, took);
        if (flt !== 1'b0) fail("fault without the disturbance");
        // The release of rst_n requests the search again
        auto = 1'b1;
        cal = 1'b1;
        cycles(2500);
        cal = 1'b0;
        rst_n = 1'b0;
        cycles(3);
        if (dac !== 5'd16 || trim_en !== 1'b0 || done !== 1'b1)
            fail($sformatf("in reset: dac %0d trim_en %b done %b", dac, trim_en, done));
        rst_n = 1'b1;
        took = 0;
        while (done !== 1'b1 || took < 2) begin
            @(negedge clk);
            took++;
            if (took > SEARCH_CYCLES) begin
                fail("no done after the reset");
                break;
            end
        end
        $display("  code %0d, fault %0d, %0d cycles after the reset", dac, fault, took);
        if (dac != code_ref || fault !== 1'b0) fail($sformatf("code %0d, without the reset %0d", dac, code_ref));

        begin_case("pd_during_search");
        set_die(1.05, 1.0, 1.0, 17e-3, 18e-3, 2e-3, 6e-6);
        production(cp, tp);
        search(SEARCH_CYCLES, code_ref, flt, took);
        $display("  without it: code %0d, fault %0d, %0d cycles", code_ref, flt, took);
        if (flt !== 1'b0) fail("fault without the disturbance");
        // Start from another latched code, so that the code held through pd shows
        osc.gm_scale = 1.0;
        search(SEARCH_CYCLES, code_prev, flt, took);
        osc.gm_scale = 1.05;
        fork
            expect_search(5000 + SEARCH_CYCLES, code_ref, took);
            begin
                cycles(2500);
                pd = 1'b1;
                cycles(3);
                if (trim_en !== 1'b0 || rail_up !== 1'b0) fail($sformatf("in pd: trim_en %b rail %b", trim_en, rail_up));
                if (dac != code_prev) fail($sformatf("in pd: dac %0d, latched %0d", dac, code_prev));
                cycles(1000);
                pd = 1'b0;
            end
        join

        begin_case("eeg_during_search");
        set_die(0.97, 1.02, 1.0, 16e-3, 17e-3, -1e-3, 5e-6);
        production(cp, tp);
        search(SEARCH_CYCLES, code_ref, flt, took);
        $display("  without it: code %0d, fault %0d, %0d cycles", code_ref, flt, took);
        if (flt !== 1'b0) fail("fault without the disturbance");
        fork
            expect_search(SEARCH_CYCLES, code_ref, took);
            begin
                cycles(1500);
                eeg = 1'b1;
                cycles(2);
                if (range !== 1'b0) fail("range follows eeg during the search");
                cycles(2000);
                eeg = 1'b0;
            end
        join
        eeg = 1'b1;
        cycles(2);
        if (range !== 1'b1) fail("range does not follow eeg after the search");
        eeg = 1'b0;
        code_prev = code_ref;

        begin_case("cal_during_pd");
        set_die(1.20, 1.0, 1.0, 17e-3, 17e-3, 0.0, 5e-6);
        pd = 1'b1;
        cycles(10);
        cal = 1'b1;
        cycles(4);
        cal = 1'b0;
        cycles(10);
        // Raise cal again and hold it across the release of pd: no request either
        cal = 1'b1;
        cycles(10);
        pd = 1'b0;
        cycles(2000);
        if (done !== 1'b1 || trim_en !== 1'b0 || rail_up !== 1'b0) fail($sformatf("a search ran: done %b trim_en %b", done, trim_en));
        if (dac != code_prev) fail($sformatf("code %0d, previous %0d", dac, code_prev));
        cal = 1'b0;
        cycles(4);

        begin_case("cal_restarts_search");
        set_die(1.0, 1.0, 1.0, 17e-3, 17e-3, 0.0, 5e-6);
        t = 14'(t_nom);
        fork
            expect_search(3000 + SEARCH_CYCLES, 16, took);
            begin
                cycles(2000);
                cal = 1'b1;
                cycles(4);
                cal = 1'b0;
            end
        join
        if (took < 2000 + took_nom - 300) fail($sformatf("done after %0d cycles: the search did not restart", took));

        begin_case("test_mode_repeated");
        // cal held high: count at each measurement; b changes from 16 to 20 between them
        auto = 1'b0;
        b = 5'd16;
        check_count = 1'b1;
        count_updates = 0;
        count_seen = 0;
        fork
            request(20000, 4000, took);
            begin
                cycles(2500);
                b = 5'd20;
            end
        join
        check_count = 1'b0;
        $display("  %0d counts, %0d cycles", count_updates, took);
        if (count_updates < 2) fail($sformatf("%0d counts while cal was high", count_updates));
        if (count_seen >= t_nom - 8) fail($sformatf("count %0d at code 20 is not below %0d at 16", count_seen, t_nom));
        if (dac !== 5'd20) fail($sformatf("dac %0d, pin code 20", dac));
        auto = 1'b1;

        begin_case("dies");
        worst_code = 0.0;
        worst_fc = 0.0;
        for (int die = 0; die < DIES; die++) begin
            // Draw a die that trims to codes 4 to 27 at 27 C
            do begin
                set_die(0.82 + 0.46 * uniform(), 0.885 + 0.23 * uniform(), 1.0 + 0.015 * gauss(),
                        15e-3 + 5e-3 * uniform(), 15e-3 + 5e-3 * uniform(), 2e-3 * gauss(), 1e-6 + 9e-6 * uniform());
                x = code_for(FC_HZ);
            end while (x < 4.0 || x > 27.0 || osc.vos > 6e-3 || osc.vos < -6e-3);
            production(cp, tp);

            // Move gm by up to 4.5 % at start-up and search
            delta = -0.045 + 0.09 * uniform();
            osc.gm_scale = die_g * (1.0 + delta);
            search(SEARCH_CYCLES, code, flt, took);
            x = (46.5 + cp) / (1.0 + delta) - 46.5;
            err = (fc_at(code) * (1.0 + delta) / FC_HZ - 1.0) * 100.0;
            $display("  die %0d: production %0d, T %0d, gm %+.2f %%, code %0d (ideal %.2f), fc %+.2f %%, %0d cycles",
                     die, cp, tp, 100.0 * delta, code, x, err, took);
            if (flt !== 1'b0) fail($sformatf("die %0d: fault", die));
            if (fabs(code - x) > CODE_LSB_MAX) fail($sformatf("die %0d: code %0d, ideal %.2f", die, code, x));
            if (fabs(err) > FC_PCT_MAX) fail($sformatf("die %0d: cutoff %+.2f %%", die, err));
            if (fabs(code - x) > worst_code) worst_code = fabs(code - x);
            if (fabs(err) > worst_fc) worst_fc = fabs(err);
        end

        // Each run ends through done
        $display("%0d runs ended through done", ends);
        if (ends < DIES) fail($sformatf("only %0d runs ended through done", ends));

        if (unknown_seen > 0) $display("undefined levels at the filter in %0d cycles", unknown_seen);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("dies = %0d", DIES);
        $display("worst_code_lsb = %.4f", worst_code);
        $display("worst_fc_pct = %.4f", worst_fc);
        $display("search_cycles = %0d", took_nom);
        $finish;
    end

    function automatic real fabs(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    function automatic int max_half();
        int m;
        m = 0;
        for (int i = 0; i < 8 && i < halves; i++) if (half_len[i] > m) m = half_len[i];
        return m;
    endfunction

endmodule
