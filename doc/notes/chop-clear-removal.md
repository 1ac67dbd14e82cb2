# Chop path cleared from a register

In the first RTL the clear of the chop synchroniser and the divider was CHOP ANDed with
the second stage of the reset synchroniser. That stage rises on a clock edge, so the clear
was released about 2 ns after the same edge that launched it, a removal check with only
0.64 ns of slack at the slow corner and 0.40 ns at the fast one. In the routed netlist's
ngspice run at tt (benches/chop_divide.sp, commit 9293dd2) the first synchroniser stage
took its D on the falling edge that followed, chop_enable rose one clock early and the
first high phase of the chop clock lasted 150 ns instead of 250 ns. The Icarus bench
cannot show this, because it has no removal time.

Fix: the clear is CHOP ANDed with the always-on reset alone, and the first synchroniser
stage takes the reset synchroniser's output at its D. Only the two asynchronous inputs
release the clear, at a time when every flop behind it except the synchroniser's first
stage holds a low D, and the flow bounds them with a max delay and no hold check.
