// ==============================================================================
// logic_tb.sv    Self-checking testbench of adc_ctrl inside the model
// ==============================================================================
`timescale 1ns / 1fs

// Plusargs: +params=PATH (read by the model) and +seed=N for the random inputs.
module logic_tb;

    localparam real PERIOD_NS  = 5.0;
    localparam real COMMON_V   = 0.6;
    localparam real LSB_V      = 0.0375;
    localparam real FLASH_V    = 0.3;
    localparam int  CYCLES     = 5;
    localparam int  FIRST_EDGE = 3;
    localparam int  MAX_FRAMES = 4096;
    localparam int  MAX_REPORTS = 30;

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

    integer checks   = 0;
    integer failures = 0;
    integer seed     = 1;
    real    vin      = 0.0;

    // ------------------------------------------------------------ expected results
    function automatic logic [6:0] thermometer(real level);
        for (int k = 1; k <= 7; k++)
            thermometer[k-1] = level > (k - 4) * FLASH_V;
    endfunction

    function automatic int ones(logic [6:0] bits);
        ones = 0;
        for (int k = 0; k < 7; k++) ones += bits[k];
    endfunction

    function automatic int ideal_code(real level);
        int code;
        code = $rtoi($floor(level / LSB_V + 1e-9)) + 32;
        if (code < 0)  code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    // Units of the positive side at vref: groups 0 to 6 of 8, then 4, 2, 1.
    function automatic int units(logic [9:0] high);
        units = 0;
        for (int g = 0; g < 7; g++) units += 8 * high[g];
        units += 4 * high[7] + 2 * high[8] + high[9];
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS) $display("FAIL at %.1f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) fail(message);
    endtask

    // ------------------------------------------------------------ frame record
    // edges counts rising edges since reset release. The sampling edge of
    // frame f is edge FIRST_EDGE + 5f; cycle c (1 to 4) of the frame follows
    // edge FIRST_EDGE + 5f + c - 1, and the frame's dvalid cycle, which is
    // also c0 of the next frame, follows edge FIRST_EDGE + 5f + 4.
    integer edges = 0;
    real    frame_vin [0:MAX_FRAMES-1];
    logic   frame_mode [0:MAX_FRAMES-1][0:2];
    integer frame_units [0:MAX_FRAMES-1][0:2];
    bit     frame_shape [0:MAX_FRAMES-1][0:2];
    logic [5:0] held_dout;
    logic [7:0] held_raw;

    function automatic int frame_of(int count);
        return (count - FIRST_EDGE) / CYCLES;
    endfunction

    function automatic int cycle_of(int count);
        return (count - FIRST_EDGE) % CYCLES + 1;
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges     = 0;
            held_dout = 6'd0;
            held_raw  = 8'd0;
        end else begin
            edges = edges + 1;
            if (edges >= FIRST_EDGE) begin
                if (frame_of(edges) >= MAX_FRAMES) $fatal(1, "logic_tb: more than %0d frames", MAX_FRAMES);
                if (cycle_of(edges) == 1) frame_vin[frame_of(edges)] = vin;
                if (cycle_of(edges) >= 2 && cycle_of(edges) <= 4)
                    frame_mode[frame_of(edges)][cycle_of(edges) - 2] = trim_en;
            end
        end

    // ------------------------------------------------------------ checks, mid-cycle
    // The clock's first fall at time 0 races the reset, so checks start
    // after its first rise.
    bit started = 0;
    always @(posedge clk) started = 1;

    always @(negedge clk) if (started) begin
        int  frame, cycle;
        bit  running;
        running = rst_n === 1'b1 && edges >= FIRST_EDGE;
        frame   = running ? frame_of(edges) : -1;
        cycle   = running ? cycle_of(edges) : 0;

        // dvalid once a frame, in the cycle after c4
        check(dvalid === (cycle == 5),
              $sformatf("dvalid %b after edge %0d of this reset (frame %0d, cycle %0d)", dvalid, edges, frame, cycle));

        // drivers off while tracking and in c1, and in reset
        if (cycle == 0 || cycle == 1 || cycle == 5)
            check(dut.hi === 10'd0 && dut.lo === 10'd0 && dut.dum === 1'b0,
                  $sformatf("DAC enables hi %b lo %b dum %b in c%0d of frame %0d", dut.hi, dut.lo, dut.dum,
                            cycle % 5, frame));
        else begin
            frame_units[frame][cycle - 2] = units(dut.hi);
            frame_shape[frame][cycle - 2] = dut.lo === ~dut.hi && dut.dum === 1'b1;
        end

        // outputs change only with dvalid
        if (cycle == 5)
            check_frame(frame);
        else
            check(dout === held_dout && raw === held_raw,
                  $sformatf("dout %0d raw %b changed outside dvalid, held %0d %b", dout, raw, held_dout, held_raw));
    end

    // A frame is a conversion or a trim-mode frame, whichever trim_en asked
    // for at the edges that start c2, c3 and c4. Where it changed between
    // them, the frame must still be one of the two.
    task automatic check_frame(input int frame);
        real        level;
        logic [6:0] bits;
        int         code, total, b2, b1, sign;
        bit         normal_allowed, trim_allowed, normal_good, trim_good, shape;
        int         normal_units [0:2];
        string      note;

        level = frame_vin[frame];
        bits  = thermometer(level);
        code  = ideal_code(level);
        total = ones(bits);
        b2    = (code >> 2) & 1;
        b1    = (code >> 1) & 1;
        sign  = level > 0.0;
        normal_units[0] = 8 * total + 4;
        normal_units[1] = 8 * total + 4 * b2 + 2;
        normal_units[2] = 8 * total + 4 * b2 + 2 * b1 + 1;

        normal_allowed = frame_mode[frame][0] === 1'b0 || frame_mode[frame][1] === 1'b0 || frame_mode[frame][2] === 1'b0;
        trim_allowed   = frame_mode[frame][0] === 1'b1 || frame_mode[frame][1] === 1'b1 || frame_mode[frame][2] === 1'b1;
        shape = frame_shape[frame][0] && frame_shape[frame][1] && frame_shape[frame][2];

        normal_good = normal_allowed && shape && dout === code[5:0] && raw === {b2[0], bits}
                      && frame_units[frame][0] == normal_units[0] && frame_units[frame][1] == normal_units[1]
                      && frame_units[frame][2] == normal_units[2];
        trim_good   = trim_allowed && shape && dout === {total[2:0], sign[0], sign[0], sign[0]}
                      && raw === {sign[0], bits}
                      && frame_units[frame][0] == 32 && frame_units[frame][1] == 32 && frame_units[frame][2] == 32;

        note = shape ? "" : " (lo is not ~hi or dum is low)";
        check(normal_good || trim_good,
              $sformatf("frame %0d, vin %.5f V, trim_en %b%b%b at c2 c3 c4: dout %0d raw %b, DAC units %0d %0d %0d%s; conversion gives %0d %b with units %0d %0d %0d, trim mode %0d %b with units 32",
                        frame, level, frame_mode[frame][0], frame_mode[frame][1], frame_mode[frame][2], dout, raw,
                        frame_units[frame][0], frame_units[frame][1], frame_units[frame][2],
                        note,
                        code, {b2[0], bits}, normal_units[0], normal_units[1], normal_units[2],
                        {total[2:0], sign[0], sign[0], sign[0]}, {sign[0], bits}));
        held_dout = dout;
        held_raw  = raw;
    endtask

    // ------------------------------------------------------------ stimulus
    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic set_input(input real level);
        vin  = level;
        vinp = COMMON_V + level / 2;
        vinn = COMMON_V - level / 2;
    endtask

    // Applies level in c0 of the next frame, at the falling edge.
    task automatic convert(input real level);
        do @(negedge clk);
        while (!(rst_n === 1'b1 && edges + 1 >= FIRST_EDGE && (edges + 1 - FIRST_EDGE) % CYCLES == 0));
        set_input(level);
    endtask

    // A random input at least an eighth of an LSB from every transition,
    // over-range now and then.
    function automatic real random_input();
        int  code, share;
        code  = $dist_uniform(seed, -3, 66);
        share = $dist_uniform(seed, 125, 875);
        return (code - 32 + share / 1000.0) * LSB_V;
    endfunction

    task automatic start_reset(input real hold_cycles);
        rst_n = 1'b0;
        #(hold_cycles * PERIOD_NS);
        @(negedge clk);
        #1.0 rst_n = 1'b1;
    endtask

    initial begin
        real level;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        clk     = 1'b0;
        rst_n   = 1'b0;
        trim_en = 1'b0;
        trim    = {8{5'd16}};
        vref    = 1.2;
        set_input(0.0);
        #(2 * PERIOD_NS + 1.0) rst_n = 1'b1;

        // code centres, ends and over-range
        for (int code = 0; code < 64; code++) convert((code - 32 + 0.5) * LSB_V);
        convert(-1.2);
        convert(1.2);
        convert(-1.2 + LSB_V / 20);
        convert(1.2 - LSB_V / 20);
        convert(-1.25);
        convert(1.25);
        convert(-1.8);
        convert(1.8);

        // either side of every flash threshold
        for (int k = 1; k <= 7; k++) begin
            convert((k - 4) * FLASH_V - LSB_V / 4);
            convert((k - 4) * FLASH_V + LSB_V / 4);
        end

        // random inputs
        for (int n = 0; n < 300; n++) convert(random_input());

        // trim mode, set in c0
        convert(random_input());
        trim_en = 1'b1;
        for (int k = 1; k <= 7; k++) begin
            convert((k - 4) * FLASH_V - LSB_V / 4);
            convert((k - 4) * FLASH_V + LSB_V / 4);
        end
        for (int n = 0; n < 40; n++) convert(random_input());
        convert(random_input());
        trim_en = 1'b0;
        convert(random_input());

        // trim_en changed in each cycle of a frame, both ways. At the centre
        // of code 33 the conversion and the trim-mode frame (39) differ, and
        // so do frames whose SAR tests mix the two modes.
        for (int mode = 0; mode < 2; mode++)
            for (int cycle = 0; cycle < 5; cycle++) begin
                trim_en = mode[0];
                convert(random_input());
                convert(random_input());
                convert(1.5 * LSB_V);
                repeat (cycle) @(negedge clk);
                #0.5 trim_en = !mode[0];
                convert(1.5 * LSB_V);
                convert(random_input());
                convert(random_input());
            end
        trim_en = 1'b0;

        // reset asserted in each cycle of a frame, in both modes, and held
        // for one to three cycles
        for (int mode = 0; mode < 2; mode++)
            for (int cycle = 0; cycle < 5; cycle++) begin
                trim_en = mode[0];
                convert(random_input());
                repeat (cycle) @(negedge clk);
                #1.3 start_reset(1 + (cycle + mode) % 3);
                for (int n = 0; n < 3; n++) convert(random_input());
            end
        trim_en = 1'b0;

        // let the last frames out
        repeat (2) convert(random_input());
        repeat (2 * CYCLES) @(negedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic_tb finished");
        $finish;
    end

endmodule
