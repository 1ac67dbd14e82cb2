module pair (clock,
    data,
    reset_n,
    out,
    VSS,
    VDD);
 input clock;
 input data;
 input reset_n;
 output out;
 inout VSS;
 inout VDD;

 wire \stage[0] ;
 wire gated;

 // a comment that the reader drops
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 FILLER_0_4 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__and2_1 _1_ (.A(data),
    .B(reset_n),
    .X(gated),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \stage[0]$_DFF_PN0_  (.D(gated),
    .Q(\stage[0] ),
    .RESET_B(reset_n),
    .CLK(clock),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \stage[1]$_DFF_PN0_  (.CLK(clock),
    .D(\stage[0] ),
    .RESET_B(reset_n),
    .Q(out),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 tie (.HI(),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
