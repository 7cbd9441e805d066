// ----------------------------------------------------------------------------
// harsigma_model.sv           real-number model of the modulator loop
// ----------------------------------------------------------------------------

module harsigma_model (
    input logic clk
);

    localparam real PI     = 3.14159265358979323846;
    localparam int  POINTS = 64;
    localparam int  WIDTH  = 8 * 24;

    // ------------------------------------------------------------------------
    // Parameter names
    // ------------------------------------------------------------------------

    // Every name is required except input_cm_v, which defaults to 0 V.
    localparam int COUNT = 25;
    localparam logic [WIDTH-1:0] NAMES [0:COUNT-1] = '{
        "rs1", "k1", "u1_plus", "u1_minus",
        "rs2", "rd2", "k2", "w2_plus", "w2_minus",
        "noise1_rms_v", "noise2_rms_v", "noise_seed",
        "sigma_cs1", "sigma_cf1", "sigma_cs2", "sigma_cd2", "sigma_cf2",
        "mismatch_seed", "input_cm_v",
        "cycles", "dc_v", "amplitude_v", "tone_cycles", "v1_0", "v2_0"
    };

    localparam int RS1           = 0;
    localparam int K1            = 1;
    localparam int U1_PLUS       = 2;
    localparam int U1_MINUS      = 3;
    localparam int RS2           = 4;
    localparam int RD2           = 5;
    localparam int K2            = 6;
    localparam int W2_PLUS       = 7;
    localparam int W2_MINUS      = 8;
    localparam int NOISE1_RMS    = 9;
    localparam int NOISE2_RMS    = 10;
    localparam int NOISE_SEED    = 11;
    localparam int SIGMA_CS1     = 12;
    localparam int SIGMA_CF1     = 13;
    localparam int SIGMA_CS2     = 14;
    localparam int SIGMA_CD2     = 15;
    localparam int SIGMA_CF2     = 16;
    localparam int MISMATCH_SEED = 17;
    localparam int INPUT_CM      = 18;
    localparam int CYCLES        = 19;
    localparam int DC            = 20;
    localparam int AMPLITUDE     = 21;
    localparam int TONE          = 22;
    localparam int V1_START      = 23;
    localparam int V2_START      = 24;

    real value [0:COUNT-1];
    bit  seen  [0:COUNT-1];

    // OTA gain tables, index 1 for ota1 and 2 for ota2
    real table_volts [1:2][0:POINTS-1];
    real table_gain  [1:2][0:POINTS-1];
    int  table_size  [1:2];

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------

    real rs1, k1, u1_plus, u1_minus;
    real rs2, rd2, k2, w2_plus, w2_minus;
    real noise1_rms, noise2_rms;
    real input_offset;
    real dc, amplitude, tone;
    int  cycles;

    real v1, v2, v1_next, v2_next;
    real x, noise1, noise2, gain1, gain2;
    real den1, c1, b1, den2, c2, b2, u1, w2;
    bit  d;
    int  n;

    int bits_file, states_file;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic bit finite(input real r);
        return r == r && r - r == 0.0;
    endfunction

    function automatic real limit(input real r, input real low, input real high);
        if (r < low) return low;
        if (r > high) return high;
        return r;
    endfunction

    // Piecewise-linear gain at output v, held at the end values outside.
    function automatic real gain_at(input int stage, input real v);
        int last;
        last = table_size[stage] - 1;
        if (v <= table_volts[stage][0]) return table_gain[stage][0];
        if (v >= table_volts[stage][last]) return table_gain[stage][last];
        for (int i = 0; i < last; i++) begin
            if (v < table_volts[stage][i + 1])
                return table_gain[stage][i]
                     + (table_gain[stage][i + 1] - table_gain[stage][i]) * (v - table_volts[stage][i])
                     / (table_volts[stage][i + 1] - table_volts[stage][i]);
        end
        return table_gain[stage][last];
    endfunction

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------

    // splitmix64 spreads a small seed over the state, since xorshift
    // must never hold zero
    function automatic logic [63:0] spread(input logic [63:0] seed);
        logic [63:0] z;
        z = seed + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return z == 64'd0 ? 64'd1 : z;
    endfunction

    function automatic logic [63:0] xorshift(input logic [63:0] state);
        logic [63:0] y;
        y = state ^ (state >> 12);
        y = y ^ (y << 25);
        return y ^ (y >> 27);
    endfunction

    // xorshift64* output, scaled to (0, 1]
    function automatic real uniform(input logic [63:0] state);
        logic [63:0] product;
        product = state * 64'h2545F4914F6CDD1D;
        return (real'(product >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller, one draw of the pair. The state is indexed, not passed
    // as inout, because Verilator 5.046 hands a nested task a zero in place
    // of the incoming value of an inout.
    localparam int NOISE    = 0;
    localparam int MISMATCH = 1;
    logic [63:0] stream [0:1];

    task automatic gaussian(input int index, output real z);
        real first, second;
        stream[index] = xorshift(stream[index]);
        first = uniform(stream[index]);
        stream[index] = xorshift(stream[index]);
        second = uniform(stream[index]);
        z = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Each line is split into words here. $sscanf alone can't count them,
    // because Verilator returns -1 for a scan that reaches the end of the
    // line before its last conversion.
    string words [0:3];
    int    word_count;

    task automatic split(input string line);
        int  start;
        byte c;
        start = -1;
        word_count = 0;
        for (int i = 0; i <= line.len(); i++) begin
            c = i < line.len() ? line.getc(i) : 8'h20;
            if (c == 8'h20 || c == 8'h09 || c == 8'h0A || c == 8'h0D) begin
                if (start >= 0) begin
                    if (word_count < 4) words[word_count] = line.substr(start, i - 1);
                    word_count++;
                    start = -1;
                end
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic bit number(input string word, output real r);
        byte c;
        r = 0.0;
        for (int i = 0; i < word.len(); i++) begin
            c = word.getc(i);
            if (!((c >= "0" && c <= "9") || c == "." || c == "+" || c == "-" || c == "e" || c == "E"))
                return 1'b0;
        end
        return $sscanf(word, "%f", r) == 1;
    endfunction

    task automatic read_parameters(input string path);
        int               file, slot, stage, line_number;
        string            line;
        logic [WIDTH-1:0] name;
        real              first, second;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "harsigma_model: can't open parameter file %s", path);
        table_size[1] = 0;
        table_size[2] = 0;
        line_number = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            split(line);
            if (word_count == 0) continue;
            name = '0;
            if (words[0].len() <= WIDTH / 8) void'($sscanf(words[0], "%s", name));

            if (name == "gain1" || name == "gain2") begin
                stage = name == "gain1" ? 1 : 2;
                if (word_count != 3 || !number(words[1], first) || !number(words[2], second))
                    $fatal(1, "%s:%0d: a table row needs volts and gain", path, line_number);
                if (!finite(first) || !finite(second))
                    $fatal(1, "%s:%0d: value is not finite", path, line_number);
                if (second <= 0.0)
                    $fatal(1, "%s:%0d: gain must be positive", path, line_number);
                if (table_size[stage] == POINTS)
                    $fatal(1, "%s:%0d: more than %0d points in gain%0d", path, line_number, POINTS, stage);
                if (table_size[stage] > 0 && first <= table_volts[stage][table_size[stage] - 1])
                    $fatal(1, "%s:%0d: gain%0d is not in ascending volts", path, line_number, stage);
                table_volts[stage][table_size[stage]] = first;
                table_gain[stage][table_size[stage]] = second;
                table_size[stage]++;
                continue;
            end

            slot = -1;
            for (int i = 0; i < COUNT; i++)
                if (name == NAMES[i]) slot = i;
            if (slot < 0)
                $fatal(1, "%s:%0d: unknown name %s", path, line_number, words[0]);
            if (word_count != 2 || !number(words[1], first))
                $fatal(1, "%s:%0d: %s needs exactly one number", path, line_number, words[0]);
            if (!finite(first))
                $fatal(1, "%s:%0d: %s is not finite", path, line_number, words[0]);
            if (seen[slot])
                $fatal(1, "%s:%0d: %s given twice", path, line_number, words[0]);
            value[slot] = first;
            seen[slot] = 1'b1;
        end
        $fclose(file);

        if (!seen[INPUT_CM]) begin
            value[INPUT_CM] = 0.0;
            seen[INPUT_CM] = 1'b1;
        end
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "%s: %0s is missing", path, NAMES[i]);
        for (int i = 1; i <= 2; i++)
            if (table_size[i] < 2)
                $fatal(1, "%s: gain%0d needs at least two points", path, i);
    endtask

    function automatic bit whole(input real r, input real high);
        return r >= 0.0 && r <= high && r == $floor(r);
    endfunction

    task automatic check_parameters();
        if (!whole(value[CYCLES], 2147483647.0) || value[CYCLES] < 1.0)
            $fatal(1, "harsigma_model: cycles must be a whole number from 1");
        if (!whole(value[NOISE_SEED], 2147483647.0) || !whole(value[MISMATCH_SEED], 2147483647.0))
            $fatal(1, "harsigma_model: seeds must be whole numbers from 0 to 2^31 - 1");
        if (value[NOISE1_RMS] < 0.0 || value[NOISE2_RMS] < 0.0)
            $fatal(1, "harsigma_model: noise rms must not be negative");
        for (int i = SIGMA_CS1; i <= SIGMA_CF2; i++)
            if (value[i] < 0.0) $fatal(1, "harsigma_model: %0s must not be negative", NAMES[i]);
    endtask

    // ------------------------------------------------------------------------
    // Capacitor mismatch
    // ------------------------------------------------------------------------

    // Draw order is fixed: Cs1p, Cs1n, Cf1p, Cf1n, Cs2p, Cs2n, Cd2p, Cd2n,
    // Cf2p, Cf2n. Every effective ratio is the mean of the two sides.
    task automatic apply_mismatch();
        real z, cs1p, cs1n, cf1p, cf1n, cs2p, cs2n, cd2p, cd2n, cf2p, cf2n;
        real ratio1p, ratio1n, ratio_s2, ratio_d2;

        stream[MISMATCH] = spread(64'($rtoi(value[MISMATCH_SEED])));
        gaussian(MISMATCH, z); cs1p = value[SIGMA_CS1] * z;
        gaussian(MISMATCH, z); cs1n = value[SIGMA_CS1] * z;
        gaussian(MISMATCH, z); cf1p = value[SIGMA_CF1] * z;
        gaussian(MISMATCH, z); cf1n = value[SIGMA_CF1] * z;
        gaussian(MISMATCH, z); cs2p = value[SIGMA_CS2] * z;
        gaussian(MISMATCH, z); cs2n = value[SIGMA_CS2] * z;
        gaussian(MISMATCH, z); cd2p = value[SIGMA_CD2] * z;
        gaussian(MISMATCH, z); cd2n = value[SIGMA_CD2] * z;
        gaussian(MISMATCH, z); cf2p = value[SIGMA_CF2] * z;
        gaussian(MISMATCH, z); cf2n = value[SIGMA_CF2] * z;

        ratio1p  = (1.0 + cs1p) / (1.0 + cf1p);
        ratio1n  = (1.0 + cs1n) / (1.0 + cf1n);
        ratio_s2 = ((1.0 + cs2p) / (1.0 + cf2p) + (1.0 + cs2n) / (1.0 + cf2n)) / 2.0;
        ratio_d2 = ((1.0 + cd2p) / (1.0 + cf2p) + (1.0 + cd2n) / (1.0 + cf2n)) / 2.0;

        // The DAC charges the same Cs1 as the input, so u1 takes the Cs1
        // draw through b1. w2 is a weight in volts and is scaled here.
        rs1 = value[RS1] * ((ratio1p + ratio1n) / 2.0);
        rs2 = value[RS2] * ratio_s2;
        rd2 = value[RD2] * ratio_d2;
        w2_plus = value[W2_PLUS] * ratio_d2;
        w2_minus = value[W2_MINUS] * ratio_d2;

        // Unequal sides turn the input common mode into a differential charge.
        input_offset = (ratio1p - ratio1n) / (ratio1p + ratio1n) * value[INPUT_CM];
    endtask

    // ------------------------------------------------------------------------
    // Start
    // ------------------------------------------------------------------------

    initial begin
        string parameters, bits_path, states_path;

        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "harsigma_model: +parameters=FILE is required");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "harsigma_model: +bits=FILE is required");

        read_parameters(parameters);
        check_parameters();

        k1         = value[K1];
        u1_plus    = value[U1_PLUS];
        u1_minus   = value[U1_MINUS];
        k2         = value[K2];
        noise1_rms = value[NOISE1_RMS];
        noise2_rms = value[NOISE2_RMS];
        dc         = value[DC];
        amplitude  = value[AMPLITUDE];
        tone       = value[TONE];
        cycles     = $rtoi(value[CYCLES]);
        apply_mismatch();
        stream[NOISE] = spread(64'($rtoi(value[NOISE_SEED])));

        v1 = limit(value[V1_START], table_volts[1][0], table_volts[1][table_size[1] - 1]);
        v2 = limit(value[V2_START], table_volts[2][0], table_volts[2][table_size[2] - 1]);
        n = 0;

        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "harsigma_model: can't write %s", bits_path);
        states_file = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_file = $fopen(states_path, "w");
            if (states_file == 0) $fatal(1, "harsigma_model: can't write %s", states_path);
        end
    end

    // ------------------------------------------------------------------------
    // One modulator cycle per clock
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        // comparator
        d = v2 >= 0.0;
        $fwrite(bits_file, "%s", d ? "1" : "0");
        if (states_file != 0) $fwrite(states_file, "%.17e %.17e\n", v1, v2);

        // input
        x = dc + amplitude * $sin(2.0 * PI * tone * real'(n) / real'(cycles));

        // Input-referred noise of each integrator, estimated from ngspice's
        // .noise, because ngspice has no periodic noise analysis.
        gaussian(NOISE, noise1);
        gaussian(NOISE, noise2);
        noise1 = noise1_rms * noise1;
        noise2 = noise2_rms * noise2;

        // first integrator
        gain1 = gain_at(1, v1);
        den1 = 1.0 + (1.0 + rs1) / gain1;
        c1 = (1.0 + 1.0 / gain1) / den1 + k1;
        b1 = rs1 / den1;
        u1 = d ? u1_plus : u1_minus;
        v1_next = c1 * v1 + b1 * (x + noise1 + input_offset - u1);

        // second integrator
        gain2 = gain_at(2, v2);
        den2 = 1.0 + (1.0 + rs2 + rd2) / gain2;
        c2 = (1.0 + 1.0 / gain2) / den2 + k2;
        b2 = rs2 / den2;
        w2 = d ? w2_plus : w2_minus;
        v2_next = c2 * v2 + b2 * (v1 + noise2) - w2;

        // Limit at the ends of each OTA table, so that a runaway loop
        // stays a number.
        v1 = limit(v1_next, table_volts[1][0], table_volts[1][table_size[1] - 1]);
        v2 = limit(v2_next, table_volts[2][0], table_volts[2][table_size[2] - 1]);

        n++;
        if (n == cycles) begin
            $fclose(bits_file);
            if (states_file != 0) $fclose(states_file);
            $finish;
        end
    end

endmodule
