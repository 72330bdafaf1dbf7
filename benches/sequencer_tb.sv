`timescale 1ns / 1ps

module sequencer_tb;

    localparam int T_EN = 20;
    localparam int T_SLOW = 90;

    // clock edges counted from the first rising edge after pd falls
    localparam int SYNC_EDGES = 2;
    localparam int EN_EDGE = SYNC_EDGES + T_EN;
    localparam int SLOW_EDGE = SYNC_EDGES + T_SLOW;
    localparam int TAIL_EDGES = 10;

    localparam realtime PERIOD = 50.0;
    localparam realtime WAKE_CHECK = 6000.0;
    localparam realtime SETTLE_WAIT = 100000.0;
    localparam real OFFSET_V = 0.02;
    localparam real TOLERANCE_V = 0.01;
    localparam real CANCELLED_V = 0.01;
    localparam real UNCANCELLED_V = 10.0 ** (18.0 / 20.0) * OFFSET_V;
    localparam real UNCANCELLED_TOLERANCE_V = 0.02;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd;
    logic cancel_en;
    logic cancel_fast;

    real avdd = 1.2;
    real vss = 0.0;
    real vcm = 0.35;
    real inp = 0.35 + OFFSET_V / 2.0;
    real inn = 0.35 - OFFSET_V / 2.0;
    real outp;
    real outn;

    int failures = 0;
    int wake_edges = 0;
    int gated_edges = 0;
    int en_changes = 0;
    int fast_changes = 0;
    logic watching = 1'b0;
    realtime last_clk_rise = -1.0;
    realtime last_pd_rise = -1.0;
    real edge_output[1:SLOW_EDGE + TAIL_EDGES];

    eggdoc_sequencer dut (
        .clk(clk),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast)
    );

    eggdoc_model stage (
        .avdd(avdd),
        .vss(vss),
        .pd(pd),
        .cancel_en(cancel_en),
        .cancel_fast(cancel_fast),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn),
        .vcm(vcm),
        .g0(1'b1),
        .g1(1'b1)
    );

    // the clock stops low
    always begin
        #(PERIOD / 2.0);
        if (clock_on || clk) clk = !clk;
    end

    // monitors
    always @(posedge clk) last_clk_rise = $realtime;
    always @(posedge pd) last_pd_rise = $realtime;
    always @(posedge dut.wake_clk) wake_edges++;
    always @(posedge dut.gated_clk) gated_edges++;

    // outputs may move only on a rising clock edge, or at once when pd rises
    always @(cancel_en) begin
        en_changes++;
        if (watching && $realtime != last_clk_rise && $realtime != last_pd_rise)
            fail($sformatf("cancel_en changed to %b away from a clock edge or pd", cancel_en));
    end

    always @(cancel_fast) begin
        fast_changes++;
        if (watching && $realtime != last_clk_rise && $realtime != last_pd_rise)
            fail($sformatf("cancel_fast changed to %b away from a clock edge or pd", cancel_fast));
    end

    // power-down holds the outputs
    always @(negedge clk) begin
        if (pd === 1'b1 && (cancel_en !== 1'b0 || cancel_fast !== 1'b1))
            fail($sformatf("in power-down cancel_en = %b, cancel_fast = %b", cancel_en, cancel_fast));
    end

    function automatic real differential();
        return outp - outn;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL %t: %s", $realtime, text);
    endtask

    task automatic expect_outputs(input string label, input logic en, input logic fast);
        if (cancel_en !== en || cancel_fast !== fast)
            fail($sformatf("%s: cancel_en = %b, cancel_fast = %b, expected %b, %b",
                label, cancel_en, cancel_fast, en, fast));
    endtask

    // pd must act without a clock edge
    task automatic raise_pd(input string label);
        int wake_before;
        int gated_before;
        wake_before = wake_edges;
        gated_before = gated_edges;
        pd = 1'b1;
        #1;
        expect_outputs({label, ", 1 ns after pd rose"}, 1'b0, 1'b1);
        if (wake_edges != wake_before || gated_edges != gated_before)
            fail({label, ": a gated clock rose with pd"});
    endtask

    task automatic hold_pd(input string label, input int cycles);
        int wake_before;
        int gated_before;
        wake_before = wake_edges;
        gated_before = gated_edges;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            expect_outputs({label, ", in power-down"}, 1'b0, 1'b1);
        end
        if (wake_edges != wake_before || gated_edges != gated_before)
            fail($sformatf("%s: %0d wake and %0d gated clock edges in power-down", label,
                wake_edges - wake_before, gated_edges - gated_before));
    endtask

    // release pd at a given delay after a clock edge, then check every edge up to last_edge
    task automatic release_pd(input string label, input logic after_fall, input realtime delay,
                              input int last_edge, output realtime released);
        int wake_before;
        int gated_before;
        int en_before;
        int fast_before;
        int full;
        if (after_fall) @(negedge clk);
        else @(posedge clk);
        #(delay);
        wake_before = wake_edges;
        gated_before = gated_edges;
        en_before = en_changes;
        fast_before = fast_changes;
        pd = 1'b0;
        released = $realtime;
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge clk);
            #1;
            expect_outputs($sformatf("%s, edge %0d after release", label, edge_number),
                edge_number >= EN_EDGE, edge_number < SLOW_EDGE);
            edge_output[edge_number] = differential();
        end

        full = (last_edge >= SLOW_EDGE);
        if (wake_edges - wake_before != last_edge)
            fail($sformatf("%s: %0d wake clock edges in %0d clock edges", label,
                wake_edges - wake_before, last_edge));
        if (full && gated_edges - gated_before != T_SLOW)
            fail($sformatf("%s: %0d gated clock edges in the sequence, expected %0d", label,
                gated_edges - gated_before, T_SLOW));
        if (en_changes - en_before != (last_edge >= EN_EDGE))
            fail($sformatf("%s: cancel_en changed %0d times", label, en_changes - en_before));
        if (fast_changes - fast_before != full)
            fail($sformatf("%s: cancel_fast changed %0d times", label, fast_changes - fast_before));
    endtask

    task automatic expect_gated_stopped(input string label, input int cycles);
        int gated_before;
        gated_before = gated_edges;
        repeat (cycles) @(posedge clk);
        #1;
        if (gated_edges != gated_before)
            fail($sformatf("%s: %0d gated clock edges once settled", label, gated_edges - gated_before));
        expect_outputs({label, ", settled"}, 1'b1, 1'b0);
    endtask

    initial begin
        realtime released;
        real uncancelled;
        real early;
        real woken;
        real settled;
        int gated_before;
        int en_before;
        int fast_before;

        $timeformat(-9, 1, " ns", 0);

        // power-up: pd high from the supply ramp, clock running
        // pd is driven here and not in its declaration, because the set and clear need an edge
        #1;
        pd = 1'b1;
        #1;
        watching = 1'b1;
        expect_outputs("pd at power-up", 1'b0, 1'b1);
        hold_pd("pd at power-up", 10);

        // first release, with the model
        release_pd("first release", 1'b1, PERIOD / 4.0, SLOW_EDGE + TAIL_EDGES, released);
        early = edge_output[EN_EDGE - 10];
        uncancelled = edge_output[EN_EDGE - 1];
        if (uncancelled - UNCANCELLED_V > UNCANCELLED_TOLERANCE_V ||
                UNCANCELLED_V - uncancelled > UNCANCELLED_TOLERANCE_V)
            fail($sformatf("model output %.2f mV just before cancel_en, expected near %.1f mV",
                1e3 * uncancelled, 1e3 * UNCANCELLED_V));
        if (early - uncancelled > 1e-3 || uncancelled - early > 1e-3)
            fail($sformatf("model output moved from %.2f to %.2f mV before cancel_en",
                1e3 * early, 1e3 * uncancelled));
        expect_gated_stopped("first release", 5);

        gated_before = gated_edges;
        en_before = en_changes;
        fast_before = fast_changes;
        #(released + WAKE_CHECK - $realtime);
        woken = differential();
        #(released + SETTLE_WAIT - $realtime);
        settled = differential();
        if (gated_edges != gated_before || en_changes != en_before || fast_changes != fast_before)
            fail($sformatf("settled: %0d gated clock edges, %0d and %0d output changes", gated_edges - gated_before,
                en_changes - en_before, fast_changes - fast_before));
        $display("model output %.3f mV before cancel_en, %.3f mV at 6 us, %.3f mV settled",
            1e3 * uncancelled, 1e3 * woken, 1e3 * settled);
        if (woken - settled > TOLERANCE_V || settled - woken > TOLERANCE_V)
            fail($sformatf("model output %.3f mV at 6 us, %.3f mV settled", 1e3 * woken, 1e3 * settled));
        if (settled > CANCELLED_V || settled < -CANCELLED_V)
            fail($sformatf("model output %.3f mV settled, not cancelled", 1e3 * settled));
        expect_outputs("long after the first release", 1'b1, 1'b0);

        // pd with the clock stopped, then a release in the high phase
        clock_on = 1'b0;
        #(3 * PERIOD);
        raise_pd("pd with the clock stopped");
        #(3 * PERIOD);
        expect_outputs("pd with the clock stopped, later", 1'b0, 1'b1);
        clock_on = 1'b1;
        hold_pd("pd with the clock stopped", 10);
        release_pd("release in the high phase", 1'b0, PERIOD / 4.0, SLOW_EDGE + TAIL_EDGES, released);
        expect_gated_stopped("release in the high phase", 5);

        // pd between T_EN and T_SLOW
        raise_pd("settled, pd");
        hold_pd("settled, pd", 5);
        release_pd("pd between T_EN and T_SLOW", 1'b1, PERIOD / 4.0, (EN_EDGE + SLOW_EDGE) / 2, released);
        #(PERIOD / 4.0);
        raise_pd("pd between T_EN and T_SLOW");
        hold_pd("pd between T_EN and T_SLOW", 5);
        release_pd("restart after pd between T_EN and T_SLOW", 1'b1, PERIOD / 4.0,
            SLOW_EDGE + TAIL_EDGES, released);
        expect_gated_stopped("restart after pd between T_EN and T_SLOW", 5);

        // pd before T_EN, and in the synchroniser
        raise_pd("settled, pd");
        hold_pd("settled, pd", 5);
        release_pd("pd before T_EN", 1'b1, PERIOD / 4.0, EN_EDGE / 2, released);
        #(PERIOD / 4.0);
        raise_pd("pd before T_EN");
        hold_pd("pd before T_EN", 5);
        release_pd("pd in the synchroniser", 1'b1, PERIOD / 4.0, 1, released);
        #(PERIOD / 4.0);
        raise_pd("pd in the synchroniser");
        hold_pd("pd in the synchroniser", 5);
        release_pd("restart after pd in the synchroniser", 1'b1, PERIOD / 4.0,
            SLOW_EDGE + TAIL_EDGES, released);
        expect_gated_stopped("restart after pd in the synchroniser", 5);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1_000_000;
        $fatal(1, "sequencer_tb did not finish");
    end

endmodule
