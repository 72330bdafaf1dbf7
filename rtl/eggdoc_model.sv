`timescale 1ns / 1ps

// real-number model of eggdoc_analog; the defaults are those that the model bench extracted at tt on
// the extracted core on 2026-12-24, and the bench sets its own at each corner
module eggdoc_model #(
    // closed-loop gain of codes 0 to 3
    parameter real GAIN_0 = 0.9526,
    parameter real GAIN_1 = 1.916,
    parameter real GAIN_2 = 3.841,
    parameter real GAIN_3 = 7.689,

    // upper poles of codes 0 to 3: a pair with natural frequency POLE and quality factor Q, or
    // one real pole at POLE where Q is 0
    parameter real POLE_0_HZ = 88.43e6,
    parameter real POLE_1_HZ = 65.8e6,
    parameter real POLE_2_HZ = 50.68e6,
    parameter real POLE_3_HZ = 37.81e6,
    parameter real Q_0 = 0.2724,
    parameter real Q_1 = 0.3877,
    parameter real Q_2 = 0.526,
    parameter real Q_3 = 0.7239,

    // canceller loop in each mode: unity-gain frequency of the integrator, and the pole of the
    // integrator's diode node inside the loop (0 for none)
    parameter real LOOP_FAST_HZ = 686e3,
    parameter real LOOP_SLOW_HZ = 10.6e3,
    parameter real INNER_FAST_HZ = 1.879e6,
    parameter real INNER_SLOW_HZ = 202.4e3,

    // integrator input range, output-referred: beyond it the pair's tail current limits Coc's slew
    parameter real LINEAR_RANGE_V = 64.79e-3,

    // injector current limit, as output-referred correction
    parameter real CORRECTION_MAX_V = 0.4032,

    // settled output in each mode as a fraction of the output that the canceller removes; the
    // leak of Coc leaves the correction short of the offset by this fraction
    parameter real RESIDUAL_FAST = 3.354e-3,
    parameter real RESIDUAL_SLOW = 7.63e-3,

    // output step that the fall of cancel_fast leaves on Coc, for the slow loop to remove
    parameter real KICK_V = 1.089e-3,

    // output step when the hold of Coc is released: a common step and a fraction of the held output
    parameter real RELEASE_V = 10.32e-3,
    parameter real RELEASE_FRACTION = -0.04135,

    // bias start-up, from pd falling to the stage's output at half its final value
    parameter real BIAS_DELAY_NS = 106.8,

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

    // leak of Coc that settles the loop at its residual: rate * sensed = leak * correction with
    // sensed = RESIDUAL * gain * input and NOISE_GAIN * correction = (1 - RESIDUAL) * gain * input
    localparam real LEAK_FAST = RATE_FAST * NOISE_GAIN * RESIDUAL_FAST / (1.0 - RESIDUAL_FAST);
    localparam real LEAK_SLOW = RATE_SLOW * NOISE_GAIN * RESIDUAL_SLOW / (1.0 - RESIDUAL_SLOW);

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
    real leak;
    real pair;
    real pd_fall_ns;
    logic awake;
    logic was_fast;
    logic was_enabled;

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
        was_enabled = 1'b0;
    end

    // bias
    always @(negedge pd) pd_fall_ns = $realtime;

    always #(STEP_NS) begin
        awake = (pd === 1'b0) && (avdd - vss >= AVDD_MIN_V) && ($realtime - pd_fall_ns >= BIAS_DELAY_NS);

        // canceller: the integrator senses the output once the bias is up, and Coc is held at
        // neutral until cancel_en
        if (!awake) begin
            correction = 0.0;
            sensed = 0.0;
        end else begin
            rate = (cancel_fast === 1'b1) ? RATE_FAST : RATE_SLOW;
            leak = (cancel_fast === 1'b1) ? LEAK_FAST : LEAK_SLOW;
            inner_hz = (cancel_fast === 1'b1) ? INNER_FAST_HZ : INNER_SLOW_HZ;
            pair = LINEAR_RANGE_V * tanh(vod / LINEAR_RANGE_V);
            sensed = (inner_hz > 0.0) ? sensed + (pair - sensed) * (1.0 - $exp(-2.0 * PI * inner_hz * STEP_S)) : pair;

            if (cancel_en !== 1'b1) begin
                correction = 0.0;
            end else begin
                // charge that the release of the hold leaves on Coc
                if (!was_enabled) correction = -(RELEASE_V + RELEASE_FRACTION * vod) / NOISE_GAIN;

                correction = correction + (rate * sensed - leak * correction) * STEP_S;

                // charge that the mode switch leaves on Coc
                if (was_fast && cancel_fast !== 1'b1) correction = correction - KICK_V / NOISE_GAIN;

                if (correction > INJECTOR_MAX) correction = INJECTOR_MAX;
                if (correction < -INJECTOR_MAX) correction = -INJECTOR_MAX;
            end
        end
        was_fast = (cancel_fast === 1'b1);
        was_enabled = awake && (cancel_en === 1'b1);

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
