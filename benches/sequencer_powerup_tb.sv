`timescale 1ns / 1ps

// kept apart from the model, whose fine time step would make this sweep take minutes
module sequencer_powerup_tb;

    localparam int T_SLOW = 90;
    localparam int WIDTH = $clog2(T_SLOW + 1);
    localparam int SYNC_EDGES = 2;
    localparam int SLOW_EDGE = SYNC_EDGES + T_SLOW;
    localparam int QUIET_EDGES = 3;
    localparam int STOPPED_EDGES = 5;
    localparam realtime PERIOD = 50.0;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd = 1'b0;
    logic cancel_en;
    logic cancel_fast;

    int failures = 0;
    int gated_edges = 0;
    logic watching = 1'b0;
    realtime last_clk_rise = -1.0;

    // force needs static sources
    logic [WIDTH-1:0] deposit_count;
    logic [1:0] deposit_sync;
    logic deposit_en;
    logic deposit_fast;

    eggdoc_sequencer dut (
        .clk(clk),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast)
    );

    // the clock stops low
    always begin
        #(PERIOD / 2.0);
        if (clock_on || clk) clk = !clk;
    end

    always @(posedge clk) last_clk_rise = $realtime;
    always @(posedge dut.gated_clk) gated_edges++;

    always @(cancel_en or cancel_fast) begin
        if (watching && $realtime != last_clk_rise)
            fail($sformatf("cancel_en = %b, cancel_fast = %b away from a clock edge", cancel_en, cancel_fast));
    end

    task automatic fail(input string text);
        failures++;
        $display("FAIL %t: %s", $realtime, text);
    endtask

    // deposit a state with the clock stopped and pd low, then run it
    task automatic power_up(input int start_count, input logic [1:0] sync_state,
                            input logic start_en, input logic start_fast, inout int worst_edge);
        string label;
        int gated_before;
        int settled_edge;
        int quiet;
        logic previous_en;
        logic previous_fast;
        label = $sformatf("power-up from count %0d, sync %b, cancel_en %b, cancel_fast %b",
            start_count, sync_state, start_en, start_fast);

        clock_on = 1'b0;
        wait (clk === 1'b0);
        #(PERIOD);
        watching = 1'b0;
        deposit_count = start_count[WIDTH-1:0];
        deposit_sync = sync_state;
        deposit_en = start_en;
        deposit_fast = start_fast;
        force dut.count = deposit_count;
        force dut.sync = deposit_sync;
        force dut.cancel_en = deposit_en;
        force dut.cancel_fast = deposit_fast;
        #1;
        release dut.count;
        release dut.sync;
        release dut.cancel_en;
        release dut.cancel_fast;
        #1;
        watching = 1'b1;
        clock_on = 1'b1;

        // settled once the outputs are final and the gated clock has missed QUIET_EDGES edges
        settled_edge = 0;
        quiet = 0;
        previous_en = start_en;
        previous_fast = start_fast;
        for (int edge_number = 1; edge_number <= SLOW_EDGE + QUIET_EDGES; edge_number++) begin
            gated_before = gated_edges;
            @(posedge clk);
            #1;
            if (cancel_en !== previous_en || cancel_fast !== previous_fast) settled_edge = edge_number;
            previous_en = cancel_en;
            previous_fast = cancel_fast;
            quiet = (gated_edges == gated_before) ? quiet + 1 : 0;
            if (quiet >= QUIET_EDGES && cancel_en === 1'b1 && cancel_fast === 1'b0) break;
        end
        if (quiet < QUIET_EDGES || cancel_en !== 1'b1 || cancel_fast !== 1'b0) begin
            fail($sformatf("%s: cancel_en = %b, cancel_fast = %b, gated clock quiet for %0d edges",
                label, cancel_en, cancel_fast, quiet));
            return;
        end
        if (settled_edge > SLOW_EDGE) begin
            fail($sformatf("%s: outputs settled at edge %0d, after %0d", label, settled_edge, SLOW_EDGE));
            return;
        end
        if (settled_edge > worst_edge) worst_edge = settled_edge;

        gated_before = gated_edges;
        repeat (STOPPED_EDGES) @(posedge clk);
        #1;
        if (gated_edges != gated_before)
            fail($sformatf("%s: %0d gated clock edges once settled", label, gated_edges - gated_before));
        if (cancel_en !== 1'b1 || cancel_fast !== 1'b0)
            fail($sformatf("%s: cancel_en = %b, cancel_fast = %b once settled", label, cancel_en, cancel_fast));
    endtask

    // every count the width holds, every synchroniser state and both outputs
    initial begin
        int worst_edge;
        $timeformat(-9, 1, " ns", 0);
        worst_edge = 0;
        for (int start_count = 0; start_count < 2 ** WIDTH; start_count++)
            for (int sync_state = 0; sync_state < 4; sync_state++)
                for (int outputs = 0; outputs < 4; outputs++)
                    power_up(start_count, sync_state[1:0], outputs[1], outputs[0], worst_edge);
        $display("power-up with pd low: outputs final within %0d clock edges", worst_edge);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50_000_000;
        $fatal(1, "sequencer_powerup_tb did not finish");
    end

endmodule
