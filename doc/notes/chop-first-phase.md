# First chop phase of the routed netlist

In the routed netlist's ngspice run at tt (benches/chop_divide.sp, after the change in
chop-clear-removal.md) chop_enable rises on the fourth clock edge after the reset is
released, as in the RTL, but the chop clock first rises at the falling clock edge that
follows, 100 ns early, and falls on the next rising edge. Its first high phase lasts
150 ns instead of 250 ns, and from the second phase on it toggles on rising edges with
a duty of 0.5000. With HOLD_SLACK_MARGIN raised from 0.1 to 0.5 ns in flow/config.mk the
chop clock followed the oscillator clock (ratio 1.0, duty 0.40), so the margin was set back.

A lone sky130_fd_sc_hd__dfrtp_1 divider behind a clkbuf_8 and a dlygate4sd3_1, run by
hand with the same header, divides correctly from its first edge, so the kit's cell alone
does not explain it. The cause has not been found. The divider check of the flow bench
measures only from the second chop period on, and the first phase stays open in
signoff/pending.
