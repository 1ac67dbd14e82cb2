* wake_pulses: PD falls after the power-down state has settled, then after pulses of 100 ns to 3 us

.include benches/lib/macro.sp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 0.5

* PD falls at 40 us, then pulses of 100 ns, 300 ns, 500 ns, 1 us and 3 us start every 30 us
epd pd_hi 0 vdd 0 1
vpdg pd_gate 0 pwl(0 1 40u 1 40.01u 0
+ 80u 0 80.01u 1 80.1u 1 80.11u 0
+ 110u 0 110.01u 1 110.3u 1 110.31u 0
+ 140u 0 140.01u 1 140.5u 1 140.51u 0
+ 170u 0 170.01u 1 171u 1 171.01u 0
+ 200u 0 200.01u 1 203u 1 203.01u 0)
bpd pd_drv 0 v = v(pd_hi) * v(pd_gate)
rpd pd_drv pd 1k

* The step is held to 10 ns. At 20 ns one Newton step after a kick's release put the
* op-amp's nulling resistor at hundreds of volts, on the branch of the res_xhigh_po model
* where its resistance turns negative, and the run stayed there.
.control
save v(vref) v(xdut.B) v(xdut.xcore.E2) v(xdut.kick)
tran 20n 235u 0 10n uic
set wr_vecnames
set wr_singlescale
wrdata wake_pulses.txt v(vref) v(xdut.B) v(xdut.xcore.E2) v(xdut.kick)
.endc
.end
