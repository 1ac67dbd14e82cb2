v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=VGP}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VBPC}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=PDI}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=PDB}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=WAKE}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=KICK}
T {VBN seed and diode} 40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=seed
L=16
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 180 -30 180 -50 {lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 180 30 180 50 {lab=VBN}
C {devices/lab_pin.sym} 180 50 0 1 {name=l2 sig_type=std_logic lab=VBN}
N 180 0 230 0 {lab=VDD}
C {devices/lab_pin.sym} 230 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 0 120 0 {lab=VGP}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VGP}
T {uncascoded seed copy of I_P (1.1 uA)
VBN appears as soon as VGP moves} 120 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 160 240 0 0 {name=nd
L=2
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 210 180 190 {lab=VBN}
C {devices/lab_pin.sym} 180 190 0 1 {name=l5 sig_type=std_logic lab=VBN}
N 180 270 180 290 {lab=VSS}
C {devices/lab_pin.sym} 180 290 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 180 240 230 240 {lab=VSS}
C {devices/lab_pin.sym} 230 240 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 140 240 120 240 {lab=VBN}
C {devices/lab_pin.sym} 120 240 0 0 {name=l8 sig_type=std_logic lab=VBN}
T {VBN diode, non-lvt L>=1
off in power-down; W/L of 32 keeps
every sink on VBN in weak inversion
with a VDSAT near 50 mV} 120 310 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -240 0 0 {name=rs
L=16
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 -270 600 -290 {lab=VDD}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l80 sig_type=std_logic lab=VDD}
N 600 -210 600 -190 {lab=VBPR}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l81 sig_type=std_logic lab=VBPR}
N 600 -240 650 -240 {lab=VDD}
C {devices/lab_pin.sym} 650 -240 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 560 -240 540 -240 {lab=VGP}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l83 sig_type=std_logic lab=VGP}
T {cascode bias} 460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=rc
L=3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 600 -30 600 -50 {lab=VBPR}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l9 sig_type=std_logic lab=VBPR}
N 600 30 600 50 {lab=VBPC}
C {devices/lab_pin.sym} 600 50 0 1 {name=l10 sig_type=std_logic lab=VBPC}
N 600 0 650 0 {lab=VDD}
C {devices/lab_pin.sym} 650 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 560 0 540 0 {lab=VBPC}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 0 0 0 {name=rc2
L=3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 760 -30 760 -50 {lab=VBPR}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l9_2 sig_type=std_logic lab=VBPR}
N 760 30 760 50 {lab=VBPC}
C {devices/lab_pin.sym} 760 50 0 1 {name=l10_2 sig_type=std_logic lab=VBPC}
N 760 0 810 0 {lab=VDD}
C {devices/lab_pin.sym} 810 0 0 1 {name=l11_2 sig_type=std_logic lab=VDD}
N 720 0 700 0 {lab=VBPC}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12_2 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=rc3
L=3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 -30 920 -50 {lab=VBPR}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l9_3 sig_type=std_logic lab=VBPR}
N 920 30 920 50 {lab=VBPC}
C {devices/lab_pin.sym} 920 50 0 1 {name=l10_3 sig_type=std_logic lab=VBPC}
N 920 0 970 0 {lab=VDD}
C {devices/lab_pin.sym} 970 0 0 1 {name=l11_3 sig_type=std_logic lab=VDD}
N 880 0 860 0 {lab=VBPC}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12_3 sig_type=std_logic lab=VBPC}
T {wide-swing replica: rs, a copy of the
PTAT source at half its density, sits in
triode, and rc to rc3, lvt cascodes at about
70 times the density of the leg cascodes
(W = 0.42 each, as the narrow-width Vt counts),
puts VBPC 0.26 V below VGP at tt, which
leaves 150 mV on the sources and on the
cascodes at 1.62 V from -20 to 85 C} 540 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 580 240 0 0 {name=nc
L=2
W=96
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 210 600 190 {lab=VBPC}
C {devices/lab_pin.sym} 600 190 0 1 {name=l13 sig_type=std_logic lab=VBPC}
N 600 270 600 290 {lab=VSS}
C {devices/lab_pin.sym} 600 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 600 240 650 240 {lab=VSS}
C {devices/lab_pin.sym} 650 240 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 560 240 540 240 {lab=VBN}
C {devices/lab_pin.sym} 540 240 0 0 {name=l16 sig_type=std_logic lab=VBN}
T {1.65 uA, 1.5 times nd, into the replica,
so that VBPC is up 2 us after the wake latch} 540 310 0 0 0.25 0.25 {layer=8}
T {filters} 880 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=cbp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 -30 1000 -50 {lab=VBPC}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l17 sig_type=std_logic lab=VBPC}
N 1000 30 1000 50 {lab=VDD}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {1.8 pF filter to VDD} 960 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 240 0 0 {name=cbn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1000 210 1000 190 {lab=VBN}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l19 sig_type=std_logic lab=VBN}
N 1000 270 1000 290 {lab=VSS}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1.8 pF filter to VSS} 960 310 0 0 0.25 0.25 {layer=8}
T {power-down} 1300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=sp
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1440 -30 1440 -50 {lab=VDD}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1440 30 1440 50 {lab=VBPC}
C {devices/lab_pin.sym} 1440 50 0 1 {name=l22 sig_type=std_logic lab=VBPC}
N 1440 0 1490 0 {lab=VDD}
C {devices/lab_pin.sym} 1490 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1400 0 1380 0 {lab=PDB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=PDB}
T {pulls VBPC to VDD} 1380 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1420 240 0 0 {name=sn
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1440 210 1440 190 {lab=VBN}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l25 sig_type=std_logic lab=VBN}
N 1440 270 1440 290 {lab=VSS}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1440 240 1490 240 {lab=VSS}
C {devices/lab_pin.sym} 1490 240 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1400 240 1380 240 {lab=PDI}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l28 sig_type=std_logic lab=PDI}
T {pulls VBN to VSS} 1380 310 0 0 0.25 0.25 {layer=8}
T {estimated wire loads} 1720 -120 0 0 0.4 0.4 {}
C {devices/capa.sym} 1840 0 0 0 {name=cwn
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 1840 -30 1840 -50 {lab=VBN}
C {devices/lab_pin.sym} 1840 -50 0 1 {name=l29 sig_type=std_logic lab=VBN}
N 1840 30 1840 50 {lab=VSS}
C {devices/lab_pin.sym} 1840 50 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1840 240 0 0 {name=cwp
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 1840 210 1840 190 {lab=VBPC}
C {devices/lab_pin.sym} 1840 190 0 1 {name=l31 sig_type=std_logic lab=VBPC}
N 1840 270 1840 290 {lab=VSS}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {bias floor} 2100 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 0 0 0 {name=fl1
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l_fl1_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l_fl1_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l_fl1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l_fl1_D sig_type=std_logic lab=FLA}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=fl2
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l_fl2_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l_fl2_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l_fl2_S sig_type=std_logic lab=FLA}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l_fl2_D sig_type=std_logic lab=FLB}
C {sky130_fd_pr/pfet_01v8.sym} 2580 0 0 0 {name=fl4
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l_fl4_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l_fl4_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l_fl4_S sig_type=std_logic lab=FLB}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l_fl4_D sig_type=std_logic lab=FL}
T {always-on floor into VBN, so both amplifiers are biased
before the loop starts; three L=20 devices keep it near
0.1 uA, because it follows VDD and moves every tail current} 2160 50 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2180 200 0 0 {name=fl3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l_fl3_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 2200 200 0 1 {name=l_fl3_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l_fl3_S sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l_fl3_D sig_type=std_logic lab=VBN}
T {opens the floor in power-down} 2160 250 0 0 0.25 0.25 {layer=8}
T {wake latch} 2900 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 0 0 0 {name=l1p
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l_l1p_G sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l_l1p_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l_l1p_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l_l1p_D sig_type=std_logic lab=WAKEB}
C {sky130_fd_pr/nfet_01v8.sym} 2980 240 0 0 {name=l1n
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 240 0 0 {name=l_l1n_G sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 3000 240 0 1 {name=l_l1n_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 210 0 1 {name=l_l1n_D sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l_l1n_S sig_type=std_logic lab=VSS}
T {L=4 keeps both inverters weaker
than set and rst at every corner} 2960 285 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3280 0 0 0 {name=l2p
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l_l2p_G sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3300 0 0 1 {name=l_l2p_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l_l2p_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l_l2p_D sig_type=std_logic lab=WAKE}
C {sky130_fd_pr/nfet_01v8.sym} 3280 240 0 0 {name=l2n
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 240 0 0 {name=l_l2n_G sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3300 240 0 1 {name=l_l2n_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 210 0 1 {name=l_l2n_D sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l_l2n_S sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 520 0 0 {name=set
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 520 0 0 {name=l_set_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 3000 520 0 1 {name=l_set_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 490 0 1 {name=l_set_D sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3000 550 0 1 {name=l_set_S sig_type=std_logic lab=VSS}
T {sets the latch in power-down} 2960 565 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3280 520 0 0 {name=set2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 520 0 0 {name=l_set2_G sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3300 520 0 1 {name=l_set2_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 490 0 1 {name=l_set2_D sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3300 550 0 1 {name=l_set2_S sig_type=std_logic lab=VSS}
T {sets it while no PTAT current is sensed,
so that a supply ramp with PD low wakes
the bias too} 3260 565 0 0 0.25 0.25 {layer=8}
T {kick hold} 4480 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 0 0 0 {name=hw
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4540 0 0 0 {name=l_hw_G sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 4580 0 0 1 {name=l_hw_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 -30 0 1 {name=l_hw_D sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 4580 30 0 1 {name=l_hw_S sig_type=std_logic lab=HK}
T {closes once the latch has cleared, which set2
allows only as the kick ends on sensed current} 4540 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4560 240 0 0 {name=hv
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4540 240 0 0 {name=l_hv_G sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4580 240 0 1 {name=l_hv_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 210 0 1 {name=l_hv_D sig_type=std_logic lab=HK}
C {devices/lab_pin.sym} 4580 270 0 1 {name=l_hv_S sig_type=std_logic lab=VSS}
T {half the width of nd at its length, so that the hold
sinks the pull-up of K at the running VBN
and not at the VBN that the floor alone sets} 4540 285 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1840 880 0 0 {name=cwh
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 850 0 1 {name=l_cwh_P sig_type=std_logic lab=HK}
C {devices/lab_pin.sym} 1840 910 0 1 {name=l_cwh_M sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 780 0 0 {name=rst
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 780 0 0 {name=l_rst_G sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 3000 780 0 1 {name=l_rst_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 750 0 1 {name=l_rst_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 810 0 1 {name=l_rst_D sig_type=std_logic lab=WAKEB}
T {clears it at the trip} 2960 825 0 0 0.25 0.25 {layer=8}
T {VBN trip} 3640 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 0 0 0 {name=tu0
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 0 0 0 {name=l_tu0_G sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 3740 0 0 1 {name=l_tu0_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 -30 0 1 {name=l_tu0_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 30 0 1 {name=l_tu0_D sig_type=std_logic lab=T1}
T {the trip draws current only
while the latch is set} 3700 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3720 940 0 0 {name=tp
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 940 0 0 {name=l_tp_G sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 3740 940 0 1 {name=l_tp_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 910 0 1 {name=l_tp_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 970 0 1 {name=l_tp_D sig_type=std_logic lab=TRIP}
T {holds TRIP high in power-down, so that rst
cannot clear the latch after a short pulse} 3700 985 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3720 240 0 0 {name=tu1
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 240 0 0 {name=l_tu1_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 240 0 1 {name=l_tu1_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 210 0 1 {name=l_tu1_S sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 3740 270 0 1 {name=l_tu1_D sig_type=std_logic lab=T2}
C {sky130_fd_pr/pfet_01v8.sym} 3720 440 0 0 {name=tu2
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 440 0 0 {name=l_tu2_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 440 0 1 {name=l_tu2_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 410 0 1 {name=l_tu2_S sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3740 470 0 1 {name=l_tu2_D sig_type=std_logic lab=TRIP}
T {trip reference, 0.18 to 0.49 uA} 3700 485 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3720 680 0 0 {name=td
L=2
W=12.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 680 0 0 {name=l_td_G sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3740 680 0 1 {name=l_td_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 650 0 1 {name=l_td_D sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 3740 710 0 1 {name=l_td_S sig_type=std_logic lab=VSS}
T {a fifth of the density of nd (W/L 6.4), so TRIP
falls once VBN is above its final value} 3700 725 0 0 0.25 0.25 {layer=8}
T {bias wake} 4080 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 0 0 0 {name=wk
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l_wk_G sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l_wk_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l_wk_D sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l_wk_S sig_type=std_logic lab=WS}
T {VBPC to VSS while the latch is set,
so every cascode conducts with the kick} 4140 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4160 240 0 0 {name=wk2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4140 240 0 0 {name=l_wk2_G sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 4180 240 0 1 {name=l_wk2_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 210 0 1 {name=l_wk2_D sig_type=std_logic lab=WS}
C {devices/lab_pin.sym} 4180 270 0 1 {name=l_wk2_S sig_type=std_logic lab=VSS}
T {open in power-down} 4140 285 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4160 480 0 0 {name=wp
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4140 480 0 0 {name=l_wp_G sig_type=std_logic lab=WAKEB}
C {devices/lab_pin.sym} 4180 480 0 1 {name=l_wp_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 450 0 1 {name=l_wp_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 510 0 1 {name=l_wp_D sig_type=std_logic lab=PUMP}
T {VBN pump, 6 uA at ss, 1.62 V} 4140 525 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 4160 720 0 0 {name=wp2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4140 720 0 0 {name=l_wp2_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 4180 720 0 1 {name=l_wp2_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 690 0 1 {name=l_wp2_S sig_type=std_logic lab=PUMP}
C {devices/lab_pin.sym} 4180 750 0 1 {name=l_wp2_D sig_type=std_logic lab=VBN}
T {open in power-down} 4140 765 0 0 0.25 0.25 {layer=8}
C {devices/capa.sym} 1840 480 0 0 {name=cwt
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l_cwt_P sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l_cwt_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1840 680 0 0 {name=cww
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 650 0 1 {name=l_cww_P sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 1840 710 0 1 {name=l_cww_M sig_type=std_logic lab=VSS}
