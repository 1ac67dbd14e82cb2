* wake_pd: PD falls after the power-down state has settled, then again after a 1 us and a 100 ns pulse

.include benches/lib/macro.sp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 0.5

* PD follows the supply and falls at 40 us with a 10 ns edge. The pulses of 1 us at 80 us
* and 100 ns at 120 us are far shorter than the off state takes to settle, so they leave
* VREF, the emitter nodes and the filter capacitors part-charged, as a short power-down
* does while running.
epd pd_hi 0 vdd 0 1
vpdg pd_gate 0 pwl(0 1 40u 1 40.01u 0 80u 0 80.01u 1 81u 1 81.01u 0 120u 0 120.01u 1 120.1u 1 120.11u 0)
bpd pd_drv 0 v = v(pd_hi) * v(pd_gate)
rpd pd_drv pd 1k

* The step is held to 10 ns. At 20 ns one Newton step after a kick's release put the
* op-amp's nulling resistor at hundreds of volts, on the branch of the res_xhigh_po model
* where its resistance turns negative, and the run stayed there.
.control
save v(vref) v(xdut.B) v(xdut.xcore.E2) v(xdut.kick)
tran 20n 160u 0 10n uic
set wr_vecnames
set wr_singlescale
wrdata wake_pd.txt v(vref) v(xdut.B) v(xdut.xcore.E2) v(xdut.kick)
.endc
.end
