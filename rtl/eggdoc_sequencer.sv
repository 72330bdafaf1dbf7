module eggdoc_sequencer #(
    parameter int T_EN = 20,
    parameter int T_SLOW = 90
) (
    input  logic clk,
    input  logic pd,
    output logic cancel_en,
    output logic cancel_fast
);

    localparam int WIDTH = $clog2(T_SLOW + 1);

    logic [1:0] sync;
    logic run;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic settled;
    logic wake_clk;
    logic gated_clk;

    // no flop sees the clock in power-down
    sg13g2_lgcp_1 wake_gate (
        .GCLK(wake_clk),
        .CLK(clk),
        .GATE(!pd)
    );

    // pd release synchroniser
    always_ff @(posedge wake_clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // a count at or past T_SLOW, from a power-up without pd, lands on T_SLOW
    assign count_next = (count >= WIDTH'(T_SLOW)) ? WIDTH'(T_SLOW) : count + 1'b1;

    // clock stops once the count and both outputs have reached their final state
    assign settled = (count == WIDTH'(T_SLOW)) && cancel_en && !cancel_fast;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK(wake_clk),
        .GATE(run && !settled)
    );

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            count <= '0;
            cancel_en <= 1'b0;
            cancel_fast <= 1'b1;
        end else begin
            count <= count_next;
            cancel_en <= count_next >= WIDTH'(T_EN);
            cancel_fast <= count_next < WIDTH'(T_SLOW);
        end
    end

endmodule
