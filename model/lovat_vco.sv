// Real-number model of lovat-tank: tank frequency and amplitude from BAND, VCTRL, AMP and EN, and from them
// CK_DIV and DET. The tank's first-harmonic admittance comes from block simulations at one corner (the
// parameter file): capacitance C and conductance G of the core, bank, detector and buffer over the swing, per
// control voltage, per bank bit, per tail current, beside the coil's L and R. Frequency solves Im(Y) = 0 and
// amplitude Re(Y) = 0, together, since C moves with the swing. Outside the swings, tail currents and control
// voltages over which the file was characterised the model stops with $fatal.
`timescale 1ns / 1fs

module lovat_vco #(
    parameter string PARAMS = ""                   // the parameter file of one corner; each bench gives its own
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

    // the tank at the present codes and control, at each level: C in fF, its slope in fF/GHz, G in mS
    real c_now [0:MAX_LEVELS-1];
    real slope_now [0:MAX_LEVELS-1];
    real g_now [0:MAX_LEVELS-1];
    real det_target = 0;                           // where DET settles at the present swing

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

    task automatic check_rising(input string name, input int count, input int which);
        for (int index = 1; index < count; index++)
            if (axis(which, index) <= axis(which, index - 1))
                $fatal(1, "lovat_vco: %s: %0s must rise", PARAMS, name);
    endtask

    initial begin : load
        int fd, got, rows, columns;
        logic [8*16:1] key;
        logic [8*256:1] rest;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "lovat_vco: cannot open the parameter file %s", PARAMS);
        n_levels = 0; n_controls = 0; n_pair = 0; n_det = 0; amp_ref = -1; coil_l_h = 0; coil_r_ohm = -1;
        f_ref_hz = 0; det_tau_ns = 0;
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
                "slope_c0":   for (int i = 0; i < rows * columns; i++) slope_c0[i] = list[i];
                "slope_c31":  for (int i = 0; i < rows * columns; i++) slope_c31[i] = list[i];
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
        if (n_levels < 2 || n_levels > MAX_LEVELS || n_controls < 2 || n_controls > MAX_CONTROLS || n_pair < 2 ||
            n_pair > MAX_PAIR || n_det < 2 || n_det > MAX_DET || amp_ref < 0 || amp_ref > 15 || coil_l_h <= 0 ||
            coil_r_ohm < 0 || f_ref_hz <= 0 || det_tau_ns <= 0)
            $fatal(1, "lovat_vco: %s lacks a table", PARAMS);
        check_rising("levels", n_levels, 0);
        check_rising("controls", n_controls, 1);
        check_rising("pair_ua", n_pair, 2);
        check_rising("det_vppd", n_det, 3);
        operating_point();
        det_now();
    end

    // tables: straight between their points; the level axis only within its ends (the model stops outside)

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

    function automatic real entry(input int kind, input int row, input int column);
        // kind 0 base_c, 1 base_g, 2 bit_c, 3 bit_g, 4 slope_c0, 5 slope_c31, 6 pair_c, 7 pair_g, 8 couple_c,
        // 9 c_now, 10 slope_now, 11 g_now, 12 det_v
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
            8: return couple_c[at];
            9: return c_now[column];
            10: return slope_now[column];
            11: return g_now[column];
            default: return det_v[column];
        endcase
    endfunction

    // a table of the present codes (kind 9 to 12) at x, straight between the two nearest points of its axis
    function automatic real along(input int kind, input int which, input int count, input real x);
        int low;
        low = segment(x, count, which);
        return between(x, axis(which, low), axis(which, low + 1), entry(kind, 0, low), entry(kind, 0, low + 1));
    endfunction

    // a table's value at one level, straight between the control points
    function automatic real at_control(input int kind, input real control, input int level);
        int low;
        low = segment(control, n_controls, 1);
        return between(control, controls[low], controls[low + 1], entry(kind, low, level), entry(kind, low + 1, level));
    endfunction

    // the pair's value at one level, straight between its currents
    function automatic real at_current(input int kind, input real current_ua, input int level);
        int low;
        low = segment(current_ua, n_pair, 2);
        return between(current_ua, pair_ua[low], pair_ua[low + 1], entry(kind, low, level), entry(kind, low + 1, level));
    endfunction

    function automatic real tail(input logic [4:0] band, input int amp);
        return tail_ua[band[4:2] * 16 + amp];
    endfunction

    // The tank at the present codes and control, at each level: the base (band 0 at amp_ref), each bank bit on,
    // less the coupling of each pair of bits on, and the pair's change from amp_ref on band 0 to this tail current.
    task automatic tank_now(input logic [4:0] band, input int amp, input real control);
        real current, reference, c, g;
        current = tail(band, amp);
        reference = tail(5'd0, amp_ref);
        for (int level = 0; level < n_levels; level++) begin
            c = at_control(0, control, level);
            g = at_control(1, control, level);
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if (band[bit_index]) begin
                    c += entry(2, bit_index, level);
                    g += entry(3, bit_index, level);
                    for (int other = 0; other < bit_index; other++)
                        if (band[other]) c -= entry(8, bit_index, level) * entry(8, other, level);
                end
            c_now[level] = c + at_current(6, current, level) - at_current(6, reference, level);
            g_now[level] = g + at_current(7, current, level) - at_current(7, reference, level);
            slope_now[level] = slope_c0[level] + (slope_c31[level] - slope_c0[level]) * band / 31.0;
        end
    endtask

    // Im(Y) = 0 on the coil's series L and R: w^2 = 1 / (L C) - (R / L)^2, with C taken at that frequency;
    // 0 when the coil's loss leaves no resonance
    function automatic real resonance(input real swing);
        real f, c, c_ref, slope, square;
        c_ref = along(9, 0, n_levels, swing);
        slope = along(10, 0, n_levels, swing);
        f = f_ref_hz;
        for (int iteration = 0; iteration < 6; iteration++) begin
            c = (c_ref + slope * (f - f_ref_hz) * 1e-9) * 1e-15;
            square = 1.0 / (coil_l_h * c) - (coil_r_ohm / coil_l_h) ** 2;
            if (c <= 0 || square <= 0) return 0;
            f = $sqrt(square) / (2 * PI);
        end
        return f;
    endfunction

    // Re(Y) at one swing: the coil's loss at that frequency plus the tank's own, in mS
    function automatic real net_g(input real swing);
        real w;
        w = 2 * PI * resonance(swing);
        return along(11, 0, n_levels, swing) + 1e3 * coil_r_ohm / (coil_r_ohm ** 2 + (w * coil_l_h) ** 2);
    endfunction

    // the swing where Re(Y) = 0; none when the tank has net loss at the lowest level
    task automatic operating_point();
        real low, high, middle, current;
        int amp;
        amp = AMP;
        if (EN !== 1'b1 || $isunknown(BAND) || $isunknown(AMP)) begin
            FREQ_HZ = 0;
            AMP_VPPD = 0;
            return;
        end
        current = tail(BAND, amp);
        if (current < pair_ua[0] || current > pair_ua[n_pair - 1])
            $fatal(1, "lovat_vco: band %0d, AMP %0d, VCTRL %.3f V: tail current %.1f uA outside the %.1f to %.1f uA over which %s was characterised",
                   BAND, amp, VCTRL, current, pair_ua[0], pair_ua[n_pair - 1], PARAMS);
        if (VCTRL < controls[0] - 1e-9 || VCTRL > controls[n_controls - 1] + 1e-9)
            $fatal(1, "lovat_vco: band %0d, AMP %0d, VCTRL %.3f V outside the %.3f to %.3f V over which %s was characterised",
                   BAND, amp, VCTRL, controls[0], controls[n_controls - 1], PARAMS);
        tank_now(BAND, amp, VCTRL);
        if (resonance(levels[0]) <= 0 || net_g(levels[0]) >= 0) begin
            FREQ_HZ = 0;
            AMP_VPPD = 0;
            return;
        end
        low = levels[0];
        high = levels[n_levels - 1];
        if (net_g(high) < 0)
            $fatal(1, "lovat_vco: band %0d, AMP %0d, VCTRL %.3f V: the swing lies above the top level, %.3f Vppd, over which %s was characterised",
                   BAND, amp, VCTRL, high, PARAMS);
        for (int iteration = 0; iteration < 30; iteration++) begin
            middle = (low + high) / 2;
            if (net_g(middle) < 0) low = middle;
            else high = middle;
        end
        AMP_VPPD = (low + high) / 2;
        FREQ_HZ = resonance(AMP_VPPD);
    endtask

    function automatic real detector_output(input real swing);
        return along(12, 3, n_det, swing);
    endfunction

    // where DET settles at the present swing
    task automatic det_now();
        if (n_det > 1) det_target = (TEST_EN === 1'b1) ? detector_output(AMP_VPPD) : 0.0;
    endtask

    always @(EN or BAND or AMP or VCTRL)
        if (n_levels > 0) begin
            operating_point();
            det_now();
        end

    // CK_DIV: the divider toggles every 8 tank cycles, and stops with the tank
    initial CK_DIV = 1'b0;
    always begin
        if (FREQ_HZ > 0) #(8e9 / FREQ_HZ) CK_DIV = ~CK_DIV;
        else @(FREQ_HZ);
    end

    // DET: the detector's transfer at this swing, settling with its own time constant; 0 V with TEST_EN low
    always @(TEST_EN) det_now();
    initial DET = 0;
    always #1 if (n_det > 1) DET = det_target + (DET - det_target) * $exp(-1.0 / det_tau_ns);

endmodule
