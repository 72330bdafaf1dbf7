`timescale 1ns / 1ps

// long records of the model with the sequencer's RTL: RECORD 0 holds the stage awake in slow mode
// after one wake-up, RECORD 1 releases pd again and again, and RECORD 2 steps the input offset by
// STEP_V once the stage has settled in slow mode
module model_records_tb;

    parameter int RECORD = 0;
    parameter int CODE = 3;
    parameter real OFFSET_V = 0.020;
    parameter real STEP_V = 0.010;
    parameter real VDD = 1.2;
    parameter real STOP_NS = 2e6;
    parameter real SAMPLE_NS = 50.0;
    parameter real AWAKE_NS = 12000.0;
    parameter real ASLEEP_NS = 2000.0;
    parameter real STEP_AT_NS = 100000.0;

    localparam logic [1:0] GAIN_CODE = CODE;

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
        .inn(0.35 - OFFSET_V / 2.0),
        .outp(outp),
        .outn(outn),
        .vcm(0.35),
        .g0(GAIN_CODE[0]),
        .g1(GAIN_CODE[1])
    );

    initial begin
        clk = 1'b0;
        forever #25 clk = ~clk;
    end

    // input offset
    initial begin
        inp = 0.35 + OFFSET_V / 2.0;
        if (RECORD == 2) #(STEP_AT_NS) inp = inp + STEP_V;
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
