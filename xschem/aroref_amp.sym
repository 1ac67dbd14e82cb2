v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 110 80 110 {}
L 4 -80 -50 -80 110 {}
L 4 80 -50 80 110 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 4 -46 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 0 110 0 130 {}
T {VSS} 4 92 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D1 dir=inout}
L 4 -100 -30 -80 -30 {}
T {D1} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D2 dir=inout}
L 4 -100 -10 -80 -10 {}
T {D2} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TAIL dir=inout}
L 4 -100 10 -80 10 {}
T {TAIL} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBN dir=in}
L 4 -100 30 -80 30 {}
T {VBN} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VGP dir=out}
L 4 80 -30 100 -30 {}
T {VGP} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=A dir=inout}
L 4 -100 50 -80 50 {}
T {A} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=B dir=inout}
L 4 -100 70 -80 70 {}
T {B} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=WAKE dir=in}
L 4 -100 90 -80 90 {}
T {WAKE} -75 84 0 0 0.2 0.2 {}
T {@symname} -75 135 0 0 0.25 0.25 {}
T {@name} -75 -80 0 0 0.25 0.25 {}
