* worse: 3 then 5 gives 5

vsig s 0 1
rload s 0 1k

.control
op
let worse_first = 3
let worse_second = 5
source benches/meas/worse.ctl
echo "worse = $&worse"
.endc
.end
