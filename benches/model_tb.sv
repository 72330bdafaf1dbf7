`timescale 1ns / 1ps

// wake-up of the model with the sequencer's RTL, as in the transistor wake-up: supplies ramp in
// 0.4 us with pd high, pd falls at 1 us, 20 mV of input offset at 18 dB
module model_tb;

    parameter real VDD = 1.2;
    parameter real CLOCK_PHASE_NS = 0.0;
    parameter real STOP_NS = 7000.0;
    parameter real SAMPLE_NS = 5.0;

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
        .inp(0.36),
        .inn(0.34),
        .outp(outp),
        .outn(outn),
        .vcm(0.35),
        .g0(1'b1),
        .g1(1'b1)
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
