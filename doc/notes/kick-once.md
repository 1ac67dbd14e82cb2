# One kick for each wake-up

The PTAT kick pulls VGP down and sources current into A while node K is high. K has a weak
pull-up of three L = 20 devices and two pull-downs in parallel:

| Path | Devices | Conducts |
|---|---|---|
| release | Xma (gate A) and Xms (gate SN, four times the sense diode) in aroref_startup | while the sensed copy of the PTAT legs, taken below its cascode, passes its floor and A is above about 0.5 V |
| hold | Xhw (gate WAKEB) and Xhv (gate VBN, half the density of Xnd) in aroref_bias | once the wake latch has cleared and while VBN stays near its running value |

The kick therefore ends on sensed leg current, as before. Xset2 holds the wake latch set
while K is high, so the latch clears only as the kick ends, and only once TRIP has seen
VBN above its final value. From then on the hold keeps K low through any dip of the leg
current that follows the hand-over to the op-amp. If the legs stay without current, the
seed copy stops, VBN falls to the level that the floor current alone sets, the hold lets
go and the kick fires again, so the macro cannot be held in its zero-current state.

## Cause

At ff with high resistance and capacitance, 1.98 V and -20 C, the kick fired twice after
every PD fall and every PD pulse. The traces below come from a copy of the wake_pd deck
with PD pulses of 100 ns, 300 ns, 500 ns, 1 us and 3 us (now benches/wake_pulses.sp), run
by `signoff sim` on the netlists of commit 2b97d58 with v(xdut.kick), VGP, VBN, WAKE and
SN saved. After the 100 ns pulse PD falls at 80.11 us and K rises to 1.76 V. The sensed
copy reaches its floor at 80.36 us, while the legs carry several times their current:
B stands at 1.02 V against 0.83 V on A, and the pump has lifted VBN to 0.93 V against
0.688 V final. The op-amp, with its tail biased from that VBN, drives VGP from 0.87 V to
1.71 V within 0.14 us and cuts the legs off. The sensed copy reads VGP, so it follows
that swing, SN falls below the floor, and K rises a second time to 1.18 V at 80.76 us.
The second kick overshoots the legs once more and VREF peaks at 0.8453 V, 5.1 % above the
final 0.8045 V (0.8387 V after 300 ns). After a full power-down the second kick reaches
0.74 V at 40.6 us and does not show on VREF, which is still charging. At 85 C and at the
signoff corners the dip after the hand-over stays above the floor and the kick fires
once.

The new wake_pd bench on the same netlists gives two kicks in each of its three cases at
ff_high_rc and -20 C and a peak of 0.84708 V after the 100 ns pulse, and one kick in
each case at 85 C (`signoff sim records/crossings.toml wake_pd --corner ff_high_rc -j 2
--samples 0`, aroref_bias of commit 2b97d58).

## Attempts

Each attempt was a copy of the netlists with aroref_bias edited, run with the pulse deck
by `signoff sim --samples 0` at the corners named. "Kicks" is the most kicks after any
fall of one run, and the peak and wake-up are the worst over the six falls of the run.

| Attempt | Change | Kicks | Worst peak (V) | Worst wake-up (us) | Kept |
|---|---|---|---|---|---|
| 0 | none | 2 at ff_high_rc, -20 C; 1 elsewhere | 0.8453 (ff_high_rc, -20 C, 100 ns) | 13.58 | |
| 1 | hold Xhw 0.42/1 on WAKEB and Xhv 1/4 on VBN | 1 | 0.8327 (ff_high_rc, 85 C, 300 ns) | 13.59 | yes |
| 2 | as 1 with Xhw always on | 0 after 100 ns at slow, 85 C | 0.8149 | 15.57 (slow, -20 C, 100 ns) | no |
| 3 | as 1 with Xhv 2/4 | 1 | 0.8322 (ff_high_rc, 85 C, 300 ns) | 13.60 | no |

Attempts 0 and 1 ran at tt, slow, fast and ff_high_rc, each at -20 and 85 C, attempts 2
and 3 at ff_high_rc at both temperatures, slow at both, fast at 85 C and tt at -20 C.

Without Xhw (attempt 2) the hold acts as soon as VBN is high, and a short pulse leaves
VBN charged. After 100 ns at the slow corner and 85 C the kick did not fire at all, and
the macro woke from the charge that the pulse had left, in 14.63 us, against 12.44 us
with the kick. Attempt 3 gives the same counts and times as attempt 1, but it halves the
margin that lets the kick start from the zero-current state.

## Margins of the hold

The hold must sink more than the pull-up of K at the running VBN and less at the VBN that
the floor current alone sets. A scratch deck placed, beside the running macro, one copy
of aroref_startup with A at VSS and VBPC at VDD (no sensed current) and K held at 30 mV,
and two copies of aroref_bias with WAKE held at VSS and K held at 0.2 V, one with its seed
gate on the macro's VGP and one with it at VDD. It ran by `signoff sim --samples 0` at
each corner on the netlists of commit e764f0f, read at 59 us. Currents are in uA.

