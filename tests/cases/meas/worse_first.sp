* worse: 5 then 3 gives 5

vsig s 0 1
rload s 0 1k

.control
op
let worse_first = 5
let worse_second = 3
source benches/meas/worse.ctl
echo "worse = $&worse"
.endc
.end
