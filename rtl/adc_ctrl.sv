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

    // Code 32 for trim mode
    localparam logic [9:0] MIDSCALE_HI = 10'b00_0000_1111;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] cycle;
    logic       in_c0, in_c1, in_c2, in_c3, in_c4;
    logic [6:0] therm;
    logic       b2, b1;
    logic       trim_frame;
    logic       sar_c2, sar_c3;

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
    // track is kept inverted in a register that resets low, because the kit's
    // set flip-flop rises about 0.5 ns later than a reset one and an inverter.
    logic track_n;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track_n  <= 1'b0;
            flash_en <= 1'b0;
            sar_en   <= 1'b0;
            dvalid   <= 1'b0;
        end else begin
            track_n  <= ~in_c4;
            flash_en <= in_c0;
            sar_en   <= in_c1 | in_c2 | in_c3;
            dvalid   <= in_c4;
        end

    assign track = ~track_n;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) late <= 1'b0;
        else          late <= track;

    // Mode of the whole frame, taken with the first DAC code
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)   trim_frame <= 1'b0;
        else if (in_c1) trim_frame <= trim_en;

    // c2 and c3 of a conversion frame, registered so that the SAR decision
    // meets no decoding on its way in
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sar_c2 <= 1'b0;
            sar_c3 <= 1'b0;
        end else begin
            sar_c2 <= in_c1 & ~trim_en;
            sar_c3 <= sar_c2;
        end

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
    // The enables are rebuilt every cycle from the frame state, so no enable
    // register feeds itself and each one drives its pin alone.
    logic [9:0] hi_next, lo_next;
    logic       in_c23;
    logic [6:0] held_hi, held_lo;

    // The decisions arrive 0.7 ns before the edge at the slow corner, so each
    // enters one gate last, as a term that the others leave alone because
    // they are low while it is taken. The kept nets stop synthesis from
    // folding a decision deeper, where it took two or three gates.
    (* keep *) logic       take_qf;
    (* keep *) logic [9:0] hi_rest, lo_rest;

    assign in_c23  = in_c2 | in_c3;
    assign take_qf = in_c1 & ~trim_en;

    always_comb begin
        held_hi = trim_frame ? MIDSCALE_HI[6:0] : therm;
        held_lo = trim_frame ? ~MIDSCALE_HI[6:0] : ~therm;

        hi_rest[6:0] = ({7{in_c1 & trim_en}} & MIDSCALE_HI[6:0]) | ({7{in_c23}} & held_hi);
        lo_rest[6:0] = ({7{in_c1 & trim_en}} & ~MIDSCALE_HI[6:0]) | ({7{in_c23}} & held_lo);

        // Groups 9..7: the first test sets group 7 alone, then each SAR
        // decision fixes one group and tries the next
        hi_rest[7] = take_qf | (in_c3 & ~trim_frame & b2);
        lo_rest[7] = (in_c1 & trim_en) | (in_c23 & trim_frame) | (in_c3 & ~trim_frame & ~b2);
        hi_rest[8] = sar_c2;
        lo_rest[8] = in_c1 | (in_c23 & trim_frame);
        hi_rest[9] = sar_c3;
        lo_rest[9] = in_c1 | in_c2 | (in_c3 & trim_frame);
    end

    // lo[8:7] take the inverted decision through an OR-AND-invert of their
    // complements, so that no inverter stands ahead of the gate.
    (* keep *) logic [8:7] sar_n, lo_rest_n;

    assign sar_n     = ~{sar_c3, sar_c2};
    assign lo_rest_n = ~lo_rest[8:7];

    assign hi_next = {hi_rest[9], hi_rest[8] | (sar_c3 & qs), hi_rest[7] | (sar_c2 & qs),
                      hi_rest[6:0] | ({7{take_qf}} & qf)};
    assign lo_next = {lo_rest[9], ~(({2{qs}} | sar_n) & lo_rest_n),
                      lo_rest[6:0] | ({7{take_qf}} & ~qf)};

    // dum takes flash_en, which is high exactly in c1, so that synthesis
    // keeps it apart from the sar_en register and each pin has its own.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hi  <= 10'd0;
            lo  <= 10'd0;
            dum <= 1'b0;
        end else begin
            hi  <= hi_next;
            lo  <= lo_next;
            dum <= flash_en | in_c23;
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
