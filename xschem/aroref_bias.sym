v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VGP dir=in}
L 7 -150 -40 -130 -40 {}
T {VGP} -125 -47 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=VBN dir=out}
L 7 130 -20 150 -20 {}
T {VBN} 125 -27 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VBPC dir=out}
L 7 130 20 150 20 {}
T {VBPC} 125 13 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=PDI dir=in}
L 7 -150 0 -130 0 {}
T {PDI} -125 -7 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PDB dir=in}
L 7 -150 40 -130 40 {}
T {PDB} -125 33 0 0 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=WAKE dir=out}
L 7 130 60 150 60 {}
T {WAKE} 125 53 0 1 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=KICK dir=in}
L 7 -150 60 -130 60 {}
T {KICK} -125 53 0 0 0.2 0.2 {}
T {@symname} -130 110 0 0 0.3 0.3 {}
T {@name} -130 -110 0 0 0.3 0.3 {}
