* peak: the deck never sets peak_to

vsig s 0 pwl(0 0 4u 1.1 10u 0.8)

.control
tran 10n 10u
let sig = v(s)
let peak_from = 2u
source benches/meas/peak.ctl
echo "peak_v = $&peak_v"
.endc
.end
