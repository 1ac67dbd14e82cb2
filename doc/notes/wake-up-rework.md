# Wake-up rework: traces and attempts

## First-cut sequence

The wake_pd bench applies PD falling at 40 us and then a 1 us PD pulse at 80 us, and
row wake_pd takes the worse of the two wake-ups. On the first-cut netlists it gives the
figures below (`signoff sim signoff/aroref.toml wake_pd --corner CORNER -j 2 --samples 0`,
and the same for powerup). Times are in us, peaks in V.

| Corner | Temperature | wake_fall_us | wake_pulse_us | vref_peak_v (wake_pd) | vref_peak_v (powerup) |
|---|---|---|---|---|---|
| tt | -20 C | 13.80 | 15.47 | 1.615 | 1.222 |
| tt | 85 C | 9.65 | 13.89 | 1.419 | 1.060 |
| slow | -20 C | 15.72 | 20.26 | 1.414 | 1.343 |
| slow | 85 C | 16.17 | 17.87 | 1.113 | 1.051 |
| fast | -20 C | 12.24 | 11.77 | 1.780 | 1.172 |
| fast | 85 C | 10.86 | 10.80 | 1.602 | 1.018 |

The short pulse misses the 20 us of the specification at the slow corner and -20 C,
and every peak is far above the 10 % of the final value that the wake-up budget of the
architecture (aroref architecture, Budgets) allows. On the restored resistor
models (the same decks with the include of the kit's resistor models pointed at the
copy that `restored::header` of benches/lib/restored.tcl writes) the slow corner gives
15.92 and 22.06 us at -20 C and 14.35 and 16.02 us at 85 C after PD falls and after the
pulse.

## Traces

The traces of the first cut come from ngspice run by hand on the run.sp and cells.spice that the
commands above leave in build/signoff, with save and wrdata lines added.

After PD falls, VBN rises only through the seed copy into Xcbn and the VBNF capacitor,
so VBPC stays at VDD for 2.3 us (slow, -20 C) to 3 us (slow, 85 C) while the kick holds
VGP at 0.3 to 0.6 V. The sense branch of the start-up is cascoded by VBPC as well, so
the kick cannot see the current it has started. When VBPC falls, every leg carries 5 to
10 times its final current, the CTAT OTA then slews the 12.8 pF on VGC back up with its
0.65 uA tail, and the output current is within 1.6 mV of its final value (as VREF) only
11 to 16 us after PD falls.

The short pulse leaves three things that the start-up does not handle:

- Node A keeps about 0.73 V on C_A and the sense diode SN keeps about 0.54 V, because
  nothing discharges them in a 1 us power-down. The release condition of the kick (A above
  0.5 V and current sensed) therefore reads true with no current in any leg, and the kick
  fires only about 1 us after PD falls, once SN has decayed.
- VBNF keeps part of its charge while VBN starts from 0 V, so the second stage of the
  op-amp starts with a load bias that does not match its tail.
- The trim reference line VGT is pulled to VDD in power-down and slews back down with
  the 0.19 uA of its reference copy into about 4 pF of unit gates. After the pulse the
  legs do not overshoot, so nothing speeds it up and the missing trim current keeps
  VREF 50 to 70 mV low for about 10 us. After a full power-down the same deficit is
  hidden under the overshoot.

## Prototype attempts

Each attempt was a copy of the netlists with the cells edited, run with the wake_pd and
powerup decks at slow -20 C, slow 85 C and fast 85 C and the startup deck at slow -20 C,
as ngspice runs on the saved run folders of the commands above. The wake_pd column
gives the wake-up after PD falls, after the pulse, and the peak. Attempt 8 is the
starting point of the rework.

