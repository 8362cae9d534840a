// ------------------------------------------------------------------------------
// modulator.sv
// Real-number model of the second-order modulator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module modulator_model;

    // ---------------------------------------------------------------- design constants
    localparam real FULL_SCALE = 0.6;        // V differential, also the DAC level
    localparam real A1         = 0.2;        // Cs1 / Ci1, design value
    localparam real A2         = 0.5;        // Cs2 / Ci2, design value
    localparam real C0         = 1.0;        // Cff0, the weights below are relative to it
    localparam real P2         = 0.05;       // Cp / Ci2, estimated, not measured
    localparam real PERIOD     = 3906.25;    // ns, 256 kHz
    localparam real PI         = 3.141592653589793;

    // ---------------------------------------------------------------- corner parameters
    // Tables are held flat beyond their ends. The settling error is
    // E(step, y1) = E0(step) + k(step) y1.
    localparam int TABLES       = 4;
    localparam int POINTS       = 32;
    localparam int GAIN1        = 0;         // SVMA1 gain against differential output
    localparam int GAIN2        = 1;
    localparam int SETTLE_FLAT  = 2;         // E0 against step, from y1 = 0
    localparam int SETTLE_SLOPE = 3;         // k against step
    localparam int POLES        = 16;

    real table_x [TABLES][POINTS];
    real table_y [TABLES][POINTS];
    int  table_points [TABLES];

    real c1, c2;                             // Cff1 / Cff0 and Cff2 / Cff0, from the ffsum bench
    real p1;                                 // Cp / Ci1, from SVMA1's feedback factor in the noise bench
    real svma1_offset;                       // V, added to the input of the first integrator
    real comparator_offset;                  // V, at the input scale
    real comparator_hysteresis;              // V, full width, negative where the last decision is disfavoured
    real input_white;                        // V rms per cycle
    real int2_white;                         // V rms per cycle
    real flicker_sigma;                      // V rms of each first-order process
    real flicker_pole [POLES];
    int  flicker_count;

    `include "modulator_parameters.svh"

    // ---------------------------------------------------------------- run settings
    real level;                              // FS, DC input
    real amplitude;                          // FS, tone
    int  tone_bin;
    int  record;                             // cycles of the coherent record
    int  cycles;
    string bits_path, noise_path;
    int  bits_file, noise_file;

    // ---------------------------------------------------------------- random streams
    // Each noise source has its own seeded stream, so that it stays the same when
    // another source is switched off. $dist_normal returns an integer, so it is
    // drawn at a millionfold scale.
    localparam int NORMAL_SCALE = 1000000;

    int input_seed, int2_seed, flicker_seed;

    function automatic real input_gauss;
        return $dist_normal(input_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    endfunction

    function automatic real int2_gauss;
        return $dist_normal(int2_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    endfunction

    function automatic real flicker_gauss;
        return $dist_normal(flicker_seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    endfunction

    // ---------------------------------------------------------------- flicker
    // A sum of first-order processes of equal variance with poles spread over the
    // band has a 1/f spectrum. Each starts from its stationary distribution to avoid
    // a drift at the start of the record.
    real flicker_state [POLES];
    real flicker_drive [POLES];

    task automatic flicker_start;
        for (int k = 0; k < flicker_count; k++) begin
            flicker_drive[k] = $sqrt(1.0 - flicker_pole[k] ** 2);
            flicker_state[k] = flicker_gauss();
        end
    endtask

    function automatic real flicker_step;
        real total;
        total = 0.0;
        for (int k = 0; k < flicker_count; k++) begin
            flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * flicker_gauss();
            total = total + flicker_state[k];
        end
        return flicker_sigma * total;
    endfunction

    // ---------------------------------------------------------------- loop blocks
    function automatic real interpolate(input int which, input real x);
        int last;
        last = table_points[which] - 1;
        if (x <= table_x[which][0])
            return table_y[which][0];
        for (int k = 1; k <= last; k++)
            if (x <= table_x[which][k])
                return table_y[which][k - 1] + (table_y[which][k] - table_y[which][k - 1])
                     * (x - table_x[which][k - 1]) / (table_x[which][k] - table_x[which][k - 1]);
        return table_y[which][last];
    endfunction

    // Charge on the virtual ground with finite gain A at the previous output
    function automatic real integrate(input real y, input real x, input real a, input real p, input real gain);
        return (y * (1.0 + (1.0 + p) / gain) + a * x) / (1.0 + (1.0 + a + p) / gain);
    endfunction

    function automatic real settling_error(input real step, input real y1);
        return interpolate(SETTLE_FLAT, step) + interpolate(SETTLE_SLOPE, step) * y1;
    endfunction

    // ---------------------------------------------------------------- loop state
    reg  clock;
    int  cycle;
    real u, noise, u1, x2, step, sum, threshold;
    real y1, y2;
    real bit_value;

    function automatic real input_at(input int n);
        if (amplitude != 0.0)
            return amplitude * FULL_SCALE * $sin(2.0 * PI * tone_bin * n / record);
        return level * FULL_SCALE;
    endfunction

    // ---------------------------------------------------------------- set-up
    initial begin
        load_parameters();

        level = 0.0;
        amplitude = 0.0;
        tone_bin = 0;
        record = 1;
        noise_path = "";
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("record=%d", record));
        if (!$value$plusargs("input_seed=%d", input_seed) || !$value$plusargs("int2_seed=%d", int2_seed)
                || !$value$plusargs("flicker_seed=%d", flicker_seed))
            $fatal(1, "+input_seed, +int2_seed and +flicker_seed are needed");
        void'($value$plusargs("noise=%s", noise_path));
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "+cycles=N is needed");
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "+bits=FILE is needed");
        if (amplitude != 0.0 && (tone_bin < 1 || record < 2 * tone_bin))
            $fatal(1, "tone bin %0d does not fit a record of %0d", tone_bin, record);

        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0)
            $fatal(1, "cannot write %s", bits_path);
        noise_file = 0;
        if (noise_path != "") begin
            noise_file = $fopen(noise_path, "w");
            if (noise_file == 0)
                $fatal(1, "cannot write %s", noise_path);
        end

        flicker_start();

        // EN low: integrating capacitors reset, latch preset to 1
        // The reset is taken as complete and is not characterised. EN is held low for
        // at least four cycles, about ten time constants of Ci1's reset at slow_cold.
        y1 = 0.0;
        y2 = 0.0;
        bit_value = 1.0;
        cycle = 0;
        clock = 1'b0;
        forever #(PERIOD / 2) clock = ~clock;
    end

    // ---------------------------------------------------------------- one clock cycle
    // SVMA1's offset and noise are added to the input of the first integrator only,
    // since Cff0 samples the input itself.
    always @(posedge clock) begin
        u = input_at(cycle);
        noise = input_white * input_gauss() + flicker_step();
        u1 = u + svma1_offset + noise;

        // P1: second integrator takes y1(n-1), comparator fires at the end
        x2 = y1 + int2_white * int2_gauss();
        y2 = integrate(y2, x2, A2, P2, interpolate(GAIN2, y2));
        sum = C0 * u + c1 * y1 + c2 * y2 + comparator_offset;
        // Hysteresis favours the previous bit (a negative width, the other one), and a tie gives +1.
        threshold = -0.5 * comparator_hysteresis * bit_value;
        // The first strobe after EN is masked, so cycle 0 keeps the preset.
        if (cycle > 0)
            bit_value = (sum >= threshold) ? 1.0 : -1.0;

        // P2: first integrator takes input minus DAC
        step = u1 - FULL_SCALE * bit_value;
        y1 = integrate(y1, step, A1, p1, interpolate(GAIN1, y1)) + settling_error(step, y1);

        if (y1 != y1 || y2 != y2)
            $fatal(1, "integrator state is not a number at cycle %0d", cycle);
        $fwrite(bits_file, "%0d\n", bit_value > 0.0);
        if (noise_file != 0)
            $fwrite(noise_file, "%.9e\n", noise);

        cycle = cycle + 1;
        if (cycle == cycles) begin
            $fclose(bits_file);
            if (noise_file != 0)
                $fclose(noise_file);
            $finish;
        end
    end

endmodule
