// The three-gate design for the calculator checks: o21ai_1, xor2_1 and mux2i_1 as
// structural instances (ABC would not choose them for this logic), with a little
// RTL around them that Yosys/ABC maps onto the library (nand2, inverters). Every
// input pin of the three cells is on a timed path, driven by a port or a gate:
// xor2_1's A and B and mux2i_1's S are the non-unate pins (a positive_unate and a
// negative_unate timing group each). Cell names are sky130 hd's; astel/check/agree.py
// (gates3_design) writes the same text with another library's cell prefix.
// Defining GATES3_NO_RTL leaves the RTL out (ports in its place), for a library
// without the inverter ABC needs.
module gates3 (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire s,
    output wire y0,
    output wire y1,
    output wire y2
);
    wire x, m, n0, n1;
`ifdef GATES3_NO_RTL
    assign n0 = a;
    assign n1 = c;
    assign y1 = m;
`else
    assign n0 = ~(a & b);
    assign n1 = ~c;
    assign y1 = ~m;
`endif
    sky130_fd_sc_hd__xor2_1 u_xor (.A(n0), .B(d), .X(x));
    sky130_fd_sc_hd__mux2i_1 u_mux (.A0(x), .A1(n1), .S(s), .Y(m));
    sky130_fd_sc_hd__o21ai_1 u_oai (.A1(m), .A2(x), .B1(b), .Y(y2));
    assign y0 = x;
endmodule
