* one res_xhigh_po unit segment on the header given, 0.1 V across it, at -20, 27 and 85 C
x1 a 0 0 sky130_fd_pr__res_xhigh_po_2p85 L=17
v1 a 0 0.1
.control
foreach t -20 27 85
  option temp=$t
  op
  let segment_ohm = 0.1 / -i(v1)
  echo "segment_ohm = $&segment_ohm"
end
.endc
.end
