* a deck that prints its figure as nan
v1 a 0 0.1
r1 a 0 1k
.control
op
echo "segment_ohm = nan"
.endc
.end
