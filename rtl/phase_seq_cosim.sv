// Co-simulation wrapper of the phase sequencer
`timescale 1ns / 1ps

module phase_seq_cosim (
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

    // Start en unknown, then copy it after time zero. A simulator resets the
    // registers only on an edge of en, while silicon that powers up with en low
    // is held in reset from the start; the unknown-to-low step gives that edge.
    logic en_seen = 1'bx;

    initial #0 en_seen = en;

    always @(en) en_seen = en;

    phase_seq sequencer (
        .ck, .ckd, .en(en_seen), .tmode,
        .s1, .s2, .r1, .r2, .z1, .z2, .smp, .lo_hold, .gm_off, .tsw
    );

endmodule
