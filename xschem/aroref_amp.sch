v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -100 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=pVSS lab=VSS}
C {devices/iopin.sym} -400 -20 0 0 {name=pD1 lab=D1}
C {devices/iopin.sym} -400 20 0 0 {name=pD2 lab=D2}
C {devices/iopin.sym} -400 60 0 0 {name=pTAIL lab=TAIL}
C {devices/ipin.sym} -400 100 0 0 {name=pVBN lab=VBN}
C {devices/opin.sym} -400 140 0 0 {name=pVGP lab=VGP}
C {devices/iopin.sym} -400 180 0 0 {name=pA lab=A}
C {devices/iopin.sym} -400 220 0 0 {name=pB lab=B}
C {devices/ipin.sym} -400 260 0 0 {name=pWAKE lab=WAKE}
T {tail and bias filter} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=tail
L=2
W=16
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
N 20 -30 20 -50 {}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
N 20 30 20 50 {}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 20 30 {}
T {0.28 uA tail, a quarter of the bias diode,
so that the lvt pair's VGS leaves the tail
150 mV above VDSAT at 85 C; non-lvt with
L >= 1 blocks the lvt pair in power-down} -60 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 450 -20 2 0 {name=rf
L=44
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 450 -50 450 -70 {}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l4 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 450 10 450 30 {}
N 450 30 450 50 {}
C {devices/lab_pin.sym} 450 30 0 0 {name=l6 sig_type=std_logic lab=VBNF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 80 0 0 {name=cf model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X
}
N 450 110 450 130 {}
C {devices/lab_pin.sym} 450 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {0.25 MOhm with cf takes the VGP to
VBN seed path out of the loop above
160 kHz; a longer rf leaves VBNF
settling for 10 us after the kick} 520 -60 0 0 0.25 0.25 {}
T {4 pF, see rf} 550 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 300 0 0 {name=kf
L=0.5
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
N 450 270 450 250 {}
C {devices/lab_pin.sym} 450 250 0 1 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 410 300 0 0 {name=l9 sig_type=std_logic lab=WAKE}
N 450 330 450 350 {}
C {devices/lab_pin.sym} 450 350 0 1 {name=l10 sig_type=std_logic lab=VBNF}
N 450 300 570 300 {}
C {devices/lab_pin.sym} 570 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {shorts rf while the wake latch in
aroref_bias is set, so the second stage
wakes at full strength} 350 380 0 0 0.25 0.25 {}
T {mirror load} 1000 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 1 {name=l1
L=15
W=1.5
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
N 1080 30 1080 50 {}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l12 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l13 sig_type=std_logic lab=D1}
N 1080 -30 1080 -50 {}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1080 0 1080 -30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=l2
L=15
W=1.5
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
N 1320 30 1320 50 {}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l15 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=D1}
N 1320 -30 1320 -50 {}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 1320 0 1320 -30 {}
T {W/L of 0.1 moves the load toward strong inversion
at 0.14 uA and cuts its offset at the input; a
lower W/L slows the wake-up after a short PD pulse;
lvt keeps D1 above the tail at 1.62 V and -20 C} 1000 90 0 0 0.25 0.25 {}
T {second stage} 1650 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=cs
L=4
W=14.7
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
C {devices/lab_pin.sym} 1680 0 0 0 {name=l18 sig_type=std_logic lab=D2}
N 1720 -30 1720 -50 {}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 1720 0 1720 -30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=nl
L=2
W=256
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
C {devices/lab_pin.sym} 1680 200 0 0 {name=l20 sig_type=std_logic lab=VBNF}
N 1720 230 1720 250 {}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1720 200 1720 230 {}
N 1720 30 1720 100 {}
N 1720 100 1720 170 {}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l22 sig_type=std_logic lab=VGP}
T {same current density as the load,
so D2 = D1 (no systematic offset)} 1860 -20 0 0 0.25 0.25 {}
T {4.4 uA second-stage load, four times nd,
so that xcs at the density of the load
still pulls VGP up after a short PD pulse} 1860 190 0 0 0.25 0.25 {}
T {miller compensation} 2300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 -20 2 0 {name=rz1
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 80 2 0 {name=rz2
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 2400 10 2400 30 {}
N 2400 30 2400 50 {}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l23 sig_type=std_logic lab=RZ1}
N 2420 -20 2420 80 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 180 2 0 {name=rz3
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
N 2400 110 2400 130 {}
N 2400 130 2400 150 {}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l24 sig_type=std_logic lab=RZ2}
N 2420 80 2420 180 {}
N 2400 -50 2400 -70 {}
C {devices/lab_pin.sym} 2400 -70 0 1 {name=l25 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 2400 210 2400 240 {}
C {devices/lab_pin.sym} 2400 240 0 0 {name=l27 sig_type=std_logic lab=RZ3}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 400 2 0 {name=rz4
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2300 370 0 0 {name=lrz4t sig_type=std_logic lab=RZ3}
C {devices/lab_pin.sym} 2300 430 0 0 {name=lrz4b sig_type=std_logic lab=RZ4}
C {devices/lab_pin.sym} 2320 400 0 1 {name=lrz4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 400 2 0 {name=rz5
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 370 0 0 {name=lrz5t sig_type=std_logic lab=RZ4}
C {devices/lab_pin.sym} 2400 430 0 0 {name=lrz5b sig_type=std_logic lab=RZ5}
C {devices/lab_pin.sym} 2420 400 0 1 {name=lrz5s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2500 400 2 0 {name=rz6
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2500 370 0 0 {name=lrz6t sig_type=std_logic lab=RZ5}
C {devices/lab_pin.sym} 2500 430 0 0 {name=lrz6b sig_type=std_logic lab=RZ6}
C {devices/lab_pin.sym} 2520 400 0 1 {name=lrz6s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2600 400 2 0 {name=rz7
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2600 370 0 0 {name=lrz7t sig_type=std_logic lab=RZ6}
C {devices/lab_pin.sym} 2600 430 0 0 {name=lrz7b sig_type=std_logic lab=RZ7}
C {devices/lab_pin.sym} 2620 400 0 1 {name=lrz7s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2700 400 2 0 {name=rz8
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2700 370 0 0 {name=lrz8t sig_type=std_logic lab=RZ7}
C {devices/lab_pin.sym} 2700 430 0 0 {name=lrz8b sig_type=std_logic lab=RZ8}
C {devices/lab_pin.sym} 2720 400 0 1 {name=lrz8s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2800 400 2 0 {name=rz9
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2800 370 0 0 {name=lrz9t sig_type=std_logic lab=RZ8}
C {devices/lab_pin.sym} 2800 430 0 0 {name=lrz9b sig_type=std_logic lab=RZ9}
C {devices/lab_pin.sym} 2820 400 0 1 {name=lrz9s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2300 560 2 0 {name=rz10
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2300 530 0 0 {name=lrz10t sig_type=std_logic lab=RZ9}
C {devices/lab_pin.sym} 2300 590 0 0 {name=lrz10b sig_type=std_logic lab=RZ10}
C {devices/lab_pin.sym} 2320 560 0 1 {name=lrz10s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2400 560 2 0 {name=rz11
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 530 0 0 {name=lrz11t sig_type=std_logic lab=RZ10}
C {devices/lab_pin.sym} 2400 590 0 0 {name=lrz11b sig_type=std_logic lab=RZ11}
C {devices/lab_pin.sym} 2420 560 0 1 {name=lrz11s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2500 560 2 0 {name=rz12
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2500 530 0 0 {name=lrz12t sig_type=std_logic lab=RZ11}
C {devices/lab_pin.sym} 2500 590 0 0 {name=lrz12b sig_type=std_logic lab=RZ12}
C {devices/lab_pin.sym} 2520 560 0 1 {name=lrz12s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2600 560 2 0 {name=rz13
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2600 530 0 0 {name=lrz13t sig_type=std_logic lab=RZ12}
C {devices/lab_pin.sym} 2600 590 0 0 {name=lrz13b sig_type=std_logic lab=RZ13}
C {devices/lab_pin.sym} 2620 560 0 1 {name=lrz13s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2700 560 2 0 {name=rz14
L=17
model=res_xhigh_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2700 530 0 0 {name=lrz14t sig_type=std_logic lab=RZ13}
C {devices/lab_pin.sym} 2700 590 0 0 {name=lrz14b sig_type=std_logic lab=RZ14}
C {devices/lab_pin.sym} 2720 560 0 1 {name=lrz14s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 180 0 0 {name=cc model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X
}
N 2650 150 2650 130 {}
C {devices/lab_pin.sym} 2650 130 0 1 {name=l28 sig_type=std_logic lab=D2}
N 2650 210 2650 240 {}
C {devices/lab_pin.sym} 2650 240 0 1 {name=l28b sig_type=std_logic lab=RZ14}
T {nulling resistor of 14 segments of
the 1.41 um poly, about 0.35 MOhm, well
above 1/gm of the second stage, so its
zero sits near crossover and adds phase lead} 2450 40 0 0 0.25 0.25 {}
T {Miller 1 pF, top plate on D2, half of
the first cut's with a quarter of its tail, so the
PTAT loop keeps 71 to 84 deg and at
least 12.4 dB of gain margin (loop_ptat)} 2720 120 0 0 0.25 0.25 {}
T {input caps} 3100 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=ca model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X
}
N 3200 -30 3200 -50 {}
C {devices/lab_pin.sym} 3200 -50 0 1 {name=l29 sig_type=std_logic lab=A}
N 3200 30 3200 50 {}
C {devices/lab_pin.sym} 3200 50 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {C_A 4 pF, total on A at least
twice B, so the feedback stays
negative at high frequency} 3140 90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 0 0 0 {name=cb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X
}
N 3550 -30 3550 -50 {}
C {devices/lab_pin.sym} 3550 -50 0 1 {name=l31 sig_type=std_logic lab=B}
N 3550 30 3550 50 {}
C {devices/lab_pin.sym} 3550 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {C_B 1 pF filters ripple
off the Q2 side} 3490 90 0 0 0.25 0.25 {}
T {estimated wire loads} 3900 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 4000 0 0 0 {name=cwd2
m=1
value=10f
footprint=1206
device="ceramic capacitor"
}
N 4000 -30 4000 -50 {}
C {devices/lab_pin.sym} 4000 -50 0 1 {name=l33 sig_type=std_logic lab=D2}
N 4000 30 4000 50 {}
C {devices/lab_pin.sym} 4000 50 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {estimated
wire load} 4020 80 0 0 0.25 0.25 {}
C {devices/capa.sym} 4220 0 0 0 {name=cwg
m=1
value=20f
footprint=1206
device="ceramic capacitor"
}
N 4220 -30 4220 -50 {}
C {devices/lab_pin.sym} 4220 -50 0 1 {name=l35 sig_type=std_logic lab=VGP}
N 4220 30 4220 50 {}
C {devices/lab_pin.sym} 4220 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {estimated
wire load} 4240 80 0 0 0.25 0.25 {}
