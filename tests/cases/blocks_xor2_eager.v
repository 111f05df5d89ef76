// Test input written here for tests/test_check_blocks.py, from block/dr/and2_eager.v.
// A netlist named after the eager XOR, which the blocks table gives as none.

module xor2_eager (a_0, a_1, b_0, b_1, z_0, z_1);
    input  a_0;
    input  a_1;
    input  b_0;
    input  b_1;
    output z_0;
    output z_1;

    g12x1 u_and2_z_0 (.a(a_0), .b(b_0), .O(z_0));
    g22x1 u_and2_z_1 (.a(a_1), .b(b_1), .O(z_1));
endmodule
