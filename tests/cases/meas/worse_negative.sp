* worse: -7 then -2 gives -2, the larger and not the larger magnitude

vsig s 0 1
rload s 0 1k

.control
op
let worse_first = -7
let worse_second = -2
source benches/meas/worse.ctl
echo "worse = $&worse"
.endc
.end
