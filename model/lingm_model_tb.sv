// Self-checking testbench of the lingm model, with answers worked out from its parameters.
`timescale 1ns/1ps
module lingm_model_tb;

    localparam real VCM = 0.5;
    localparam real R = 200.0e3;
    localparam real V_B = 0.1;
    localparam real V_SGQ = 0.333;
    localparam real SLEW_GP = 0.32e6;
    localparam real N_UT = 0.077;
    localparam real NP_UT = 0.038;
    localparam real V_LOW = -0.35;

    real vdd = 0.85, vss = 0.0, vcm = VCM, ibias = 100.0e-9;
    real inp = VCM, inn = VCM, outp, outn;
    real inp_offset = VCM, inn_offset = VCM, outp_offset, outn_offset;
    real inp_wake = VCM + 0.05, inn_wake = VCM - 0.05, outp_wake, outn_wake;
    logic en = 1'b0, en_wake = 1'b0;
    integer failures = 0;

    // Bias and the gn and output poles made fast, so the unit's own loop sets the response.
    lingm_model #(
        .R(R), .V_B(V_B), .V_SGQ(V_SGQ), .SLEW_GP(SLEW_GP), .N_UT(N_UT), .NP_UT(NP_UT), .V_LOW(V_LOW),
        .T_TAIL(0.0), .TAU_TAIL(1.0e-9), .T_REF(0.0), .TAU_REF(1.0e-9), .C_GN(0.05e-12), .C_LOAD(0.01e-12)
    ) dut (.vdd, .vss, .inp, .inn, .vcm, .ibias, .en, .outp, .outn);

    lingm_model #(
        .R(R), .V_B(V_B), .T_TAIL(0.0), .TAU_TAIL(1.0e-9), .T_REF(0.0), .TAU_REF(1.0e-9), .VOS(5.0e-3)
    ) offset_dut (.vdd, .vss, .inp(inp_offset), .inn(inn_offset), .vcm, .ibias, .en,
                  .outp(outp_offset), .outn(outn_offset));

    lingm_model #(
        .R(R), .V_B(V_B), .V_SGQ(V_SGQ), .SLEW_GP(SLEW_GP), .N_UT(N_UT), .NP_UT(NP_UT),
        .T_TAIL(0.0), .TAU_TAIL(1.0e-9), .T_REF(0.0), .TAU_REF(1.0e-9)
    ) wake_dut (.vdd, .vss, .inp(inp_wake), .inn(inn_wake), .vcm, .ibias, .en(en_wake),
                .outp(outp_wake), .outn(outn_wake));

    task automatic check(input string name, input real value, input real low, input real high);
        if (value >= low && value <= high) begin
            $display("pass %s: %g in [%g, %g]", name, value, low, high);
        end else begin
            $display("FAIL %s: %g not in [%g, %g]", name, value, low, high);
            failures++;
        end
    endtask

    task automatic differential(input real vd);
        inp = VCM + vd / 2.0;
        inn = VCM - vd / 2.0;
    endtask

    real start, t63, expected, final_value, peak, settle_time, slew_time;

    initial begin
        // DISABLED
        differential(0.1);
        #5000;
        check("disabled outp at vcm", outp - VCM, -1.0e-6, 1.0e-6);

        // GAIN, R_L = R
        en = 1'b1;
        differential(0.05);
        #20000;
        check("gain outp", (outp - VCM) / 0.05, 0.99, 1.01);
        check("gain outn", (outn - VCM) / 0.05, -1.01, -0.99);
        check("offset", outp_offset - VCM, 4.9e-3, 5.1e-3);

        // DOMINANT POLE
        // The unit's loop: gm of the pair I_tail/2nU_T into C_gp, MPB's gm I_R/n_pU_T into R.
        differential(0.0);
        #20000;
        differential(0.01);
        start = $realtime;
        wait (outp - VCM >= 0.01 * (1.0 - $exp(-1.0)));
        t63 = ($realtime - start) * 1.0e-9;
        expected = 2.0 * N_UT * NP_UT / (SLEW_GP * V_B);
        check("pole time constant", t63 / expected, 0.85, 1.15);

        // ONE-SIDED CUT-OFF
        // At vd = +300 mV unit 1 sits 150 mV above vcm, past V_B, and carries nothing;
        // unit 2 still carries (V_B + 150 mV)/R.
        vdd = 0.9;
        differential(0.3);
        #20000;
        check("cut-off outp", outp - VCM, 0.249, 0.251);
        check("cut-off outn", outn - VCM, -0.251, -0.249);
        differential(-0.3);
        #20000;
        check("cut-off outp, negative", outp - VCM, -0.251, -0.249);

        // CLIPPING AT THE RAILS
        vdd = 0.8;
        differential(0.4);
        #20000;
        check("clipped outp", outp, 0.699, 0.701);
        differential(-0.4);
        #20000;
        check("clipped outp, negative", outp, 0.199, 0.201);

        // LOW-SIDE LIMIT
        // 50 mV below the limit, the input source takes 50 mV/R that MNB can no longer sink.
        vdd = 0.85;
        inp = VCM + V_LOW - 0.05;
        inn = VCM;
        #20000;
        check("input current past the low-side limit", dut.i_in[0] / (0.05 / R), 0.98, 1.02);
        check("no input current within the range", dut.i_in[1], -1.0e-12, 1.0e-12);

        // WAKE
        // Unit 1, 50 mV above vcm, slews gp over V_SGQ less n_pU_T ln 2 at I_tail tanh(50 mV/2nU_T)/C_gp;
        // unit 2 slews faster, so outp first overshoots its final +100 mV.
        slew_time = (V_SGQ - NP_UT * $ln(2.0)) / (SLEW_GP * $tanh(0.05 / (2.0 * N_UT)));
        start = $realtime;
        en_wake = 1'b1;
        peak = 0.0;
        settle_time = 0.0;
        final_value = VCM + 0.1;
        repeat (4000) begin
            #10;
            if (outp_wake - VCM > peak) peak = outp_wake - VCM;
            if (outp_wake - final_value > 1.0e-3 || final_value - outp_wake > 1.0e-3)
                settle_time = ($realtime - start) * 1.0e-9;
        end
        check("wake final", outp_wake - VCM, 0.099, 0.101);
        check("wake time over slew time", settle_time / slew_time, 1.2, 1.8);
        check("wake overshoot", peak - 0.1, 0.02, 0.1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
