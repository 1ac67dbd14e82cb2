v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VGP}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VGC}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=A}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=VBPC}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=PDI}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=PDB}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=K}
T {PD buffer
every device is L=1 non-lvt, so each
state has an off L>=1 device} 40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=i1p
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
N 180 -30 180 -50 {lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 180 30 180 50 {lab=PDB}
C {devices/lab_pin.sym} 180 50 0 1 {name=l2 sig_type=std_logic lab=PDB}
N 180 0 230 0 {lab=VDD}
C {devices/lab_pin.sym} 230 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 0 120 0 {lab=PD}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 160 240 0 0 {name=i1n
L=1
W=0.5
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
N 180 210 180 190 {lab=PDB}
C {devices/lab_pin.sym} 180 190 0 1 {name=l5 sig_type=std_logic lab=PDB}
N 180 270 180 290 {lab=VSS}
C {devices/lab_pin.sym} 180 290 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 180 240 230 240 {lab=VSS}
C {devices/lab_pin.sym} 230 240 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 140 240 120 240 {lab=PD}
C {devices/lab_pin.sym} 120 240 0 0 {name=l8 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=i2p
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
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 540 30 540 50 {lab=PDI}
C {devices/lab_pin.sym} 540 50 0 1 {name=l10 sig_type=std_logic lab=PDI}
N 540 0 590 0 {lab=VDD}
C {devices/lab_pin.sym} 590 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 500 0 480 0 {lab=PDB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=i2n
L=1
W=0.5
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
N 540 210 540 190 {lab=PDI}
C {devices/lab_pin.sym} 540 190 0 1 {name=l13 sig_type=std_logic lab=PDI}
N 540 270 540 290 {lab=VSS}
C {devices/lab_pin.sym} 540 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 540 240 590 240 {lab=VSS}
C {devices/lab_pin.sym} 590 240 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 240 480 240 {lab=PDB}
C {devices/lab_pin.sym} 480 240 0 0 {name=l16 sig_type=std_logic lab=PDB}
T {power-down pull-ups
of the two gate lines} 820 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=pug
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
model=pfet_01v8
spiceprefix=X
}
N 960 -30 960 -50 {lab=VDD}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 960 30 960 50 {lab=VGP}
C {devices/lab_pin.sym} 960 50 0 1 {name=l18 sig_type=std_logic lab=VGP}
N 960 0 1010 0 {lab=VDD}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 920 0 900 0 {lab=PDB}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=puc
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
model=pfet_01v8
spiceprefix=X
}
N 960 210 960 190 {lab=VDD}
C {devices/lab_pin.sym} 960 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 960 270 960 290 {lab=VGC}
C {devices/lab_pin.sym} 960 290 0 1 {name=l22 sig_type=std_logic lab=VGC}
N 960 240 1010 240 {lab=VDD}
C {devices/lab_pin.sym} 1010 240 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 920 240 900 240 {lab=PDB}
C {devices/lab_pin.sym} 900 240 0 0 {name=l24 sig_type=std_logic lab=PDB}
T {current sensed below a cascode (DR1)} 1240 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=sen1
L=16
W=2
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
N 1380 -30 1380 -50 {lab=VDD}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1380 30 1380 50 {lab=SC}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l26 sig_type=std_logic lab=SC}
N 1380 0 1430 0 {lab=VDD}
C {devices/lab_pin.sym} 1430 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1340 0 1320 0 {lab=VGP}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l28 sig_type=std_logic lab=VGP}
T {0.24 uA copy of I_P} 1320 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 240 0 0 {name=sen2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1380 210 1380 190 {lab=SC}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l29 sig_type=std_logic lab=SC}
N 1380 270 1380 290 {lab=SN}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l30 sig_type=std_logic lab=SN}
N 1380 240 1430 240 {lab=SC}
C {devices/lab_pin.sym} 1430 240 0 1 {name=l31 sig_type=std_logic lab=SC}
N 1340 240 1320 240 {lab=VBPC}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l32 sig_type=std_logic lab=VBPC}
T {cascode, no current until VBPC has come down
own well at SC, so that sen1 keeps 150 mV at 1.62 V, -20 C
lvt, as the leg cascodes that VBPC is made for} 1320 310 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=snd
L=4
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
N 1380 450 1380 430 {lab=SN}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l33 sig_type=std_logic lab=SN}
N 1380 510 1380 530 {lab=VSS}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1380 480 1430 480 {lab=VSS}
C {devices/lab_pin.sym} 1430 480 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1340 480 1320 480 {lab=SN}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l36 sig_type=std_logic lab=SN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 240 0 0 {name=ma
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1740 210 1740 190 {lab=K}
C {devices/lab_pin.sym} 1740 190 0 1 {name=l37 sig_type=std_logic lab=K}
N 1740 270 1740 290 {lab=NS}
C {devices/lab_pin.sym} 1740 290 0 1 {name=l38 sig_type=std_logic lab=NS}
N 1740 240 1790 240 {lab=VSS}
C {devices/lab_pin.sym} 1790 240 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1700 240 1680 240 {lab=A}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l40 sig_type=std_logic lab=A}
T {releases only with VA
above about 0.5 V (DR3)} 1680 310 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1720 480 0 0 {name=ms
L=4
W=4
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
N 1740 450 1740 430 {lab=NS}
C {devices/lab_pin.sym} 1740 430 0 1 {name=l41 sig_type=std_logic lab=NS}
N 1740 510 1740 530 {lab=VSS}
C {devices/lab_pin.sym} 1740 530 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1740 480 1790 480 {lab=VSS}
C {devices/lab_pin.sym} 1790 480 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1700 480 1680 480 {lab=SN}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l44 sig_type=std_logic lab=SN}
T {4x the sense diode, so the kick ends
once I_P passes 2.5x the pull-up current} 1680 550 0 0 0.25 0.25 {layer=8}
T {weak pull-up of the kick node
0.1 to 0.3 uA, three L=20 devices
because the kit bins stop at L=20} 2020 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 0 0 0 {name=pk1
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
N 2160 -30 2160 -50 {lab=VDD}
C {devices/lab_pin.sym} 2160 -50 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 2160 30 2160 50 {lab=PK1}
C {devices/lab_pin.sym} 2160 50 0 1 {name=l46 sig_type=std_logic lab=PK1}
N 2160 0 2210 0 {lab=VDD}
C {devices/lab_pin.sym} 2210 0 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 2120 0 2100 0 {lab=VSS}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2140 240 0 0 {name=pk2b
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
N 2160 210 2160 190 {lab=PK1}
C {devices/lab_pin.sym} 2160 190 0 1 {name=l49 sig_type=std_logic lab=PK1}
N 2160 270 2160 290 {lab=PK0}
C {devices/lab_pin.sym} 2160 290 0 1 {name=l50 sig_type=std_logic lab=PK0}
N 2160 240 2210 240 {lab=VDD}
C {devices/lab_pin.sym} 2210 240 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 2120 240 2100 240 {lab=VSS}
C {devices/lab_pin.sym} 2100 240 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2140 480 0 0 {name=pk0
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
N 2160 450 2160 430 {lab=PK0}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l53 sig_type=std_logic lab=PK0}
N 2160 510 2160 530 {lab=PK}
C {devices/lab_pin.sym} 2160 530 0 1 {name=l54 sig_type=std_logic lab=PK}
N 2160 480 2210 480 {lab=VDD}
C {devices/lab_pin.sym} 2210 480 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 2120 480 2100 480 {lab=VSS}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2140 720 0 0 {name=pk2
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
N 2160 690 2160 670 {lab=PK}
C {devices/lab_pin.sym} 2160 670 0 1 {name=l57 sig_type=std_logic lab=PK}
N 2160 750 2160 770 {lab=K}
C {devices/lab_pin.sym} 2160 770 0 1 {name=l58 sig_type=std_logic lab=K}
N 2160 720 2210 720 {lab=VDD}
C {devices/lab_pin.sym} 2210 720 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 2120 720 2100 720 {lab=PDI}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l60 sig_type=std_logic lab=PDI}
T {opens the pull-up in power-down} 2100 790 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2140 960 0 0 {name=kpd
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
N 2160 930 2160 910 {lab=K}
C {devices/lab_pin.sym} 2160 910 0 1 {name=l61 sig_type=std_logic lab=K}
N 2160 990 2160 1010 {lab=VSS}
C {devices/lab_pin.sym} 2160 1010 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 2160 960 2210 960 {lab=VSS}
C {devices/lab_pin.sym} 2210 960 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2120 960 2100 960 {lab=PDI}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l64 sig_type=std_logic lab=PDI}
T {holds the kick off in power-down} 2100 1030 0 0 0.25 0.25 {layer=8}
T {kick} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=k1
L=2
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
N 2580 -30 2580 -50 {lab=VGP}
C {devices/lab_pin.sym} 2580 -50 0 1 {name=l65 sig_type=std_logic lab=VGP}
N 2580 30 2580 50 {lab=VSS}
C {devices/lab_pin.sym} 2580 50 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 2580 0 2630 0 {lab=VSS}
C {devices/lab_pin.sym} 2630 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 2540 0 2520 0 {lab=K}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l68 sig_type=std_logic lab=K}
T {pulls VGP down
weak enough to let go cleanly} 2520 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2560 240 0 0 {name=k2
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
N 2580 210 2580 190 {lab=VDD}
C {devices/lab_pin.sym} 2580 190 0 1 {name=l69 sig_type=std_logic lab=VDD}
N 2580 270 2580 290 {lab=A}
C {devices/lab_pin.sym} 2580 290 0 1 {name=l70 sig_type=std_logic lab=A}
N 2580 240 2630 240 {lab=VSS}
C {devices/lab_pin.sym} 2630 240 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 2540 240 2520 240 {lab=K}
C {devices/lab_pin.sym} 2520 240 0 0 {name=l72 sig_type=std_logic lab=K}
T {follower sources current into A (DR3)} 2520 310 0 0 0.25 0.25 {layer=8}
T {CTAT current sensed below a cascode} 2880 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 0 0 0 {name=sc1
L=4
W=1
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
C {devices/lab_pin.sym} 2900 0 0 0 {name=l_sc1_G sig_type=std_logic lab=VGC}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l_sc1_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l_sc1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l_sc1_D sig_type=std_logic lab=SCC}
T {copy of I_C at a tenth of the W/L of P_Z, short so that
its small gate charge lets it follow VGC while the
CTAT kick pulls it fast} 2900 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 240 0 0 {name=sc2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 240 0 0 {name=l_sc2_G sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2940 240 0 1 {name=l_sc2_B sig_type=std_logic lab=SCC}
C {devices/lab_pin.sym} 2940 210 0 1 {name=l_sc2_S sig_type=std_logic lab=SCC}
C {devices/lab_pin.sym} 2940 270 0 1 {name=l_sc2_D sig_type=std_logic lab=SN2}
T {cascode in its own well at SCC,
so that sc1 keeps 150 mV at 1.62 V, -20 C
lvt, as the leg cascodes} 2900 285 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2920 480 0 0 {name=snd2
L=4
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
C {devices/lab_pin.sym} 2900 480 0 0 {name=l_snd2_G sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 2940 480 0 1 {name=l_snd2_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2940 450 0 1 {name=l_snd2_D sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 2940 510 0 1 {name=l_snd2_S sig_type=std_logic lab=VSS}
T {sense diode, as snd} 2900 525 0 0 0.25 0.25 {layer=8}
T {sense diodes emptied in power-down} 3280 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 0 0 0 {name=snr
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
C {devices/lab_pin.sym} 3300 0 0 0 {name=l_snr_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 3340 0 0 1 {name=l_snr_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 -30 0 1 {name=l_snr_D sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 3340 30 0 1 {name=l_snr_S sig_type=std_logic lab=VSS}
T {empties SN, so that a short
power-down wakes as a long one} 3300 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 3320 240 0 0 {name=snr2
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
C {devices/lab_pin.sym} 3300 240 0 0 {name=l_snr2_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 3340 240 0 1 {name=l_snr2_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 210 0 1 {name=l_snr2_D sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 3340 270 0 1 {name=l_snr2_S sig_type=std_logic lab=VSS}
T {empties SN2} 3300 285 0 0 0.25 0.25 {layer=8}
T {weak pull-up of the CTAT kick node} 3680 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 0 0 0 {name=q1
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
C {devices/lab_pin.sym} 3700 0 0 0 {name=l_q1_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 0 0 1 {name=l_q1_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 -30 0 1 {name=l_q1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 30 0 1 {name=l_q1_D sig_type=std_logic lab=Q1}
C {sky130_fd_pr/pfet_01v8.sym} 3720 200 0 0 {name=q2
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
C {devices/lab_pin.sym} 3700 200 0 0 {name=l_q2_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 200 0 1 {name=l_q2_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 170 0 1 {name=l_q2_S sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 3740 230 0 1 {name=l_q2_D sig_type=std_logic lab=Q2}
C {sky130_fd_pr/pfet_01v8.sym} 3720 400 0 0 {name=q3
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
C {devices/lab_pin.sym} 3700 400 0 0 {name=l_q3_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 400 0 1 {name=l_q3_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 370 0 1 {name=l_q3_S sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 3740 430 0 1 {name=l_q3_D sig_type=std_logic lab=Q3}
T {three L=20 devices, as the pull-up of K} 3700 445 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3720 640 0 0 {name=q4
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
C {devices/lab_pin.sym} 3700 640 0 0 {name=l_q4_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 3740 640 0 1 {name=l_q4_B sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3740 610 0 1 {name=l_q4_S sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 3740 670 0 1 {name=l_q4_D sig_type=std_logic lab=K2}
T {opens the pull-up in power-down} 3700 685 0 0 0.25 0.25 {layer=8}
T {CTAT kick} 4080 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 0 0 0 {name=m2s
L=4
W=2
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
C {devices/lab_pin.sym} 4100 0 0 0 {name=l_m2s_G sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 4140 0 0 1 {name=l_m2s_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4140 -30 0 1 {name=l_m2s_D sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 4140 30 0 1 {name=l_m2s_S sig_type=std_logic lab=VSS}
T {2x the sense diode, so the CTAT kick
ends once the sensed copy passes half the pull-up current} 4100 45 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4120 240 0 0 {name=k2pd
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
C {devices/lab_pin.sym} 4100 240 0 0 {name=l_k2pd_G sig_type=std_logic lab=PDI}
C {devices/lab_pin.sym} 4140 240 0 1 {name=l_k2pd_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4140 210 0 1 {name=l_k2pd_D sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 4140 270 0 1 {name=l_k2pd_S sig_type=std_logic lab=VSS}
T {holds K2 low in power-down} 4100 285 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 4120 480 0 0 {name=k3
L=2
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
C {devices/lab_pin.sym} 4100 480 0 0 {name=l_k3_G sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 4140 480 0 1 {name=l_k3_B sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4140 450 0 1 {name=l_k3_D sig_type=std_logic lab=VGC}
C {devices/lab_pin.sym} 4140 510 0 1 {name=l_k3_S sig_type=std_logic lab=VSS}
T {pulls VGC down during the CTAT kick
weak, as k1} 4100 525 0 0 0.25 0.25 {layer=8}
T {estimated wire loads} 4480 -120 0 0 0.4 0.4 {}
C {devices/capa.sym} 4520 0 0 0 {name=cwk
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l_cwk_P sig_type=std_logic lab=K}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l_cwk_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4520 200 0 0 {name=cwa
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l_cwa_P sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l_cwa_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4520 400 0 0 {name=cwk2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4520 370 0 1 {name=l_cwk2_P sig_type=std_logic lab=K2}
C {devices/lab_pin.sym} 4520 430 0 1 {name=l_cwk2_M sig_type=std_logic lab=VSS}
