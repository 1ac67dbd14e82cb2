* a deck that sets its own supply, which the header overrides
.param vdd=1.0
v1 a 0 {vdd}
r1 a 0 1k
.control
op
let supply_v = v(a)
echo "supply_v = $&supply_v"
.endc
.end
