* stand-in cells for the stack selection: a schematic cell and an extracted one
.subckt aroref_bias VDD VSS VGP VBN VBPC PDI PDB WAKE KICK
Xseed VBN VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
Xnd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=64 nf=1
Xrs VBPR VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=10 nf=1
Xrc VBPC VBPC VBPR VDD sky130_fd_pr__pfet_01v8_lvt L=3 W=0.42 nf=1
Xnc VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=1
Xcbp VBPC VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
Xsp VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
Xfl1 FLA VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1
Xtd TRIP VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=12.8 nf=1
Xoff VBPC VBN VBN VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
Xhw KICK WAKEB HK VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
Xhv HK VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=1
cwp VBPC VSS 30f m=1
.ends

* aroref_amp, extracted by Magic
.subckt aroref_amp VDD VSS D1 D2 TAIL VBN VGP A B WAKE
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=16 l=2
X1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=16 l=2
X2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X3 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X4 VGP vbnf VSS VSS sky130_fd_pr__nfet_01v8 ad=37 pd=257 as=37 ps=257 w=128 l=2
X5 VGP D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=4.6 pd=32 as=4.6 ps=32 w=16 l=4
X6 VBN vbnf VSS sky130_fd_pr__res_xhigh_po_0p35 l=44
.ends aroref_amp
