// ==============================================================================
// foreflash_sar_model.sv    Real-number model of the macro
// ==============================================================================
`timescale 1ns / 1fs

module foreflash_sar_model (
    input  real         vinp,
    input  real         vinn,
    input  real         vref,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_en,
    input  logic [39:0] trim,
    output logic [5:0]  dout,
    output logic        dvalid,
    output logic [7:0]  raw
);

    localparam int COMPARATORS = 8;
    localparam int SAR         = 7;
    localparam int CODES       = 32;
    localparam int GROUPS      = 11;
    localparam int DUMMY       = 10;
    localparam int MAX_POINTS  = 32;
    localparam int HISTORY     = 256;

    // ------------------------------------------------------------ parameters
    real    vdd_v, vref_v, temperature_c;
    integer seed;
    real    threshold [0:COMPARATORS-1][0:CODES-1];
    real    share_p [0:GROUPS-1];
    real    share_n [0:GROUPS-1];
    real    array_p, array_n, parasitic_p, parasitic_n;
    integer delay_points;
    real    overdrive [0:MAX_POINTS-1];
    real    delay [0:MAX_POINTS-1];
    real    budget;
    real    sar_noise, flash_noise, sampling_noise;
    real    skew [1:7];

    bit     seen_threshold [0:COMPARATORS-1][0:CODES-1];
    bit     seen_share_p [0:GROUPS-1];
    bit     seen_share_n [0:GROUPS-1];
    bit     seen_overdrive [0:MAX_POINTS-1];
    bit     seen_delay [0:MAX_POINTS-1];
    bit     seen_skew [1:7];
    bit     seen_vdd, seen_vref, seen_temperature, seen_seed, seen_array_p, seen_array_n;
    bit     seen_parasitic_p, seen_parasitic_n, seen_points, seen_budget;
    bit     seen_sar_noise, seen_flash_noise, seen_sampling_noise;
    integer source_lines;
    bit     loaded;

    // ------------------------------------------------------------ conversion control
    logic [6:0] qf;
    logic       qs;
    logic       track, late, flash_en, sar_en, dum;
    logic [9:0] hi, lo;

    adc_ctrl control (
        .clk(clk), .rst_n(rst_n), .trim_en(trim_en), .qf(qf), .qs(qs),
        .track(track), .late(late), .flash_en(flash_en), .sar_en(sar_en),
        .hi(hi), .lo(lo), .dum(dum), .dout(dout), .dvalid(dvalid), .raw(raw)
    );

    // ------------------------------------------------------------ parameter file
    function automatic bit is_digits(string text);
        if (text.len() == 0) return 0;
        if (text.len() > 1 && text[0] == "0") return 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    // The name with every all-digit word replaced by #, and those words.
    // $sscanf cannot split the indices because %d takes 3_16 as 316.
    task automatic name_pattern(input string name, output string pattern, output int first,
                                output int second, output int count);
        string word;
        int    start;
        pattern = "";
        count   = 0;
        first   = -1;
        second  = -1;
        start   = 0;
        for (int i = 0; i <= name.len(); i++) begin
            if (i == name.len() || name[i] == "_") begin
                word = name.substr(start, i - 1);
                if (pattern.len() > 0) pattern = {pattern, "_"};
                if (is_digits(word)) begin
                    pattern = {pattern, "#"};
                    if (count == 0) first = word.atoi();
                    else            second = word.atoi();
                    count++;
                end else
                    pattern = {pattern, word};
                start = i + 1;
            end
        end
    endtask

    // Marks a name as read, stopping on the second time.
    function automatic bit claim(bit seen, string name);
        if (seen) $fatal(1, "model parameters: %s is given twice", name);
        return 1;
    endfunction

    function automatic bit whole(real value);
        return value == $floor(value) && value >= 0 && value < 2.0 ** 31;
    endfunction

    task automatic read_parameters(input string path);
        integer file, count, first, second, places, line_number;
        string  line, name, pattern, rest;
        real    value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
        source_lines = 0;
        line_number  = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;

            // comments and blank lines
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#") continue;
            if (name == "source") begin
                source_lines++;
                continue;
            end
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2 || value != value)
                $fatal(1, "model parameters: %s line %0d does not read as a name and a number",
                       path, line_number);

            name_pattern(name, pattern, first, second, places);
            if (pattern == "vdd") begin
                seen_vdd = claim(seen_vdd, name);
                vdd_v = value;
            end else if (pattern == "vref") begin
                seen_vref = claim(seen_vref, name);
                vref_v = value;
            end else if (pattern == "temperature_c") begin
                seen_temperature = claim(seen_temperature, name);
                temperature_c = value;
            end else if (pattern == "seed") begin
                seen_seed = claim(seen_seed, name);
                if (!whole(value)) $fatal(1, "model parameters: seed %g is not a whole number", value);
                seed = $rtoi(value);
            end else if (pattern == "threshold_#_#") begin
                if (first >= COMPARATORS || second >= CODES)
                    $fatal(1, "model parameters: no comparator or code for %s", name);
                seen_threshold[first][second] = claim(seen_threshold[first][second], name);
                threshold[first][second] = value;
            end else if (pattern == "share_p_#" || pattern == "share_n_#") begin
                if (first >= GROUPS) $fatal(1, "model parameters: no group for %s", name);
                if (value < 0 || value > 1) $fatal(1, "model parameters: %s = %g is no share", name, value);
                if (pattern == "share_p_#") begin
                    seen_share_p[first] = claim(seen_share_p[first], name);
                    share_p[first] = value;
                end else begin
                    seen_share_n[first] = claim(seen_share_n[first], name);
                    share_n[first] = value;
                end
            end else if (pattern == "array_p_f") begin
                seen_array_p = claim(seen_array_p, name);
                array_p = value;
            end else if (pattern == "array_n_f") begin
                seen_array_n = claim(seen_array_n, name);
                array_n = value;
            end else if (pattern == "parasitic_p_f") begin
                seen_parasitic_p = claim(seen_parasitic_p, name);
                parasitic_p = value;
            end else if (pattern == "parasitic_n_f") begin
                seen_parasitic_n = claim(seen_parasitic_n, name);
                parasitic_n = value;
            end else if (pattern == "sar_delay_points") begin
                seen_points = claim(seen_points, name);
                if (!whole(value) || value < 4 || value > MAX_POINTS)
                    $fatal(1, "model parameters: sar_delay_points %g is not 4 to %0d", value, MAX_POINTS);
                delay_points = $rtoi(value);
            end else if (pattern == "sar_overdrive_#" || pattern == "sar_delay_#") begin
                if (first >= MAX_POINTS) $fatal(1, "model parameters: too many delay points at %s", name);
                if (value <= 0) $fatal(1, "model parameters: %s = %g must be positive", name, value);
                if (pattern == "sar_overdrive_#") begin
                    seen_overdrive[first] = claim(seen_overdrive[first], name);
                    overdrive[first] = value;
                end else begin
                    seen_delay[first] = claim(seen_delay[first], name);
                    delay[first] = value;
                end
            end else if (pattern == "sar_budget_s") begin
                seen_budget = claim(seen_budget, name);
                budget = value;
            end else if (pattern == "sar_noise_v") begin
                seen_sar_noise = claim(seen_sar_noise, name);
                sar_noise = value;
            end else if (pattern == "flash_noise_v") begin
                seen_flash_noise = claim(seen_flash_noise, name);
                flash_noise = value;
            end else if (pattern == "sampling_noise_v") begin
                seen_sampling_noise = claim(seen_sampling_noise, name);
                sampling_noise = value;
            end else if (pattern == "flash_skew_#_s") begin
                if (first < 1 || first > 7) $fatal(1, "model parameters: no flash comparator for %s", name);
                seen_skew[first] = claim(seen_skew[first], name);
                skew[first] = value;
            end else $fatal(1, "model parameters: unknown name %s on line %0d", name, line_number);
        end
        $fclose(file);
        check_parameters(path);
    endtask

    task automatic check_parameters(input string path);
        real sum_p, sum_n;

        // every name present
        if (!(seen_vdd && seen_vref && seen_temperature && seen_seed))
            $fatal(1, "model parameters: %s lacks vdd, vref, temperature_c or seed", path);
        if (!(seen_array_p && seen_array_n && seen_parasitic_p && seen_parasitic_n))
            $fatal(1, "model parameters: %s lacks an array or parasitic capacitance", path);
        if (!(seen_points && seen_budget && seen_sar_noise && seen_flash_noise && seen_sampling_noise))
            $fatal(1, "model parameters: %s lacks a delay, budget or noise figure", path);
        if (source_lines == 0)
            $fatal(1, "model parameters: %s names no source run", path);
        for (int i = 0; i < COMPARATORS; i++)
            for (int c = 0; c < CODES; c++)
                if (!seen_threshold[i][c]) $fatal(1, "model parameters: threshold_%0d_%0d is missing", i, c);
        for (int g = 0; g < GROUPS; g++)
            if (!seen_share_p[g] || !seen_share_n[g]) $fatal(1, "model parameters: share of group %0d is missing", g);
        for (int k = 1; k <= 7; k++)
            if (!seen_skew[k]) $fatal(1, "model parameters: flash_skew_%0d_s is missing", k);
        for (int j = 0; j < MAX_POINTS; j++)
            if ((j < delay_points) != seen_overdrive[j] || (j < delay_points) != seen_delay[j])
                $fatal(1, "model parameters: delay point %0d does not match sar_delay_points %0d", j, delay_points);

        // values that make sense
        for (int j = 1; j < delay_points; j++)
            if (overdrive[j] <= overdrive[j-1]) $fatal(1, "model parameters: sar_overdrive is not ascending");
        if (budget <= 0) $fatal(1, "model parameters: sar_budget_s must be positive");
        if (sar_noise < 0 || flash_noise < 0 || sampling_noise < 0)
            $fatal(1, "model parameters: a noise figure is negative");
        if (array_p <= 0 || array_n <= 0 || parasitic_p < 0 || parasitic_n < 0)
            $fatal(1, "model parameters: an array or parasitic capacitance is out of range");
        for (int k = 1; k <= 7; k++)
            if (skew[k] > 1e-9 || skew[k] < -1e-9) $fatal(1, "model parameters: flash_skew_%0d_s beyond 1 ns", k);

        // The shares of a side add up to its array over array and parasitic.
        sum_p = 0;
        sum_n = 0;
        for (int g = 0; g < GROUPS; g++) begin
            sum_p += share_p[g];
            sum_n += share_n[g];
        end
        if (sum_p > 1.000001 || sum_n > 1.000001 ||
            sum_p - array_p / (array_p + parasitic_p) > 0.005 || sum_p - array_p / (array_p + parasitic_p) < -0.005 ||
            sum_n - array_n / (array_n + parasitic_n) > 0.005 || sum_n - array_n / (array_n + parasitic_n) < -0.005)
            $fatal(1, "model parameters: shares (%g, %g) do not match the array and parasitic capacitances",
                   sum_p, sum_n);
    endtask

    initial begin
        string path;
        qf     = 7'd0;
        qs     = 1'b0;
        loaded = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=PATH");
        read_parameters(path);
        loaded = 1;
    end

    // ------------------------------------------------------------ noise
    // Comparator and sampling noise are estimates from .noise, drawn here
    // from the file's seed.
    function automatic real gaussian(real sigma);
        if (sigma == 0) return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------ input history
    // Flash comparators that sample before the SAR read the input as it was.
    realtime history_time [0:HISTORY-1];
    real     history_value [0:HISTORY-1];
    integer  history_count = 0;

    always @(vinp or vinn) begin
        integer last;
        last = (history_count - 1) % HISTORY;
        if (history_count > 0 && history_time[last] == $realtime)
            history_value[last] = vinp - vinn;
        else begin
            history_time[history_count % HISTORY]  = $realtime;
            history_value[history_count % HISTORY] = vinp - vinn;
            history_count++;
        end
    end

    function automatic real input_at(realtime at);
        integer entry;
        for (int back = 1; back <= HISTORY && back <= history_count; back++) begin
            entry = (history_count - back) % HISTORY;
            if (history_time[entry] <= at) return history_value[entry];
        end
        if (history_count <= HISTORY) return history_value[0];
        $fatal(1, "model: the input changed too often to look %g ns back", $realtime - at);
    endfunction

    // ------------------------------------------------------------ sampling
    // The top plates of every comparator are released at the rising edge
    // that starts c1, when track and late are both still high.
    real  sar_held;
    real  flash_held [1:7];
    event sampled;

    always @(posedge clk) begin
        if (track && late && loaded) begin
            if (vref > vref_v + 1e-3 || vref < vref_v - 1e-3)
                $fatal(1, "model: vref pin at %g V, parameters at %g V", vref, vref_v);
            sar_held = vinp - vinn + gaussian(sampling_noise);
            for (int k = 1; k <= 7; k++)
                if (skew[k] <= 0) flash_held[k] = input_at($realtime + skew[k] * 1e9);
            -> sampled;
        end
    end

    // Flash comparators that sample after the SAR wait for their instant.
    // One process each, because Icarus loses a fork inside an automatic task.
    for (genvar k = 1; k <= 7; k++) begin : late_sample
        always @(sampled)
            if (skew[k] > 0) begin
                #(skew[k] * 1e9);
                flash_held[k] = vinp - vinn;
            end
    end

    // ------------------------------------------------------------ flash comparators
    // Fired on the falling edge of c1. Comparator k is raw bit k - 1 and
    // trim word k - 1.
    function automatic int trim_code(int index);
        return trim[5 * index +: 5];
    endfunction

    always @(negedge clk)
        if (flash_en)
            for (int k = 1; k <= 7; k++)
                qf[k-1] = flash_held[k] + gaussian(flash_noise) > threshold[k-1][trim_code(k-1)];

    // ------------------------------------------------------------ DAC top plates
    // Step of each top plate from the sampled input as the drivers set the
    // bottom plates. Group g's positive plate goes to vref with hi[g] and to
    // vss with lo[g], its negative plate the other way round; with both low
    // the plates float and keep the sample. The dummy unit sits at vss on the
    // positive side and at vref on the negative one while dum is high.
    function automatic real plate_step(bit positive, bit [9:0] high, bit [9:0] low, bit dummy, real held);
        real step;
        step = 0;
        for (int g = 0; g < 10; g++)
            if (high[g] != low[g])
                step += (positive ? share_p[g] : share_n[g]) * ((high[g] == positive ? vref : 0.0) - held);
        if (dummy)
            step += positive ? share_p[DUMMY] * (0.0 - held) : share_n[DUMMY] * (vref - held);
        return step;
    endfunction

    // Top-plate difference referred to the ADC input, zero at the test
    // level. It is taken against code 32 at the same common mode, because
    // the SAR comparator's threshold was measured there.
    function automatic real sar_input(real held_p, real held_n);
        real top, top_32, gain;
        top    = plate_step(1, hi, lo, dum, held_p) - plate_step(0, hi, lo, dum, held_n);
        top_32 = plate_step(1, 10'h00f, 10'h3f0, 1, held_p) - plate_step(0, 10'h00f, 10'h3f0, 1, held_n);
        gain   = 0;
        for (int g = 0; g < GROUPS; g++) gain += (share_p[g] + share_n[g]) / 2;
        return (held_p - held_n) - (top - top_32) / gain;
    endfunction

    // ------------------------------------------------------------ SAR comparator
    // Delay from the fire edge to qs, linear in log overdrive between the
    // table's points, extended along the first segment below the table and
    // held at the last point above it.
    function automatic real decision_delay(real drive);
        int  j;
        real slope;
        if (drive <= 0) return 1.0;
        j = 0;
        while (j < delay_points - 2 && drive > overdrive[j+1]) j++;
        slope = (delay[j+1] - delay[j]) / ($ln(overdrive[j+1]) - $ln(overdrive[j]));
        if (drive > overdrive[delay_points-1]) return delay[delay_points-1];
        return delay[j] + slope * ($ln(drive) - $ln(overdrive[j]));
    endfunction

    // A decision later than the budget misses the register. The SR latch
    // then still holds the previous decision, and the StrongARM resets at
    // that edge, so qs keeps its level.
    always @(negedge clk)
        if (sar_en) begin
            real common, drive;
            bit  decision;
            common   = 0.6;
            drive    = sar_input(common + sar_held / 2, common - sar_held / 2) + gaussian(sar_noise)
                       - threshold[SAR][trim_code(SAR)];
            decision = drive > 0;
            if (decision_delay(drive < 0 ? -drive : drive) <= budget) qs = decision;
        end

endmodule
