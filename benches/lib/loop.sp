* loop benches: DC supply, PD low, code 32, 10 pF on VREF; the deck wires the cells and the break
vsup sup 0 {vdd}
rsup sup vdd 0.5
vpd pd_drv 0 0
rpd pd_drv pd 1k

* trim bits follow the supply through 1 kOhm drivers
.include benches/lib/trim.sp
cload vref 0 10p

* op alone has settled on a false point with E2 near -1e9 V, so the nodes start from the end
* of a tt power-up transient, the gates referred to the supply; the filtered gate lines are
* set too, since one op put VGCF at -13 kV across the filter resistors
.nodeset v(a)=0.7 v(b)=0.7 v(z)=0.7 v(xcore.e2)=0.646 v(vref)=0.8
.nodeset v(vgp)={vdd-0.754} v(vgc)={vdd-0.696} v(vbpc)={vdd-1.01} v(vbn)=0.481
.nodeset v(tail)=0.281 v(xctat.t)=0.309 v(xbias.vbpr)={vdd-0.1} v(xctat.da)={vdd-0.646}
.nodeset v(xmir.sa)={vdd-0.47} v(xmir.sb)={vdd-0.47} v(xmir.sz)={vdd-0.46} v(xmir.so)={vdd-0.45}
.nodeset v(xmir.sc)={vdd-0.45} v(xmir.vgt)={vdd-0.94} v(xmir.dn)=0.47 v(xstart.sn)=0.64
.nodeset v(xstart.sn2)=0.65 v(d1)={vdd-0.64} v(d2)={vdd-0.63}
.nodeset v(xmir.vgpf)={vdd-0.754} v(xmir.fp1)={vdd-0.754} v(xmir.fp2)={vdd-0.754} v(xmir.fp3)={vdd-0.754}
.nodeset v(xmir.vgcf)={vdd-0.696} v(xmir.fc1)={vdd-0.696} v(xmir.fc2)={vdd-0.696} v(xmir.fc3)={vdd-0.696}
