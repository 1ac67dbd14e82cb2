* noise: output noise density of VREF at DC supply, PD low, code 32, 10 pF load

.include benches/lib/macro.sp

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 0.5
vpd pd_drv 0 0
rpd pd_drv pd 1k

* op alone can settle on the zero-current state or on a false point of res_xhigh_po,
* so the nodes start from the end of a tt power-up transient
.nodeset v(xdut.a)=0.7 v(xdut.b)=0.7 v(xdut.z)=0.7 v(xdut.xcore.e2)=0.646 v(vref)=0.8
.nodeset v(xdut.vgp)={vdd-0.754} v(xdut.vgc)={vdd-0.696} v(xdut.vbpc)={vdd-1.01} v(xdut.vbn)=0.481
.nodeset v(xdut.tail)=0.281 v(xdut.xctat.t)=0.309 v(xdut.xbias.vbpr)={vdd-0.1} v(xdut.xctat.da)={vdd-0.646}
.nodeset v(xdut.xmir.sa)={vdd-0.47} v(xdut.xmir.sb)={vdd-0.47} v(xdut.xmir.sz)={vdd-0.46} v(xdut.xmir.so)={vdd-0.45}
.nodeset v(xdut.xmir.sc)={vdd-0.45} v(xdut.xmir.vgt)={vdd-0.94} v(xdut.xmir.dn)=0.47 v(xdut.xstart.sn)=0.64
.nodeset v(xdut.xstart.sn2)=0.65 v(xdut.d1)={vdd-0.64} v(xdut.d2)={vdd-0.63}
.nodeset v(xdut.xmir.vgpf)={vdd-0.754} v(xdut.xmir.fp1)={vdd-0.754} v(xdut.xmir.fp2)={vdd-0.754} v(xdut.xmir.fp3)={vdd-0.754}
.nodeset v(xdut.xmir.vgcf)={vdd-0.696} v(xdut.xmir.fc1)={vdd-0.696} v(xdut.xmir.fc2)={vdd-0.696} v(xdut.xmir.fc3)={vdd-0.696}

.control
op
print all > op.txt
set wr_vecnames
set wr_singlescale
wrdata start.txt v(vref) v(xdut.b) v(xdut.xcore.e2) v(xdut.kick)

noise v(vref) vsup dec 20 0.1 1meg 1

* every generator's own density and the total on one frequency column
setplot noise1
wrdata noise_sources.txt all
.endc
.end
