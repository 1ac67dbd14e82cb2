* a deck that takes a divider cell from the netlist given
x1 a b divider
v1 a 0 1
.control
op
let half_v = v(b)
let top_v = v(a)
echo "top_v = $&top_v"
echo "half_v = $&half_v"
.endc
.end
