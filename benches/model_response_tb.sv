`timescale 1ns / 1ps

// the model alone, its control pins held: a step of the input offset by STEP_V at STEP_AT_NS with
// the canceller held (MODE 0), fast (1) or slow (2), or in fast mode a ramp of the input offset from
// zero at RAMP_V_PER_US from STEP_AT_NS (MODE 3); samples every FINE_NS for FINE_SPAN_NS after
// STEP_AT_NS and every SAMPLE_NS otherwise
module model_response_tb;

    parameter real VDD = 1.2;
    parameter int CODE = 3;
    parameter int MODE = 0;
    parameter real STEP_V = 1e-3;
    parameter real RAMP_V_PER_US = 1e-3;
    parameter real STEP_AT_NS = 1000.0;
    parameter real STOP_NS = 2000.0;
    parameter real SAMPLE_NS = 10.0;
    parameter real FINE_NS = 0.2;
    parameter real FINE_SPAN_NS = 0.0;

    localparam logic [1:0] GAIN_CODE = CODE;

    real offset;
    real outp;
    real outn;
    integer samples;

    eggdoc_model stage (
        .avdd(VDD),
        .vss(0.0),
        .pd(1'b0),
        .cancel_en(MODE != 0),
        .cancel_fast(MODE != 2),
        .inp(0.35 + offset / 2.0),
        .inn(0.35 - offset / 2.0),
        .outp(outp),
        .outn(outn),
        .vcm(0.35),
        .g0(GAIN_CODE[0]),
        .g1(GAIN_CODE[1])
    );

    initial begin
        offset = 0.0;
        samples = $fopen("model_response.txt", "w");
        while ($realtime <= STOP_NS) begin
            if ($realtime >= STEP_AT_NS)
                offset = (MODE == 3) ? RAMP_V_PER_US * ($realtime - STEP_AT_NS) / 1000.0 : STEP_V;
            $fdisplay(samples, "%0.4f %0.12e %0.9e", $realtime, outp - outn, offset);
            if ($realtime >= STEP_AT_NS && $realtime < STEP_AT_NS + FINE_SPAN_NS)
                #(FINE_NS);
            else
                #(SAMPLE_NS);
        end
        $fclose(samples);
        $finish;
    end

endmodule
