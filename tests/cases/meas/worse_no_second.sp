* worse: the deck never sets worse_second

vsig s 0 1
rload s 0 1k

.control
op
let worse_first = 5
source benches/meas/worse.ctl
echo "worse = $&worse"
.endc
.end
