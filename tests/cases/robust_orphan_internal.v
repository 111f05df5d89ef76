// Test input written here for tests/test_robust.py, which must fail it.
// s = a AND b is read only by the eager OR block q, so s alone has no robust
// path. a and b keep one through the XOR block k, c and d through block m.

module orphan_internal (a_0, a_1, b_0, b_1, c_0, c_1, d_0, d_1, z_0, z_1, w_0, w_1, v_0, v_1);
    input  a_0, a_1, b_0, b_1, c_0, c_1, d_0, d_1;
    output z_0, z_1, w_0, w_1, v_0, v_1;
    wire   s_0, s_1, t_0, t_1;
    wire   s_c0, s_c1, s_c2, z_c0, z_c1, z_c2, w_c0, w_c1, w_c2, w_c3, v_c0, v_c1, v_c2;

    // s = a AND b, robust
    g22x1 u_p_s_1  (.a(a_1), .b(b_1), .O(s_1));
    g22x1 u_p_s_c0 (.a(a_0), .b(b_0), .O(s_c0));
    g22x1 u_p_s_c1 (.a(a_0), .b(b_1), .O(s_c1));
    g22x1 u_p_s_c2 (.a(a_1), .b(b_0), .O(s_c2));
    g13x1 u_p_s_0  (.a(s_c0), .b(s_c1), .c(s_c2), .O(s_0));

    // t = s OR c, eager true rail
    g12x1 u_q_t_1 (.a(s_1), .b(c_1), .O(t_1));
    g22x1 u_q_t_0 (.a(s_0), .b(c_0), .O(t_0));

    // z = t AND d, robust
    g22x1 u_r_z_1  (.a(t_1), .b(d_1), .O(z_1));
    g22x1 u_r_z_c0 (.a(t_0), .b(d_0), .O(z_c0));
    g22x1 u_r_z_c1 (.a(t_0), .b(d_1), .O(z_c1));
    g22x1 u_r_z_c2 (.a(t_1), .b(d_0), .O(z_c2));
    g13x1 u_r_z_0  (.a(z_c0), .b(z_c1), .c(z_c2), .O(z_0));

    // w = a XOR b, robust
    g22x1 u_k_w_c0 (.a(a_0), .b(b_0), .O(w_c0));
    g22x1 u_k_w_c1 (.a(a_1), .b(b_1), .O(w_c1));
    g12x1 u_k_w_0  (.a(w_c0), .b(w_c1), .O(w_0));
    g22x1 u_k_w_c2 (.a(a_0), .b(b_1), .O(w_c2));
    g22x1 u_k_w_c3 (.a(a_1), .b(b_0), .O(w_c3));
    g12x1 u_k_w_1  (.a(w_c2), .b(w_c3), .O(w_1));

    // v = c AND d, robust
    g22x1 u_m_v_1  (.a(c_1), .b(d_1), .O(v_1));
    g22x1 u_m_v_c0 (.a(c_0), .b(d_0), .O(v_c0));
    g22x1 u_m_v_c1 (.a(c_0), .b(d_1), .O(v_c1));
    g22x1 u_m_v_c2 (.a(c_1), .b(d_0), .O(v_c2));
    g13x1 u_m_v_0  (.a(v_c0), .b(v_c1), .c(v_c2), .O(v_0));
endmodule
