// marrow_block: registered 8-bit two-way select

module marrow_block (
    input  wire       clk,
    input  wire       sel,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [7:0] y
);

    wire [7:0] a_q;
    wire [7:0] b_q;
    wire [7:0] y_d;
    wire       sel_q;

    // select register
    sky130_fd_sc_hd__dfxtp_1 sel_reg (.CLK(clk), .D(sel), .Q(sel_q));

    // bit 0
    sky130_fd_sc_hd__dfxtp_1 a_reg_0 (.CLK(clk), .D(a[0]), .Q(a_q[0]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_0 (.CLK(clk), .D(b[0]), .Q(b_q[0]));
    ma_spl_mux2_1 select_0 (.A0(a_q[0]), .A1(b_q[0]), .S(sel_q), .X(y_d[0]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_0 (.CLK(clk), .D(y_d[0]), .Q(y[0]));

    // bit 1
    sky130_fd_sc_hd__dfxtp_1 a_reg_1 (.CLK(clk), .D(a[1]), .Q(a_q[1]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_1 (.CLK(clk), .D(b[1]), .Q(b_q[1]));
    ma_spl_mux2_1 select_1 (.A0(a_q[1]), .A1(b_q[1]), .S(sel_q), .X(y_d[1]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_1 (.CLK(clk), .D(y_d[1]), .Q(y[1]));

    // bit 2
    sky130_fd_sc_hd__dfxtp_1 a_reg_2 (.CLK(clk), .D(a[2]), .Q(a_q[2]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_2 (.CLK(clk), .D(b[2]), .Q(b_q[2]));
    ma_spl_mux2_1 select_2 (.A0(a_q[2]), .A1(b_q[2]), .S(sel_q), .X(y_d[2]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_2 (.CLK(clk), .D(y_d[2]), .Q(y[2]));

    // bit 3
    sky130_fd_sc_hd__dfxtp_1 a_reg_3 (.CLK(clk), .D(a[3]), .Q(a_q[3]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_3 (.CLK(clk), .D(b[3]), .Q(b_q[3]));
    ma_spl_mux2_1 select_3 (.A0(a_q[3]), .A1(b_q[3]), .S(sel_q), .X(y_d[3]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_3 (.CLK(clk), .D(y_d[3]), .Q(y[3]));

    // bit 4
    sky130_fd_sc_hd__dfxtp_1 a_reg_4 (.CLK(clk), .D(a[4]), .Q(a_q[4]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_4 (.CLK(clk), .D(b[4]), .Q(b_q[4]));
    ma_spl_mux2_1 select_4 (.A0(a_q[4]), .A1(b_q[4]), .S(sel_q), .X(y_d[4]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_4 (.CLK(clk), .D(y_d[4]), .Q(y[4]));

    // bit 5
    sky130_fd_sc_hd__dfxtp_1 a_reg_5 (.CLK(clk), .D(a[5]), .Q(a_q[5]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_5 (.CLK(clk), .D(b[5]), .Q(b_q[5]));
    ma_spl_mux2_1 select_5 (.A0(a_q[5]), .A1(b_q[5]), .S(sel_q), .X(y_d[5]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_5 (.CLK(clk), .D(y_d[5]), .Q(y[5]));

    // bit 6
    sky130_fd_sc_hd__dfxtp_1 a_reg_6 (.CLK(clk), .D(a[6]), .Q(a_q[6]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_6 (.CLK(clk), .D(b[6]), .Q(b_q[6]));
    ma_spl_mux2_1 select_6 (.A0(a_q[6]), .A1(b_q[6]), .S(sel_q), .X(y_d[6]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_6 (.CLK(clk), .D(y_d[6]), .Q(y[6]));

    // bit 7
    sky130_fd_sc_hd__dfxtp_1 a_reg_7 (.CLK(clk), .D(a[7]), .Q(a_q[7]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_7 (.CLK(clk), .D(b[7]), .Q(b_q[7]));
    ma_spl_mux2_1 select_7 (.A0(a_q[7]), .A1(b_q[7]), .S(sel_q), .X(y_d[7]));
    sky130_fd_sc_hd__dfxtp_1 y_reg_7 (.CLK(clk), .D(y_d[7]), .Q(y[7]));

endmodule
