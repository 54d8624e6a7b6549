// Routed netlist of the side-input tests: evaluation gates, DML cells on both clocks and tie cells
module wakeup_match (clk,
    fast,
    rst_n,
    a,
    b,
    c,
    y);
 input clk;
 input fast;
 input rst_n;
 input a;
 input b;
 input c;
 output y;

 wire clk_n;
 wire fast_n;
 wire dml_clk_a;
 wire dml_clk_b;
 wire leaf_a;
 wire leaf_b;
 wire a_q;
 wire b_q;
 wire c_q;
 wire a_ea;
 wire b_eb;
 wire c_eb;
 wire one_0;
 wire one_1;
 wire zero_0;
 wire miss;
 wire any;
 wire grant;

 sg13g2_inv_1 clock_inverter (.A(clk),
    .Y(clk_n));
 sg13g2_inv_1 inv_fast (.A(fast),
    .Y(fast_n));
 sg13g2_or2_1 clock_a (.A(clk),
    .B(fast_n),
    .X(dml_clk_a));
 sg13g2_nor2_1 clock_b (.A(clk),
    .B(fast_n),
    .Y(dml_clk_b));
 sg13g2_buf_1 leaf_a_0 (.A(dml_clk_a),
    .X(leaf_a));
 sg13g2_buf_1 leaf_b_0 (.A(dml_clk_b),
    .X(leaf_b));
 sg13g2_dfrbp_1 a_reg (.CLK(clk_n),
    .D(a),
    .RESET_B(rst_n),
    .Q(a_q));
 sg13g2_dfrbp_1 b_reg (.CLK(clk_n),
    .D(b),
    .RESET_B(rst_n),
    .Q(b_q));
 sg13g2_dfrbp_1 c_reg (.CLK(clk_n),
    .D(c),
    .RESET_B(rst_n),
    .Q(c_q));
 sg13g2_and2_1 eval_a_0 (.A(a_q),
    .B(leaf_a),
    .X(a_ea));
 sg13g2_or2_1 eval_b_0 (.A(b_q),
    .B(leaf_b),
    .X(b_eb));
 sg13g2_or2_1 eval_b_1 (.A(c_q),
    .B(leaf_b),
    .X(c_eb));
 sg13g2_tiehi tie_hi_0 (.L_HI(one_0));
 sg13g2_tiehi tie_hi_1 (.L_HI(one_1));
 sg13g2_tielo tie_lo_0 (.L_LO(zero_0));
 tumol_nand4b_1 u_nand4b_1_0 (.A(b_eb),
    .B(c_eb),
    .C(one_0),
    .D(one_1),
    .CLK(leaf_b),
    .Y(miss));
 tumol_oai21a_1 u_oai21a_1_0 (.A1(miss),
    .A2(zero_0),
    .B1(a_ea),
    .CLK(leaf_a),
    .Y(any));
 sg13g2_dfrbp_1 cap_reg (.CLK(clk_n),
    .D(any),
    .RESET_B(rst_n),
    .Q(y));
  sg13g2_nor2_1 g_grant (.A(any),
    .B(b_eb),
    .Y(grant));
 sg13g2_dfrbp_1 grant_reg (.CLK(clk_n),
    .D(grant),
    .RESET_B(rst_n),
    .Q());
endmodule
