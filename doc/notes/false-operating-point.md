# False operating point at zero supply

Sample 28 of the powerup bench at the fast corner (`signoff sim` with its 40 mismatch
samples) did not start: VREF sat at
1.86 V while the PTAT legs carried their current. Node Z was at -62 kV from t = 0. The
DC solution computed before the transient, with the supply at 0 V, had landed on the
branch of the res_xhigh_po model where its voltage coefficient makes the resistance
negative (beyond about 120 V across one segment). VGC then sat at 0 V and the CTAT copy
drove VREF to the rail. No real node can reach that state.

Fix: every transient bench starts with uic, from 0 V on every node, which is the state of
the macro before its supply ramps. The same sample then starts and gives 0.798 V.

The loop benches use an operating point, where uic does not apply. There a plain op once
settled on a point with E2 near -1e9 V, so loop_ptat and loop_ctat start from .nodeset
values taken from the end of a tt power-up transient, and both check that the macro has
started and that the kick is off before any margin is printed.

## Operating point of the loop benches at the crossings

With the nodesets alone the operating point of the loop benches still failed at some
corners. On the re-biased cells, with the loop deck from before the source, filter and
sense nodes were set (a run of the design review),
loop_ctat at ss_low_rc and 85 C settled on VREF at 1.546 V with Z at -9.36e9 V, and at
ff_high_rc and -20 C source stepping stopped with "Error: 1.61312e+164, 2 out of range
for ^", the voltage coefficient of res_xhigh_po raised to a power. With those nodes set
(commit 0bb293d) both crossings ran on commit cfbd27c, but only after gmin and source
stepping had failed three times at ff_high_rc and -20 C, and on commit dd1f41b, whose
CTAT sense copy is shorter, loop_ptat at tt and -20 C stopped with "Error: 2.18761e+207,
2 out of range for ^".

Fix: both loop decks take their operating point from a transient of 100 us at a 100 ns
step from the nodesets (`optran 0 0 0 100n 100u 0`), with no Newton iteration and no
gmin or source stepping, so that the loops settle as they do in a transient. The start check
still reads VREF, the legs and the kick from that point before any margin is printed.
The same run of loop_ptat at tt and -20 C then gives VREF at 0.80118 V with the kick at
5.7 mV, the value of the tt power-up transient.

| Run | Attempt | Result |
|---|---|---|
| loop_ctat, ss_low_rc and ff_high_rc, commit cfbd27c | nodesets of commit 0bb293d | both run at -20 and 85 C, gmin and source stepping failing at ff_high_rc, -20 C |
| loop_ptat, tt, commit dd1f41b | the same nodesets | no value at -20 C (expression out of range) |
| both loop benches, tt, slow, fast and the five crossings, on the tree of commit dd1f41b with the transient operating point | transient operating point | every run starts with the kick off and no ngspice warning; least phase margin 68.5 deg (CTAT, fast, -20 C) and 58.7 deg (PTAT, ff_low_supply, 85 C), least gain margin 14.5 dB (CTAT, fast, -20 C) and 13.8 dB (PTAT, ff_high_rc, -20 C) |

The runs of the last row are `signoff sim signoff/aroref.toml BENCH --corner CORNER -j 1
--samples 0` and `signoff sim records/crossings.toml BENCH --corner CROSSING -j 1
--samples 0`, each at -20 and 85 C.
