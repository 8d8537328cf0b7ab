`timescale 1ps/1fs

module count_tb;

    // the model's frequency at 2 nH, band 1 and vtune 0.55 V, as probe_tb reads it
    parameter real NOMINAL_HZ = 2.45e9;
    parameter int unsigned SEED = 32'h2f6b_1c95;

    localparam int CASES = 9;
    localparam real LOW_HZ = 2.1e9;
    localparam real STEP_HZ = 0.1e9;
    localparam real TCLK_PS = 25000.0;
    localparam real READOUT_PS = 60 * TCLK_PS;

    real vdd = 1.2;
    real vddd = 1.2;
    real vss = 0.0;
    real vtune = 0.55;
    real iref = 50.0e-6;
    logic en = 1'b0;
    logic tm = 1'b0;
    logic band0 = 1'b1;
    logic band1 = 1'b0;

    int failures = 0;
    int unsigned random_state = SEED;
    event clear_all;
    event check_count;
    event check_silent;

    function automatic int unsigned scramble(int unsigned value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    function automatic real uniform(real low, real high);
        random_state = scramble(random_state);
        return low + (high - low) * real'(random_state % 1000000) / 1.0e6;
    endfunction

    `include "lfsr_steps.svh"

    // one model for each frequency, each on a tclk of its own phase
    genvar i;
    for (i = 0; i < CASES; i = i + 1) begin : tank
        localparam real TARGET_HZ = LOW_HZ + STEP_HZ * i;
        localparam real L_TANK_H = 2.0e-9 * (NOMINAL_HZ / TARGET_HZ) * (NOMINAL_HZ / TARGET_HZ);

        real outp;
        real outn;
        logic tclk = 1'b0;
        logic tdo;
        logic tvalid;
        logic [8:0] word = '0;
        int bits = 0;
        int runs = 0;
        logic was_valid = 1'b0;

        huitone #(.L_TANK_H(L_TANK_H)) dut (
            .vdd(vdd), .vddd(vddd), .vss(vss),
            .en(en), .tm(tm), .band0(band0), .band1(band1),
            .vtune(vtune), .iref(iref),
            .outp(outp), .outn(outn),
            .tclk(tclk), .tdo(tdo), .tvalid(tvalid)
        );

        initial begin
            #(real'(scramble(SEED ^ (32'h9e37_79b9 * (i + 1))) % 25000));
            forever #(TCLK_PS / 2) tclk = ~tclk;
        end

        // the tester samples on the rising edge
        always @(posedge tclk) begin
            if (tvalid) begin
                word = {word[7:0], tdo};
                bits++;
                if (!was_valid)
                    runs++;
            end
            was_valid = tvalid;
        end

        initial forever begin
            @(clear_all);
            word = '0;
            bits = 0;
            runs = 0;
        end

        initial forever begin : count_check
            int count;
            real expected;
            @(check_count);
            count = lfsr_steps(word);
            expected = dut.frequency_hz * 100.0e-9;
            if (runs != 1 || bits != 9 || count < 0 || (count - expected) > 1.0 || (expected - count) > 1.0) begin
                failures++;
                $display("fail: %.3f GHz, %0d bits in %0d runs, word %03h, count %0d, expected %.2f",
                         dut.frequency_hz / 1.0e9, bits, runs, word, count, expected);
            end
            else
                $display("pass: %.3f GHz, count %0d, expected %.2f", dut.frequency_hz / 1.0e9, count, expected);
        end

        initial forever begin
            @(check_silent);
            if (bits != 0) begin
                failures++;
                $display("fail: %.3f GHz, %0d bits after tm fell mid-count", dut.frequency_hz / 1.0e9, bits);
            end
        end

        // The model's frequency need not follow 1/sqrt(L) exactly, so each
        // band end need only be reached within 0.5%.
        initial begin
            #(READOUT_PS);
            if (dut.frequency_hz < 0.99 * TARGET_HZ || dut.frequency_hz > 1.01 * TARGET_HZ
                    || (i == 0 && dut.frequency_hz > 1.005 * LOW_HZ)
                    || (i == CASES - 1 && dut.frequency_hz < 0.995 * (LOW_HZ + STEP_HZ * (CASES - 1)))) begin
                failures++;
                $display("fail: model runs at %.4f GHz, planned %.4f GHz", dut.frequency_hz / 1.0e9, TARGET_HZ / 1.0e9);
            end
        end
    end

    initial begin
        #(uniform(100.0e3, 200.0e3));

        // first count, en and tm raised together from power-down
        ->clear_all;
        en = 1'b1;
        tm = 1'b1;
        #(READOUT_PS);
        ->check_count;

        // second count with the tank running
        #(uniform(1.0e3, 50.0e3));
        tm = 1'b0;
        #(uniform(50.0e3, 300.0e3));
        ->clear_all;
        tm = 1'b1;
        #(READOUT_PS);
        ->check_count;

        // tm falls inside the gate window, so nothing may be shifted out
        #(uniform(1.0e3, 50.0e3));
        tm = 1'b0;
        en = 1'b0;
        #(uniform(200.0e3, 400.0e3));
        ->clear_all;
        en = 1'b1;
        tm = 1'b1;
        #(uniform(700.0e3, 1000.0e3));
        tm = 1'b0;
        #(READOUT_PS);
        ->check_silent;

        // clean restart
        #(uniform(1.0e3, 50.0e3));
        ->clear_all;
        tm = 1'b1;
        #(READOUT_PS);
        ->check_count;

        #(TCLK_PS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
