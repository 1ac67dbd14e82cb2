# Implant spacing at the pnp tap ring

The VSS tap ring around the pnp array was first drawn 0.5 um clear of the array. Magic
grows the p+ implant of the ring 0.125 um beyond its diffusion, and the implant of the
kit's pnp cell reaches its own edge, so the two implants were 0.375 um apart. The KLayout
deck of the kit reported 24 violations of psdm.1 (0.38 um) along the four sides in
`signoff run signoff/aroref_core.toml --only drc,lvs`. Magic's own rules passed.

Fix: the ring is drawn 0.6 um clear of the array, which leaves 0.475 um between the
implants. Short li straps join the collector rings of the outer units to the tap ring
across the gap.

Note that the kit's device generators draw at the wrong scale when the script sets
`units microns` before calling them, so the script keeps internal units and passes
every coordinate with its um suffix.
