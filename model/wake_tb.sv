// Wake of the model at vd = +100 mV and -100 mV, written out for the settling measurement.
`timescale 1ns/1ps
module wake_tb;

    localparam real VCM = 0.5;
    localparam real VDIFF = 0.1;
    localparam real T_ON = 1.0e-6;
    localparam real T_STOP = 61.0e-6;
    localparam real T_SAMPLE = 10.0e-9;

    real vdd = 0.85;
    real vss = 0.0;
    real vcm = VCM;
    real ibias = 100.0e-9;
    real inp_pos = VCM + VDIFF / 2.0, inn_pos = VCM - VDIFF / 2.0;
    real inp_neg = VCM - VDIFF / 2.0, inn_neg = VCM + VDIFF / 2.0;
    real outp_pos, outn_pos, outp_neg, outn_neg;
    logic en = 1'b0;
    integer file_pos, file_neg;

    lingm_model #(
`include "lingm_params.svh"
    ) dut_pos (.vdd, .vss, .inp(inp_pos), .inn(inn_pos), .vcm, .ibias, .en, .outp(outp_pos), .outn(outn_pos));

    lingm_model #(
`include "lingm_params.svh"
    ) dut_neg (.vdd, .vss, .inp(inp_neg), .inn(inn_neg), .vcm, .ibias, .en, .outp(outp_neg), .outn(outn_neg));

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) begin
            $display("error: no +vdd=");
            $finish;
        end
        file_pos = $fopen("model_wake_pos.txt", "w");
        file_neg = $fopen("model_wake_neg.txt", "w");
        #(T_ON * 1.0e9) en = 1'b1;
    end

    always #(T_SAMPLE * 1.0e9) begin
        $fdisplay(file_pos, "%e %e", $realtime * 1.0e-9, outp_pos);
        $fdisplay(file_neg, "%e %e", $realtime * 1.0e-9, outp_neg);
        if ($realtime * 1.0e-9 >= T_STOP) begin
            $fclose(file_pos);
            $fclose(file_neg);
            $display("model wake done");
            $finish;
        end
    end

endmodule
