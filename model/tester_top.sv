// The tester's view of lovat-tank for cocotb: the model and the counter RTL, REFCLK from the tester at 156.25 MHz.
// cocotb drives EN, TEST_EN, BAND, AMP, WIN and the real VCTRL, and reads COUNT, COUNT_VALID and DET.
// The parameter file comes as -DLOVAT_PARAMS='"FILE"': Icarus passes only a literal string down to lovat_vco.
// TEST_TEMP_C is the tester's temperature, at which the parameter file was simulated; the procedure reads it.
`timescale 1ns / 1fs

module tester_top #(
    parameter real REFCLK_NS = 6.4,
    parameter real TEST_TEMP_C = 27.0
);

    logic        EN = 1'b0, TEST_EN = 1'b0;
    logic [4:0]  BAND = '0;
    logic [3:0]  AMP = '0;
    logic [1:0]  WIN = '0;
    real         VCTRL = 0.9;
    logic        REFCLK = 1'b0;
    logic        CK_DIV, COUNT_VALID;
    logic [15:0] COUNT;
    real         DET, FREQ_HZ, AMP_VPPD;

    always #(REFCLK_NS / 2) REFCLK = ~REFCLK;

    lovat_vco #(.PARAMS(`LOVAT_PARAMS)) vco (
        .EN(EN), .TEST_EN(TEST_EN), .BAND(BAND), .AMP(AMP), .VCTRL(VCTRL),
        .CK_DIV(CK_DIV), .DET(DET), .FREQ_HZ(FREQ_HZ), .AMP_VPPD(AMP_VPPD)
    );

    counter counter (
        .REFCLK(REFCLK), .CK_DIV(CK_DIV), .TEST_EN(TEST_EN), .WIN(WIN),
        .COUNT(COUNT), .COUNT_VALID(COUNT_VALID)
    );

endmodule
