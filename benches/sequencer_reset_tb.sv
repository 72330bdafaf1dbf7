`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 50.0;
    localparam int RUN_EDGES = 120;

    // every flop starts at X, and pd is X until it is driven high
    logic clk_stopped = 1'b0;
    logic clk_running = 1'b0;
    logic clock_stopped_on = 1'b0;
    logic pd_stopped;
    logic pd_running;
    logic en_stopped;
    logic fast_stopped;
    logic en_running;
    logic fast_running;

    int unknown_outputs = 0;

    eggdoc_sequencer without_clock (
        .clk(clk_stopped),
        .pd(pd_stopped),
        .cancel_en(en_stopped),
        .cancel_fast(fast_stopped)
    );

    eggdoc_sequencer with_clock (
        .clk(clk_running),
        .pd(pd_running),
        .cancel_en(en_running),
        .cancel_fast(fast_running)
    );

    always #(PERIOD / 2.0) clk_running = !clk_running;

    always begin
        #(PERIOD / 2.0);
        if (clock_stopped_on || clk_stopped) clk_stopped = !clk_stopped;
    end

    task automatic count_unknown(input string label, input logic en, input logic fast);
        if ($isunknown(en)) begin
            unknown_outputs++;
            $display("UNKNOWN %s: cancel_en = %b", label, en);
        end
        if ($isunknown(fast)) begin
            unknown_outputs++;
            $display("UNKNOWN %s: cancel_fast = %b", label, fast);
        end
    endtask

    initial begin
        #(5.5 * PERIOD);
        pd_stopped = 1'b1;
        pd_running = 1'b1;
        #(PERIOD / 4.0);
        count_unknown("pd without clock, at once", en_stopped, fast_stopped);
        count_unknown("pd with clock, at once", en_running, fast_running);

        #(10 * PERIOD);
        count_unknown("pd without clock", en_stopped, fast_stopped);
        count_unknown("pd with clock", en_running, fast_running);

        pd_stopped = 1'b0;
        pd_running = 1'b0;
        clock_stopped_on = 1'b1;
        #(RUN_EDGES * PERIOD);
        count_unknown("after release, clock started with it", en_stopped, fast_stopped);
        count_unknown("after release, clock running", en_running, fast_running);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
