* The cells of bench tempco_rtc
* aroref_amp
.subckt aroref_amp A B
.ends
