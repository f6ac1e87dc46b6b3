// Real-number model of lovat-tank: tank frequency and amplitude from BAND, VCTRL, AMP and EN, and from them
// CK_DIV and DET. The tank's first-harmonic admittance comes from block simulations at one corner (the
// parameter file): capacitance C and conductance G of the core, bank, detector and buffer over the swing, per
// control voltage, per bank bit, per tail current, beside the coil's L and R. Frequency solves Im(Y) = 0 and
// amplitude Re(Y) = 0, together, since C moves with the swing.
`timescale 1ns / 1fs

module lovat_vco #(
    parameter string PARAMS = "build/model/tt.params"
) (
    input  logic       EN,
    input  logic       TEST_EN,
    input  logic [4:0] BAND,
    input  logic [3:0] AMP,
    input  real        VCTRL,
    output logic       CK_DIV,
    output real        DET,
    output real        FREQ_HZ,
    output real        AMP_VPPD
);

    localparam int MAX_LEVELS = 8;
    localparam int MAX_CONTROLS = 16;
    localparam int MAX_PAIR = 8;
    localparam int MAX_DET = 16;
    localparam real PI = 3.141592653589793;

    // parameters of the corner
    real f_ref_hz, coil_l_h, coil_r_ohm, det_tau_ns;
    int  amp_ref, n_levels, n_controls, n_pair, n_det;
    real levels [0:MAX_LEVELS-1];
    real controls [0:MAX_CONTROLS-1];
    real base_c [0:MAX_CONTROLS*MAX_LEVELS-1];     // fF, band 0 at AMP amp_ref
    real base_g [0:MAX_CONTROLS*MAX_LEVELS-1];     // mS
    real bit_c [0:5*MAX_LEVELS-1];                 // fF added by each bank bit at VCTRL 0.9 V
    real bit_g [0:5*MAX_LEVELS-1];
    real couple_c [0:5*MAX_LEVELS-1];              // each pair of bits on gives couple_c[i] * couple_c[j] fF less
    real slope_c0 [0:MAX_LEVELS-1];                // fF per GHz of drive frequency, band 0
    real slope_c31 [0:MAX_LEVELS-1];               // the same, band 31
    real tail_ua [0:8*16-1];                       // tail current per group BAND[4:2] and AMP code
    real pair_ua [0:MAX_PAIR-1];                   // tail currents of the pair's curves, rising
    real pair_c [0:MAX_PAIR*MAX_LEVELS-1];
    real pair_g [0:MAX_PAIR*MAX_LEVELS-1];
    real det_vppd [0:MAX_DET-1];
    real det_v [0:MAX_DET-1];

    // reading the parameter file

    localparam int MAX_LIST = 256;
    real list [0:MAX_LIST-1];

    task automatic read_list(input int fd, input int count);
        int got;
        if (count > MAX_LIST) $fatal(1, "lovat_vco: %s: a table of %0d values is too long", PARAMS, count);
        for (int index = 0; index < count; index++) begin
            got = $fscanf(fd, " %g", list[index]);
            if (got != 1) $fatal(1, "lovat_vco: %s ends inside a table", PARAMS);
        end
    endtask

    initial begin : load
        int fd, got, rows, columns;
        logic [8*16:1] key;
        logic [8*256:1] rest;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "lovat_vco: cannot open the parameter file %s", PARAMS);
        n_levels = 0; n_controls = 0; n_pair = 0; n_det = 0; amp_ref = -1; coil_l_h = 0;
        while (!$feof(fd)) begin
            got = $fscanf(fd, " %s", key);
            if (got != 1) break;
            if (key == "#") begin
                got = $fgets(rest, fd);
                continue;
            end
            got = $fscanf(fd, " %d %d", rows, columns);
            if (got != 2) $fatal(1, "lovat_vco: %s: %0s lacks its rows and columns", PARAMS, key);
            read_list(fd, rows * columns);
            case (key)
                "f_ref_hz":   f_ref_hz = list[0];
                "coil_l_h":   coil_l_h = list[0];
                "coil_r_ohm": coil_r_ohm = list[0];
                "det_tau_ns": det_tau_ns = list[0];
                "amp_ref":    amp_ref = $rtoi(list[0]);
                "levels":     begin n_levels = columns; for (int i = 0; i < rows * columns; i++) levels[i] = list[i]; end
                "controls":   begin n_controls = columns; for (int i = 0; i < rows * columns; i++) controls[i] = list[i]; end
                "base_c":     for (int i = 0; i < rows * columns; i++) base_c[i / columns * MAX_LEVELS + i % columns] = list[i];
                "base_g":     for (int i = 0; i < rows * columns; i++) base_g[i / columns * MAX_LEVELS + i % columns] = list[i];
                "bit_c":      for (int i = 0; i < rows * columns; i++) bit_c[i / columns * MAX_LEVELS + i % columns] = list[i];
                "couple_c":   for (int i = 0; i < rows * columns; i++) couple_c[i / columns * MAX_LEVELS + i % columns] = list[i];
                "bit_g":      for (int i = 0; i < rows * columns; i++) bit_g[i / columns * MAX_LEVELS + i % columns] = list[i];
                "slope_c0":   for (int i = 0; i < rows * columns; i++) slope_c0[i / columns * MAX_LEVELS + i % columns] = list[i];
                "slope_c31":  for (int i = 0; i < rows * columns; i++) slope_c31[i / columns * MAX_LEVELS + i % columns] = list[i];
                "tail_ua":    for (int i = 0; i < rows * columns; i++) tail_ua[i] = list[i];
                "pair_ua":    begin n_pair = columns; for (int i = 0; i < rows * columns; i++) pair_ua[i] = list[i]; end
                "pair_c":     for (int i = 0; i < rows * columns; i++) pair_c[i / columns * MAX_LEVELS + i % columns] = list[i];
                "pair_g":     for (int i = 0; i < rows * columns; i++) pair_g[i / columns * MAX_LEVELS + i % columns] = list[i];
                "det_vppd":   begin n_det = columns; for (int i = 0; i < rows * columns; i++) det_vppd[i] = list[i]; end
                "det_v":      for (int i = 0; i < rows * columns; i++) det_v[i] = list[i];
                default:      $fatal(1, "lovat_vco: %s: unknown key %0s", PARAMS, key);
            endcase
        end
        $fclose(fd);
        // a mismatch sample's file holds the bank and no detector; DET then stays at 0 V
        if (n_levels < 2 || n_controls < 2 || n_pair < 2 || n_det == 1 || amp_ref < 0 || coil_l_h <= 0)
            $fatal(1, "lovat_vco: %s lacks a table", PARAMS);
        operating_point();
    end

    // piecewise-linear tables, straight on past either end

    function automatic real between(input real x, input real x0, input real x1, input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic int segment(input real x, input int count, input int which);
        // which 0: the level axis, 1: the control axis, 2: the pair's currents, 3: the detector's amplitudes
        int low;
        low = 0;
        for (int index = 1; index < count - 1; index++)
            if (x >= axis(which, index)) low = index;
        return low;
    endfunction

    function automatic real axis(input int which, input int index);
        case (which)
            0: return levels[index];
            1: return controls[index];
            2: return pair_ua[index];
            default: return det_vppd[index];
        endcase
    endfunction

    function automatic real along_levels(input int kind, input int row, input real swing);
        // kind 0 base_c, 1 base_g, 2 bit_c, 3 bit_g, 4 slope_c0, 5 slope_c31, 6 pair_c, 7 pair_g, 8 couple_c
        int low;
        low = segment(swing, n_levels, 0);
        return between(swing, levels[low], levels[low + 1], entry(kind, row, low), entry(kind, row, low + 1));
    endfunction

    function automatic real entry(input int kind, input int row, input int column);
        int at;
        at = row * MAX_LEVELS + column;
        case (kind)
            0: return base_c[at];
            1: return base_g[at];
            2: return bit_c[at];
            3: return bit_g[at];
            4: return slope_c0[column];
            5: return slope_c31[column];
            6: return pair_c[at];
            7: return pair_g[at];
            default: return couple_c[at];
        endcase
    endfunction

    function automatic real base(input int kind, input real control, input real swing);
        int low;
        low = segment(control, n_controls, 1);
        return between(control, controls[low], controls[low + 1],
                       along_levels(kind, low, swing), along_levels(kind, low + 1, swing));
    endfunction

    function automatic real pair(input int kind, input real current_ua, input real swing);
        int low;
        low = segment(current_ua, n_pair, 2);
        return between(current_ua, pair_ua[low], pair_ua[low + 1],
                       along_levels(kind, low, swing), along_levels(kind, low + 1, swing));
    endfunction

    function automatic real tail(input logic [4:0] band, input int amp);
        return tail_ua[band[4:2] * 16 + amp];
    endfunction

    // the tank at one swing: C in fF at frequency f, G in mS

    function automatic real tank_c(input logic [4:0] band, input int amp, input real control, input real swing,
                                   input real f_hz);
        real c, slope;
        c = base(0, control, swing);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (band[bit_index]) begin
                c += along_levels(2, bit_index, swing);
                for (int other = 0; other < bit_index; other++)
                    if (band[other]) c -= along_levels(8, bit_index, swing) * along_levels(8, other, swing);
            end
        c += pair(6, tail(band, amp), swing) - pair(6, tail(5'd0, amp_ref), swing);
        slope = along_levels(4, 0, swing) + (along_levels(5, 0, swing) - along_levels(4, 0, swing)) * band / 31.0;
        return c + slope * (f_hz - f_ref_hz) * 1e-9;
    endfunction

    function automatic real tank_g(input logic [4:0] band, input int amp, input real control, input real swing);
        real g;
        g = base(1, control, swing);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (band[bit_index]) g += along_levels(3, bit_index, swing);
        return g + pair(7, tail(band, amp), swing) - pair(7, tail(5'd0, amp_ref), swing);
    endfunction

    // Im(Y) = 0 on the coil's series L and R: w^2 = 1 / (L C) - (R / L)^2, with C taken at that frequency
    function automatic real resonance(input logic [4:0] band, input int amp, input real control, input real swing);
        real f, c;
        f = f_ref_hz;
        for (int iteration = 0; iteration < 6; iteration++) begin
            c = tank_c(band, amp, control, swing, f) * 1e-15;
            f = $sqrt(1.0 / (coil_l_h * c) - (coil_r_ohm / coil_l_h) ** 2) / (2 * PI);
        end
        return f;
    endfunction

    // Re(Y) at one swing: the coil's loss at that frequency plus the tank's own, in mS
    function automatic real net_g(input logic [4:0] band, input int amp, input real control, input real swing);
        real w;
        w = 2 * PI * resonance(band, amp, control, swing);
        return tank_g(band, amp, control, swing) + 1e3 * coil_r_ohm / (coil_r_ohm ** 2 + (w * coil_l_h) ** 2);
    endfunction

    // the swing where Re(Y) = 0; none when the tank has net loss at the smallest swing
    task automatic operating_point();
        real low, high, middle;
        int amp;
        amp = AMP;
        if (EN !== 1'b1 || $isunknown(BAND) || $isunknown(AMP) || net_g(BAND, amp, VCTRL, levels[0]) >= 0) begin
            FREQ_HZ = 0;
            AMP_VPPD = 0;
            return;
        end
        low = levels[0];
        high = 2 * levels[n_levels - 1];
        if (net_g(BAND, amp, VCTRL, high) < 0) $fatal(1, "lovat_vco: no amplitude solution below %g Vppd", high);
        for (int iteration = 0; iteration < 40; iteration++) begin
            middle = (low + high) / 2;
            if (net_g(BAND, amp, VCTRL, middle) < 0) low = middle;
            else high = middle;
        end
        AMP_VPPD = (low + high) / 2;
        FREQ_HZ = resonance(BAND, amp, VCTRL, AMP_VPPD);
    endtask

    function automatic real detector_output(input real swing);
        int low;
        low = segment(swing, n_det, 3);
        return between(swing, det_vppd[low], det_vppd[low + 1], det_v[low], det_v[low + 1]);
    endfunction

    always @(EN or BAND or AMP or VCTRL)
        if (n_levels > 0) operating_point();

    // CK_DIV: the divider toggles every 8 tank cycles, and stops with the tank
    initial CK_DIV = 1'b0;
    always begin
        if (FREQ_HZ > 0) #(8e9 / FREQ_HZ) CK_DIV = ~CK_DIV;
        else @(FREQ_HZ);
    end

    // DET: the detector's transfer at this swing, settling with its own time constant; 0 V with TEST_EN low
    real det_target;
    initial DET = 0;
    always #1 if (n_det > 1) begin
        det_target = (TEST_EN === 1'b1 && n_det > 1) ? detector_output(AMP_VPPD) : 0.0;
        DET = det_target + (DET - det_target) * $exp(-1.0 / det_tau_ns);
    end

endmodule
