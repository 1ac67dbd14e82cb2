* worse: the deck never sets worse_first

vsig s 0 1
rload s 0 1k

.control
op
let worse_second = 5
source benches/meas/worse.ctl
echo "worse = $&worse"
.endc
.end
