// Self-test frequency counter of lovat-tank.
// A free-running Gray count of CK_DIV is sampled every REFCLK cycle through two flops and decoded into a third,
// and the REFCLK domain takes the difference over a window of 2^(4+3*WIN) REFCLK cycles.
// COUNT holds the last whole window and COUNT_VALID toggles each time it is written.
// TEST_EN low resets the REFCLK domain, whose synchronised reset also clears the CK_DIV domain
// without a CK_DIV edge; each domain is released through its own synchroniser.
`timescale 1ns / 1ps

module counter (
    input  logic        REFCLK,
    input  logic        CK_DIV,
    input  logic        TEST_EN,
    input  logic [1:0]  WIN,
    output logic [15:0] COUNT,
    output logic        COUNT_VALID
);

    // reset release, one synchroniser per domain
    logic [1:0] div_reset_sync, ref_reset_sync;
    logic div_reset_n, ref_reset_n;

    always_ff @(posedge REFCLK or negedge TEST_EN)
        if (!TEST_EN) ref_reset_sync <= 2'b00;
        else          ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_reset_n = ref_reset_sync[1];

    // cleared by the REFCLK domain's reset, so a stopped CK_DIV still resets; released on CK_DIV
    always_ff @(posedge CK_DIV or negedge ref_reset_n)
        if (!ref_reset_n) div_reset_sync <= 2'b00;
        else              div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_reset_n = div_reset_sync[1];

    // Gray count in the CK_DIV domain
    logic [15:0] div_binary, div_gray;

    always_ff @(posedge CK_DIV or negedge div_reset_n)
        if (!div_reset_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 16'd1;
            div_gray   <= (div_binary + 16'd1) ^ ((div_binary + 16'd1) >> 1);
        end

    // two-flop sampling into REFCLK; only one Gray bit moves between samples
    logic [15:0] gray_meta, gray_sampled;

    always_ff @(posedge REFCLK or negedge ref_reset_n)
        if (!ref_reset_n) begin
            gray_meta    <= '0;
            gray_sampled <= '0;
        end else begin
            gray_meta    <= div_gray;
            gray_sampled <= gray_meta;
        end

    function automatic logic [15:0] gray_to_binary(input logic [15:0] gray);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            gray_to_binary[bit_index] = ^(gray >> bit_index);
    endfunction

    // decoded into a register: decode and subtraction in one REFCLK cycle missed 6.4 ns by 0.4 ns at ss
    logic [15:0] sampled_binary;

    always_ff @(posedge REFCLK or negedge ref_reset_n)
        if (!ref_reset_n) sampled_binary <= '0;
        else              sampled_binary <= gray_to_binary(gray_sampled);

    // window in the REFCLK domain
    logic [1:0]  win_held;
    logic [12:0] window_timer;
    logic [15:0] window_start;
    logic        window_end;

    always_comb
        case (win_held)
            2'd0:    window_end = window_timer == 13'd15;
            2'd1:    window_end = window_timer == 13'd127;
            2'd2:    window_end = window_timer == 13'd1023;
            default: window_end = window_timer == 13'd8191;
        endcase

    always_ff @(posedge REFCLK or negedge ref_reset_n)
        if (!ref_reset_n) begin
            win_held     <= '0;
            window_timer <= '0;
            window_start <= '0;
            COUNT        <= '0;
            COUNT_VALID  <= 1'b0;
        end else if (WIN != win_held) begin
            // a new window length restarts the window and keeps the last result
            win_held     <= WIN;
            window_timer <= '0;
            window_start <= sampled_binary;
        end else if (window_end) begin
            window_timer <= '0;
            window_start <= sampled_binary;
            COUNT        <= sampled_binary - window_start;
            COUNT_VALID  <= ~COUNT_VALID;
        end else begin
            window_timer <= window_timer + 13'd1;
        end

endmodule
