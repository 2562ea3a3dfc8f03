// The all-cells design for the calculator checks: five flops with a little inverting
// logic between them, so every cell type (inv, nand2, flop, buffer) shows up
// with fanouts of one to three and both port-driven and flop-driven inputs.
// q4 has an asynchronous active-low reset (dfrtp: a clear arc RESET_B->Q and a
// port-driven rst_n net). Defining ALL_CELLS_NO_ASYNC_RESET makes q4 a plain flop,
// for libraries that hold no flop with a clear; rst_n stays a port (unused) so
// one SDC serves both. Defining ALL_CELLS_NO_FLOPS keeps the next-state logic and
// puts an input in each register's place, for a library whose flops the gates
// left out (clk and rst_n stay ports, unused).
module all_cells (
    input  wire clk,
    input  wire rst_n,
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y0,
    output wire y1,
    output wire y2
);
`ifdef ALL_CELLS_NO_FLOPS
    wire q0 = c, q1 = a, q2 = b, q3, q4 = a;
`else
    reg q0, q1, q2, q3, q4;
`endif

    // Next-state logic: nand/inverter mixes so ABC keeps several stages.
    wire n0 = ~(a & b);
    wire n1 = ~(q0 & c);
    wire n2 = ~(n1 & ~q1);
    wire n3 = ~(q2 & n0);

`ifdef ALL_CELLS_NO_FLOPS
    assign q3 = ~n3;
`else
    always @(posedge clk) begin
        q0 <= n0;
        q1 <= n1;
        q2 <= n2;
        q3 <= ~n3;
    end
`endif

`ifdef ALL_CELLS_NO_FLOPS
`elsif ALL_CELLS_NO_ASYNC_RESET
    always @(posedge clk)
        q4 <= q0;
`else
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q4 <= 1'b0;
        else
            q4 <= q0;
`endif

    assign y0 = ~q3;
    assign y1 = n2 & q4;
    assign y2 = q3;
endmodule
