// Self-checking bench of the counter around the VCO model: every COUNT against the model's frequency over
// its window, through each WIN, a stopped CK_DIV, a WIN change, TEST_EN dropped and raised, and COUNT_VALID's
// toggle period. Wherever CK_DIV runs, a count of 0 fails. It prints "failures = N".
`timescale 1ns / 1fs

module counter_bench;

    localparam real REFCLK_NS = 6.4;

    logic       refclk = 1'b0, test_en = 1'b0, en = 1'b0;
    logic [1:0] win = 2'd0;
    logic [4:0] band = 5'd13;
    logic [3:0] amp = 4'd4;
    real        vctrl = 0.9;
    logic       ck_div, count_valid;
    logic [15:0] count;
    real        det, freq_hz, amp_vppd;
    int         failures = 0, checked = 0;
    int         band_list [4] = '{0, 9, 17, 31};

    lovat_vco #(.PARAMS(`LOVAT_PARAMS)) vco (
        .EN(en), .TEST_EN(test_en), .BAND(band), .AMP(amp), .VCTRL(vctrl),
        .CK_DIV(ck_div), .DET(det), .FREQ_HZ(freq_hz), .AMP_VPPD(amp_vppd)
    );

    counter dut (
        .REFCLK(refclk), .CK_DIV(ck_div), .TEST_EN(test_en), .WIN(win),
        .COUNT(count), .COUNT_VALID(count_valid)
    );

    always #(REFCLK_NS / 2) refclk = ~refclk;

    function automatic int window_cycles(input logic [1:0] code);
        return 1 << (4 + 3 * code);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, what);
    endtask

    // the next COUNT_VALID toggle, within two of the longest windows
    task automatic next_window(output bit seen);
        fork : wait_toggle
            begin @(count_valid); seen = 1; end
            begin repeat (2 * window_cycles(2'd3) + 8) @(posedge refclk); seen = 0; end
        join_any
        disable wait_toggle;
    endtask

    // A whole window at a steady frequency holds floor or ceil of f / 16 times its length, never one more or less.
    task automatic check_windows(input int windows, input string label);
        bit seen;
        real expected;
        realtime last;
        next_window(seen);                       // the first window after a change is discarded
        if (!seen) begin fail({label, ": COUNT_VALID never toggles"}); return; end
        last = $realtime;
        for (int index = 0; index < windows; index++) begin
            next_window(seen);
            if (!seen) begin fail({label, ": COUNT_VALID stops toggling"}); return; end
            checked++;
            expected = freq_hz / 16.0 * window_cycles(win) * REFCLK_NS * 1e-9;
            // CK_DIV runs in every window checked here: a tank that does not oscillate fails, not a count of 0
            if (freq_hz <= 0 || $isunknown(count) || count == 0)
                fail($sformatf("%s: COUNT %0d at band %0d, AMP %0d, where CK_DIV must run (model frequency %.6e Hz)",
                               label, count, band, amp, freq_hz));
            else if (count < $floor(expected) || count > $ceil(expected))
                fail($sformatf("%s: COUNT %0d where f = %.6e Hz over %0d cycles gives %.3f", label, count, freq_hz,
                               window_cycles(win), expected));
            if ((($realtime - last) / 1ns - window_cycles(win) * REFCLK_NS) > 0.01 ||
                (($realtime - last) / 1ns - window_cycles(win) * REFCLK_NS) < -0.01)
                fail($sformatf("%s: COUNT_VALID toggled %.2f ns after the last, not once a window of %.1f ns", label,
                               ($realtime - last) / 1ns, window_cycles(win) * REFCLK_NS));
            last = $realtime;
        end
    endtask

    initial begin : run
        bit seen;
        logic valid_before;

        // reset, then the oscillator and test mode
        #20 en = 1'b1;
        #20 test_en = 1'b1;

        // every window length, at bands across the range
        foreach (band_list[i]) begin
            band = band_list[i];
            for (int code = 0; code < 3; code++) begin
                win = code;
                check_windows(code == 0 ? 6 : 3, $sformatf("band %0d WIN %0d", band, code));
            end
        end
        win = 2'd3;
        check_windows(1, "WIN 3");

        // WIN changed in the middle of a window: the window restarts and the next whole one is right
        win = 2'd2;
        check_windows(1, "before the WIN change");
        repeat (300) @(posedge refclk);
        win = 2'd0;
        next_window(seen);
        if (!seen) fail("no COUNT after WIN changed mid-window");
        else begin
            checked++;
            if (count == 0)
                fail("the first COUNT after WIN changed mid-window is 0 where CK_DIV runs");
            else if (count > $ceil(freq_hz / 16.0 * 16 * REFCLK_NS * 1e-9))
                fail($sformatf("the first COUNT after WIN changed mid-window is %0d, more than a 16-cycle window holds",
                               count));
        end
        check_windows(3, "after the WIN change");

        // CK_DIV stopped in the middle of a window: the next whole window counts 0
        win = 2'd1;
        check_windows(1, "before CK_DIV stops");
        repeat (50) @(posedge refclk);
        en = 1'b0;
        next_window(seen);
        next_window(seen);
        checked++;
        if (!seen || count !== 16'd0) fail($sformatf("a whole window with CK_DIV stopped counts %0d", count));
        en = 1'b1;
        check_windows(2, "after CK_DIV restarts");

        // TEST_EN dropped and raised: COUNT and COUNT_VALID clear, and counting resumes
        repeat (37) @(posedge refclk);
        test_en = 1'b0;
        #50;
        checked++;
        if (count !== 16'd0 || count_valid !== 1'b0)
            fail($sformatf("TEST_EN low leaves COUNT %0d and COUNT_VALID %b", count, count_valid));
        valid_before = count_valid;
        repeat (3 * window_cycles(win)) @(posedge refclk);
        if (count_valid !== valid_before || count !== 16'd0) fail("the counter runs with TEST_EN low");
        test_en = 1'b1;
        check_windows(3, "after TEST_EN rises");

        $display("windows checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end


endmodule
