v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 120 130 -120 130 {}
L 4 -120 130 -120 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VGP dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VGC dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBPC dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=A dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=B dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=Z dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VREF dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=PDI dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=PDB dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=KICK dir=in}
L 4 0 -150 0 -130 {}
T {VDD} 0 -125 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
T {VSS} 0 113 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {VGP} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {VGC} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {VBPC} -115 -66 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
T {A} 115 -106 0 1 0.2 0.2 {}
L 4 120 -80 140 -80 {}
T {B} 115 -86 0 1 0.2 0.2 {}
L 4 120 -60 140 -60 {}
T {Z} 115 -66 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {VREF} 115 -6 0 1 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {TRIM0} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {TRIM1} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {TRIM2} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {TRIM3} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {TRIM4} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {TRIM5} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {PDI} -115 74 0 0 0.2 0.2 {}
L 4 -140 100 -120 100 {}
T {PDB} -115 94 0 0 0.2 0.2 {}
L 4 -140 120 -120 120 {}
T {KICK} -115 114 0 0 0.2 0.2 {}
T {@symname} -115 -175 0 0 0.3 0.3 {}
T {@name} 125 -155 0 0 0.25 0.25 {}
