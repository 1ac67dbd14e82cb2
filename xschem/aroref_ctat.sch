v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=Z}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=VGC}
T {ctat amplifier} 40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=la
L=10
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
N 180 -30 180 -50 {lab=VDD}
C {devices/lab_pin.sym} 180 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 180 30 180 50 {lab=DA}
C {devices/lab_pin.sym} 180 50 0 1 {name=l2 sig_type=std_logic lab=DA}
N 180 0 230 0 {lab=VDD}
C {devices/lab_pin.sym} 230 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 140 0 120 0 {lab=DA}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=DA}
T {lvt load leaves the pair in saturation
at 1.62 V and -20 C; W = 4 keeps lb 150 mV
above VDSAT under VGC at ff, 85 C} 120 70 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=lb
L=10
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
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 540 30 540 50 {lab=VGC}
C {devices/lab_pin.sym} 540 50 0 1 {name=l6 sig_type=std_logic lab=VGC}
N 540 0 590 0 {lab=VDD}
C {devices/lab_pin.sym} 590 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 500 0 480 0 {lab=DA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=DA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 240 0 0 {name=ma
L=2
W=40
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
N 180 210 180 190 {lab=DA}
C {devices/lab_pin.sym} 180 190 0 1 {name=l9 sig_type=std_logic lab=DA}
N 180 270 180 290 {lab=T}
C {devices/lab_pin.sym} 180 290 0 1 {name=l10 sig_type=std_logic lab=T}
N 180 240 230 240 {lab=VSS}
C {devices/lab_pin.sym} 230 240 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 140 240 120 240 {lab=Z}
C {devices/lab_pin.sym} 120 240 0 0 {name=l12 sig_type=std_logic lab=Z}
T {80 um2 pair, 0.9 mV offset sigma
reaches VREF x0.64; L = 2 lowers VGS
by 0.1 V for the tail's headroom} 120 310 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 240 0 0 {name=mb
L=2
W=40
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
N 540 210 540 190 {lab=VGC}
C {devices/lab_pin.sym} 540 190 0 1 {name=l13 sig_type=std_logic lab=VGC}
N 540 270 540 290 {lab=T}
C {devices/lab_pin.sym} 540 290 0 1 {name=l14 sig_type=std_logic lab=T}
N 540 240 590 240 {lab=VSS}
C {devices/lab_pin.sym} 590 240 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 240 480 240 {lab=A}
C {devices/lab_pin.sym} 480 240 0 0 {name=l16 sig_type=std_logic lab=A}
T {senses A at a gate
draws nothing from the core} 480 310 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 160 480 0 0 {name=tail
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
N 180 450 180 430 {lab=T}
C {devices/lab_pin.sym} 180 430 0 1 {name=l17 sig_type=std_logic lab=T}
N 180 510 180 530 {lab=VSS}
C {devices/lab_pin.sym} 180 530 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 180 480 230 480 {lab=VSS}
C {devices/lab_pin.sym} 230 480 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 140 480 120 480 {lab=VBN}
C {devices/lab_pin.sym} 120 480 0 0 {name=l20 sig_type=std_logic lab=VBN}
T {0.55 uA tail from VBN, half of nd, so the
CTAT loop keeps its gain margin at fast, -20 C
non-lvt L>=1 blocks the lvt pair in power-down} 120 550 0 0 0.25 0.25 {layer=8}
T {compensation} 820 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=cg model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
N 940 -30 940 -50 {lab=VGC}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l21 sig_type=std_logic lab=VGC}
N 940 30 940 50 {lab=VDD}
C {devices/lab_pin.sym} 940 50 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {12.8 pF compensation to VDD
CTAT loop 0.55 MHz, 60 deg} 900 70 0 0 0.25 0.25 {layer=8}
T {estimated wire loads} 1240 -120 0 0 0.4 0.4 {}
C {devices/capa.sym} 1360 0 0 0 {name=cwg
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 1360 -30 1360 -50 {lab=VGC}
C {devices/lab_pin.sym} 1360 -50 0 1 {name=l23 sig_type=std_logic lab=VGC}
N 1360 30 1360 50 {lab=VDD}
C {devices/lab_pin.sym} 1360 50 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 1360 240 0 0 {name=cwt
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 1360 210 1360 190 {lab=T}
C {devices/lab_pin.sym} 1360 190 0 1 {name=l25 sig_type=std_logic lab=T}
N 1360 270 1360 290 {lab=VSS}
C {devices/lab_pin.sym} 1360 290 0 1 {name=l26 sig_type=std_logic lab=VSS}
