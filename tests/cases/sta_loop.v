// A C-element that its own acknowledge closes a loop around, for
// tests/test_sta.py: z = C(a, ack), ack = z + z.
module sta_loop (a, z);
    input  a;
    output z;
    wire   ack;
    g22x1 u_c_z (.a(a), .b(ack), .O(z));
    g12x1 u_ack_ack (.a(z), .b(z), .O(ack));
endmodule
