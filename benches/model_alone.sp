* aroref Verilog-A model alone: wake-up after PD falls and on a supply ramp, a few codes and temperatures, low supply

* run by benches/model_alone.tcl in a folder under build/, beside aroref.osdi
.model vref_model aroref
nref vdd 0 pd t0 t1 t2 t3 t4 t5 vref vref_model
vsup vdd 0 pwl(0 1.8 1 1.8)
vpd pd_drv 0 pwl(0 1.8 5u 1.8 5.01u 0)
rpd pd_drv pd 1k
cload vref 0 10p

* code 32; the control block sets others
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 1.8

.control
pre_osdi ../aroref.osdi
set wr_vecnames
set wr_singlescale
save v(vref) i(vsup)
tran 20n 30u
wrdata model_alone.wake.txt v(vref)

* PD held low from here on
alter @vpd[pwl] = [ 0 0 1u 0 ]
alter @vsup[pwl] = [ 0 0 10u 1.8 ]
tran 20n 50u
wrdata model_alone.ramp.txt v(vref)
alter @vsup[pwl] = [ 0 0.5 1 0.5 ]
op
wrdata model_alone.low.txt v(vref) i(vsup)
alter @vsup[pwl] = [ 0 1.8 1 1.8 ]
op
wrdata model_alone.active.txt v(vref) i(vsup)
alter @vpd[pwl] = [ 0 1.8 1u 1.8 ]
op
wrdata model_alone.down.txt v(vref) i(vsup)
alter @vpd[pwl] = [ 0 0 1u 0 ]

dc temp -20 85 1
wrdata model_alone.code32.txt v(vref)
alter vt5 dc=0
dc temp 20 30 1
wrdata model_alone.code0.txt v(vref)
alter vt0 dc=1.8
alter vt1 dc=1.8
alter vt2 dc=1.8
alter vt3 dc=1.8
alter vt4 dc=1.8
alter vt5 dc=1.8
dc temp 20 30 1
wrdata model_alone.code63.txt v(vref)
.endc
.end
