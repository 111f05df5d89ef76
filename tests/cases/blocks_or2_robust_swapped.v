// Test input written here for tests/test_check_blocks.py, from block/dr/or2_robust.v.
// The drivers of z_0 and z_1 are exchanged, so every code comes out inverted.

module or2_robust (a_0, a_1, b_0, b_1, z_0, z_1);
    input  a_0;
    input  a_1;
    input  b_0;
    input  b_1;
    output z_0;
    output z_1;
    wire   z_1_c0;
    wire   z_1_c1;
    wire   z_1_c2;

    g22x1 u_or2_z_0 (.a(a_0), .b(b_0), .O(z_1));
    g22x1 u_or2_z_1_c0 (.a(a_1), .b(b_1), .O(z_1_c0));
    g22x1 u_or2_z_1_c1 (.a(a_1), .b(b_0), .O(z_1_c1));
    g22x1 u_or2_z_1_c2 (.a(a_0), .b(b_1), .O(z_1_c2));
    g13x1 u_or2_z_1 (.a(z_1_c0), .b(z_1_c1), .c(z_1_c2), .O(z_0));
endmodule
