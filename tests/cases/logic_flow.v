module aw_modectl (mode,
    sel_n,
    sel_nb,
    sel_w,
    sel_wb);
 input mode;
 output sel_n;
 output sel_nb;
 output sel_w;
 output sel_wb;

 wire net1;
 wire \held[0] ;

 sg13g2_inv_2 _0_ (.A(net1),
    .Y(\held[0] ));
 sg13g2_buf_1 input1 (.A(mode),
    .X(net1));
 sg13g2_buf_2 out_wb (.A(\held[0] ),
    .X(sel_wb));
 sg13g2_buf_4 out_n (.X(sel_n),
    .A(\held[0] ));
 sg13g2_buf_2 out_w (.A(net1),
    .X(sel_w));
 sg13g2_buf_4 out_nb (.X(sel_nb),
    .A(net1));
endmodule
