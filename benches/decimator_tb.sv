// ------------------------------------------------------------------------------
// decimator_tb.sv
// Self-checking testbench of the sinc3 decimator
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module decimator_tb;

    // ---------------------------------------------------------------- constants
    localparam real PERIOD         = 3906.25;         // ns, 256 kHz
    localparam int  RATIO          = 32;
    localparam int  TAPS           = 3 * RATIO - 2;
    localparam int  LATENCY        = 3;               // clocks from din to the integrator sampled by the combs
    localparam int  SETTLED        = 4 * RATIO;       // first clock whose output holds no reset history
    localparam int  MAXIMUM        = 32767;
    localparam int  MINIMUM        = -32768;
    localparam int  HISTORY        = 8192;
    localparam int  IMPULSE_AT     = 2 * RATIO + 1;
    localparam int  IMPULSE_LENGTH = 10 * RATIO;

    typedef enum {RANDOM, SINE, ONES, ZEROS, IMPULSE} stimulus_t;

    // ---------------------------------------------------------------- device
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               din = 1'b0;
    logic signed [15:0] dout;
    logic               dvalid;

    sinc3_decimator dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .dvalid(dvalid));

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- state
    int        taps [0:TAPS-1];
    int        history [0:HISTORY];
    int        baseline [0:HISTORY/RATIO];
    int        outputs [0:HISTORY/RATIO];
    int        measured [0:TAPS-1];
    bit        seen [0:TAPS-1];
    int        edges = 0;
    int        pulses = 0;
    int        checks = 0;
    int        failures = 0;
    int        seed = 1729;
    stimulus_t mode = ZEROS;
    int        density = 500;                     // ones per thousand
    int        impulse_at = IMPULSE_AT;
    real       integrator1, integrator2, feedback;

    // ---------------------------------------------------------------- reference filter
    // Three boxcars of 32 taps convolved, 94 taps in all
    task automatic make_taps();
        int box [0:RATIO-1];
        int pair [0:2*RATIO-2];
        foreach (box[i]) box[i] = 1;
        foreach (pair[i]) pair[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                pair[i + j] += box[i] * box[j];
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                taps[i + j] += pair[i] * box[j];
    endtask

    function automatic int reference(int index);
        int sum = 0;
        for (int m = 0; m < TAPS; m++)
            if (index - LATENCY - m >= 1)
                sum += taps[m] * history[index - LATENCY - m];
        return sum > MAXIMUM ? MAXIMUM : sum;
    endfunction

    // ---------------------------------------------------------------- stimulus
    // Second-order loop with integrator gains of 0.5 and a 1 kHz tone at half scale
    function automatic logic sine_bit(int index);
        real tone;
        tone = 0.5 * $sin(2.0 * 3.14159265358979 * 1000.0 * index * PERIOD * 1e-9);
        feedback = (integrator2 >= 0.0) ? 1.0 : -1.0;
        integrator1 = integrator1 + 0.5 * (tone - feedback);
        integrator2 = integrator2 + 0.5 * (integrator1 - feedback);
        return feedback > 0.0;
    endfunction

    function automatic logic next_bit(int index);
        case (mode)
            RANDOM:  return ($unsigned($random(seed)) % 1000) < density;
            SINE:    return sine_bit(index);
            ONES:    return 1'b1;
            IMPULSE: return index == impulse_at;
            default: return 1'b0;
        endcase
    endfunction

    always @(posedge clk)
        if (rst_n) begin
            edges++;
            history[edges] = din ? 1 : -1;
        end

    // ---------------------------------------------------------------- checks
    task automatic check_outputs();
        logic expected_valid;
        int   expected;

        expected_valid = (edges % RATIO == 0);
        checks++;
        if (dvalid !== expected_valid) begin
            failures++;
            $display("clock %0d: dvalid %b, expected %b", edges, dvalid, expected_valid);
        end
        pulses += (dvalid === 1'b1);
        if (!expected_valid)
            return;

        expected = reference(edges);
        outputs[edges / RATIO] = dout;
        checks++;
        if (dout !== expected) begin
            failures++;
            $display("clock %0d: dout %0d, expected %0d", edges, dout, expected);
        end

        if (edges >= SETTLED && (mode == ONES || mode == ZEROS)) begin
            checks++;
            if (dout !== (mode == ONES ? MAXIMUM : MINIMUM)) begin
                failures++;
                $display("clock %0d: constant input gives %0d", edges, dout);
            end
        end
    endtask

    // ---------------------------------------------------------------- segments
    // Every segment starts from an asynchronous reset released between edges
    task automatic run_segment(stimulus_t kind, int length);
        @(negedge clk);
        rst_n = 1'b0;
        #(PERIOD / 8);
        mode = kind;
        edges = 0;
        pulses = 0;
        integrator1 = 0.0;
        integrator2 = 0.0;
        foreach (history[i]) history[i] = 0;
        din = next_bit(1);
        rst_n = 1'b1;

        while (edges < length) begin
            @(negedge clk);
            #1;
            check_outputs();
            din = next_bit(edges + 1);
        end

        checks++;
        if (pulses != length / RATIO) begin
            failures++;
            $display("%0d dvalid pulses in %0d clocks", pulses, length);
        end
    endtask

    // ---------------------------------------------------------------- impulse response
    // The filter is linear in din mapped to +-1, so one +1 in a stream of -1 adds
    // twice the impulse response. One run per input phase covers all 94 taps.
    task automatic measure_taps();
        int tap;

        foreach (seen[i]) seen[i] = 0;
        run_segment(ZEROS, IMPULSE_LENGTH);
        foreach (outputs[i]) baseline[i] = outputs[i];

        for (int offset = 0; offset < RATIO; offset++) begin
            impulse_at = IMPULSE_AT + offset;
            run_segment(IMPULSE, IMPULSE_LENGTH);
            for (int block = 1; block <= IMPULSE_LENGTH / RATIO; block++) begin
                tap = block * RATIO - LATENCY - impulse_at;
                if (tap >= 0 && tap < TAPS) begin
                    measured[tap] = (outputs[block] - baseline[block]) / 2;
                    seen[tap] = 1;
                end else if (outputs[block] != baseline[block]) begin
                    failures++;
                    $display("impulse at clock %0d moves output %0d", impulse_at, block);
                end
            end
        end

        foreach (measured[i]) begin
            checks++;
            if (!seen[i] || measured[i] != taps[i]) begin
                failures++;
                $display("tap %0d: measured %0d, expected %0d", i, measured[i], taps[i]);
            end
        end
    endtask

    function automatic real droop_db(real frequency);
        real phase, real_part, imaginary_part, dc;
        real_part = 0.0;
        imaginary_part = 0.0;
        dc = 0.0;
        foreach (measured[m]) begin
            phase = 2.0 * 3.14159265358979 * frequency * PERIOD * 1e-9 * m;
            real_part += measured[m] * $cos(phase);
            imaginary_part -= measured[m] * $sin(phase);
            dc += measured[m];
        end
        return 20.0 * $log10(dc / $sqrt(real_part * real_part + imaginary_part * imaginary_part));
    endfunction

    // ---------------------------------------------------------------- sequence
    initial begin
        make_taps();

        density = 500;  run_segment(RANDOM, 64 * RATIO);
        density = 900;  run_segment(RANDOM, 64 * RATIO);
        density = 990;  run_segment(RANDOM, 64 * RATIO);
        density = 20;   run_segment(RANDOM, 64 * RATIO);
        run_segment(SINE, 128 * RATIO);
        run_segment(ONES, 16 * RATIO);
        run_segment(ZEROS, 16 * RATIO);
        measure_taps();

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $display("droop_db = %.4f", droop_db(1000.0));
        $finish;
    end

endmodule
