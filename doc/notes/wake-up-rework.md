# Wake-up rework: traces and prototype attempts

## Present sequence

The wake_pd bench applies PD falling at 40 us and then a 1 us PD pulse at 80 us, and
row wake_pd takes the worse of the two wake-ups. On the present netlists it gives the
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

The traces come from ngspice run by hand on the run.sp and cells.spice that the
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

## Attempts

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
