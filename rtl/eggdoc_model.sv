`timescale 1ns / 1ps

// real-number model of eggdoc_analog; the defaults are those that the model bench extracted at tt on
// 2026-12-24, and the bench sets its own at each corner
module eggdoc_model #(
    // closed-loop gain of codes 0 to 3
    parameter real GAIN_0 = 0.953,
    parameter real GAIN_1 = 1.916,
    parameter real GAIN_2 = 3.842,
    parameter real GAIN_3 = 7.691,

    // upper poles of codes 0 to 3: a pair with natural frequency POLE and quality factor Q, or
    // one real pole at POLE where Q is 0
    parameter real POLE_0_HZ = 90.8e6,
    parameter real POLE_1_HZ = 66.9e6,
    parameter real POLE_2_HZ = 51.4e6,
    parameter real POLE_3_HZ = 38.3e6,
    parameter real Q_0 = 0.272,
    parameter real Q_1 = 0.390,
    parameter real Q_2 = 0.530,
    parameter real Q_3 = 0.732,

    // canceller loop in each mode: unity-gain frequency of the integrator, and the pole of the
    // integrator's diode node inside the loop (0 for none)
    parameter real LOOP_FAST_HZ = 702e3,
    parameter real LOOP_SLOW_HZ = 10.87e3,
    parameter real INNER_FAST_HZ = 1.91e6,
    parameter real INNER_SLOW_HZ = 207e3,

    // integrator input range, output-referred: beyond it the pair's tail current limits Coc's slew
    parameter real LINEAR_RANGE_V = 0.0644,

    // injector current limit, as output-referred correction
    parameter real CORRECTION_MAX_V = 0.407,

    // settled output at 18 dB with 20 mV of input offset
    parameter real RESIDUAL_FAST_V = 0.51e-3,
    parameter real RESIDUAL_SLOW_V = 1.41e-3,

    // bias start-up, from pd falling to the stage's output at half its final value
    parameter real BIAS_DELAY_NS = 106.0,

    parameter real AVDD_MIN_V = 1.0,
    parameter real STEP_NS = 0.1
) (
    input  real  avdd,
    input  real  vss,
    input  logic pd,
    input  logic cancel_en,
    input  logic cancel_fast,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  logic g0,
    input  logic g1
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = STEP_NS * 1e-9;

    // the correction is injected inside the opamp, so it reaches the output through the noise gain,
    // which the gain bank's shunt arms hold at 9 for every code
    localparam real NOISE_GAIN = 9.0;
    localparam real RATE_FAST = 2.0 * PI * LOOP_FAST_HZ / NOISE_GAIN;
    localparam real RATE_SLOW = 2.0 * PI * LOOP_SLOW_HZ / NOISE_GAIN;
    localparam real INJECTOR_MAX = CORRECTION_MAX_V / NOISE_GAIN;
    localparam real MODE_STEP_V = RESIDUAL_SLOW_V - RESIDUAL_FAST_V;

    real gain;
    real pole_hz;
    real quality;
    real omega;
    real vod;             // differential output
    real vod_rate;
    real correction;      // opamp-input-referred correction, set by Coc
    real sensed;          // the integrator pair's output, after its diode node
    real inner_hz;
    real target;
    real rate;
    real residual;
    real pair;
    real pd_fall_ns;
    logic awake;
    logic was_fast;

    always @* begin
        case ({g1, g0})
            2'd0: begin gain = GAIN_0; pole_hz = POLE_0_HZ; quality = Q_0; end
            2'd1: begin gain = GAIN_1; pole_hz = POLE_1_HZ; quality = Q_1; end
            2'd2: begin gain = GAIN_2; pole_hz = POLE_2_HZ; quality = Q_2; end
            default: begin gain = GAIN_3; pole_hz = POLE_3_HZ; quality = Q_3; end
        endcase
    end

    function automatic real tanh(input real x);
        real e;
        e = $exp(-2.0 * ((x < 0.0) ? -x : x));
        return ((x < 0.0) ? -1.0 : 1.0) * (1.0 - e) / (1.0 + e);
    endfunction

    initial begin
        vod = 0.0;
        vod_rate = 0.0;
        correction = 0.0;
        sensed = 0.0;
        pd_fall_ns = 0.0;
        awake = 1'b0;
        was_fast = 1'b1;
    end

    // bias
    always @(negedge pd) pd_fall_ns = $realtime;

    always #(STEP_NS) begin
        awake = (pd === 1'b0) && (avdd - vss >= AVDD_MIN_V) && ($realtime - pd_fall_ns >= BIAS_DELAY_NS);

        // canceller: Coc held at neutral until cancel_en, then a Gm-C integrator on the output
        if (!awake || cancel_en !== 1'b1) begin
            correction = 0.0;
            sensed = 0.0;
        end else begin
            rate = (cancel_fast === 1'b1) ? RATE_FAST : RATE_SLOW;
            inner_hz = (cancel_fast === 1'b1) ? INNER_FAST_HZ : INNER_SLOW_HZ;
            residual = (cancel_fast === 1'b1) ? RESIDUAL_FAST_V : RESIDUAL_SLOW_V;
            pair = LINEAR_RANGE_V * tanh((vod - residual) / LINEAR_RANGE_V);
            sensed = (inner_hz > 0.0) ? sensed + (pair - sensed) * (1.0 - $exp(-2.0 * PI * inner_hz * STEP_S)) : pair;
            correction = correction + rate * sensed * STEP_S;

            // charge that the mode switch leaves on Coc
            if (was_fast && cancel_fast !== 1'b1) correction = correction - MODE_STEP_V / NOISE_GAIN;

            if (correction > INJECTOR_MAX) correction = INJECTOR_MAX;
            if (correction < -INJECTOR_MAX) correction = -INJECTOR_MAX;
        end
        was_fast = (cancel_fast === 1'b1);

        // amplifier
        target = awake ? gain * (inp - inn) - NOISE_GAIN * correction : 0.0;
        omega = 2.0 * PI * pole_hz;
        if (quality > 0.0) begin
            vod_rate = vod_rate + (omega * omega * (target - vod) - omega / quality * vod_rate) * STEP_S;
            vod = vod + vod_rate * STEP_S;
        end else begin
            vod = vod + (target - vod) * (1.0 - $exp(-omega * STEP_S));
        end
    end

    assign outp = vcm + vod / 2.0;
    assign outn = vcm - vod / 2.0;

endmodule
