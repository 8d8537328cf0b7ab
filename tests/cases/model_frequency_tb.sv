`timescale 1ps/1fs

module model_frequency_tb;

    `include "model_frequency_parameters.svh"

    real outp;
    real outn;
    logic en;
    logic band0;
    logic band1;
    logic tdo;
    logic tvalid;
    real vtune;

    huitone #(`MODEL_FREQUENCY_PARAMETERS) dut (
        .vdd(1.2),
        .vddd(1.2),
        .vss(0.0),
        .en(en),
        .tm(1'b0),
        .band0(band0),
        .band1(band1),
        .vtune(vtune),
        .iref(50.0e-6),
        .outp(outp),
        .outn(outn),
        .tclk(1'b0),
        .tdo(tdo),
        .tvalid(tvalid)
    );

    initial begin
        static real tunes[3] = '{0.1, 0.55, 1.0};
        en = 1'b1;
        for (int code = 0; code < 4; code++)
            foreach (tunes[k]) begin
                band0 = code[0];
                band1 = code[1];
                vtune = tunes[k];
                #(300.0e3);
                $display("%0d %.3f %.9e %.9e", code, vtune, dut.frequency_hz, dut.amplitude_v);
            end
        $finish;
    end

endmodule
