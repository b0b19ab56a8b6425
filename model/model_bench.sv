// ==============================================================================
// model_bench.sv    Frame-by-frame stimulus and readout of the model
// ==============================================================================
`timescale 1ns / 1fs

// Plusargs: +params=PATH (read by the model), +stimulus=PATH, +out=PATH,
// +vref=V, and +window=S and +step=S for the input's fine steps around the
// sampling edge. A stimulus line is one frame: differential input at the
// sampling edge, its slope in V/s, trim_en and the eight trim codes.
module model_bench;

    localparam real PERIOD_NS = 5.0;
    localparam real COMMON_V  = 0.6;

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

    integer stimulus, result, frame, last_frame, line_number;
    real    window_ns, step_ns;
    bit     ended;

    // ------------------------------------------------------------ set-up
    initial begin
        string stimulus_path, result_path;
        real   window_s, step_s;
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model bench: no +stimulus=PATH");
        if (!$value$plusargs("out=%s", result_path))        $fatal(1, "model bench: no +out=PATH");
        if (!$value$plusargs("vref=%f", vref))              $fatal(1, "model bench: no +vref=V");
        if (!$value$plusargs("window=%f", window_s)) window_s = 0;
        if (!$value$plusargs("step=%f", step_s))     step_s = 1e-12;
        if (window_s < 0 || window_s > 3.5e-9 || step_s <= 0) $fatal(1, "model bench: bad window or step");
        window_ns = window_s * 1e9;
        step_ns   = step_s * 1e9;

        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "model bench: cannot open %s", stimulus_path);
        result = $fopen(result_path, "w");
        if (result == 0) $fatal(1, "model bench: cannot write %s", result_path);
        $fdisplay(result, "# frame dout raw");

        frame       = -1;
        last_frame  = -1;
        line_number = 0;
        ended       = 0;
        clk         = 0;
        rst_n       = 0;
        trim_en     = 0;
        trim        = {8{5'd16}};
        vinp        = COMMON_V;
        vinn        = COMMON_V;
        #(PERIOD_NS * 1.3) rst_n = 1;
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------ stimulus
    task automatic next_line(output bit found, output real level, output real slope,
                             output logic mode, output logic [39:0] codes);
        string  line;
        integer count, code [0:7], mode_value;
        string  extra;
        found = 0;
        while (!found && !$feof(stimulus)) begin
            line = "";
            if ($fgets(line, stimulus) == 0) break;
            line_number++;
            extra = "";
            if ($sscanf(line, "%s", extra) != 1 || extra[0] == "#") continue;
            extra = "";
            count = $sscanf(line, "%f %f %d %d %d %d %d %d %d %d %d %s", level, slope, mode_value,
                            code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], extra);
            if (count != 11 || level != level || slope != slope || mode_value < 0 || mode_value > 1)
                $fatal(1, "model bench: stimulus line %0d is garbled", line_number);
            for (int i = 0; i < 8; i++) begin
                if (code[i] < 0 || code[i] > 31) $fatal(1, "model bench: trim code on line %0d", line_number);
                codes[5 * i +: 5] = code[i];
            end
            mode  = mode_value;
            found = 1;
        end
    endtask

    task automatic set_input(real level);
        vinp = COMMON_V + level / 2;
        vinn = COMMON_V - level / 2;
    endtask

    // A new frame starts at the edge that ends c4. Its codes and input
    // change 1 ns into c0, and the input moves along its slope in fine
    // steps around the sampling edge, one period after the frame starts.
    task automatic run_frame(real level, real slope, logic mode, logic [39:0] codes);
        real    sample_ns;
        integer steps;
        sample_ns = $realtime + PERIOD_NS;
        #1.0;
        trim_en = mode;
        trim    = codes;
        set_input(level - slope * window_ns * 1e-9);
        if (window_ns > 0) begin
            #(sample_ns - window_ns - $realtime);
            steps = $rtoi(2 * window_ns / step_ns + 0.5);
            for (int i = 0; i <= steps; i++) begin
                set_input(level + slope * (i * step_ns - window_ns) * 1e-9);
                if (i < steps) #(step_ns);
            end
        end
    endtask

    always @(posedge clk)
        if (rst_n && dut.control.reset_n && dut.control.cycle == 3'd4 && !ended) begin
            bit          found;
            real         level, slope;
            logic        mode;
            logic [39:0] codes;
            next_line(found, level, slope, mode, codes);
            if (found) begin
                frame++;
                run_frame(level, slope, mode, codes);
            end else if (frame < 0)
                $fatal(1, "model bench: the stimulus holds no frame");
            else begin
                ended      = 1;
                last_frame = frame;
            end
        end

    // ------------------------------------------------------------ readout
    // dvalid at the start of frame f + 1 carries the code of frame f.
    always @(negedge clk)
        if (dvalid && rst_n && frame >= 0) begin
            if (ended) begin
                write_code(last_frame);
                $fclose(result);
                $finish;
            end else if (frame >= 1)
                write_code(frame - 1);
        end

    task automatic write_code(integer number);
        if ((^{dout, raw}) === 1'bx) $fatal(1, "model bench: unknown output in frame %0d", number);
        $fdisplay(result, "%0d %0d %0d", number, dout, raw);
    endtask

endmodule
