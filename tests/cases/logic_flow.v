module aw_modectl (gain0,
    gain1,
    mode,
    sel_a,
    sel_b,
    sel_n,
    sel_nb,
    sel_w,
    sel_wb);
 input gain0;
 input gain1;
 input mode;
 output sel_a;
 output sel_b;
 output sel_n;
 output sel_nb;
 output sel_w;
 output sel_wb;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire \held[0] ;

 sg13g2_inv_2 _0_ (.A(net1),
    .Y(\held[0] ));
 sg13g2_nor2_2 _1_ (.A(net2),
    .B(net3),
    .Y(net4));
 sg13g2_nor2b_2 _2_ (.A(net3),
    .B_N(net2),
    .Y(net5));
 sg13g2_buf_1 input1 (.A(mode),
    .X(net1));
 sg13g2_buf_1 input2 (.A(gain0),
    .X(net2));
 sg13g2_buf_1 input3 (.A(gain1),
    .X(net3));
 sg13g2_buf_2 out_wb (.A(\held[0] ),
    .X(sel_wb));
 sg13g2_buf_4 out_n (.X(sel_n),
    .A(\held[0] ));
 sg13g2_buf_2 out_w (.A(net1),
    .X(sel_w));
 sg13g2_buf_4 out_nb (.X(sel_nb),
    .A(net1));
 sg13g2_buf_8 out_b (.A(net4),
    .X(sel_b));
 sg13g2_buf_8 out_a (.X(sel_a),
    .A(net5));
endmodule
