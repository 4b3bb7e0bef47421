// Real-number model of lingm: two floating-battery V-I units, their bias and the output mirrors.
`timescale 1ns/1ps
module lingm_model #(
    // BIAS
    parameter real R        = 200.0e3,  // R of each unit, also R_L's value
    parameter real V_B      = 0.100,    // vref - vcm, the battery voltage
    parameter real V_SGQ    = 0.333,    // V_SG of MPB at I_Q = V_B/R
    parameter real V_GNQ    = 0.164,    // gn at I_Q
    parameter real T_TAIL   = 0.2e-6,   // from en to the rise of the tail current
    parameter real TAU_TAIL = 0.2e-6,
    parameter real T_REF    = 1.1e-6,   // from en to the rise of vref
    parameter real TAU_REF  = 0.2e-6,

    // UNIT
    parameter real SLEW_GP  = 0.32e6,   // I_tail/C_gp in V/s, at ibias = 100 nA
    parameter real N_UT     = 0.077,    // n U_T of the input pair, with its mirror
    parameter real NP_UT    = 0.038,    // n U_T of the battery PMOS
    parameter real NN_UT    = 0.036,    // n U_T of the battery NMOS
    parameter real C_GN     = 0.8e-12,  // gn node, MNB, MNC and the NMOS copies' gates
    parameter real V_LOW    = -0.35,    // v(in) - vcm below which MNB sinks no more
    parameter real VSD_SAT  = 0.10,     // MPB's saturation voltage, 4 U_T in weak inversion
    parameter real VOS      = 0.0,      // input-referred offset
    parameter real I_ON     = 6.0e-6,   // vdd current enabled, bench reference excluded
    parameter real I_OFF    = 10.0e-9,  // vdd current disabled

    // OUTPUT
    parameter real C_LOAD   = 0.25e-12, // 0.2 pF bench load with the copies' drains and wiring
    parameter real VOUT_SAT = 0.10,     // the PMOS copies' saturation voltage below vdd
    parameter real VOUT_LOW = 0.20,     // the cascoded NMOS copies' saturation voltage above vss

    parameter real STEP     = 1.0e-9
) (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  ibias,   // sunk reference, A
    input  logic en,
    output real  outp,
    output real  outn
);

    localparam real I_Q = V_B / R;
    localparam real I_REF = 100.0e-9;
    localparam real I_SINK = (V_B - V_LOW) / R;

    real time_on = 0.0;
    real tail, vref;
    real gp [2], gn [2];
    real i_p [2];         // battery PMOS, MPB and its copies
    real i_n [2];         // MNC and its copies
    real i_in [2];        // taken by the input source where MNB runs out of headroom
    real v_in [2];
    real idd;             // vdd current
    real a, since, target;
    bit  warned = 1'b0;

    function automatic real rise(input real elapsed, input real delay, input real tau);
        return (elapsed > delay) ? 1.0 - $exp(-(elapsed - delay) / tau) : 0.0;
    endfunction

    // The power-down switches have held gp at vdd and gn at vss until the enable edge.
    always @(posedge en) begin
        time_on = $realtime * 1.0e-9;
        for (int k = 0; k < 2; k++) begin
            gp[k] = vdd;
            gn[k] = vss;
        end
    end

    // TIME STEP
    // Disabled, the model rests until en or vcm moves, so long duty cycles cost nothing while asleep.
    always begin
        if (en !== 1'b1) begin
            // power-down switches hold gp at vdd and gn at vss, and the outputs carry no current
            tail = 0.0;
            vref = vcm;
            idd = I_OFF;
            for (int k = 0; k < 2; k++) begin
                gp[k] = vdd;
                gn[k] = vss;
                i_p[k] = 0.0;
                i_n[k] = 0.0;
                i_in[k] = 0.0;
            end
            outp = vcm;
            outn = vcm;
            @(en or vcm);
        end else begin
            #(STEP * 1.0e9);
            step();
        end
    end

    task automatic step();
        since = $realtime * 1.0e-9 - time_on;
        v_in[0] = inp + VOS / 2.0;
        v_in[1] = inn - VOS / 2.0;
        tail = rise(since, T_TAIL, TAU_TAIL) * ibias / I_REF;
        vref = vcm + V_B * rise(since, T_REF, TAU_REF);
        idd = I_OFF + (I_ON - I_OFF) * rise(since, T_TAIL, TAU_TAIL);

        for (int k = 0; k < 2; k++) begin
            // battery: MPB in weak inversion feeds R, and its saturation caps node a
            // Both exponentials are taken from their off level, so a switched-off device carries nothing.
            i_p[k] = I_Q * ($exp((vdd - gp[k] - V_SGQ) / NP_UT) - $exp(-V_SGQ / NP_UT));
            a = v_in[k] + i_p[k] * R;
            if (a > vdd - VSD_SAT) begin
                a = vdd - VSD_SAT;
                i_p[k] = (a > v_in[k]) ? (a - v_in[k]) / R : 0.0;
            end

            // amplifier: the pair steers the tail into C_gp
            gp[k] = gp[k] - STEP * SLEW_GP * tail * $tanh((vref - a) / (2.0 * N_UT));
            if (gp[k] > vdd) gp[k] = vdd;

            // gate driver: MPC's copy charges gn against the diode MNC
            i_n[k] = I_Q * ($exp((gn[k] - V_GNQ) / NN_UT) - $exp((vss - V_GNQ) / NN_UT));
            gn[k] = gn[k] + STEP * (i_p[k] - i_n[k]) / C_GN;
            if (gn[k] < vss) gn[k] = vss;

            // MNB copies MNC only while MKB stays saturated
            i_in[k] = (i_p[k] > I_SINK) ? i_p[k] - I_SINK : 0.0;
            if (v_in[k] - vcm < V_LOW && !warned) begin
                $display("lingm_model: an input is %0.3f V below vcm, beyond the low-side limit", vcm - v_in[k]);
                warned = 1'b1;
            end
        end

        // OUTPUT MIRRORS
        // outp takes unit 2's PMOS copy and unit 1's NMOS copy, outn the opposite pair.
        target = vcm + (i_p[1] - i_n[0]) * R;
        outp = outp + (target - outp) * (1.0 - $exp(-STEP / (R * C_LOAD)));
        target = vcm + (i_p[0] - i_n[1]) * R;
        outn = outn + (target - outn) * (1.0 - $exp(-STEP / (R * C_LOAD)));
        if (outp > vdd - VOUT_SAT) outp = vdd - VOUT_SAT;
        if (outp < vss + VOUT_LOW) outp = vss + VOUT_LOW;
        if (outn > vdd - VOUT_SAT) outn = vdd - VOUT_SAT;
        if (outn < vss + VOUT_LOW) outn = vss + VOUT_LOW;
    endtask

endmodule
