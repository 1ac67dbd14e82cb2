* one res_xhigh_po unit segment at the temperature of the header
x1 a 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=17
v1 a 0 0.1
.control
op
let segment_ohm = 0.1 / -i(v1)
echo "segment_ohm = $&segment_ohm"
.endc
.end
