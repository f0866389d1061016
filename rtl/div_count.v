// DIV's rising and falling edges, counted while a gate that REF opens and shuts is open. The gate
// takes count_en on REF's falling edge, so counting starts half a REF cycle after the codes change
// and stops half a cycle before the state machine reads the count on REF's rising edge: the read
// finds the counters and their sum settled, never inside a ripple.
module div_count (
    input  wire       ref_clk,
    input  wire       rst_n,
    input  wire       count_en,  // set on REF's rising edge for the cycles of a window
    input  wire       div,
    output wire [9:0] edges      // edges counted since reset, mod 1024
);
    reg gate;
    always @(negedge ref_clk or negedge rst_n)
        if (!rst_n) gate <= 1'b0;
        else        gate <= count_en;

    // Each counter's clock passes through a latch that is open only while that clock is idle, as
    // in a clock gate, so the gate's edges never cut an edge of DIV short
    reg pass_rise;
    reg pass_fall;
    /* verilator lint_off LATCH */
    always @(*)
        if (!rst_n)    pass_rise = 1'b0;
        else if (!div) pass_rise = gate;
    always @(*)
        if (!rst_n)    pass_fall = 1'b0;
        else if (div)  pass_fall = gate;
    /* verilator lint_on LATCH */
    wire rise_clk = div & pass_rise;
    wire fall_clk = div | ~pass_fall;

    wire [9:0] rise;
    wire [9:0] fall;
    ripple10 #(.FALLING(0)) u_rise (.clk(rise_clk), .rst_n(rst_n), .q(rise));
    ripple10 #(.FALLING(1)) u_fall (.clk(fall_clk), .rst_n(rst_n), .q(fall));
    assign edges = rise + fall;
endmodule
