module paths (a_buf_8, a_clkbuf_4, a_inv_2, a_nand2_1, pad_buf_8, pad_clkbuf_4, pad_inv_2, pad_nand2_1);
    input a_buf_8;
    input a_clkbuf_4;
    input a_inv_2;
    input a_nand2_1;
    inout pad_buf_8;
    inout pad_clkbuf_4;
    inout pad_inv_2;
    inout pad_nand2_1;
    wire out_buf_8, oe_n_buf_8, out_clkbuf_4, oe_n_clkbuf_4, out_inv_2, oe_n_inv_2, out_nand2_1, oe_n_nand2_1;

    sky130_fd_sc_hd__buf_8 data_buf_8 (.A(a_buf_8), .X(out_buf_8));
    sky130_fd_sc_hd__buf_8 enable_buf_8 (.A(a_buf_8), .X(oe_n_buf_8));
    sky130_fd_io__top_gpiov2 pad_buf_8 (.OUT(out_buf_8), .OE_N(oe_n_buf_8), .PAD(pad_buf_8));

    sky130_fd_sc_hd__clkbuf_4 data_clkbuf_4 (.A(a_clkbuf_4), .X(out_clkbuf_4));
    sky130_fd_sc_hd__clkbuf_4 enable_clkbuf_4 (.A(a_clkbuf_4), .X(oe_n_clkbuf_4));
    sky130_fd_io__top_gpiov2 pad_clkbuf_4 (.OUT(out_clkbuf_4), .OE_N(oe_n_clkbuf_4), .PAD(pad_clkbuf_4));

    sky130_fd_sc_hd__inv_2 data_inv_2 (.A(a_inv_2), .Y(out_inv_2));
    sky130_fd_sc_hd__inv_2 enable_inv_2 (.A(a_inv_2), .Y(oe_n_inv_2));
    sky130_fd_io__top_gpiov2 pad_inv_2 (.OUT(out_inv_2), .OE_N(oe_n_inv_2), .PAD(pad_inv_2));

    sky130_fd_sc_hd__nand2_1 data_nand2_1 (.A(a_nand2_1), .B(1'b1), .Y(out_nand2_1));
    sky130_fd_sc_hd__nand2_1 enable_nand2_1 (.A(a_nand2_1), .B(1'b1), .Y(oe_n_nand2_1));
    sky130_fd_io__top_gpiov2 pad_nand2_1 (.OUT(out_nand2_1), .OE_N(oe_n_nand2_1), .PAD(pad_nand2_1));
endmodule
