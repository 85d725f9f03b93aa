// Phase sequencer
`timescale 1ns / 1ps

module phase_seq (
    input  logic ck,
    input  logic ckd,
    input  logic en,
    input  logic tmode,
    output logic s1,
    output logic s2,
    output logic r1,
    output logic r2,
    output logic z1,
    output logic z2,
    output logic smp,
    output logic lo_hold,
    output logic gm_off,
    output logic tsw
);

    // Every register resets to zero, so that en low opens every switch at once
    // and a register whose input equals its reset value cannot be upset by a
    // ck edge that comes with the release of en.
    logic run;
    logic active;
    logic settled;
    logic late1;
    logic late2;
    logic early1;
    logic early2;
    logic reset1;
    logic reset2;
    logic high_window;
    logic low_window;

    // Start period: run rises on the first rising edge of ck after en and has
    // a whole period to settle before any select reads it. Every switch stays
    // open in the start period, and the phase table starts with the next one.
    always_ff @(posedge ck or negedge en)
        if (!en) begin
            run <= 1'b0;
            active <= 1'b0;
            settled <= 1'b0;
        end else begin
            run <= 1'b1;
            active <= run;
            settled <= active;
        end

    // Sample selects for the part of the window after ck falls. They change on
    // ck rising, while ck high holds that part shut, and have half a period to
    // settle. The first active period samples on S1.
    always_ff @(posedge ck or negedge en)
        if (!en) begin
            late1 <= 1'b0;
            late2 <= 1'b0;
        end else begin
            late1 <= run & !late1;
            late2 <= late1;
        end

    // Selects of the coming period for the part of the sample window before
    // ckd falls and for the read-out. They change on ckd falling, while ckd
    // low holds both shut, and have half a period to settle.
    always_ff @(negedge ckd or negedge en)
        if (!en) begin
            early1 <= 1'b0;
            early2 <= 1'b0;
        end else begin
            early1 <= run & !late1;
            early2 <= late1;
        end

    // Reset selects follow the read-out on ckd rising, while ck high holds the
    // L window shut.
    always_ff @(posedge ckd or negedge en)
        if (!en) begin
            reset1 <= 1'b0;
            reset2 <= 1'b0;
        end else begin
            reset1 <= early2;
            reset2 <= early1;
        end

    // Decode windows
    assign high_window = ck & ckd;
    assign low_window  = !ck & !ckd;

    // Sample from ckd rising to the next ck rising: the early part while ckd is
    // high, the late part while ck is low. The two parts overlap from ck falling
    // to ckd falling, so the select stays closed across mid-period, and the gap
    // from ck rising to ckd rising keeps S1 and S2 apart.
    assign s1 = (early1 & ckd) | (late1 & !ck);
    assign s2 = (early2 & ckd) | (late2 & !ck);

    // Read out the capacitor sampled in the period before
    assign r1 = early2 & high_window;
    assign r2 = early1 & high_window;

    // Reset it in the L window that follows
    assign z1  = reset1 & low_window;
    assign z2  = reset2 & low_window;
    assign smp = reset2 & low_window;

    // Test mode: the test switches close for the first active period only
    assign lo_hold = en & tmode;
    assign gm_off  = en & tmode;
    assign tsw     = tmode & active & !settled;

endmodule