| Attempt | Change from the present design | wake_pd slow -20 C | wake_pd slow 85 C | wake_pd fast 85 C | Kept |
|---|---|---|---|---|---|
| 1 | VBPC pulled to VSS and VBN precharged while a detector finds VBN low, SN cleared in power-down | 26.53, 26.72, 0.797 | 19.41, 19.47, 0.796 | 11.92, 11.99, 0.800 | no |
| 2 | as 1, detector tripping at the final VBN, wider gate on VGC, stronger kick, VGT pulled down during the kick | 16.74, 20.45, 0.797 | 12.18, 15.27, 0.796 | 7.71, 7.76, 0.803 | no |
| 3 | as 1, detector pull-up a copy of the seed, wide gate on VGC, VGT pulled down during the kick | 18.17, 18.85, 0.797 | 11.00, 11.84, 0.796 | 6.89, 5.41, 0.825 | no |
| 4 | as 3, VGC switched onto Z during the kick in place of the gate to VGP | 32.97, 32.63, 0.797 | 24.22, 23.66, 0.796 | 13.78, 13.71, 0.800 | no |
| 5 | as 1, kick held at a floor of sensed current, one wide NMOS from VGP to VGC, VGT pulled down | 29.68, 32.83, 0.797 | 25.62, 26.13, 0.796 | 14.14, 14.55, 0.800 | no |
| 6 | as 1, floor on the PTAT kick, separate CTAT kick on VGC released by its own sensed current, VGT pulled down | 15.31, 14.73, 0.816 | 15.37, 14.49, 0.824 | 7.90, 8.39, 0.825 | fallback |
| 7 | as 6 with a wake latch in aroref_bias in place of the detector | 12.58, 11.36, 0.797 | 12.35, 11.86, 0.797 | 9.85, 9.63, 0.800 | no |
| 8 | as 7, latch resized so that it clears, pump of about 10 uA | 13.02, 12.61, 0.797 | 13.28, 12.68, 0.796 | 9.79, 9.55, 0.800 | yes, with the latch armed by the kick |

The powerup deck gave the wake-up and the peak below.

| Attempt | powerup slow -20 C | powerup slow 85 C | powerup fast 85 C |
|---|---|---|---|
| 1 | 26.27, 0.797 | 18.57, 0.796 | 11.69, 0.800 |
| 2 | 20.98, 0.797 | 16.26, 0.796 | 8.54, 0.803 |
| 3 | 19.15, 0.797 | 10.88, 0.796 | 7.71, 0.800 |
| 4 | 31.61, 0.797 | 23.11, 0.796 | 12.97, 0.800 |
| 5 | 30.83, 0.797 | 25.15, 0.796 | 14.50, 0.800 |
| 6 | 13.96, 0.808 | 13.27, 0.816 | 6.91, 0.806 |
| 7 | 18.25, 1.447 | 16.54, 1.360 | 12.42, 1.543 |
| 8 | 18.25, 1.447 | 16.54, 1.360 | 12.41, 1.542 |

The startup deck started at slow -20 C in every attempt.

Causes, in the order of the table:

1. Clearing SN made the pulse wake like the full power-down, and the cascode bias was
   up 0.4 us after PD fell. The kick then ended at the first sensed current, about 1 us
   after PD fell, and left the PTAT legs at 0.6 to 0.8 uA of their 1.63 uA with VBN and
   VBNF below their final values. The op-amp, biased from the same VBN, recovered only
   over about 5 us. VGC followed VGP through the transmission gate only to 1.38 V.
2. With the detector tripping at the final VBN, the crude pull-up of two long PMOS
   devices ran above the detector current in steady state at the slow corner, so VBPC
   stayed pulled to VSS and VBN stayed 11 mV high while running. The stronger kick drove
   B above A, and the op-amp held the legs low for 3 us.
3. The seed copy as detector pull-up asks for more than the final VBN, so the detector
   again never released. The transmission gate moved VGC only from 1.62 to 1.17 V,
   because at 1.62 V supply neither of its devices conducts with both terminals between
   0.7 and 1.2 V. Pulling VGT below its final value during the kick worked: it is back
   at its final value about 2 us after PD falls.
4. Z carries only its wiring, so the switch charged Z from VGC instead of pulling VGC
   down, and VGC fell only to 1.55 V during the 0.6 us kick.
5. The stronger kick overshot the legs to 10 uA, B rose above A, and the floor then
   turned the kick on and off with a period of about 1 us, because the wide NMOS on
   VGC loads the weak pull-up of the kick node. VGC fell only to 1.43 V.
6. The CTAT kick placed VGC within 10 mV of its final value 1.5 us after PD fell. The
   PTAT legs stayed at 20 to 40 % of their current for 4 us, because VBN was held at the
   detector trip, 75 mV below its final value, and VBNF lagged further, so the second
   stage of the op-amp had almost no pull-down. The peaks of 0.816 to 0.825 V come from
   the PTAT overshoot at the end of that slow recovery.
7. The latch raises VBN and VBNF above their final values before it clears, so the
   op-amp takes over the legs within about 3 us. The latch inverters were stronger
   than the reset device, so it never cleared and VBPC stayed at VSS while running.
   On a supply ramp with PD low nothing sets the latch, so the cascode bias waits for
   VBN as before, and the CTAT kick, whose sense is also cascoded by VBPC, holds VGC 0.2 to
   0.35 V below its final value: the ramp peaks at 1.447 V.
