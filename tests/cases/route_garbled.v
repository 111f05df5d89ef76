// A block netlist cut short inside an instance, for tests/test_route.py.
module route_garbled (a, b, O);
    input  a, b;
    output O;
    g12x1 u_or_O (.a(a), .b(b)
endmodule
