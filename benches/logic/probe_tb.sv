`timescale 1ps/1fs

module probe_tb;

    real outp;
    real outn;
    logic en = 1'b0;
    logic tdo;
    logic tvalid;

    // the setting of count_tb at the lumped coil's own inductance
    huitone dut (
        .vdd(1.2), .vddd(1.2), .vss(0.0),
        .en(en), .tm(1'b0), .band0(1'b1), .band1(1'b0),
        .vtune(0.55), .iref(50.0e-6),
        .outp(outp), .outn(outn),
        .tclk(1'b0), .tdo(tdo), .tvalid(tvalid)
    );

    initial begin
        #100000;
        en = 1'b1;
        #1000000;
        $display("nominal_hz = %.6e", dut.frequency_hz);
        $finish;
    end

endmodule
