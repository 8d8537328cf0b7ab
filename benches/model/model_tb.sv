`timescale 1ps/1fs

module model_tb;

    `include "model_parameters.svh"

    localparam real SETTLE_PS = 0.5e6;
    localparam real RUN_PS = 40.0e3;
    localparam real KEEP_PS = 20.0e3;
    localparam real STARTUP_PS = 0.6e6;
    localparam real TCLK_HALF_PS = 12.5e3;

    real vdd;
    real vtune;
    real iref;
    real outp;
    real outn;
    logic en;
    logic tm;
    logic band0;
    logic band1;
    logic tclk;
    logic tdo;
    logic tvalid;

    string mode;

    huitone #(`MODEL_PARAMETERS) dut (
        .vdd(vdd),
        .vddd(vdd),
        .vss(0.0),
        .en(en),
        .tm(tm),
        .band0(band0),
        .band1(band1),
        .vtune(vtune),
        .iref(iref),
        .outp(outp),
        .outn(outn),
        .tclk(tclk),
        .tdo(tdo),
        .tvalid(tvalid)
    );

    // tester reference
    initial begin
        tclk = 1'b0;
        #(`MODEL_TCLK_PHASE_PS);
        forever #(TCLK_HALF_PS) tclk = ~tclk;
    end

    // rising zero crossings of the differential output, interpolated
    real previous_time;
    real previous_difference;
    real first_crossing;
    real last_crossing;
    real window_start;
    int crossings;

    always @(outp or outn) begin
        real now;
        real difference;
        now = $realtime;
        difference = outp - outn;
        if (previous_difference < 0.0 && difference >= 0.0 && now >= window_start) begin
            last_crossing = previous_time
                + (now - previous_time) * (-previous_difference) / (difference - previous_difference);
            if (crossings == 0)
                first_crossing = last_crossing;
            crossings++;
        end
        previous_time = now;
        previous_difference = difference;
    end

    // envelope trace of one run
    real trace_time[$];
    real trace_amplitude[$];
    bit tracing;

    always @(dut.amplitude_v)
        if (tracing) begin
            trace_time.push_back($realtime);
            trace_amplitude.push_back(dut.amplitude_v);
        end

    function automatic real settle_time(input real start, input real final_amplitude, input real share);
        foreach (trace_time[k])
            if (trace_amplitude[k] >= share * final_amplitude)
                return (trace_time[k] - start) * 1.0e-12;
        return -1.0;
    endfunction

    task automatic set_band(input logic [1:0] code, input real tune);
        band0 = code[0];
        band1 = code[1];
        vtune = tune;
    endtask

    // from the enabled operating point with 1 mV on the tank, as the transistor
    // runs start; the rise from 10 to 90% of the final amplitude does not hang
    // on how much the tank holds at the start
    task automatic run_setting(input int code, input real tune);
        real start;
        real final_amplitude;
        set_band(code, tune);
        #1;
        dut.amplitude_v = 1.0e-3;
        start = $realtime;
        window_start = start + RUN_PS - KEEP_PS;
        crossings = 0;
        trace_time.delete();
        trace_amplitude.delete();
        tracing = 1'b1;
        #(RUN_PS);
        tracing = 1'b0;
        final_amplitude = dut.amplitude_v;
        $display("setting %0d %.3f %.9e %.6e %.6e %.6e", code, tune,
                 (crossings - 1) / ((last_crossing - first_crossing) * 1.0e-12),
                 final_amplitude, dut.output_amplitude_v,
                 settle_time(start, final_amplitude, 0.9) - settle_time(start, final_amplitude, 0.1));
    endtask

    // from power-down, as the start-up bench runs
    task automatic run_startup(input int code, input real tune, input int seed);
        real start;
        en = 1'b0;
        set_band(code, tune);
        #(SETTLE_PS);
        dut.noise_state = seed;
        trace_time.delete();
        trace_amplitude.delete();
        tracing = 1'b1;
        en = 1'b1;
        start = $realtime;
        #(STARTUP_PS);
        tracing = 1'b0;
        $display("startup %0d %.3f %0d %.6e %.6e", code, tune, seed,
                 settle_time(start, dut.amplitude_v, 0.9), dut.amplitude_v);
    endtask

    // one count, en and tm raised together
    task automatic run_count(input int code, input real tune);
        string bits;
        en = 1'b0;
        tm = 1'b0;
        set_band(code, tune);
        #(SETTLE_PS);
        en = 1'b1;
        tm = 1'b1;
        bits = "";
        @(posedge tvalid);
        while (tvalid) begin
            @(posedge tclk);
            if (tvalid)
                bits = {bits, tdo ? "1" : "0"};
        end
        $display("count %0d %.3f %.9e %s", code, tune, dut.frequency_hz, bits);
        tm = 1'b0;
    endtask

    initial begin
        static int codes[4] = '{0, 1, 2, 3};
        static real tunes[3] = '{0.1, 0.55, 1.0};
        static real ends[2] = '{0.1, 1.0};

        vdd = `MODEL_VDD;
        iref = 50.0e-6;
        en = 1'b0;
        tm = 1'b0;
        tracing = 1'b0;
        crossings = 0;
        window_start = 0.0;
        previous_time = 0.0;
        previous_difference = 0.0;
        set_band(0, 0.1);
        if (!$value$plusargs("mode=%s", mode))
            mode = "bench";

        if (mode == "bench") begin
            en = 1'b1;
            #(SETTLE_PS);
            foreach (codes[c])
                foreach (tunes[t])
                    run_setting(codes[c], tunes[t]);
            run_startup(3, 0.1, `MODEL_NOISE_SEED);
            run_startup(0, 1.0, `MODEL_NOISE_SEED);
            en = 1'b0;
            #(SETTLE_PS);
            $display("powerdown %.6e", dut.supply_current_a);
        end else if (mode == "curves") begin
            en = 1'b1;
            #(SETTLE_PS);
            foreach (codes[c]) begin
                set_band(codes[c], 0.1);
                #(100.0e3);
                for (int millivolt = 100; millivolt <= 1000; millivolt++) begin
                    set_band(codes[c], millivolt * 1.0e-3);
                    #(5.0e3);
                    // the model updates its capacitance in 1% steps of amplitude, so it
                    // is made to take the settled amplitude before the frequency is read
                    dut.computed_amplitude = -1.0;
                    #(50.0);
                    $display("curve %0d %.3f %.9e %.6e", codes[c], vtune, dut.frequency_hz, dut.amplitude_v);
                end
            end
        end else if (mode == "count") begin
            foreach (codes[c])
                foreach (ends[t])
                    run_count(codes[c], ends[t]);
        end else if (mode == "startup") begin
            for (int seed = 1; seed <= 100; seed++) begin
                run_startup(3, 0.1, seed);
                run_startup(0, 1.0, seed);
            end
        end else
            $display("error: unknown mode %s", mode);
        $display("done");
        $finish;
    end

endmodule
