* wake_pd: PD falls after the power-down state has settled, then again after a short pulse

.include benches/lib/macro.sp

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 0.5

* PD follows the supply and falls at 40 us with a 10 ns edge. The 1 us pulse at 80 us
* is far shorter than the off state takes to settle, so it leaves VREF, the emitter
* nodes and the filter capacitors part-charged, as a short power-down does while running.
epd pd_hi 0 vdd 0 1
vpdg pd_gate 0 pwl(0 1 40u 1 40.01u 0 80u 0 80.01u 1 81u 1 81.01u 0)
bpd pd_drv 0 v = v(pd_hi) * v(pd_gate)
rpd pd_drv pd 1k

.control
save v(vref) v(sup) v(xdut.B) v(xdut.xcore.E2)
tran 20n 140u uic
let tcheck = 139.9u
source benches/meas/started.ctl
if started = 1
  meas tran vref_pd_v find v(vref) at=39.9u
  meas tran vref_held_v find v(vref) at=79.9u
  let tol = 1.6m

  * the first wake-up has its final value only if both end at the same VREF
  let pulse_shift_mv = abs(started_vref - vref_held_v) * 1e3
  echo "pulse_shift_mv = $&pulse_shift_mv"
  if pulse_shift_mv < 0.16

    * wake-up from the settled off state, VREF held from the pulse on
    let before_pulse = time lt 80u
    let sig = v(vref) * before_pulse + vref_held_v * (1 - before_pulse)
    let t0 = 40u
    source benches/meas/settle.ctl
    let wake_fall_us = settle_us
    let peak_from = 40u
    let peak_to = 80u
    source benches/meas/peak.ctl
    let vref_peak_fall_v = peak_v

    * wake-up after the short pulse
    let sig = v(vref)
    let t0 = 81u
    source benches/meas/settle.ctl
    let wake_pulse_us = settle_us
    let peak_from = 81u
    let peak_to = 140u
    source benches/meas/peak.ctl
    let vref_peak_pulse_v = peak_v

    echo "wake_fall_us = $&wake_fall_us"
    echo "wake_pulse_us = $&wake_pulse_us"
    echo "vref_peak_fall_v = $&vref_peak_fall_v"
    echo "vref_peak_pulse_v = $&vref_peak_pulse_v"

    let worse_first = wake_fall_us
    let worse_second = wake_pulse_us
    source benches/meas/worse.ctl
    echo "wake_us = $&worse"
    let worse_first = vref_peak_fall_v
    let worse_second = vref_peak_pulse_v
    source benches/meas/worse.ctl
    echo "vref_peak_v = $&worse"
  end
end
.endc
.end
