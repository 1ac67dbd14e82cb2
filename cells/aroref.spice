* aroref: 0.8 V current-mode bandgap reference with trim and power-down

.subckt aroref VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF
xcore A B Z D1 D2 TAIL VSS aroref_core
xamp VDD VSS D1 D2 TAIL VBN VGP A B WAKE aroref_amp
xctat VDD VSS A Z VBN VGC aroref_ctat
xbias VDD VSS VGP VBN VBPC PDI PDB WAKE KICK aroref_bias
xstart VDD VSS PD VGP VGC A VBPC PDI PDB KICK aroref_startup
xmir VDD VSS VGP VGC VBPC A B Z VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PDI PDB KICK aroref_mirror
.ends aroref
