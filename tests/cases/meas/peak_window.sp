* peak: 1.1 V inside the window from 2 to 8 us, with a 1.5 V dip and larger spikes outside it

vsig s 0 pwl(0 0 1u 2 1.5u 0 4u 1.1 5u 0 6u -1.5 7u 0.8 8.5u 0.8 9u 3 10u 0.8)

.control
tran 10n 10u
let sig = v(s)
let peak_from = 2u
let peak_to = 8u
source benches/meas/peak.ctl
echo "peak_v = $&peak_v"
.endc
.end
