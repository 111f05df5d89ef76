// ==============================================================================
// cmp4_dr_unbuffered_veq.v   full comparator, veq before the buffers
// ==============================================================================
// a and b are 4-bit dual-rail words (rail _1 true, _0 false), all rails low
// is NULL. x_i = a_i XOR b_i comes from the relaxed XOR block of the ATN_OPT
// delay run (block/xor_dr.v), so x_i_0 means a_i equals b_i.
//
//   y_1  = C3(x0_0, x1_0, x2_0)            g33x1    robust true rail
//   y_0  = x0_1 + x1_1 + x2_1              g13x1    eager false rail
//   eq_1 = bufx2(C(y_1, x3_0))             g22x1    robust true rail
//   eq_0 = bufx2(y_0 + x3_1)               g12x1    eager false rail
//   v1, v3, vy = OR of the two rails       g12x1    validity
//   veq  = eqr_0 + eqr_1, unbuffered      g12x1
//   t01  = C(x0_0 + x0_1, v1)              g23x1    two rails never high together
//   t23  = C(x2_0 + x2_1, v3)              g24w2x1  input a tied low by tiehl
//   tv   = C(vy, veq)                      g22x1
//   done = bufx2(C3(t01, t23, tv))         g33x1
//   ko   = !done                           invx1    request for the next token
//
// A deliberate fault kept as a test case: veq reads the eq rails before
// their buffers, so the buffers are an unacknowledged fork. done can rise
// before an eq port is valid, or an eq port can still be high when done
// falls (design review R19), and the random Icarus run must fail.
// Instances are named u_TAG_NET; the completion detector's tag is done.
module cmp4_dr (
    a0_0, a0_1, a1_0, a1_1, a2_0, a2_1, a3_0, a3_1,
    b0_0, b0_1, b1_0, b1_1, b2_0, b2_1, b3_0, b3_1,
    eq_0, eq_1, done, ko
);
    input  a0_0, a0_1, a1_0, a1_1, a2_0, a2_1, a3_0, a3_1;
    input  b0_0, b0_1, b1_0, b1_1, b2_0, b2_1, b3_0, b3_1;
    output eq_0, eq_1, done, ko;
    wire   x0_0, x0_1, x1_0, x1_1, x2_0, x2_1, x3_0, x3_1;
    wire   y_0, y_1, eqr_0, eqr_1;
    wire   v1, v3, vy, veq, hi, lo;
    wire   t01, t23, tv, done_c;

    // bitwise XOR, one block a bit
    xor_dr u_x0 (.i1_0(a0_0), .i1_1(a0_1), .i2_0(b0_0), .i2_1(b0_1), .z_0(x0_0), .z_1(x0_1));
    xor_dr u_x1 (.i1_0(a1_0), .i1_1(a1_1), .i2_0(b1_0), .i2_1(b1_1), .z_0(x1_0), .z_1(x1_1));
    xor_dr u_x2 (.i1_0(a2_0), .i1_1(a2_1), .i2_0(b2_0), .i2_1(b2_1), .z_0(x2_0), .z_1(x2_1));
    xor_dr u_x3 (.i1_0(a3_0), .i1_1(a3_1), .i2_0(b3_0), .i2_1(b3_1), .z_0(x3_0), .z_1(x3_1));

    // AND3 of the equal rails of bits 0 to 2
    g33x1 u_y_y_1 (.a(x0_0), .b(x1_0), .c(x2_0), .O(y_1));
    g13x1 u_y_y_0 (.a(x0_1), .b(x1_1), .c(x2_1), .O(y_0));

    // AND2 with bit 3, and the port buffers
    g22x1 u_eq_eqr_1 (.a(y_1), .b(x3_0), .O(eqr_1));
    g12x1 u_eq_eqr_0 (.a(y_0), .b(x3_1), .O(eqr_0));
    bufx2 u_eq_eq_1  (.a(eqr_1), .O(eq_1));
    bufx2 u_eq_eq_0  (.a(eqr_0), .O(eq_0));

    // completion detector
    g12x1   u_done_v1     (.a(x1_0), .b(x1_1), .O(v1));
    g12x1   u_done_v3     (.a(x3_0), .b(x3_1), .O(v3));
    g12x1   u_done_vy     (.a(y_0), .b(y_1), .O(vy));
    g12x1   u_done_veq    (.a(eqr_0), .b(eqr_1), .O(veq));
    tiehl   u_done_lo     (.HI(hi), .LO(lo));
    g23x1   u_done_t01    (.a(x0_0), .b(x0_1), .c(v1), .O(t01));
    g24w2x1 u_done_t23    (.a(lo), .b(x2_0), .c(x2_1), .d(v3), .O(t23));
    g22x1   u_done_tv     (.a(vy), .b(veq), .O(tv));
    g33x1   u_done_done_c (.a(t01), .b(t23), .c(tv), .O(done_c));
    bufx2   u_done_done   (.a(done_c), .O(done));
    invx1   u_done_ko     (.a(done), .O(ko));
endmodule
