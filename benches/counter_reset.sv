// counter_reset: TEST_EN low and CK_DIV stopped from time 0, REFCLK running; then TEST_EN rises,
// CK_DIV stays low for four windows and then runs. Prints how many COUNT and COUNT_VALID bits
// were ever X or Z from the end of reset on.
`timescale 1ns / 1ps

module counter_reset;

    localparam real REFCLK_HALF_NS = 3.2;   // 156.25 MHz, the tester's reference
    localparam real CK_DIV_HALF_NS = 2.7;   // 185 MHz, a 2.96 GHz tank divided by 16
    localparam int  RESET_CYCLES = 8;
    localparam int  STOPPED_CYCLES = 64;    // four 16-cycle windows with CK_DIV low
    localparam int  RUNNING_CYCLES = 64;

    // declared with their values: no edge at time 0
    logic        REFCLK = 1'b0;
    logic        CK_DIV = 1'b0;
    logic        TEST_EN = 1'b0;
    logic [1:0]  WIN = 2'd0;
    logic [15:0] COUNT;
    logic        COUNT_VALID;

    logic        ck_div_on = 1'b0;
    logic [16:0] unknown = '0;              // one flag a bit, {COUNT_VALID, COUNT}
    int          samples = 0;

    counter dut (.REFCLK, .CK_DIV, .TEST_EN, .WIN, .COUNT, .COUNT_VALID);

    always #(REFCLK_HALF_NS) REFCLK = ~REFCLK;

    always #(CK_DIV_HALF_NS) if (ck_div_on) CK_DIV = ~CK_DIV;

    // mid-cycle of REFCLK, away from the outputs' edges
    task automatic sample();
        logic [16:0] outputs;
        outputs = {COUNT_VALID, COUNT};
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
        samples++;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(negedge REFCLK);
        sample();                           // reset has acted on every register
        #1.3 TEST_EN = 1'b1;                // off REFCLK's edges
        repeat (STOPPED_CYCLES) begin
            @(negedge REFCLK);
            sample();
        end
        ck_div_on = 1'b1;
        repeat (RUNNING_CYCLES) begin
            @(negedge REFCLK);
            sample();
        end
        if (samples != 1 + STOPPED_CYCLES + RUNNING_CYCLES) $fatal(1, "counter_reset: %0d samples taken", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
