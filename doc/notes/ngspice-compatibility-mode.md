# Trim reference and the ngspice compatibility mode

The netlists settled 32 mV apart at tt, 1.8 V and 27 C with and without `set
ngbehavior=hsa` (0.7994 V and 0.8317 V at the end of the powerup deck, the deck that
`signoff sim signoff/aroref.toml powerup --corner tt` wrote, run by hand with ngspice 45 in
each mode), and 45 mV apart at the slow corner and 85 C. The core nodes A, B and Z agreed to
0.1 mV in both modes, and the R3 segments divided VREF in equal steps in both, so the
difference was in the current summed into R3.

The node that moved was VGT, the gate of the trim units, at 0.8615 V with hsa and 0.8303 V
without it. Its reference diode xdt in aroref_mirror was one pfet_01v8 of W=20 um with
nf=20, drawn so that each finger is the same 1 um device as a trim unit. In HSPICE
compatibility mode ngspice picks the model bin of a multi-finger device by its finger width
W/nf, and otherwise by its total width. Without hsa the diode took the bin of a 20 um
device, whose narrow-width terms differ, so it needed 31 mV more gate drive, and every trim
unit carried more current.

Fix: xdt is drawn as twenty separate W=1 um devices, the same device as a trim unit in
either mode. With that change the powerup deck at tt gave 0.799439 V in both modes, and the
wake_pd deck of the slow corner at 85 C gave 0.79606 V in both. At that corner the change
itself moved VREF by +1.4 mV in hsa mode (0.7946 V before), and by less than 0.1 mV at tt.
No other device of the macro has more than one finger (every nf in the netlists of
`make netlists` is 1).
