// Ten toggle stages, each clocked by the one before, counting clk's rising or falling edges.
module ripple10 #(
    parameter integer FALLING = 0
) (
    input  wire       clk,
    input  wire       rst_n,
    output wire [9:0] q
);
    // Each stage toggles on the falling edge of the one before it
    wire [9:0] tick;
    assign tick[0] = (FALLING != 0) ? clk : ~clk;

    genvar k;
    generate
        for (k = 0; k < 10; k = k + 1) begin : g_stage
            reg toggle;
            always @(negedge tick[k] or negedge rst_n)
                if (!rst_n) toggle <= 1'b0;
                else        toggle <= ~toggle;
            if (k < 9) begin : g_next
                assign tick[k + 1] = toggle;
            end
            assign q[k] = toggle;
        end
    endgenerate
endmodule
