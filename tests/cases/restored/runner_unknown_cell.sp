* a deck that names a cell that no netlist holds
x1 a 0 0 aroref_nothing
v1 a 0 0.1
.control
op
echo "segment_ohm = 1"
.endc
.end
