// ==============================================================================
// adc_ctrl.sv    Conversion sequencer, DAC enables and output register
// ==============================================================================
module adc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [6:0] qf,
    input  logic       qs,
    output logic       track,
    output logic       late,
    output logic       flash_en,
    output logic       sar_en,
    output logic [9:0] hi,
    output logic [9:0] lo,
    output logic       dum,
    output logic [5:0] dout,
    output logic       dvalid,
    output logic [7:0] raw
);

    // Group 9..7 enables of the first test, and code 32 for trim mode
    localparam logic [2:0] TEST1_HI    = 3'b001;
    localparam logic [9:0] MIDSCALE_HI = 10'b00_0000_1111;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] cycle;
    logic       in_c0, in_c1, in_c2, in_c3, in_c4;
    logic [6:0] therm;
    logic       b2, b1;
    logic       trim_frame;

    function automatic logic [2:0] ones(input logic [6:0] bits);
        integer i;
        ones = 3'd0;
        for (i = 0; i < 7; i = i + 1)
            ones = ones + {2'b00, bits[i]};
    endfunction

    // ------------------------------------------------------------ reset release
    // rst_n clears everything at once but is released two rising edges later.
    // The first c0 after reset is then a whole cycle with a falling edge, so
    // late is set before the first sampling edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------ frame counter
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)            cycle <= 3'd0;
        else if (cycle >= 3'd4)  cycle <= 3'd0;
        else                     cycle <= cycle + 3'd1;

    assign in_c0 = (cycle == 3'd0);
    assign in_c1 = (cycle == 3'd1);
    assign in_c2 = (cycle == 3'd2);
    assign in_c3 = (cycle == 3'd3);
    assign in_c4 = (cycle >= 3'd4);

    // ------------------------------------------------------------ phase outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track    <= 1'b1;
            flash_en <= 1'b0;
            sar_en   <= 1'b0;
            dvalid   <= 1'b0;
        end else begin
            track    <= in_c4;
            flash_en <= in_c0;
            sar_en   <= in_c1 | in_c2 | in_c3;
            dvalid   <= in_c4;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) late <= 1'b0;
        else          late <= track;

    // Mode of the whole frame, taken with the first DAC code
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   trim_frame <= 1'b0;
        else if (in_c1) trim_frame <= trim_en;

    // ------------------------------------------------------------ decisions
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   therm <= 7'd0;
        else if (in_c1) therm <= qf;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   b2 <= 1'b0;
        else if (in_c2) b2 <= qs;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   b1 <= 1'b0;
        else if (in_c3) b1 <= qs;

    // ------------------------------------------------------------ DAC enables
    // Trim mode holds code 32 from c2 to c4, so the later tests leave it alone.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hi  <= 10'd0;
            lo  <= 10'd0;
            dum <= 1'b0;
        end else if (in_c1) begin
            dum <= 1'b1;
            if (trim_en) begin
                hi <= MIDSCALE_HI;
                lo <= ~MIDSCALE_HI;
            end else begin
                hi <= {TEST1_HI, qf};
                lo <= {~TEST1_HI, ~qf};
            end
        end else if (in_c2) begin
            if (!trim_frame) begin
                hi[7] <= qs;
                lo[7] <= ~qs;
                hi[8] <= 1'b1;
                lo[8] <= 1'b0;
            end
        end else if (in_c3) begin
            if (!trim_frame) begin
                hi[8] <= qs;
                lo[8] <= ~qs;
                hi[9] <= 1'b1;
                lo[9] <= 1'b0;
            end
        end else if (in_c4) begin
            hi  <= 10'd0;
            lo  <= 10'd0;
            dum <= 1'b0;
        end

    // ------------------------------------------------------------ output register
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout <= 6'd0;
            raw  <= 8'd0;
        end else if (in_c4) begin
            dout <= {ones(therm), b2, b1, qs};
            raw  <= {b2, therm};
        end

endmodule
