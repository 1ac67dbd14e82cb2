* peak: a first peak is taken, then a second window that starts after the run has ended

vsig s 0 pwl(0 0 4u 1.1 10u 0.8)

.control
tran 10n 10u
let sig = v(s)
let peak_from = 2u
let peak_to = 8u
source benches/meas/peak.ctl
echo "peak_v = $&peak_v"
let peak_from = 12u
let peak_to = 14u
source benches/meas/peak.ctl
echo "peak_v = $&peak_v"
.endc
.end
