// $_TBUF_ onto ebufn_2, whose enable TE_B is active low
module \$_TBUF_ (input A, input E, output Y);
    sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
