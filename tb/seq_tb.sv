// Sequencer and model testbench
`timescale 1ns / 1fs

module seq_tb;

    localparam real PERIOD = 10.0;
    localparam real CK_OFFSET = 0.3;
    localparam real LO_FREQUENCY = 2.4e9;
    localparam real TOLERANCE = 1.0e-3;
    localparam real SETTLE = 1.0e-6;
    localparam real PI = 3.141592653589793;

    // Model parameters, leak removed
    localparam real GM = 10.0e-3;
    localparam real C_P = 0.0;
    localparam real R_OUT = 1.0e12;
    localparam real C_X = 6.0e-12;
    localparam real C_R = 10.0e-12;
    localparam real C_B = 20.0e-12;
    localparam real G_SF = 0.94;
    localparam int TAPS = 24;

    // Tone and held samples of the gain check
    localparam real RF_AMPLITUDE = 5.0e-3;
    localparam real RF_FREQUENCY = 2.4015625e9;
    localparam int SAMPLES = 32;
    localparam real SETTLING = 1000.0;
    localparam real GAIN_TOLERANCE_DB = 0.1;

    // Output indices
    localparam int S1 = 0, S2 = 1, R1 = 2, R2 = 3, Z1 = 4, Z2 = 5, SMP = 6, LO_HOLD = 7, GM_OFF = 8, TSW = 9;
    localparam int OUTPUTS = 10;

    logic lo, ck, ckd;
    logic en = 1'bx;
    logic tmode = 1'b0;
    logic s1, s2, r1, r2, z1, z2, smp, lo_hold, gm_off, tsw;
    real rf_amplitude = RF_AMPLITUDE;
    real rf_frequency = RF_FREQUENCY;
    real test_current = 0.0;
    real x, buffer, if_out;

    real d = -1.0;
    int failures = 0;
    int checks = 0;

    phase_seq sequencer (
        .ck, .ckd, .en, .tmode,
        .s1, .s2, .r1, .r2, .z1, .z2, .smp, .lo_hold, .gm_off, .tsw
    );

    felspar_mix_model #(
        .GM(GM), .C_P(C_P), .R_OUT(R_OUT),
        .C_X(C_X), .C_R1(C_R), .C_R2(C_R), .C_B(C_B), .G_SF(G_SF)
    ) model (
        .en, .lo, .lo_hold, .gm_off,
        .s1, .s2, .r1, .r2, .z1, .z2, .smp, .tsw,
        .rf_amplitude, .rf_frequency, .test_current,
        .x, .buffer, .if_out
    );

    // Report one violation
    task automatic fail(input string rule, input string detail);
        failures++;
        $display("%0.3f ns  %s: %s", $realtime, rule, detail);
    endtask

    function automatic string name_of(input int index);
        case (index)
            S1: return "s1";
            S2: return "s2";
            R1: return "r1";
            R2: return "r2";
            Z1: return "z1";
            Z2: return "z2";
            SMP: return "smp";
            LO_HOLD: return "lo_hold";
            GM_OFF: return "gm_off";
            default: return "tsw";
        endcase
    endfunction

    // Name the rule that an output breaks when it leaves the phase table
    function automatic string rule_of(input int index);
        if (en !== 1'b1) return "every switch open while en is low";
        case (index)
            S1, S2: return "sample from ckd rising to the next ck rising";
            R1, R2: return "read-out in the H window after the sample";
            Z1, Z2: return "reset in the L window after the read-out";
            SMP: return "smp in every other L window";
            LO_HOLD, GM_OFF: return "lo_hold and gm_off high in test mode only";
            default: return "test switches closed in the first test-mode period only";
        endcase
    endfunction

    // Pairs that the phase table never closes together
    bit clash [OUTPUTS][OUTPUTS];

    task automatic forbid(input int first, input int second);
        clash[first][second] = 1'b1;
        clash[second][first] = 1'b1;
    endtask

    initial begin
        for (int row = 0; row < OUTPUTS; row++)
            for (int column = 0; column < OUTPUTS; column++) clash[row][column] = 1'b0;
        forbid(S1, S2);
        forbid(R1, R2);
        forbid(Z1, Z2);
        forbid(S1, R1);
        forbid(S1, Z1);
        forbid(S2, R2);
        forbid(S2, Z2);
        forbid(R1, Z1);
        forbid(R2, Z2);
        forbid(R1, Z2);
        forbid(R2, Z1);
        forbid(SMP, R1);
        forbid(SMP, R2);
        forbid(SMP, Z1);
        forbid(SMP, S2);
    end

    // Read the delay from ck to ckd
    initial begin
        if (!$value$plusargs("d_ns=%f", d)) $fatal(1, "seq_tb: give the delay from ck to ckd as +d_ns=NUMBER");
        if (d <= 0.0 || d >= PERIOD / 2.0) $fatal(1, "seq_tb: d of %0.3f ns is outside the half period", d);
        $display("seq_tb: d %0.3f ns", d);
    end

    // LO and clocks
    bench_clocks #(.LO_FREQUENCY(LO_FREQUENCY)) clocks (
        .lo_run(1'b1), .offset(CK_OFFSET), .period(PERIOD), .delay(d), .lo, .ck, .ckd
    );

    // Reference state of the phase table
    logic running = 1'b0;
    int period = -1;
    logic reset_seen = 1'b0;
    logic armed = 1'b0;
    real ck_rise_time = -1.0e9;
    real ckd_rise_time = -1.0e9;

    always @(posedge ck) begin
        ck_rise_time = $realtime;
        if (en === 1'b1) begin
            period = running ? period + 1 : 0;
            running = 1'b1;
        end
    end

    always @(posedge ckd) ckd_rise_time = $realtime;

    always @(en) begin
        if (en !== 1'b1) begin
            running = 1'b0;
            period = -1;
        end
        if (en === 1'b0) reset_seen = 1'b1;
    end

    always @(ck) if (reset_seen) armed = 1'b1;

    // Settled outputs of the last check and their edge times
    logic [OUTPUTS-1:0] last = '0;
    real rise_time [OUTPUTS];
    real fall_time [OUTPUTS];

    initial
        for (int index = 0; index < OUTPUTS; index++) begin
            rise_time[index] = -1.0e9;
            fall_time[index] = -1.0e9;
        end

    function automatic logic [OUTPUTS-1:0] expected();
        logic [OUTPUTS-1:0] value;
        logic s1_period, s2_period, rising_gap, high_window, low_window, test;
        // Period 0 is the start period with every switch open; the phase table
        // starts with period 1, which samples on S1.
        s1_period = running && period >= 1 && period % 2 == 1;
        s2_period = running && period >= 2 && period % 2 == 0;
        rising_gap = ck && !ckd;
        high_window = ck && ckd;
        low_window = !ck && !ckd;
        test = en === 1'b1 && tmode === 1'b1;
        value = '0;
        value[S1] = s1_period && !rising_gap;
        value[S2] = s2_period && !rising_gap;
        value[R1] = s2_period && high_window;
        value[R2] = s1_period && high_window;
        value[Z1] = s2_period && low_window;
        value[Z2] = s1_period && low_window;
        value[SMP] = s1_period && low_window;
        value[LO_HOLD] = test;
        value[GM_OFF] = test;
        value[TSW] = test && running && period == 1;
        return value;
    endfunction

    // Check every phase rule once the outputs of an event have settled
    task automatic check_phases();
        logic [OUTPUTS-1:0] now_value, wanted;
        real now;
        now = $realtime;
        now_value = {tsw, gm_off, lo_hold, smp, z2, z1, r2, r1, s2, s1};
        wanted = expected();
        checks++;

        // Check for unknown outputs
        for (int index = 0; index < OUTPUTS; index++)
            if (now_value[index] !== 1'b0 && now_value[index] !== 1'b1 && armed)
                fail("every output known", $sformatf("%s is %b", name_of(index), now_value[index]));

        // Compare with the phase table
        for (int index = 0; index < OUTPUTS; index++)
            if ((now_value[index] === 1'b0 || now_value[index] === 1'b1) && now_value[index] !== wanted[index])
                fail(rule_of(index), $sformatf("%s is %b, the phase table gives %b (period %0d, ck %b, ckd %b)",
                     name_of(index), now_value[index], wanted[index], period, ck, ckd));

        // Look for conflicting switches
        for (int first = 0; first < OUTPUTS; first++)
            for (int second = first + 1; second < OUTPUTS; second++)
                if (clash[first][second] && now_value[first] === 1'b1 && now_value[second] === 1'b1)
                    fail("no conflicting switches closed together",
                         $sformatf("%s and %s closed", name_of(first), name_of(second)));

        // Record the edges of this event
        for (int index = 0; index < OUTPUTS; index++) begin
            if (now_value[index] === 1'b1 && last[index] === 1'b0) rise_time[index] = now;
            if (now_value[index] === 1'b0 && last[index] === 1'b1) fall_time[index] = now;
        end

        // Check each closing edge
        for (int index = 0; index < OUTPUTS; index++)
            if (now_value[index] === 1'b1 && last[index] === 1'b0) begin
                for (int other = 0; other < OUTPUTS; other++)
                    if (clash[index][other] && now_value[other] === 1'b0 && now - fall_time[other] < d - TOLERANCE)
                        fail("conflicting switches apart by at least d",
                             $sformatf("%s closed %0.3f ns after %s opened", name_of(index),
                                       now - fall_time[other], name_of(other)));
                if ((index == S1 || index == S2) && en === 1'b1 && !(ckd === 1'b1 && now - ckd_rise_time < TOLERANCE))
                    fail("sample from ckd rising to the next ck rising",
                         $sformatf("%s closed %0.3f ns after ck rising, not at ckd rising", name_of(index),
                                   now - ck_rise_time));
            end

        // Check where each sample ended
        for (int index = S1; index <= S2; index++)
            if (now_value[index] === 1'b0 && last[index] === 1'b1 && en === 1'b1) begin
                if (!(ck === 1'b1 && now - ck_rise_time < TOLERANCE))
                    fail("sample from ckd rising to the next ck rising",
                         $sformatf("%s opened %0.3f ns after ck rising", name_of(index), now - ck_rise_time));
                else if ($abs(rise_time[index] - ckd_rise_time) > TOLERANCE)
                    fail("sample from ckd rising to the next ck rising",
                         $sformatf("%s sampled for %0.3f ns, not from the last ckd rising", name_of(index),
                                   now - rise_time[index]));
            end
        last = now_value;
    endtask

    // Check 1 fs after each event, once every output of that time step has settled, so that the
    // order of zero-delay updates within one time step never reads as an overlap.
    always @(ck, ckd, en, tmode, s1, s2, r1, r2, z1, z2, smp, lo_hold, gm_off, tsw) begin
        #(SETTLE);
        if (reset_seen) check_phases();
    end

    // Hold the IF output 1 ns after smp falls, from SETTLING after the first enable
    real first_enable = -1.0;
    real held [SAMPLES];
    int held_count = 0;

    always @(negedge smp) begin
        #1;
        if (first_enable >= 0.0 && $realtime >= first_enable + SETTLING && held_count < SAMPLES) begin
            held[held_count] = if_out;
            held_count++;
        end
    end

    function automatic real pole_magnitude(input real coefficient, input real angle);
        return (1.0 - coefficient) / $sqrt(1.0 - 2.0 * coefficient * $cos(angle) + coefficient ** 2);
    endfunction

    // Compare the IF tone with the ideal chain
    task automatic check_gain();
        real intermediate, real_part, imaginary_part, measured, average, first_pole, second_pole, ideal, error_db;
        if (held_count < SAMPLES) begin
            fail("IF gain of the model", $sformatf("%0d of %0d held samples", held_count, SAMPLES));
            return;
        end
        real_part = 0.0;
        imaginary_part = 0.0;
        for (int index = 0; index < SAMPLES; index++) begin
            real_part += held[index] * $cos(2.0 * PI * index / SAMPLES);
            imaginary_part -= held[index] * $sin(2.0 * PI * index / SAMPLES);
        end
        measured = 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / SAMPLES / RF_AMPLITUDE;

        intermediate = RF_FREQUENCY - LO_FREQUENCY;
        average = $abs($sin(TAPS * PI * intermediate / LO_FREQUENCY) / (TAPS * $sin(PI * intermediate / LO_FREQUENCY)));
        first_pole = pole_magnitude(C_X / (C_X + C_R), 2.0 * PI * intermediate * PERIOD * 1.0e-9);
        second_pole = pole_magnitude(C_B / (C_B + C_R), 2.0 * PI * intermediate * PERIOD * 1.0e-9);
        ideal = G_SF * GM * (2.0 / PI) * PERIOD * 1.0e-9 / C_R * average * first_pole * second_pole;
        error_db = 20.0 * $log10(measured / ideal);
        $display("seq_tb: IF gain at %0.4f MHz measured %0.5f (%0.4f dB), ideal %0.5f (%0.4f dB), error %0.4f dB",
                 intermediate * 1.0e-6, measured, 20.0 * $log10(measured), ideal, 20.0 * $log10(ideal), error_db);
        if ($abs(error_db) > GAIN_TOLERANCE_DB)
            fail("IF gain of the model", $sformatf("%0.4f dB from the ideal chain", error_db));
    endtask

    // Move to an absolute time in ns
    task automatic wait_until(input real moment);
        #(moment - $realtime);
    endtask

    function automatic real edge_time(input int count);
        return CK_OFFSET + count * PERIOD;
    endfunction

    // Run the sequence
    initial begin
        #0;
        wait_until(2.0);
        en = 1'b0;
        $display("seq_tb: %0.3f ns en low, every register reset", $realtime);

        // Enable for the gain check
        wait_until(edge_time(4) + 7.0);
        en = 1'b1;
        first_enable = $realtime;
        $display("seq_tb: %0.3f ns enabled", $realtime);

        // Enter test mode by enabling with tmode high, then leave it while running
        wait_until(edge_time(175) + 7.0);
        en = 1'b0;
        wait_until(edge_time(177) + 2.0);
        tmode = 1'b1;
        wait_until(edge_time(178) + 3.8);
        en = 1'b1;
        $display("seq_tb: %0.3f ns test mode entered", $realtime);
        wait_until(edge_time(191) + 3.2);
        tmode = 1'b0;
        $display("seq_tb: %0.3f ns test mode left", $realtime);

        // Drop en inside an H window, pulse tmode while en is low, and enable in the gap before ckd
        wait_until(edge_time(207) + 2.0);
        en = 1'b0;
        $display("seq_tb: %0.3f ns en dropped", $realtime);
        wait_until(edge_time(209) + 1.0);
        tmode = 1'b1;
        wait_until(edge_time(210) + 4.0);
        tmode = 1'b0;
        wait_until(edge_time(211) + 0.15);
        en = 1'b1;
        $display("seq_tb: %0.3f ns enabled again", $realtime);

        wait_until(edge_time(235) + 1.0);
        check_gain();
        $display("seq_tb: %0d checks, %0d violations", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
