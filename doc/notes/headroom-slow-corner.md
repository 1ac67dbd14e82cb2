# Headroom at the slow corner

At ss, -20 C and 1.62 V, regular-threshold PMOS sources needed so much gate drive that
VGP came too close to VSS for the op-amp's NMOS second-stage load to stay in
saturation. The PTAT loop lost gain at that corner.

Fix: the mirror sources, the op-amp loads and its common-source stage are
pfet_01v8_lvt. At the end of a wake_pd run at the slow corner and -20 C (ngspice on the
deck that signoff wrote, outside CI), VGP sits at 0.77 V.

This fix left the cascodes regular threshold, biased from a weak diode that held VBPC
near 0.15 V, and the sources with only 0.25 to 0.28 V at that corner. The cascodes and
their bias are now those of doc/notes/stack-headroom.md, which replaces this note for
everything below the sources.
