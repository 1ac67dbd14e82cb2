*ng_script
.control
* worse: the larger of worse_first and worse_second
* one expression, so that a missing input is an error and not a false comparison
let worse = 0
unlet worse
let worse = (worse_first + worse_second + abs(worse_first - worse_second)) / 2
.endc
