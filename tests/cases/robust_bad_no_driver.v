// Test input written here for tests/test_robust.py, which must fail it.
// Line 9 reads rail b_0, which is neither a port nor driven by a cell.

module no_driver (a_0, a_1, b_1, z_0, z_1);
    input  a_0, a_1, b_1;
    output z_0, z_1;

    g22x1 u_and2_z_1 (.a(a_1), .b(b_1), .O(z_1));
    g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));
endmodule
