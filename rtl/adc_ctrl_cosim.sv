// ==============================================================================
// adc_ctrl_cosim.sv    Vector-port wrapper of adc_ctrl for d_cosim
// ==============================================================================
`timescale 1ps / 1ps

// The Icarus shim maps the first bit of a d_cosim port list to the MSB of
// the first vector, so every concatenation below is written in the pin order
// of the adc_logic subcircuit. The shim carries at most 32 bits a port, so
// the 40 outputs are split over two vectors, which Icarus keeps in
// declaration order.
module adc_ctrl_cosim (
    input  logic [10:0] pins_in,
    output logic [24:0] pins_dac,
    output logic [14:0] pins_code
);

    logic       clk, rst_n, trim_en, qs;
    logic [6:0] qf;
    logic       track, late, flash_en, sar_en, dum, dvalid;
    logic [9:0] hi, lo;
    logic [5:0] dout;
    logic [7:0] raw;

    assign {clk, rst_n, trim_en,
            qf[0], qf[1], qf[2], qf[3], qf[4], qf[5], qf[6],
            qs} = pins_in;

    assign pins_dac = {track, late, flash_en, sar_en,
                       hi[0], hi[1], hi[2], hi[3], hi[4],
                       hi[5], hi[6], hi[7], hi[8], hi[9],
                       lo[0], lo[1], lo[2], lo[3], lo[4],
                       lo[5], lo[6], lo[7], lo[8], lo[9],
                       dum};

    assign pins_code = {dout[0], dout[1], dout[2], dout[3], dout[4], dout[5],
                        dvalid,
                        raw[0], raw[1], raw[2], raw[3],
                        raw[4], raw[5], raw[6], raw[7]};

    adc_ctrl control (
        .clk      (clk),
        .rst_n    (rst_n),
        .trim_en  (trim_en),
        .qf       (qf),
        .qs       (qs),
        .track    (track),
        .late     (late),
        .flash_en (flash_en),
        .sar_en   (sar_en),
        .hi       (hi),
        .lo       (lo),
        .dum      (dum),
        .dout     (dout),
        .dvalid   (dvalid),
        .raw      (raw)
    );

endmodule
