// A block netlist with a cell that the library does not hold, for
// tests/test_route.py.
module route_unknown_cell (a, b, c, d, O);
    input  a, b, c, d;
    output O;
    g44x1 u_c4_O (.a(a), .b(b), .c(c), .d(d), .O(O));
endmodule
