* The cells of bench tempco_rtc
* aroref_core, extracted by Magic
.subckt aroref_core A B
* note
R1 A B 1k
.ends
* aroref_amp
.subckt aroref_amp A B
.ends
* aroref_mirror
.subckt aroref_mirror A
.ends
