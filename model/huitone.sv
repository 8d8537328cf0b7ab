`timescale 1ps/1fs

module huitone #(
    // tank coil, differential
    parameter real L_TANK_H = 2.0e-9,
    parameter real R_COIL_OHM = 3.078,

    // differential capacitance and loss beside the varactors, by band code
    parameter real C_CODE0_F = 1.535e-12,
    parameter real C_CODE1_F = 1.744e-12,
    parameter real C_CODE2_F = 1.952e-12,
    parameter real C_CODE3_F = 2.16e-12,
    parameter real G_CODE0_S = 1.114e-4,
    parameter real G_CODE1_S = 2.014e-4,
    parameter real G_CODE2_S = 2.91e-4,
    parameter real G_CODE3_S = 3.809e-4,

    // varactor branch, single-ended: coupling mim and channel node
    parameter real C_COUPLE_F = 6.734e-12,
    parameter real V_CHANNEL_V = 0.8488,
    parameter real C_CHANNEL_LOW_F = 2.679e-13,
    parameter real C_CHANNEL_JUNCTION_F_PER_V = 6.527e-14,
    parameter real C_CHANNEL_STEP_F = 1.019e-12,
    parameter real V_CHANNEL_STEP_WIDTH_V = 0.06574,
    parameter real C_CHANNEL_TAIL_F = 3.545e-13,
    parameter real V_CHANNEL_TAIL_OFFSET_V = 0.1699,
    parameter real V_CHANNEL_TAIL_WIDTH_V = 0.1759,
    parameter real V_CHANNEL_MIDPOINT_V = 0.4766,
    parameter real CHANNEL_MIDPOINT_SLOPE = 0.856,

    // pair, tail and bias at 50 uA into iref
    parameter real I_TAIL_A = 4.176e-3,
    parameter real G_PAIR_S = 8.437e-3,
    parameter real V_TAIL_HEADROOM_V = 0.5192,
    parameter real T_BIAS_DELAY_S = 5.477e-8,
    parameter real T_BIAS_RISE_S = 3.23e-8,
    parameter real V_NOISE_V = 7.003e-5,
    parameter int NOISE_SEED = 1,

    // supply
    parameter real I_ENABLED_A = 7.249e-3,
    parameter real I_POWERDOWN_A = 1.352e-8,

    // buffer and divider
    parameter real BUFFER_GAIN = 1.311,
    parameter real V_BUFFER_LIMIT_V = 0.5745,
    parameter real BUFFER_SHARPNESS = 3.201,
    parameter real V_BUFFER_COMMON_V = 0.9445,
    // the first divider stage's built-in input offset, a design value, not fitted
    parameter real V_DIVIDER_THRESHOLD_V = 0.14,

    parameter real T_STEP_S = 10.0e-12
) (
    input  real  vdd,
    // the counter's supply, which the model does not follow
    // verilator lint_off UNUSEDSIGNAL
    input  real  vddd,
    // verilator lint_on UNUSEDSIGNAL
    input  real  vss,
    input  logic en,
    input  logic tm,
    input  logic band0,
    input  logic band1,
    input  real  vtune,
    input  real  iref,
    output real  outp,
    output real  outn,
    input  logic tclk,
    output logic tdo,
    output logic tvalid
);

    localparam real PI = 3.14159265358979;
    localparam real I_REFERENCE_A = 50.0e-6;
    localparam int AVERAGE_POINTS = 16;
    localparam int NEWTON_PASSES = 3;

    // readable from a testbench
    real frequency_hz;
    real amplitude_v;
    real output_amplitude_v;
    real tail_current_a;
    real supply_current_a;
    real capacitance_f;

    real phase;
    real enable_time;
    real noise_floor;
    real computed_amplitude;
    real computed_tune;
    int  computed_code;
    int  noise_state;
    logic divclk;
    logic divider_running;

    huitone_count count (
        .tclk(tclk),
        .tm(tm),
        .divclk(divclk),
        .tdo(tdo),
        .tvalid(tvalid)
    );

    // varactor channel c-v
    function automatic real channel_capacitance(input real tune, input real channel);
        real offset;
        offset = channel - (V_CHANNEL_MIDPOINT_V + CHANNEL_MIDPOINT_SLOPE * tune);
        return C_CHANNEL_LOW_F + C_CHANNEL_JUNCTION_F_PER_V * channel
            + 0.5 * C_CHANNEL_STEP_F * (1.0 + $tanh(offset / V_CHANNEL_STEP_WIDTH_V))
            + 0.5 * C_CHANNEL_TAIL_F * (1.0 + $tanh((offset - V_CHANNEL_TAIL_OFFSET_V) / V_CHANNEL_TAIL_WIDTH_V));
    endfunction

    function automatic real log_cosh(input real value);
        real magnitude;
        magnitude = value < 0.0 ? -value : value;
        return magnitude + $ln(1.0 + $exp(-2.0 * magnitude)) - $ln(2.0);
    endfunction

    // integral of the channel c-v from 0 V
    function automatic real channel_charge(input real tune, input real channel);
        real centre;
        centre = V_CHANNEL_MIDPOINT_V + CHANNEL_MIDPOINT_SLOPE * tune;
        return C_CHANNEL_LOW_F * channel + 0.5 * C_CHANNEL_JUNCTION_F_PER_V * channel * channel
            + 0.5 * C_CHANNEL_STEP_F * (channel + V_CHANNEL_STEP_WIDTH_V
                * log_cosh((channel - centre) / V_CHANNEL_STEP_WIDTH_V))
            + 0.5 * C_CHANNEL_TAIL_F * (channel + V_CHANNEL_TAIL_WIDTH_V
                * log_cosh((channel - centre - V_CHANNEL_TAIL_OFFSET_V) / V_CHANNEL_TAIL_WIDTH_V));
    endfunction

    // one varactor branch for a single-ended tank swing. The coupling mim and
    // the channel form a divider that keeps its charge, because the channel's
    // 1 Mohm feed is far too slow to move within a run; the channel voltage is
    // solved over half a cycle and the fundamental of the branch charge read
    function automatic real branch_capacitance(input real tune, input real swing);
        real rest;
        real angle;
        real tank;
        real offset;
        real error;
        real sum;
        if (swing <= 0.0)
            return C_COUPLE_F * channel_capacitance(tune, V_CHANNEL_V)
                / (C_COUPLE_F + channel_capacitance(tune, V_CHANNEL_V));
        rest = channel_charge(tune, V_CHANNEL_V);
        sum = 0.0;
        for (int k = 0; k < AVERAGE_POINTS; k++) begin
            angle = (k + 0.5) * PI / AVERAGE_POINTS;
            tank = swing * $cos(angle);
            offset = tank * C_COUPLE_F / (C_COUPLE_F + channel_capacitance(tune, V_CHANNEL_V));
            for (int pass = 0; pass < NEWTON_PASSES; pass++) begin
                error = C_COUPLE_F * (tank - offset) - (channel_charge(tune, V_CHANNEL_V + offset) - rest);
                offset += error / (C_COUPLE_F + channel_capacitance(tune, V_CHANNEL_V + offset));
            end
            sum += C_COUPLE_F * (tank - offset) * $cos(angle);
        end
        return 2.0 * sum / (AVERAGE_POINTS * swing);
    endfunction

    function automatic real code_capacitance(input int code);
        case (code)
            0: return C_CODE0_F;
            1: return C_CODE1_F;
            2: return C_CODE2_F;
            default: return C_CODE3_F;
        endcase
    endfunction

    function automatic real code_conductance(input int code);
        case (code)
            0: return G_CODE0_S;
            1: return G_CODE1_S;
            2: return G_CODE2_S;
            default: return G_CODE3_S;
        endcase
    endfunction

    // differential, both branches in series across the tank
    function automatic real tank_capacitance(input int code, input real tune, input real amplitude);
        return code_capacitance(code) + 0.5 * branch_capacitance(tune, 0.5 * amplitude);
    endfunction

    // a coil with series resistance resonates below 1/sqrt(lc)
    function automatic real tank_frequency(input real capacitance);
        real squared;
        squared = 1.0 / (L_TANK_H * capacitance) - (R_COIL_OHM / L_TANK_H) ** 2;
        return squared > 0.0 ? $sqrt(squared) / (2.0 * PI) : 0.0;
    endfunction

    function automatic real coil_conductance(input real frequency);
        real quality;
        quality = 2.0 * PI * frequency * L_TANK_H / R_COIL_OHM;
        return 1.0 / (R_COIL_OHM * (1.0 + quality * quality));
    endfunction

    function automatic real tail_current(input real now);
        real since;
        since = now - enable_time - T_BIAS_DELAY_S;
        if (!en || since <= 0.0)
            return 0.0;
        return I_TAIL_A * (iref / I_REFERENCE_A) * (1.0 - $exp(-since / T_BIAS_RISE_S));
    endfunction

    // uniform in (0, 1], the same sequence in every simulator
    function automatic real uniform();
        noise_state = (noise_state * 1103515245 + 12345) & 32'h7fffffff;
        return (noise_state + 1.0) / 2147483648.0;
    endfunction

    function automatic int band_code();
        return (band1 === 1'b1 ? 2 : 0) + (band0 === 1'b1 ? 1 : 0);
    endfunction

    // tank state
    initial begin
        noise_state = NOISE_SEED;
        phase = 0.0;
        enable_time = 0.0;
        noise_floor = V_NOISE_V;
        amplitude_v = 0.0;
        output_amplitude_v = 0.0;
        tail_current_a = 0.0;
        supply_current_a = 0.0;
        computed_code = -1;
        computed_amplitude = -1.0;
        computed_tune = -1.0;
        capacitance_f = code_capacitance(0);
        frequency_hz = tank_frequency(capacitance_f);
        divclk = 1'b0;
        divider_running = 1'b0;
        outp = 0.0;
        outn = 0.0;
    end

    // enable restarts the bias and draws the tank's noise amplitude, a
    // rayleigh draw of kt/c noise
    // verilator lint_off BLKSEQ
    always @(posedge en) begin
        enable_time = $realtime * 1.0e-12;
        noise_floor = V_NOISE_V * $sqrt(-$ln(uniform()));
    end
    // verilator lint_on BLKSEQ

    always begin
        real now;
        real step;
        real to_toggle;
        real conductance;
        real negative;
        real limit;
        int code;
        bit toggle;

        now = $realtime * 1.0e-12;
        code = band_code();

        // frequency from the capacitance at the present swing
        if (code != computed_code || vtune != computed_tune || en && (amplitude_v > 1.01 * computed_amplitude
                || amplitude_v < 0.99 * computed_amplitude)) begin
            capacitance_f = tank_capacitance(code, vtune, amplitude_v);
            frequency_hz = tank_frequency(capacitance_f);
            computed_code = code;
            computed_tune = vtune;
            computed_amplitude = amplitude_v;
        end

        // next step, cut short at the next half period of the divided clock;
        // long steps while the tank is off and quiet
        step = !en && amplitude_v < 1.0e-6 ? 100.0 * T_STEP_S : T_STEP_S;
        toggle = 1'b0;
        if (frequency_hz > 0.0) begin
            to_toggle = (4.0 * PI - phase) / (2.0 * PI * frequency_hz);
            if (to_toggle <= step) begin
                step = to_toggle;
                toggle = 1'b1;
            end
        end
        // verilator lint_off ZERODLY
        #(step * 1.0e12);
        // verilator lint_on ZERODLY

        // envelope: the pair's conductance, falling as 1/amplitude once its
        // tail current is fully switched, against the coil and the load
        tail_current_a = vdd > 0.5 ? tail_current(now + step) : 0.0;
        conductance = coil_conductance(frequency_hz) + code_conductance(code);
        negative = G_PAIR_S * $sqrt(tail_current_a / I_TAIL_A);
        if (amplitude_v > 0.0 && 2.0 / PI * tail_current_a / amplitude_v < negative)
            negative = 2.0 / PI * tail_current_a / amplitude_v;
        amplitude_v += (negative - conductance) / (2.0 * capacitance_f) * amplitude_v * step;
        if (en && amplitude_v < noise_floor)
            amplitude_v = noise_floor;
        limit = 2.0 * (vdd - vss - V_TAIL_HEADROOM_V);
        if (amplitude_v > limit)
            amplitude_v = limit > 0.0 ? limit : 0.0;
        // the phase runs over two tank cycles, one half period of the divided clock
        phase = toggle ? 0.0 : phase + 2.0 * PI * frequency_hz * step;

        // buffer, off with the macro
        supply_current_a = vdd > 0.5
            ? I_POWERDOWN_A + (I_ENABLED_A - I_POWERDOWN_A) * tail_current_a / I_TAIL_A : 0.0;
        output_amplitude_v = en ? BUFFER_GAIN * amplitude_v
            / (1.0 + (BUFFER_GAIN * amplitude_v / V_BUFFER_LIMIT_V) ** BUFFER_SHARPNESS) ** (1.0 / BUFFER_SHARPNESS) : 0.0;
        outp = (en ? V_BUFFER_COMMON_V : vdd) + 0.5 * output_amplitude_v * $cos(phase);
        outn = (en ? V_BUFFER_COMMON_V : vdd) - 0.5 * output_amplitude_v * $cos(phase);

        // divide by four while the divider is powered and driven past its offset
        divider_running = tm && en && output_amplitude_v > V_DIVIDER_THRESHOLD_V;
        if (!divider_running)
            divclk = 1'b0;
        else if (toggle)
            divclk = ~divclk;
    end

endmodule
