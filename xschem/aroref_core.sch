v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -100 0 0 {name=pA lab=A}
C {devices/iopin.sym} -400 -60 0 0 {name=pB lab=B}
C {devices/iopin.sym} -400 -20 0 0 {name=pZ lab=Z}
C {devices/iopin.sym} -400 20 0 0 {name=pD1 lab=D1}
C {devices/iopin.sym} -400 60 0 0 {name=pD2 lab=D2}
C {devices/iopin.sym} -400 100 0 0 {name=pTAIL lab=TAIL}
C {devices/iopin.sym} -400 140 0 0 {name=pVSS lab=VSS}
T {pnp pair 1:8, bases and collectors on VSS (substrate)} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 20 -30 20 -60 {}
N 20 30 20 60 {}
N -20 0 -20 60 {}
N -20 60 20 60 {}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {unit emitter, centre
of the 3x3 array} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 260 0 0 0 {name=q2a
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 280 -30 280 -60 {}
N 280 30 280 60 {}
N 240 0 240 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 430 0 0 0 {name=q2b
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 450 -30 450 -60 {}
N 450 30 450 60 {}
N 410 0 410 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 600 0 0 0 {name=q2c
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 620 -30 620 -60 {}
N 620 30 620 60 {}
N 580 0 580 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 770 0 0 0 {name=q2d
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 790 -30 790 -60 {}
N 790 30 790 60 {}
N 750 0 750 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 940 0 0 0 {name=q2e
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 960 -30 960 -60 {}
N 960 30 960 60 {}
N 920 0 920 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 1110 0 0 0 {name=q2f
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 1130 -30 1130 -60 {}
N 1130 30 1130 60 {}
N 1090 0 1090 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 1280 0 0 0 {name=q2g
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 1300 -30 1300 -60 {}
N 1300 30 1300 60 {}
N 1260 0 1260 60 {}
C {sky130_fd_pr/pnp_05v5.sym} 1450 0 0 0 {name=q2h
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
N 1470 -30 1470 -60 {}
N 1470 30 1470 60 {}
N 1430 0 1430 60 {}
N 240 60 280 60 {}
N 280 60 410 60 {}
N 410 60 450 60 {}
N 450 60 580 60 {}
N 580 60 620 60 {}
N 620 60 750 60 {}
N 750 60 790 60 {}
N 790 60 920 60 {}
N 920 60 960 60 {}
N 960 60 1090 60 {}
N 1090 60 1130 60 {}
N 1130 60 1260 60 {}
N 1260 60 1300 60 {}
N 1300 60 1430 60 {}
N 1430 60 1470 60 {}
N 280 -60 450 -60 {}
N 450 -60 620 -60 {}
N 620 -60 790 -60 {}
N 790 -60 960 -60 {}
N 960 -60 1130 -60 {}
N 1130 -60 1300 -60 {}
N 1300 -60 1470 -60 {}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l3 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 240 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {eight units around q1 for ln 8} 220 90 0 0 0.25 0.25 {}
T {R1 = 2 unit segments (24.5 kOhm) sets I_P = VT ln8 / R1 = 2.2 uA
segment is res_xhigh_po 2.85 x 17 um (12.2 kOhm), the unit shared by R1, R2 and R3} 1750 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 -20 2 0 {name=r1_1
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 80 2 0 {name=r1_2
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 1850 10 1850 30 {}
N 1850 30 1850 50 {}
C {devices/lab_pin.sym} 1850 30 0 0 {name=l5 sig_type=std_logic lab=R1M}
N 1870 -20 1870 80 {}
N 1850 -50 1850 -70 {}
N 1850 110 1850 130 {}
C {devices/lab_pin.sym} 1850 -70 0 1 {name=l6 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1850 130 0 1 {name=l7 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1870 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {R2 = 20 unit segments (245 kOhm) from Z to VSS sets I_C = VEB1 / R2 = 2.9 uA
nodes Z1 to Z19 lie between the segments} 1750 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 450 2 0 {name=r2_1
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 550 2 0 {name=r2_2
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 1850 480 1850 500 {}
N 1850 500 1850 520 {}
C {devices/lab_pin.sym} 1850 500 0 0 {name=l9 sig_type=std_logic lab=Z1}
N 1870 450 1870 550 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 650 2 0 {name=r2_3
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 1850 580 1850 600 {}
N 1850 600 1850 620 {}
C {devices/lab_pin.sym} 1850 600 0 0 {name=l10 sig_type=std_logic lab=Z2}
N 1870 550 1870 650 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 750 2 0 {name=r2_4
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 1850 680 1850 700 {}
N 1850 700 1850 720 {}
C {devices/lab_pin.sym} 1850 700 0 0 {name=l11 sig_type=std_logic lab=Z3}
N 1870 650 1870 750 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1850 850 2 0 {name=r2_5
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 1850 780 1850 800 {}
N 1850 800 1850 820 {}
C {devices/lab_pin.sym} 1850 800 0 0 {name=l12 sig_type=std_logic lab=Z4}
N 1870 750 1870 850 {}
N 1850 420 1850 400 {}
N 1850 880 1850 900 {}
C {devices/lab_pin.sym} 1850 400 0 1 {name=l13 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1850 900 0 1 {name=l14 sig_type=std_logic lab=Z5}
C {devices/lab_pin.sym} 1870 450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2030 450 2 0 {name=r2_6
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2030 550 2 0 {name=r2_7
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2030 480 2030 500 {}
N 2030 500 2030 520 {}
C {devices/lab_pin.sym} 2030 500 0 0 {name=l16 sig_type=std_logic lab=Z6}
N 2050 450 2050 550 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2030 650 2 0 {name=r2_8
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2030 580 2030 600 {}
N 2030 600 2030 620 {}
C {devices/lab_pin.sym} 2030 600 0 0 {name=l17 sig_type=std_logic lab=Z7}
N 2050 550 2050 650 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2030 750 2 0 {name=r2_9
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2030 680 2030 700 {}
N 2030 700 2030 720 {}
C {devices/lab_pin.sym} 2030 700 0 0 {name=l18 sig_type=std_logic lab=Z8}
N 2050 650 2050 750 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2030 850 2 0 {name=r2_10
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2030 780 2030 800 {}
N 2030 800 2030 820 {}
C {devices/lab_pin.sym} 2030 800 0 0 {name=l19 sig_type=std_logic lab=Z9}
N 2050 750 2050 850 {}
N 2030 420 2030 400 {}
N 2030 880 2030 900 {}
C {devices/lab_pin.sym} 2030 400 0 1 {name=l20 sig_type=std_logic lab=Z5}
C {devices/lab_pin.sym} 2030 900 0 1 {name=l21 sig_type=std_logic lab=Z10}
C {devices/lab_pin.sym} 2050 450 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2210 450 2 0 {name=r2_11
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2210 550 2 0 {name=r2_12
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2210 480 2210 500 {}
N 2210 500 2210 520 {}
C {devices/lab_pin.sym} 2210 500 0 0 {name=l23 sig_type=std_logic lab=Z11}
N 2230 450 2230 550 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2210 650 2 0 {name=r2_13
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2210 580 2210 600 {}
N 2210 600 2210 620 {}
C {devices/lab_pin.sym} 2210 600 0 0 {name=l24 sig_type=std_logic lab=Z12}
N 2230 550 2230 650 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2210 750 2 0 {name=r2_14
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2210 680 2210 700 {}
N 2210 700 2210 720 {}
C {devices/lab_pin.sym} 2210 700 0 0 {name=l25 sig_type=std_logic lab=Z13}
N 2230 650 2230 750 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2210 850 2 0 {name=r2_15
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2210 780 2210 800 {}
N 2210 800 2210 820 {}
C {devices/lab_pin.sym} 2210 800 0 0 {name=l26 sig_type=std_logic lab=Z14}
N 2230 750 2230 850 {}
N 2210 420 2210 400 {}
N 2210 880 2210 900 {}
C {devices/lab_pin.sym} 2210 400 0 1 {name=l27 sig_type=std_logic lab=Z10}
C {devices/lab_pin.sym} 2210 900 0 1 {name=l28 sig_type=std_logic lab=Z15}
C {devices/lab_pin.sym} 2230 450 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2390 450 2 0 {name=r2_16
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2390 550 2 0 {name=r2_17
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2390 480 2390 500 {}
N 2390 500 2390 520 {}
C {devices/lab_pin.sym} 2390 500 0 0 {name=l30 sig_type=std_logic lab=Z16}
N 2410 450 2410 550 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2390 650 2 0 {name=r2_18
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2390 580 2390 600 {}
N 2390 600 2390 620 {}
C {devices/lab_pin.sym} 2390 600 0 0 {name=l31 sig_type=std_logic lab=Z17}
N 2410 550 2410 650 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2390 750 2 0 {name=r2_19
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2390 680 2390 700 {}
N 2390 700 2390 720 {}
C {devices/lab_pin.sym} 2390 700 0 0 {name=l32 sig_type=std_logic lab=Z18}
N 2410 650 2410 750 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 2390 850 2 0 {name=r2_20
L=17
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
N 2390 780 2390 800 {}
N 2390 800 2390 820 {}
C {devices/lab_pin.sym} 2390 800 0 0 {name=l33 sig_type=std_logic lab=Z19}
N 2410 750 2410 850 {}
N 2390 420 2390 400 {}
N 2390 880 2390 900 {}
C {devices/lab_pin.sym} 2390 400 0 1 {name=l34 sig_type=std_logic lab=Z15}
C {devices/lab_pin.sym} 2390 900 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2410 450 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {op-amp input pair, common-centroid quad of two lvt devices per side
160 um2 per side for 0.6 mV offset sigma (op-amp offset reaches VREF x6.9)} 2750 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 0 0 0 {name=m1a
L=8
W=10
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
N 2870 -30 2870 -50 {}
C {devices/lab_pin.sym} 2870 -50 0 1 {name=l37 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2830 0 0 0 {name=l38 sig_type=std_logic lab=A}
N 2870 30 2870 50 {}
C {devices/lab_pin.sym} 2870 50 0 1 {name=l39 sig_type=std_logic lab=TAIL}
N 2870 0 2990 0 {}
C {devices/lab_pin.sym} 2990 0 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3110 0 0 0 {name=m1b
L=8
W=10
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
N 3130 -30 3130 -50 {}
C {devices/lab_pin.sym} 3130 -50 0 1 {name=l41 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 3090 0 0 0 {name=l42 sig_type=std_logic lab=A}
N 3130 30 3130 50 {}
C {devices/lab_pin.sym} 3130 50 0 1 {name=l43 sig_type=std_logic lab=TAIL}
N 3130 0 3250 0 {}
C {devices/lab_pin.sym} 3250 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3370 0 0 0 {name=m2a
L=8
W=10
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
N 3390 -30 3390 -50 {}
C {devices/lab_pin.sym} 3390 -50 0 1 {name=l45 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3350 0 0 0 {name=l46 sig_type=std_logic lab=B}
N 3390 30 3390 50 {}
C {devices/lab_pin.sym} 3390 50 0 1 {name=l47 sig_type=std_logic lab=TAIL}
N 3390 0 3510 0 {}
C {devices/lab_pin.sym} 3510 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3630 0 0 0 {name=m2b
L=8
W=10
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
N 3650 -30 3650 -50 {}
C {devices/lab_pin.sym} 3650 -50 0 1 {name=l49 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3610 0 0 0 {name=l50 sig_type=std_logic lab=B}
N 3650 30 3650 50 {}
C {devices/lab_pin.sym} 3650 50 0 1 {name=l51 sig_type=std_logic lab=TAIL}
N 3650 0 3770 0 {}
C {devices/lab_pin.sym} 3770 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
