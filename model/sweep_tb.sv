// Model sweep: one line per point of the file +points=FILE (band, AMP code, VCTRL), printed with the model's
// frequency, amplitude and DET after +wait_ns (400 by default, DET settled). Used by the model bench, the trimmed bench and make trim.
`timescale 1ns / 1fs

module sweep_tb;

    logic       en = 1'b0, test_en = 1'b1;
    logic [4:0] band = '0;
    logic [3:0] amp = '0;
    real        vctrl = 0.9;
    logic       ck_div;
    real        det, freq_hz, amp_vppd;

    lovat_vco #(.PARAMS(`LOVAT_PARAMS)) vco (
        .EN(en), .TEST_EN(test_en), .BAND(band), .AMP(amp), .VCTRL(vctrl),
        .CK_DIV(ck_div), .DET(det), .FREQ_HZ(freq_hz), .AMP_VPPD(amp_vppd)
    );

    initial begin : sweep
        string points;
        int fd, got, band_code, amp_code, wait_ns;
        real control;
        if (!$value$plusargs("points=%s", points)) $fatal(1, "sweep_tb: give +points=FILE");
        // DET settles with the detector's time constant, some tens of ns; frequency and swing follow at once
        if (!$value$plusargs("wait_ns=%d", wait_ns)) wait_ns = 400;
        fd = $fopen(points, "r");
        if (fd == 0) $fatal(1, "sweep_tb: cannot open %s", points);
        #1 en = 1'b1;
        while (1) begin
            got = $fscanf(fd, " %d %d %g", band_code, amp_code, control);
            if (got != 3) break;
            band = band_code;
            amp = amp_code;
            vctrl = control;
            #(wait_ns);
            $display("point %0d %0d %.4f %.6e %.6f %.6f", band_code, amp_code, control, freq_hz, amp_vppd, det);
        end
        if (!$feof(fd)) $fatal(1, "sweep_tb: %s has a line that is not band, AMP and VCTRL", points);
        $display("sweep done");
        $finish;
    end

endmodule
