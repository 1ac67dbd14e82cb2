* a MOS instance that lost its body terminal
.subckt aroref_ctat VDD VSS A Z VBN VGC
Xtail T VBN VSS sky130_fd_pr__nfet_01v8 L=2 W=64 nf=1
.ends
