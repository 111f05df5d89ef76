// Test input written here for tests/test_check_blocks.py, from block/dr/and2_robust.v.
// The robust block under the name of the eager one.

module and2_eager (a_0, a_1, b_0, b_1, z_0, z_1);
    input  a_0;
    input  a_1;
    input  b_0;
    input  b_1;
    output z_0;
    output z_1;
    wire   z_0_c0;
    wire   z_0_c1;
    wire   z_0_c2;

    g22x1 u_and2_z_0_c0 (.a(a_0), .b(b_0), .O(z_0_c0));
    g22x1 u_and2_z_0_c1 (.a(a_0), .b(b_1), .O(z_0_c1));
    g22x1 u_and2_z_0_c2 (.a(a_1), .b(b_0), .O(z_0_c2));
    g13x1 u_and2_z_0 (.a(z_0_c0), .b(z_0_c1), .c(z_0_c2), .O(z_0));
    g22x1 u_and2_z_1 (.a(a_1), .b(b_1), .O(z_1));
endmodule
