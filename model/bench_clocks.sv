// Bench LO and clocks
`timescale 1ns / 1fs

module bench_clocks #(
    parameter real LO_FREQUENCY = 2.4e9
) (
    input  logic lo_run,
    input  real  offset,
    input  real  period,
    input  real  delay,
    output logic lo,
    output logic ck,
    output logic ckd
);

    localparam real LO_HALF = 1.0e9 / LO_FREQUENCY / 2.0;

    initial begin
        lo = 1'b0;
        ck = 1'b0;
        ckd = 1'b0;
    end

    // LO edges at exact multiples of its half period, so that no rounding accumulates
    initial begin : lo_source
        longint half;
        half = 0;
        #0;
        if (lo_run)
            forever begin
                half++;
                #(half * LO_HALF - $realtime);
                lo = !lo;
            end
    end

    // ck rises at offset plus whole periods, ckd follows by delay
    initial begin : clock_source
        longint count;
        count = 0;
        #0;
        forever begin
            #(offset + count * period - $realtime);
            ck = 1'b1;
            #(delay);
            ckd = 1'b1;
            #(period / 2.0 - delay);
            ck = 1'b0;
            #(delay);
            ckd = 1'b0;
            count++;
        end
    end

endmodule
