// felspar-mix real-number model
`timescale 1ns / 1fs

module felspar_mix_model #(
    // transconductor: current of one gm node per volt of differential RF at the pins
    parameter real GM = 10.0e-3,
    parameter real A_SAT = 0.3,
    parameter real C_P = 92.0e-15,
    parameter real R_OUT = 6.0e3,
    parameter real R_SW = 300.0,

    // sampling core, differential capacitances with their wiring
    parameter real C_X = 6.2e-12,
    parameter real C_R1 = 10.0e-12,
    parameter real C_R2 = 10.0e-12,
    parameter real C_B = 20.0e-12,

    // output followers
    parameter real G_SF = 0.94
) (
    input  logic en,
    input  logic lo,
    input  logic lo_hold,
    input  logic gm_off,
    input  logic s1,
    input  logic s2,
    input  logic r1,
    input  logic r2,
    input  logic z1,
    input  logic z2,
    input  logic smp,
    input  logic tsw,
    input  real  rf_amplitude,
    input  real  rf_frequency,
    input  real  test_current,
    output real  x,
    output real  buffer,
    output real  if_out
);

    localparam real PI = 3.141592653589793;
    localparam real F_LO = 2.4e9;

    // Share of the gm current that reaches X through the LO switch, against r_out and C_P
    localparam real SHARE = 1.0 / $sqrt((1.0 + R_SW / R_OUT) ** 2 + (2.0 * PI * F_LO * C_P * R_SW) ** 2);

    // Capacitor nodes; the gm pair hangs C_P/2 on X
    localparam int X = 0, R1 = 1, R2 = 2, B = 3, NODES = 4;

    real capacitor [NODES];
    real volts [NODES];
    int  group [NODES];
    logic grounded [NODES];
    real last_time;
    logic tg_plus_was;
    logic gm_on_was;
    logic tsw_was;

    // The LO driver holds TG+ on while en is low or lo_hold is high
    logic tg_plus;
    logic gm_on;
    assign tg_plus = !en || lo_hold || lo;
    assign gm_on = en && !gm_off;

    // Transconductance into X, compressed as a soft limiter
    function automatic real gm_at(input real amplitude);
        return SHARE * GM / $sqrt(1.0 + (amplitude / A_SAT) ** 2);
    endfunction

    // Integral of the RF pin voltage A sin(2 pi f t) from t0 to t1, in V s
    function automatic real rf_integral(input real t0, input real t1);
        real omega;
        if (rf_frequency <= 0.0) return 0.0;
        omega = 2.0 * PI * rf_frequency;
        return rf_amplitude / omega * ($cos(omega * t0) - $cos(omega * t1));
    endfunction

    // Join the nodes that the closed switches connect
    task automatic find_groups();
        logic closed [4];
        int ends [4][2];
        closed = '{s1, s2, r1, r2};
        ends = '{'{X, R1}, '{X, R2}, '{R1, B}, '{R2, B}};
        for (int node = 0; node < NODES; node++) begin
            group[node] = node;
            grounded[node] = 1'b0;
        end
        grounded[R1] = z1;
        grounded[R2] = z2;
        repeat (NODES) begin
            for (int sw = 0; sw < 4; sw++) begin
                if (closed[sw]) begin
                    int low;
                    low = (group[ends[sw][0]] < group[ends[sw][1]]) ? group[ends[sw][0]] : group[ends[sw][1]];
                    group[ends[sw][0]] = low;
                    group[ends[sw][1]] = low;
                end
            end
        end
        for (int node = 0; node < NODES; node++)
            if (grounded[node]) grounded[group[node]] = 1'b1;
    endtask

    // Share charge within each group; a Z switch shorts its group
    task automatic share();
        for (int root = 0; root < NODES; root++) begin
            real charge, capacitance;
            charge = 0.0;
            capacitance = 0.0;
            for (int node = 0; node < NODES; node++)
                if (group[node] == root) begin
                    charge += capacitor[node] * volts[node];
                    capacitance += capacitor[node];
                end
            for (int node = 0; node < NODES; node++)
                if (group[node] == root)
                    volts[node] = grounded[root] ? 0.0 : charge / capacitance;
        end
    endtask

    function automatic real group_capacitance(input int root);
        real capacitance;
        capacitance = 0.0;
        for (int node = 0; node < NODES; node++)
            if (group[node] == root) capacitance += capacitor[node];
        return capacitance;
    endfunction

    // Integrate the gm and test currents into X's group up to now, with r_out across X
    // Every state used here is the one that held since the last event.
    task automatic advance(input real now);
        real span, capacitance, charge, decay, sign;
        int root;
        span = now - last_time;
        root = group[X];
        capacitance = group_capacitance(root);
        sign = tg_plus_was ? 1.0 : -1.0;
        charge = tsw_was ? test_current * span : 0.0;
        decay = 1.0;
        if (gm_on_was) begin
            charge += sign * gm_at(rf_amplitude) * rf_integral(last_time, now);
            decay = $exp(-span / (2.0 * R_OUT * capacitance));
        end
        if (!grounded[root])
            for (int node = 0; node < NODES; node++)
                if (group[node] == root) volts[node] = volts[node] * decay + charge / capacitance;
        last_time = now;
    endtask

    // At each LO edge the gm pair's C_P/2 swaps sides on X
    task automatic commutate();
        real capacitance;
        int root;
        root = group[X];
        capacitance = group_capacitance(root);
        for (int node = 0; node < NODES; node++)
            if (group[node] == root) volts[node] = volts[node] * (capacitance - C_P) / capacitance;
    endtask

    initial begin
        capacitor = '{C_X + C_P / 2.0, C_R1, C_R2, C_B};
        for (int node = 0; node < NODES; node++) volts[node] = 0.0;
        last_time = 0.0;
        tg_plus_was = 1'b1;
        gm_on_was = 1'b0;
        tsw_was = 1'b0;
        x = 0.0;
        buffer = 0.0;
        if_out = 0.0;
        find_groups();
    end

    // Every switch, LO or test event
    always @(tg_plus, gm_on, s1, s2, r1, r2, z1, z2, tsw, rf_amplitude, rf_frequency, test_current) begin
        advance($realtime * 1.0e-9);
        if (tg_plus !== tg_plus_was) begin
            commutate();
            tg_plus_was = tg_plus;
        end
        gm_on_was = gm_on;
        tsw_was = tsw;
        find_groups();
        share();
        x = volts[X];
        buffer = G_SF * volts[B];
    end

    // The next stage holds the buffer when smp falls
    always @(negedge smp) if_out = buffer;

endmodule
