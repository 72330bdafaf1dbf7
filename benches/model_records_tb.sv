`timescale 1ns / 1ps

// long records of the model with the sequencer's RTL, 20 mV of input offset at 18 dB: RECORD 0 holds
// the stage awake in slow mode after one wake-up, RECORD 1 releases pd again and again, and RECORD 2
// steps the input offset to 30 mV once the stage has settled in slow mode
module model_records_tb;

    parameter int RECORD = 0;
    parameter real VDD = 1.2;
    parameter real STOP_NS = 2e6;
    parameter real SAMPLE_NS = 50.0;
    parameter real AWAKE_NS = 12000.0;
    parameter real ASLEEP_NS = 2000.0;
    parameter real STEP_AT_NS = 100000.0;

    logic clk;
    logic pd;
    logic cancel_en;
    logic cancel_fast;
    real outp;
    real outn;
    real inp;
    integer samples;

    eggdoc_sequencer sequencer (
        .clk(clk),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast)
    );

    eggdoc_model stage (
        .avdd(VDD),
        .vss(0.0),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast),
        .inp(inp),
        .inn(0.34),
        .outp(outp),
        .outn(outn),
        .vcm(0.35),
        .g0(1'b1),
        .g1(1'b1)
    );

    initial begin
        clk = 1'b0;
        forever #25 clk = ~clk;
    end

    // input offset
    initial begin
        inp = 0.36;
        if (RECORD == 2) #(STEP_AT_NS) inp = 0.37;
    end

    // pd
    initial begin
        pd = 1'b1;
        #1000 pd = 1'b0;
        if (RECORD == 1) begin
            forever begin
                #(AWAKE_NS) pd = 1'b1;
                #(ASLEEP_NS) pd = 1'b0;
            end
        end
    end

    always @(negedge pd) $display("pd_fall_ns = %0.3f", $realtime);

    initial begin
        samples = $fopen("record.txt", "w");
        while ($realtime < STOP_NS) begin
            $fdisplay(samples, "%0.3f %0.9f %0d", $realtime, outp - outn, pd === 1'b1);
            #(SAMPLE_NS);
        end
        $fclose(samples);
        $finish;
    end

endmodule
