// Spine design for the calculator checks: four flops with a little inverting
// logic between them, so every cell type (inv, nand2, flop, buffer) shows up
// with fanouts of one to three and both port-driven and flop-driven inputs.
module spine (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y0,
    output wire y1,
    output wire y2
);
    reg q0, q1, q2, q3;

    // Next-state logic: nand/inverter mixes so ABC keeps several stages.
    wire n0 = ~(a & b);
    wire n1 = ~(q0 & c);
    wire n2 = ~(n1 & ~q1);
    wire n3 = ~(q2 & n0);

    always @(posedge clk) begin
        q0 <= n0;
        q1 <= n1;
        q2 <= n2;
        q3 <= ~n3;
    end

    assign y0 = ~q3;
    assign y1 = n2 & q0;
    assign y2 = q3;
endmodule