8. With weaker latch inverters the latch clears 0.36 to 0.96 us after PD falls, and the
   final VREF is that of the present design to 1 uV. VBN peaks at 0.86 V (slow) and
   1.02 V (fast, 85 C) against its final 0.69 to 0.71 V, more than the trip was sized
   for, because the pump runs on until the trip node has fallen far enough to reset
   the latch. The ramp is unchanged from 7, because the latch is still set only by PD.
   On the restored models the slow corner gives 14.76 and 14.17 us at -20 C and 11.29
   and 10.92 us at 85 C after PD falls and after the pulse, and the ramp 20.47 us at
   -20 C. Setting the latch also from the kick node
   was not simulated.

Lowering R3 with the output copy ratios raised, and a precharge of VREF, were not tried.

## Built sequence

The rework as built is attempt 8 with the latch also set from the kick node, and with
the changes that the build runs below called for.

| Phase | Condition | What happens |
|---|---|---|
| power-down | PD high | VGP, VGC, VBPC and VGT at VDD, VBN at VSS, K and K2 held low, SN and SN2 emptied, TRIP held high, wake latch set (WAKE high) |
| bias wake | WAKE high | VBPC pulled to VSS, VBN pumped with about 6 uA (ss, 1.62 V), VBNF tied to VBN by Xkf of aroref_amp |
| PTAT kick | K high while the sensed PTAT copy is below its floor | VGP pulled down, current sourced into A, VGT pulled below its final value, and the latch set again (Xset2) |
| CTAT kick | K2 high while the sensed copy of P_Z is below its floor | VGC pulled down |
| hand-over | TRIP falls once VBN is above its final value | the latch clears, the pump stops, and VBN, VBNF and VBPC return to their generators |

Xset2 is what arms the latch on a supply ramp with PD low, because the latch powers up
in either state and K is high whenever no PTAT current is sensed. The sizes that differ
from attempt 8 are these.

| Device | Attempt 8 | Built | Reason |
|---|---|---|---|
| Xms | nfet 2/4 | nfet 4/4 | the PTAT floor is 2.5 times the K pull-up current, so K settles at 22 mV at ff, 1.98 V, -20 C with high resistance, where with 2/4 the kick fires again and again and VREF stays near 1.7 V (build runs below) |
| Xset2 | none | nfet 1/0.5, WAKEB to VSS, gate K | sets the latch while no PTAT current is sensed |
| Xtd | nfet 1/20 | nfet 2/20 | trips nearer the final VBN, so the over-bias of VBN and VBNF ends sooner |
| Xtp | none | pfet 0.42/1, VDD to TRIP, gate PDB | TRIP is high in power-down, so rst cannot clear the latch as PD falls after a short pulse |
| Xsc2 | pfet 2/2, well at VDD | pfet 4/1, own well at SCC | Xsc1 keeps 188 mV above its saturation voltage at ss, 1.62 V, -20 C |
| Xsen2 | pfet 2/2, well at VDD | pfet 4/1, own well at SC | Xsen1 keeps 259 mV (120 mV before) |

The headroom figures are the device values 30 us after the 10 us ramp of the powerup
deck at the slow corner, -20 C, printed by ngspice from a copy of its run folder.

## Figures of the built design

The signoff corners come from `signoff sim signoff/aroref.toml BENCH --corner CORNER -j 5
--samples 0`, the crossings from the same command on a copy of records/crossings.toml
with bench wake_pd and an ff corner at 1.98 V with typical resistance and capacitance
added. Times are in us and voltages in V.

