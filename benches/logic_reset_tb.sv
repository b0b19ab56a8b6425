// ==============================================================================
// logic_reset_tb.sv    Unknown outputs of adc_ctrl after reset
// ==============================================================================
`timescale 1ns / 1fs

// Plusargs: +params=PATH (read by the model).
module logic_reset_tb;

    localparam real PERIOD_NS = 5.0;
    localparam int  OUTPUTS   = 10;
    localparam int  CYCLES    = 60;

    real         vinp, vinn, vref;
    logic        clk, rst_n, trim_en;
    logic [39:0] trim;
    logic [5:0]  dout;
    logic        dvalid;
    logic [7:0]  raw;

    foreflash_sar_model dut (
        .vinp(vinp), .vinn(vinn), .vref(vref), .clk(clk), .rst_n(rst_n), .trim_en(trim_en),
        .trim(trim), .dout(dout), .dvalid(dvalid), .raw(raw)
    );

    // ------------------------------------------------------------ watched outputs
    // The macro's pins and every adc_ctrl output that reaches the analog core
    string names [0:OUTPUTS-1] = '{"dout", "dvalid", "raw", "track", "late", "flash_en", "sar_en",
                                   "hi", "lo", "dum"};
    bit    unknown [0:OUTPUTS-1];
    bit    watching = 0;
    integer samples = 0;

    function automatic bit [OUTPUTS-1:0] known();
        known = {$isunknown(dut.dum) == 0, $isunknown(dut.lo) == 0, $isunknown(dut.hi) == 0,
                 $isunknown(dut.sar_en) == 0, $isunknown(dut.flash_en) == 0, $isunknown(dut.late) == 0,
                 $isunknown(dut.track) == 0, $isunknown(raw) == 0, $isunknown(dvalid) == 0,
                 $isunknown(dout) == 0};
    endfunction

    task automatic sample();
        bit [OUTPUTS-1:0] good;
        good = known();
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if (!good[i] && !unknown[i]) begin
                unknown[i] = 1;
                $display("UNKNOWN at %.2f ns: %s", $realtime, names[i]);
            end
    endtask

    // Every output is watched at both clock edges and just after each,
    // from the moment reset is first asserted.
    always @(clk) if (watching) begin
        sample();
        #0.5 sample();
    end

    // ------------------------------------------------------------ stimulus
    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        int count;
        clk     = 1'b0;
        rst_n   = 1'bx;
        trim_en = 1'b0;
        trim    = {8{5'd16}};
        vref    = 1.2;
        vinp    = 0.6 + 0.05;
        vinn    = 0.6 - 0.05;

        // power-up: the reset pin is unknown until the tester drives it low
        #3.7 rst_n = 1'b0;
        #0.1 watching = 1;
        #(3 * PERIOD_NS) rst_n = 1'b1;
        #(CYCLES * PERIOD_NS / 2);

        // trim mode, and a second reset in the middle of a frame
        trim_en = 1'b1;
        #(7.3 * PERIOD_NS) rst_n = 1'b0;
        #(1.4 * PERIOD_NS) rst_n = 1'b1;
        #(CYCLES * PERIOD_NS / 2);

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", count);
        $display("logic_reset_tb finished");
        $finish;
    end

endmodule
