* resistor models whose res_xhigh_po holds two body lines
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {1k*(1+0.1*abs(v(t1,t2)))}
rbody t1 t2 resbody r = {2k}
.model resbody r tc1 = {-1.47e-3} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
