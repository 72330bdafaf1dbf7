`timescale 1ns / 1ps

// wake-up of the model with the sequencer's RTL, as in the transistor wake-up: supplies ramp in
// 0.4 us with pd high and pd falls at 1 us
module model_tb;

    parameter real VDD = 1.2;
    parameter real CLOCK_PHASE_NS = 0.0;
    parameter real STOP_NS = 7000.0;
    parameter real SAMPLE_NS = 5.0;
    parameter int CODE = 3;
    parameter real OFFSET_V = 0.020;

    localparam logic [1:0] GAIN_CODE = CODE;

    logic clk;
    logic pd;
    logic cancel_en;
    logic cancel_fast;
    real avdd;
    real outp;
    real outn;
    integer samples;

    eggdoc_sequencer sequencer (
        .clk(clk),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast)
    );

    eggdoc_model stage (
        .avdd(avdd),
        .vss(0.0),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast),
        .inp(0.35 + OFFSET_V / 2.0),
        .inn(0.35 - OFFSET_V / 2.0),
        .outp(outp),
        .outn(outn),
        .vcm(0.35),
        .g0(GAIN_CODE[0]),
        .g1(GAIN_CODE[1])
    );

    // 20 MHz clock
    initial begin
        clk = 1'b0;
        #(CLOCK_PHASE_NS);
        forever #25 clk = ~clk;
    end

    // supplies and pd
    initial begin
        avdd = 0.0;
        pd = 1'b1;
        repeat (400) #1 avdd = avdd + VDD / 400.0;
        #600 pd = 1'b0;
    end

    always @(posedge cancel_en) $display("cancel_en_rise_ns = %0.3f", $realtime);
    always @(negedge cancel_fast) $display("cancel_fast_fall_ns = %0.3f", $realtime);
    always @(negedge pd) $display("pd_fall_ns = %0.3f", $realtime);

    initial begin
        samples = $fopen("model_wakeup.txt", "w");
        while ($realtime <= STOP_NS) begin
            $fdisplay(samples, "%0.3f %0.9f", $realtime, outp - outn);
            #(SAMPLE_NS);
        end
        $fclose(samples);
        $finish;
    end

endmodule
