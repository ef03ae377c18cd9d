`timescale 1ns / 1ps

module khold #(
    // converter: gate voltage of signal less replica, square law about
    // the bias current Ie, with the curvature 1 / Ie
    parameter real CONV_OFFSET_V = 0.0,
    parameter real CONV_GM = 2.5e-3,
    parameter real CONV_CURVE_PER_A = 1.0 / 600e-6,

    // switches and hold capacitors
    parameter real ACQ_TAU_S = 3e-9,
    parameter real PEDESTAL_V = 0.0,
    parameter real PEDESTAL_SLOPE = 0.0,
    parameter real PEDESTAL_CURVE_PER_V = 0.0,
    parameter real DROOP_V_PER_S = 0.0,
    parameter real FEEDTHROUGH = 0.0,

    // pair at the mid-code tail current
    parameter real PAIR_OFFSET_A = 0.0,
    parameter real PAIR_GM = 2.5e-3,
    parameter real PAIR_COMPRESSION_PER_V2 = 4.0,
    parameter real PAIR_EXPONENT = 0.5,

    // tail sink and gain dac
    parameter real TAIL_MID_A = 600e-6,
    parameter real GAIN_STEP_A = 1.875e-6,

    // output mirror, offset dac and load
    parameter real OUT_OFFSET_A = 0.0,
    parameter real OUT_GAIN = 1.0,
    parameter real OUT_CURVE_PER_A = 0.0,
    parameter real OUT_COMMON = 0.0,
    parameter real OFFSET_STEP_A = 0.75e-6,

    // white noise of a held sample, at the output
    parameter real NOISE_RMS_A = 0.0,
    parameter int unsigned SEED = 1,

    // the hold node's state is advanced at least this often
    parameter real STEP_NS = 0.5
) (
    input  real        iin,
    output real        iout,
    input  logic       clk,
    input  logic [5:0] gain,
    input  logic [5:0] offset
);
    localparam int MID_CODE = 32;

    function automatic real converter(real current);
        return CONV_OFFSET_V
            + 2.0 * current / (CONV_GM * (1.0 + $sqrt(1.0 + CONV_CURVE_PER_A * current)));
    endfunction

    function automatic real pedestal(real tracked);
        return PEDESTAL_V + PEDESTAL_SLOPE * tracked + PEDESTAL_CURVE_PER_V * tracked * tracked;
    endfunction

    function automatic real tail(logic [5:0] code);
        return TAIL_MID_A + GAIN_STEP_A * (real'(code) - MID_CODE);
    endfunction

    // square-law pair, gm * v * sqrt(1 - v^2 / vlimit^2) with compression
    // 1 / vlimit^2: gm grows as a power of the tail current and vlimit with
    // the rest of it, so that gm * vlimit keeps the square law's proportion
    // to the tail. past the peak at vlimit / sqrt(2) the pair is switched
    function automatic real pair(real held, real tail_current);
        real scale, gm, compression, squeeze;
        scale = tail_current / TAIL_MID_A;
        gm = PAIR_GM * scale ** PAIR_EXPONENT;
        compression = PAIR_COMPRESSION_PER_V2 * scale ** (2.0 * PAIR_EXPONENT - 2.0);
        squeeze = compression * held * held;
        if (squeeze > 0.5)
            return PAIR_OFFSET_A + (held > 0.0 ? 0.5 : -0.5) * gm / $sqrt(compression);
        return PAIR_OFFSET_A + gm * held * $sqrt(1.0 - squeeze);
    endfunction

    function automatic real output_stage(real difference, real tail_current, logic [5:0] code);
        return OUT_OFFSET_A + OUT_GAIN * difference + OUT_CURVE_PER_A * difference * difference
            + OUT_COMMON * (tail_current - TAIL_MID_A) - OFFSET_STEP_A * (real'(code) - MID_CODE);
    endfunction

    // gaussian draws from xorshift32 and box-muller, fixed seed
    int unsigned state = SEED == 0 ? 32'h1234_5678 : SEED;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.141592653589793 * uniform();
        return radius * $cos(angle);
    endfunction

    // state of the hold node, as the differential voltage at the pair
    real node = 0.0;
    real target = 0.0;
    real held = 0.0;
    real input_at_sample = 0.0;
    real sampled_at = 0.0;
    real last_time = 0.0;
    logic tracking = 1'b1;
    logic started = 1'b0;

    function automatic real hold_voltage(real now);
        return held + DROOP_V_PER_S * (now - sampled_at)
            + FEEDTHROUGH * (converter(iin) - input_at_sample);
    endfunction

    logic tick = 1'b0;
    always #(STEP_NS) tick = !tick;

    always @(iin, clk, gain, offset, tick) begin
        real now, step, voltage;
        // $realtime inside an expression comes out of verilator as whole time units,
        // so it is read into a variable first
        now = $realtime;
        now = now * 1e-9;
        if (!started) begin
            node = converter(iin);
            started = 1'b1;
        end

        // track: first-order approach to the converter's voltage
        step = now - last_time;
        if (tracking && step > 0.0)
            node = target + (node - target) * $exp(-step / ACQ_TAU_S);

        // falling edge samples with the pedestal and one noise draw;
        // rising edge starts the next acquisition from the held voltage
        if (tracking && !clk) begin
            held = node + pedestal(node)
                + NOISE_RMS_A / (PAIR_GM * (tail(gain) / TAIL_MID_A) ** PAIR_EXPONENT) * gaussian();
            sampled_at = now;
            input_at_sample = converter(iin);
        end else if (!tracking && clk) begin
            node = hold_voltage(now);
        end
        tracking = clk;

        target = converter(iin);
        last_time = now;
        voltage = tracking ? node : hold_voltage(now);
        iout = output_stage(pair(voltage, tail(gain)), tail(gain), offset);
    end
endmodule
