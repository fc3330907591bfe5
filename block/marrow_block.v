// marrow_block: registered 8-bit two-way select and full-adder chains

module marrow_block (
    input  wire       clk,
    input  wire       sel,
    input  wire [1:0] ci,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [7:0] y,
    output wire [7:0] s,
    output wire [7:0] co
);

    wire [7:0] a_q;
    wire [7:0] b_q;
    wire [7:0] y_d;
    wire [7:0] carry;
    wire [7:0] sum;
    wire [1:0] ci_q;
    wire       sel_q;

    // Select and carry-in registers. The carry chain is cut in two nibbles,
    // each from its own carry-in, as the halves of a carry-select adder are.
    // Each bit's sum and carry take the same carry-in, as a full adder.
    sky130_fd_sc_hd__dfxtp_1 sel_reg (.CLK(clk), .D(sel), .Q(sel_q));
    sky130_fd_sc_hd__dfxtp_1 ci_reg_0 (.CLK(clk), .D(ci[0]), .Q(ci_q[0]));
    sky130_fd_sc_hd__dfxtp_1 ci_reg_1 (.CLK(clk), .D(ci[1]), .Q(ci_q[1]));

    // bit 0
    sky130_fd_sc_hd__dfxtp_1 a_reg_0 (.CLK(clk), .D(a[0]), .Q(a_q[0]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_0 (.CLK(clk), .D(b[0]), .Q(b_q[0]));
    ma_spl_mux2_1 select_0 (.A0(a_q[0]), .A1(b_q[0]), .S(sel_q), .X(y_d[0]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_0 (.CLK(clk), .D(y_d[0]), .Q(y[0]));
    ma_spl_maj3_1 carry_0 (.A(a_q[0]), .B(b_q[0]), .C(ci_q[0]), .X(carry[0]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_0 (.CLK(clk), .D(carry[0]), .Q(co[0]));
    ma_spl_xor3_1 sum_0 (.A(a_q[0]), .B(b_q[0]), .C(ci_q[0]), .X(sum[0]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_0 (.CLK(clk), .D(sum[0]), .Q(s[0]));

    // bit 1
    sky130_fd_sc_hd__dfxtp_1 a_reg_1 (.CLK(clk), .D(a[1]), .Q(a_q[1]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_1 (.CLK(clk), .D(b[1]), .Q(b_q[1]));
    ma_spl_mux2_1 select_1 (.A0(a_q[1]), .A1(b_q[1]), .S(sel_q), .X(y_d[1]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_1 (.CLK(clk), .D(y_d[1]), .Q(y[1]));
    ma_spl_maj3_1 carry_1 (.A(a_q[1]), .B(b_q[1]), .C(carry[0]), .X(carry[1]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_1 (.CLK(clk), .D(carry[1]), .Q(co[1]));
    ma_spl_xor3_1 sum_1 (.A(a_q[1]), .B(b_q[1]), .C(carry[0]), .X(sum[1]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_1 (.CLK(clk), .D(sum[1]), .Q(s[1]));

    // bit 2
    sky130_fd_sc_hd__dfxtp_1 a_reg_2 (.CLK(clk), .D(a[2]), .Q(a_q[2]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_2 (.CLK(clk), .D(b[2]), .Q(b_q[2]));
    ma_spl_mux2_1 select_2 (.A0(a_q[2]), .A1(b_q[2]), .S(sel_q), .X(y_d[2]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_2 (.CLK(clk), .D(y_d[2]), .Q(y[2]));
    ma_spl_maj3_1 carry_2 (.A(a_q[2]), .B(b_q[2]), .C(carry[1]), .X(carry[2]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_2 (.CLK(clk), .D(carry[2]), .Q(co[2]));
    ma_spl_xor3_1 sum_2 (.A(a_q[2]), .B(b_q[2]), .C(carry[1]), .X(sum[2]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_2 (.CLK(clk), .D(sum[2]), .Q(s[2]));

    // bit 3
    sky130_fd_sc_hd__dfxtp_1 a_reg_3 (.CLK(clk), .D(a[3]), .Q(a_q[3]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_3 (.CLK(clk), .D(b[3]), .Q(b_q[3]));
    ma_spl_mux2_1 select_3 (.A0(a_q[3]), .A1(b_q[3]), .S(sel_q), .X(y_d[3]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_3 (.CLK(clk), .D(y_d[3]), .Q(y[3]));
    ma_spl_maj3_1 carry_3 (.A(a_q[3]), .B(b_q[3]), .C(carry[2]), .X(carry[3]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_3 (.CLK(clk), .D(carry[3]), .Q(co[3]));
    ma_spl_xor3_1 sum_3 (.A(a_q[3]), .B(b_q[3]), .C(carry[2]), .X(sum[3]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_3 (.CLK(clk), .D(sum[3]), .Q(s[3]));

    // bit 4
    sky130_fd_sc_hd__dfxtp_1 a_reg_4 (.CLK(clk), .D(a[4]), .Q(a_q[4]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_4 (.CLK(clk), .D(b[4]), .Q(b_q[4]));
    ma_spl_mux2_1 select_4 (.A0(a_q[4]), .A1(b_q[4]), .S(sel_q), .X(y_d[4]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_4 (.CLK(clk), .D(y_d[4]), .Q(y[4]));
    ma_spl_maj3_1 carry_4 (.A(a_q[4]), .B(b_q[4]), .C(ci_q[1]), .X(carry[4]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_4 (.CLK(clk), .D(carry[4]), .Q(co[4]));
    ma_spl_xor3_1 sum_4 (.A(a_q[4]), .B(b_q[4]), .C(ci_q[1]), .X(sum[4]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_4 (.CLK(clk), .D(sum[4]), .Q(s[4]));

    // bit 5
    sky130_fd_sc_hd__dfxtp_1 a_reg_5 (.CLK(clk), .D(a[5]), .Q(a_q[5]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_5 (.CLK(clk), .D(b[5]), .Q(b_q[5]));
    ma_spl_mux2_1 select_5 (.A0(a_q[5]), .A1(b_q[5]), .S(sel_q), .X(y_d[5]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_5 (.CLK(clk), .D(y_d[5]), .Q(y[5]));
    ma_spl_maj3_1 carry_5 (.A(a_q[5]), .B(b_q[5]), .C(carry[4]), .X(carry[5]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_5 (.CLK(clk), .D(carry[5]), .Q(co[5]));
    ma_spl_xor3_1 sum_5 (.A(a_q[5]), .B(b_q[5]), .C(carry[4]), .X(sum[5]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_5 (.CLK(clk), .D(sum[5]), .Q(s[5]));

    // bit 6
    sky130_fd_sc_hd__dfxtp_1 a_reg_6 (.CLK(clk), .D(a[6]), .Q(a_q[6]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_6 (.CLK(clk), .D(b[6]), .Q(b_q[6]));
    ma_spl_mux2_1 select_6 (.A0(a_q[6]), .A1(b_q[6]), .S(sel_q), .X(y_d[6]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_6 (.CLK(clk), .D(y_d[6]), .Q(y[6]));
    ma_spl_maj3_1 carry_6 (.A(a_q[6]), .B(b_q[6]), .C(carry[5]), .X(carry[6]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_6 (.CLK(clk), .D(carry[6]), .Q(co[6]));
    ma_spl_xor3_1 sum_6 (.A(a_q[6]), .B(b_q[6]), .C(carry[5]), .X(sum[6]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_6 (.CLK(clk), .D(sum[6]), .Q(s[6]));

    // bit 7
    sky130_fd_sc_hd__dfxtp_1 a_reg_7 (.CLK(clk), .D(a[7]), .Q(a_q[7]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_7 (.CLK(clk), .D(b[7]), .Q(b_q[7]));
    ma_spl_mux2_1 select_7 (.A0(a_q[7]), .A1(b_q[7]), .S(sel_q), .X(y_d[7]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_7 (.CLK(clk), .D(y_d[7]), .Q(y[7]));
    ma_spl_maj3_1 carry_7 (.A(a_q[7]), .B(b_q[7]), .C(carry[6]), .X(carry[7]));
    sky130_fd_sc_hd__dfxtp_1 co_reg_7 (.CLK(clk), .D(carry[7]), .Q(co[7]));
    ma_spl_xor3_1 sum_7 (.A(a_q[7]), .B(b_q[7]), .C(carry[6]), .X(sum[7]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_7 (.CLK(clk), .D(sum[7]), .Q(s[7]));

endmodule