| Corner | Temperature | wake_fall_us | wake_pulse_us | vref_peak_v (wake_pd) | wake_us (powerup) | vref_peak_v (powerup) | final VREF |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 10.97 | 10.35 | 0.8017 | 9.21 | 0.8017 | 0.8017 |
| tt | 85 C | 10.89 | 10.30 | 0.8004 | 7.91 | 0.8004 | 0.8004 |
| slow | -20 C | 11.75 | 11.32 | 0.8001 | 9.22 | 0.8001 | 0.8001 |
| slow | 85 C | 11.73 | 10.87 | 0.7984 | 8.24 | 0.7984 | 0.7984 |
| fast | -20 C | 8.87 | 8.61 | 0.8031 | 7.68 | 0.8031 | 0.8031 |
| fast | 85 C | 9.20 | 8.80 | 0.8022 | 6.73 | 0.8022 | 0.8022 |
| ss_low_rc | -20 C | 8.85 | 8.29 | 0.7989 | 7.56 | 0.7989 | 0.7989 |
| ss_low_rc | 85 C | 8.92 | 8.50 | 0.7975 | 6.93 | 0.7975 | 0.7975 |
| ff_high_rc | -20 C | 13.28 | 12.85 | 0.8045 | 11.11 | 0.8045 | 0.8045 |
| ff_high_rc | 85 C | 13.37 | 12.69 | 0.8034 | 9.42 | 0.8034 | 0.8034 |
| ff_low_supply | -20 C | 9.00 | 8.55 | 0.8027 | 7.50 | 0.8027 | 0.8027 |
| ff_low_supply | 85 C | 8.97 | 8.53 | 0.8019 | 6.54 | 0.8019 | 0.8019 |
| sf_cold | -20 C | 11.01 | 10.60 | 0.7977 | 10.05 | 0.7977 | 0.7977 |
| sf_cold | 85 C | 10.80 | 10.18 | 0.7969 | 8.81 | 0.7969 | 0.7969 |
| fs_cold | -20 C | 9.58 | 7.36 | 0.8080 | 9.28 | 0.8165 | 0.8040 |
| fs_cold | 85 C | 10.02 | 8.71 | 0.8026 | 7.92 | 0.8071 | 0.8026 |
| ff, typical R and C | -20 C | 11.02 | 10.46 | 0.8038 | 9.46 | 0.8038 | 0.8038 |
| ff, typical R and C | 85 C | 11.22 | 10.47 | 0.8028 | 7.93 | 0.8028 | 0.8028 |

Only fs_cold peaks above its final value, by 1.6 % after the ramp at -20 C. With the tail
time constant taken from v(vref) of the same decks written out by ngspice, the steps
before the output settles take 0.29 and 0.18 us at slow (-20 and 85 C) and 0.93 and
1.19 us at ff_high_rc after PD falls, and at most 0.32 us after the pulse.

Twenty mismatch samples of wake_pd at ff, 1.98 V, -20 C, run through a scratch
configuration with a wake_pd row of 20 samples (`signoff sim CONFIG wake_pd --corner
CORNER -j 5`), wake in 12.95 to 13.58 us with high resistance and capacitance and in 8.81
to 9.15 us with low. Their peaks span the same range as their final values (0.7908 to
0.8165 V). The untrimmed mismatch rows at the slow corner and 27 C (`signoff sim
signoff/aroref.toml powerup --corner slow -j 5`, 40 samples) give a mean less and plus
3 sigma of 0.77904 and 0.82295 V, and every sample starts.

| Figure | Worst of tt, slow and fast |
|---|---|
| active current, tt | 22.16 uA |
| power-down current, ff, 1.98 V, 85 C | 0.724 nA |
| PTAT loop phase margin | 55.67 deg (fast, 85 C) |
| PTAT loop gain margin | 16.87 dB (slow, -20 C) |
| CTAT loop phase margin | 67.72 deg (fast, -20 C) |
| CTAT loop gain margin | 13.36 dB (fast, -20 C) |

The currents come from the current deck and the margins from loop_ptat and loop_ctat,
each run as above. The first cut drew 21.62 uA and 0.684 nA in the same deck.

## Build attempts

Each attempt below was a copy of the built netlists with one change, run by ngspice with
the signoff settings on decks made from the run.sp that `signoff sim signoff/aroref.toml
wake_pd --corner slow -j 2 --samples 0` leaves, with the corner's model includes changed
and PD pulsed for 1 us, 200 ns and 50 ns at 80, 120 and 160 us (200 us in all). "Steps"
is the wake-up less 6.2 times the time constant of the tail from 16 to 4 mV. Times are in
us and peaks in V. "ff high R" is ff, 1.98 V with high resistance and capacitance.
Attempt 8 with Xset2 and its Xms of 2/4 does not settle at ff high R and -20 C in these
decks: the kick fires again and again and VREF stays between 1.68 and 1.71 V.

