// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 10.0;
    localparam real CK_OFFSET = 0.3;
    localparam real DELAY = 0.75;
    localparam real RESET_TIME = 0.2;
    localparam int OUTPUTS = 10;

    logic ck, ckd;
    logic en = 1'bx;
    logic tmode = 1'b0;
    wire s1, s2, r1, r2, z1, z2, smp, lo_hold, gm_off, tsw;
    wire [OUTPUTS-1:0] outputs = {tsw, gm_off, lo_hold, smp, z2, z1, r2, r1, s2, s1};

    logic reset_seen = 1'b0;
    int failures = 0;
    int checks = 0;

    phase_seq sequencer (
        .ck(ck), .ckd(ckd), .en(en), .tmode(tmode),
        .s1(s1), .s2(s2), .r1(r1), .r2(r2), .z1(z1), .z2(z2),
        .smp(smp), .lo_hold(lo_hold), .gm_off(gm_off), .tsw(tsw)
    );

    function automatic string name_of(input int index);
        case (index)
            0: return "s1";
            1: return "s2";
            2: return "r1";
            3: return "r2";
            4: return "z1";
            5: return "z2";
            6: return "smp";
            7: return "lo_hold";
            8: return "gm_off";
            default: return "tsw";
        endcase
    endfunction

    // ck and ckd, delayed by DELAY
    bench_clocks clocks (.lo_run(1'b0), .offset(CK_OFFSET), .period(PERIOD), .delay(DELAY), .lo(), .ck, .ckd);

    // Check every output once an event has settled
    always @(ck, ckd, en, tmode, outputs) begin
        #0.001;
        if (reset_seen) begin
            checks++;
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    failures++;
                    $display("%0.3f ns  every output known after reset: %s is %b", $realtime, name_of(index),
                             outputs[index]);
                end
        end
    end

    // Assert reset before the first clock edge, so that every register is still unknown
    initial begin
        #(RESET_TIME);
        $display("seq_reset_tb: %0.3f ns outputs %b (tsw first) before reset", $realtime, outputs);
        en = 1'b0;
        reset_seen = 1'b1;
        $display("seq_reset_tb: %0.3f ns reset asserted", $realtime);

        // Toggle tmode while en is held low
        #(3.0 * PERIOD);
        tmode = 1'b1;
        #(2.0 * PERIOD);
        tmode = 1'b0;
        #(3.0 * PERIOD + 4.0);

        // Enable, then enter test mode by enabling with tmode high
        en = 1'b1;
        $display("seq_reset_tb: %0.3f ns enabled", $realtime);
        #(12.0 * PERIOD);
        en = 1'b0;
        tmode = 1'b1;
        #(2.0 * PERIOD);
        en = 1'b1;
        #(6.0 * PERIOD);
        tmode = 1'b0;
        #(6.0 * PERIOD);

        $display("seq_reset_tb: %0d checks, %0d unknown outputs", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
