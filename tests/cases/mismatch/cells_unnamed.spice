* The cells of bench tempco_rtc
.subckt aroref_amp A B
.ends
