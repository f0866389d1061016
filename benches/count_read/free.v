// DIV's rising and falling edges counted by free-running ripple counters, as before the gate.
module free_count (
    input  wire       rst_n,
    input  wire       div,
    output wire [9:0] edges
);
    wire [9:0] rise;
    wire [9:0] fall;
    ripple10 #(.FALLING(0)) u_rise (.clk(div), .rst_n(rst_n), .q(rise));
    ripple10 #(.FALLING(1)) u_fall (.clk(div), .rst_n(rst_n), .q(fall));
    assign edges = rise + fall;
endmodule
