# First chop phase slipped in a coarse transient

The routed netlist's divider run at tt (benches/chop_divide.sp) first ran with a time
step of 0.5 ns. In that run chop_enable rose on the fourth clock edge after the reset, as
in the RTL, but the chop clock first rose on the falling clock edge that followed, and
its first high phase lasted 150 ns instead of 250 ns. From the second phase on it
toggled on rising edges with a duty of 0.5000, which the first divider check, measured
from the second chop period, passed. With HOLD_SLACK_MARGIN raised from 0.1 to 0.5 ns in
flow/config.mk the same run, still at 0.5 ns, read a ratio of 1.0. It was not repeated
at a finer step, and the margin was set back to 0.1 ns.

Cause: the time step. The divider flop's D rises about 0.3 ns after its clock edge,
inside one 0.5 ns step, and the coarse run carried it to Q on the falling edge that
followed. At a step of 0.05 ns the same netlist held the master and slave nodes of
sky130_fd_sc_hd__dfrtp_1 as the cell intends, and a lone dfrtp_1 behind a clkbuf_8 with
D rising 0.15 to 3 ns after its clock edge never slipped.

Fix: the deck runs at a 0.1 ns step, where the first phase lasts 250 ns and follows
the enable by one period. The flow bench now also fails when the enable does not come on
the fourth clock edge after the reset, when the first phase does not follow it by one
period, or when the first phase is not half the chop period.

The same slip was seen first in the CHOP synchroniser of commit 9293dd2, whose clear was
CHOP ANDed with the reset synchroniser's second stage and so was released about 2 ns after
a clock edge. It was taken for a removal race, and the clear was changed to CHOP ANDed
with the always-on reset, with the reset synchroniser's output at the first stage's D.
Rerun at a 0.1 ns step, the netlist of commit 9293dd2 also enables on the fourth edge with
a full first phase, so the slip did not call for that change. The change is kept because
it leaves no removal check between registers of the logic, where the flow had found
0.64 ns of slack at the slow corner and 0.40 ns at the fast one.
