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

    logic run;
    logic first;
    logic parity;
    logic parity_n;
    logic rsel;
    logic zsel;
    logic high_window;
    logic low_window;
    logic gap;

    // Start on the first rising edge of ck after en
    always_ff @(posedge ck or negedge en)
        if (!en) run <= 1'b0;
        else     run <= 1'b1;

    always_ff @(posedge ck or negedge en)
        if (!en) first <= 1'b0;
        else     first <= run;

    // Parity resets odd, so the first period is even
    always_ff @(posedge ck or negedge en)
        if (!en) parity <= 1'b1;
        else     parity <= !parity;

    // Keep a registered complement so that no inverter sits between the
    // parity and the sample decode, whose delay must stay below d.
    always_ff @(posedge ck or negedge en)
        if (!en) parity_n <= 1'b0;
        else     parity_n <= parity;

    // Read-out select takes the coming period's parity on ckd falling
    always_ff @(negedge ckd or negedge en)
        if (!en) rsel <= 1'b0;
        else     rsel <= !parity;

    // Reset select follows on ckd rising
    always_ff @(posedge ckd or negedge en)
        if (!en) zsel <= 1'b0;
        else     zsel <= rsel;

    // Decode windows
    assign high_window = ck & ckd;
    assign low_window  = !ck & !ckd;
    assign gap         = ck & !ckd;

    // Sample selects change only inside the gap from ck to ckd
    assign s1 = run & parity_n & !gap;
    assign s2 = run &  parity & !gap;

    assign r1 = run &  rsel & high_window;
    assign r2 = run & !rsel & high_window;

    assign z1  = run &  zsel & low_window;
    assign z2  = run & !zsel & low_window;
    assign smp = run & !zsel & low_window;

    // Test mode
    assign lo_hold = en & tmode;
    assign gm_off  = en & tmode;
    assign tsw     = tmode & run & !first;

endmodule
