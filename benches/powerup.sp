* powerup: 10 us supply ramp, PD low, code 32

.include benches/lib/macro.sp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 0.5
vpd pd_drv 0 0
rpd pd_drv pd 1k

.control
save v(vref) v(sup) v(xdut.B) v(xdut.xcore.E2)
tran 20n 80u uic
let tcheck = 79.9u
source benches/meas/started.ctl
if started = 1
  echo "vref_v = $&started_vref"
  * the ramp reaches 1.62 V at 10 us * 1.62 / vdd
  let t0 = 10u * 1.62 / v(sup)[length(v(sup)) - 1]
  let sig = v(vref)
  let tol = 1.6m
  source benches/meas/settle.ctl
  echo "wake_us = $&settle_us"

  let peak_from = 0
  let peak_to = 80u
  source benches/meas/peak.ctl
  echo "vref_peak_v = $&peak_v"
end
.endc
.end
