* stand-in top level with one cell placed twice
.subckt aroref VDD VSS PD VREF
xcore A B Z D1 D2 TAIL VSS aroref_core
xamp VDD VSS D1 D2 TAIL VBN VGP A B WAKE aroref_amp
xbias VDD VSS VGP VBN VBPC PDI PDB WAKE KICK
+ aroref_bias
xbias2 VDD VSS VGP VBN2 VBPC2 PDI PDB WAKE KICK aroref_bias
.ends aroref
