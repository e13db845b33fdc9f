module tiny (a,
    y,
    bus);
 input a;
 output y;
 output [1:0] bus;

 wire \state[0] ;
 wire state_0;
 wire low;

 sky130_fd_sc_hd__inv_1 \inv$first  (.A(a),
    .Y(\state[0] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\state[0] ),
    .Y(y));
 sky130_fd_sc_hd__ha_1 _3_ (.A(a),
    .B(state_0),
    .COUT(),
    .SUM(bus[1]));
 sky130_fd_sc_hd__tie_test _4_ (.LO(low));
 sky130_fd_sc_hd__inv_1 _5_ (.A(low),
    .Y(bus[0]));
 sky130_fd_sc_hd__inv_1 _6_ (.A(\state[0] ),
    .Y(state_0));
 sky130_fd_sc_hd__decap_3 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_3 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
