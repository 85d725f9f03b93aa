// Model run: the sequencer and the model under bench clocks
`timescale 1ns / 1fs

module model_run #(
    parameter real GM = 10.0e-3,
    parameter real A_SAT = 0.3,
    parameter real C_P = 92.0e-15,
    parameter real R_OUT = 6.0e3,
    parameter real R_SW = 300.0,
    parameter real C_X = 6.2e-12,
    parameter real C_R1 = 10.0e-12,
    parameter real C_R2 = 10.0e-12,
    parameter real C_B = 20.0e-12,
    parameter real G_SF = 0.94,
    parameter real D_NS = 0.75
);

    logic lo, ck, ckd;
    logic en = 1'b0;
    logic tmode = 1'b0;
    logic s1, s2, r1, r2, z1, z2, smp, lo_hold, gm_off, tsw;
    real rf_amplitude = 0.0;
    real rf_frequency = 0.0;
    real test_current = 0.0;
    real x, buffer, if_out;

    real stop_ns = 1100.0;
    real clock_period_ns = 10.0;
    real ck_offset_ns = 0.3;
    string out_name = "model.out";
    integer out_file;

    phase_seq sequencer (
        .ck, .ckd, .en, .tmode,
        .s1, .s2, .r1, .r2, .z1, .z2, .smp, .lo_hold, .gm_off, .tsw
    );

    felspar_mix_model #(
        .GM(GM), .A_SAT(A_SAT), .C_P(C_P), .R_OUT(R_OUT), .R_SW(R_SW),
        .C_X(C_X), .C_R1(C_R1), .C_R2(C_R2), .C_B(C_B), .G_SF(G_SF)
    ) model (
        .en, .lo, .lo_hold, .gm_off,
        .s1, .s2, .r1, .r2, .z1, .z2, .smp, .tsw,
        .rf_amplitude, .rf_frequency, .test_current,
        .x, .buffer, .if_out
    );

    // Read the run's settings
    initial begin
        void'($value$plusargs("rf_amplitude=%f", rf_amplitude));
        void'($value$plusargs("rf_frequency=%f", rf_frequency));
        void'($value$plusargs("test_current=%f", test_current));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("clock_period_ns=%f", clock_period_ns));
        void'($value$plusargs("out=%s", out_name));
        if ($test$plusargs("tmode")) tmode = 1'b1;
        out_file = $fopen(out_name, "w");
        if (out_file == 0) begin
            $display("model_run: cannot write %s", out_name);
            $finish(1);
        end
    end

    // LO and clocks; the LO stays still in test mode
    bench_clocks clocks (
        .lo_run(!tmode), .offset(ck_offset_ns), .period(clock_period_ns), .delay(D_NS),
        .lo, .ck, .ckd
    );

    // Enable after the first clock period
    initial begin
        #(ck_offset_ns + clock_period_ns / 2.0);
        en = 1'b1;
    end

    // Record the held output 1 ns after smp falls, and the buffer as ck rises
    always @(negedge smp) begin
        #1;
        $fdisplay(out_file, "smp %.6f %.9e", $realtime, if_out);
    end
    always @(posedge ck) $fdisplay(out_file, "ck %.6f %.9e", $realtime, buffer);

    initial begin
        #0;
        #(stop_ns);
        $fclose(out_file);
        $finish;
    end

endmodule
