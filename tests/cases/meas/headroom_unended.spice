* a subcircuit that runs into the next one
.subckt aroref_ctat VDD VSS A Z VBN VGC
Xtail T VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=64 nf=1
.subckt aroref_amp VDD VSS D1 D2 TAIL VBN VGP A B WAKE
.ends