| Attempt | Change | ff high R, 85 C, PD falls: wake, steps | ff high R, -20 C, PD falls: wake, steps | worst peak after a short pulse at ff | ss, 1.62 V, -20 C, PD falls | Kept |
|---|---|---|---|---|---|---|
| 9 | attempt 8 with Xset2 and Xms 4/4 | 14.34, 2.31 | 14.27, 2.29 | 0.840 (200 ns, high R, 85 C) | 12.99 | no |
| 10 | as 9, pump Xwp and Xwp2 L=2 | 14.44, 2.37 | | 0.842 (50 ns, high R, 85 C) | 13.82 | no |
| 11 | as 9, pump L=4 | 14.58, 2.41 | | 0.873 (200 ns, high R, 85 C) | 15.12 | no |
| 12 | as 9, Xtd 4/20 | 12.41, 0.02 | 12.58, 0.24 | 1.001 (50 ns, high R, -20 C) | 10.96 | no |
| 13 | as 9, Xtd 2/20 | 13.44, 1.23 | 13.53, 1.32 | 0.928 (50 ns, high R, -20 C) | 12.22 | no |
| 14 | as 12 with Xtp | | 12.43, 0.04 | 0.887 (200 ns, high R, -20 C) | 10.94 | no |
| 15 | as 9, Xtd 3/20 with Xtp | 12.85, 0.55 | 12.88, 0.59 | 0.860 (200 ns, high R, -20 C) | 11.53 | no |
| 16 | as 13 with Xtp | 13.40, 1.19 | 13.46, 1.25 | 0.844 (200 ns, high R, -20 C) | 12.20 | yes |
| 17 | as 16, Xsc2 and Xsen2 30/1, well at VDD | 13.18, 0.93 | 13.01, 0.58 | 0.908 (200 ns, high R, -20 C) | 11.92 | no |
| 18 | as 16, Xsc2 30/1 only | 13.24, 0.99 | 13.26, 0.92 | 0.893 (200 ns, high R, -20 C) | 11.91 | no |
| 19 | as 16, Xsc2 and Xsen2 4/1, each in its own well | 13.25, 1.00 | 13.24, 0.90 | 0.848 (200 ns, high R, -20 C) | 11.83 | yes, built |
| 20 | as 19, CTAT sense diode Xsnd2 0.5/2 and floor Xm2s 1/2 | 13.61, 1.49 | 13.64, 1.52 | 0.815 (50 ns, high R, 85 C) | 12.04 | no |

Causes, in the order of the table:

9. The pump ran until TRIP had fallen far enough to turn on rst, so VBN peaked at 0.99 V
   and VBNF at 0.90 V at ff with high resistance and 85 C, against a final VBN of 0.66 V.
   VBNF then decayed through its filter for about 6 us and held the PTAT output copy
   away from its final current, so the steps before the output settled took 2.3 us.
10, 11. A weaker pump raised VBN more slowly, so TRIP fell later (0.78 and 1.48 us after
   PD at 85 C) and VBNF stayed at 0.87 and 0.83 V. The wake-up at the slow corner grew by
   0.8 and 2.1 us.
12. The wider trip device cleared the latch at 0.85 V of VBN and made every PD-fall case
   faster, but after a 50 ns pulse the latch, set by PD, was cleared again as soon as PD
   fell, because TRIP was still low from the running state. The bias wake then came only
   once the kick had set the latch again, after Xk1 had pulled VGP down with the cascodes
   off, so the legs overshot to 15 uA, the op-amp cut them off, and the kick fired three
   times. The same happened with Xtd 2/20 (attempt 13), only later.
14, 15. Holding TRIP high in power-down (Xtp) kept the latch set through the short pulses.
   With the wider trip devices the 200 ns pulse at ff with high resistance and -20 C
   still gave a PTAT overshoot to 14 uA followed by a second kick, and the CTAT kick drove
   VGC to 0.97 V against its final 1.20 V, so the CTAT output copy carried 4.7 uA for
   about 1.5 us.
17, 18. Wide cascodes in the VDD well gave Xsc1 171 mV, but their source diffusion slowed
   the CTAT sense node, so the CTAT kick released later and the 200 ns overshoot grew.
19. A small cascode in its own well at its source loses the body effect instead, and
   keeps the sense nodes as fast as in attempt 16.
20. The smaller CTAT sense devices removed the CTAT overshoot after the 200 ns pulse, but
   the PD-fall wake-up grew by 0.4 us and the mismatch of the CTAT floor, about 61 % of the
   CTAT current at ff with high resistance and -20 C, roughly doubled, which risks a CTAT
   kick left partly on while running.

In every attempt from 14 on, the PTAT legs still overshoot to about 9 times their
current after a short pulse at ff and -20 C, the op-amp cuts them off, and the kick
fires a second time within 0.5 us. In the built design the VREF peak that follows stays
within 5.4 % of the final value after the 200 ns pulse and within 1.1 % after the 50 ns
pulse, and the 1 us pulse of the bench gives no peak above the final value.
