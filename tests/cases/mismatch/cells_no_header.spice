* aroref_amp
.subckt aroref_amp A B
.ends
