// ==============================================================================
// cmp4_dr_first.v   first comparator, central cells only
// ==============================================================================
// The comparator of step 3, kept as a case that the Icarus runs must
// still pass after the full comparator replaced it in block/. a and b are
// 4-bit dual-rail words (rail _1 true, _0 false), all rails low is NULL.
// x_i = a_i XOR b_i comes from the relaxed XOR block of the ATN_OPT delay
// run (block/xor_dr.v), so x_i_0 means a_i equals b_i.
//
//   y_1  = C3(x0_0, x1_0, x2_0)            g33x1   robust true rail
//   y_0  = x0_1 + x1_1 + x2_1              g13x1   eager false rail
//   eq_1 = C(y_1, x3_0)                    g22x1   robust true rail
//   eq_0 = y_0 + x3_1                      g12x1   eager false rail
//   v_i, vy, veq = OR of the two rails     g12x1   validity
//   done = C(C3(v0, v1, v2), C3(v3, vy, veq))      two g33x1 and a g22x1
//
// y has its own validity vy, which done acknowledges, so a y_1 that is slow
// to reset holds done high until it has fallen (design review R14).
// Instances are named u_TAG_NET; the completion detector's tag is done.

module cmp4_dr (
    a0_0, a0_1, a1_0, a1_1, a2_0, a2_1, a3_0, a3_1,
    b0_0, b0_1, b1_0, b1_1, b2_0, b2_1, b3_0, b3_1,
    eq_0, eq_1, done
);
    input  a0_0, a0_1, a1_0, a1_1, a2_0, a2_1, a3_0, a3_1;
    input  b0_0, b0_1, b1_0, b1_1, b2_0, b2_1, b3_0, b3_1;
    output eq_0, eq_1, done;

    wire   x0_0, x0_1, x1_0, x1_1, x2_0, x2_1, x3_0, x3_1;
    wire   y_0, y_1;
    wire   v0, v1, v2, v3, vy, veq;
    wire   done_x012, done_x3yq;

    // bitwise XOR, one block a bit
    xor_dr u_x0 (.i1_0(a0_0), .i1_1(a0_1), .i2_0(b0_0), .i2_1(b0_1), .z_0(x0_0), .z_1(x0_1));
    xor_dr u_x1 (.i1_0(a1_0), .i1_1(a1_1), .i2_0(b1_0), .i2_1(b1_1), .z_0(x1_0), .z_1(x1_1));
    xor_dr u_x2 (.i1_0(a2_0), .i1_1(a2_1), .i2_0(b2_0), .i2_1(b2_1), .z_0(x2_0), .z_1(x2_1));
    xor_dr u_x3 (.i1_0(a3_0), .i1_1(a3_1), .i2_0(b3_0), .i2_1(b3_1), .z_0(x3_0), .z_1(x3_1));

    // AND3 of the equal rails of bits 0 to 2
    g33x1 u_y_y_1   (.a(x0_0), .b(x1_0), .c(x2_0), .O(y_1));
    g13x1 u_y_y_0   (.a(x0_1), .b(x1_1), .c(x2_1), .O(y_0));

    // AND2 with bit 3
    g22x1 u_eq_eq_1 (.a(y_1), .b(x3_0), .O(eq_1));
    g12x1 u_eq_eq_0 (.a(y_0), .b(x3_1), .O(eq_0));

    // completion detector
    g12x1 u_done_v0  (.a(x0_0), .b(x0_1), .O(v0));
    g12x1 u_done_v1  (.a(x1_0), .b(x1_1), .O(v1));
    g12x1 u_done_v2  (.a(x2_0), .b(x2_1), .O(v2));
    g12x1 u_done_v3  (.a(x3_0), .b(x3_1), .O(v3));
    g12x1 u_done_vy  (.a(y_0),  .b(y_1),  .O(vy));
    g12x1 u_done_veq (.a(eq_0), .b(eq_1), .O(veq));
    g33x1 u_done_done_x012 (.a(v0), .b(v1), .c(v2), .O(done_x012));
    g33x1 u_done_done_x3yq (.a(v3), .b(vy), .c(veq), .O(done_x3yq));
    g22x1 u_done_done      (.a(done_x012), .b(done_x3yq), .O(done));
endmodule
