// A block netlist whose top has no ports, for tests/test_route.py.
module route_no_ports ();
    wire a, b, O;
    g22x1 u_c_O (.a(a), .b(b), .O(O));
endmodule