| Corner | Temperature | Pull-up of K | Hold at the running VBN | Hold at the floor's VBN |
|---|---|---|---|---|
| tt | -20 C | 0.206 | 0.483 | 0.085 |
| tt | 85 C | 0.203 | 0.648 | 0.084 |
| slow | -20 C | 0.112 | 0.366 | 0.043 |
| slow | 85 C | 0.120 | 0.509 | 0.046 |
| fast | -20 C | 0.338 | 0.646 | 0.151 |
| fast | 85 C | 0.313 | 0.832 | 0.139 |
| ff_high_rc | -20 C | 0.338 | 0.519 | 0.151 |
| ff_high_rc | 85 C | 0.313 | 0.658 | 0.139 |

The running margin is smallest at ff with high resistance and -20 C (1.5 times), where
the PTAT current and with it the seed copy are lowest at the highest pull-up. The
zero-current margin is at least 2.2 times at every corner. Both hold currents and the
pull-up come from long devices, so mismatch moves these ratios by a few percent. In the
pulse runs of attempt 1, K stays below 0.19 V after the release at every corner.

## Figures of the built design

The signoff corners come from `signoff sim signoff/aroref.toml BENCH --corner CORNER -j 2
--samples 0` on commit e764f0f, one bench and one corner a run. Times are in us and
voltages in V.

| Corner | Temperature | wake_fall_us | wake_pulse_us (1 us) | wake_pulse_100ns_us | kicks_most | vref_peak_v (wake_pd) | wake_us (powerup) | vref_peak_v (powerup) | final VREF |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 C | 10.93 | 10.38 | 10.26 | 1 | 0.8017 | 9.12 | 0.8017 | 0.8017 |
| tt | 85 C | 10.75 | 10.28 | 11.00 | 1 | 0.8004 | 8.05 | 0.8004 | 0.8004 |
| slow | -20 C | 12.09 | 10.97 | 9.95 | 1 | 0.8001 | 9.36 | 0.8001 | 0.8001 |
| slow | 85 C | 11.74 | 10.83 | 12.28 | 1 | 0.7992 | 8.38 | 0.7984 | 0.7984 |
| fast | -20 C | 9.07 | 8.63 | 8.72 | 1 | 0.8033 | 7.71 | 0.8031 | 0.8031 |
| fast | 85 C | 9.19 | 8.80 | 9.29 | 1 | 0.8235 | 6.73 | 0.8022 | 0.8022 |

Every row of kick_fires is 1 as well. The worst wake-up is 12.28 us (slow, 85 C, after
the 100 ns pulse). The worst before was 11.75 us (slow, -20 C, after PD falls), which is
now 12.09 us. The startup deck starts at every corner and both
temperatures, with K at 5 to 13 mV at the end of the ramp. The other figures barely move:
active current 22.16 uA at tt, power-down current 0.724 nA at fast, PTAT loop phase margin
55.70 deg (fast, 85 C, against 55.67 before) and gain margin 16.87 dB (slow, -20 C), CTAT
loop phase margin 67.72 deg and gain margin 13.36 dB (both fast, -20 C), each from its own
bench on commit e764f0f. In power-down the
hold is open twice, because WAKEB is low with the latch set and VBN is at VSS, and both
hold devices are standard-Vt with L of at least 1 um.

The untrimmed mismatch rows at the slow corner and 27 C (`signoff sim
signoff/aroref.toml powerup --corner slow -j 2`, 40 samples) give a mean less and plus 3
sigma of 0.77591 and 0.82382 V, and every sample starts. The netlists before the change
give 0.77904 and 0.82295 V in the same run, and the netlists of commit e764f0f with the
gate of Xhw tied to VSS, so that the hold never acts, give 0.77591 and 0.82382 V again.
The two new devices take mismatch draws of their own and move the draws of every device
after them, so the samples differ, while the hold itself moves none of them.

On the restored resistor models (`make wake-restored`, with wake_pulse_100ns_us and
kicks_most added to the figures of records/restored.toml) the slow corner wakes in 13.34
us after PD falls at -20 C, 11.13 us after the 100 ns pulse, and 11.19 us after the ramp,
against 13.32 and 10.84 us before and the 17 us of that record. The kick fires once in
every case there.

`make wake-pulses` (records/wake_pulses.toml) runs the pulse deck at tt, slow, fast and
ff_high_rc, each at -20 and 85 C, and holds it to one kick after every fall and to the
20 us of wake_pd. Every case fires once. The worst wake-up is 13.59 us and the worst peak
0.8328 V, 3.7 % above the final 0.8034 V, both at ff_high_rc and 85 C (after 100 ns and
300 ns). At ff_high_rc and -20 C the peak after 100 ns falls from 0.8471 to 0.8123 V.

## Crossings

`make crossings` now runs wake_pd too. Its wake_pd, powerup and startup benches ran with
the commands of the target (`signoff sim records/crossings.toml BENCH --corner CROSSING
-j 2 --samples 0`) on commit e764f0f. The kick fires once in every wake_pd case at every
crossing and both temperatures, every crossing starts, and the worst wake_pd is 13.45 us
(ff_high_rc, 85 C).

One case is left. On the 10 us supply ramp at fs, 1.62 V and -20 C the kick fires twice,
both before and after this change (traces of a copy of the powerup deck with K saved).
After the first kick the legs fall back to about 3 % of their current while the op-amp
holds VGP at 1.24 V, and VBN stays at 0.635 V from the seed copy, near the level where the
hold lets go. The hold therefore delays the second kick by about 1 us, and the wake-up
after the ramp grows from 9.28 to 11.89 us and its peak from 0.8165 to 0.8274 V (2.9 %),
inside both limits. No row counts the kicks after the ramp.
