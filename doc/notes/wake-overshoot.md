# Overshoot of VREF after short PD pulses

When PD falls the CTAT kick (node K2 in aroref_startup) pulls VGC down from VDD through
Xk3 until the sensed CTAT current passes twice the pull-up of K2. The sense copy Xsc1
(gate VGC) feeds the sense diode Xsnd2 through the cascode Xsc2, and Xm2s, twice the
diode, releases K2. Xsc1 is a short device (W = 1 um, L = 4 um) at a tenth of the W/L of
the CTAT leg source Xpz, so that it follows VGC while the kick pulls it at about 2 V/us.
VREF then stays within 4 % of its final value after every PD fall and every PD pulse of
100 ns to 3 us (row wake_peak of signoff/aroref.toml, row wake_peak_pulses of
records/wake_pulses.toml, both at most 10 %).

## Cause

After the re-bias (commit 491c0c1) and the kick hold, VREF peaked at 0.9513 V, 18.4 %
above its final 0.8035 V, after the 300 ns pulse of the pulse deck at ff with high
resistance and capacitance, 1.98 V and 85 C, and 16.0 % after 100 ns at -20 C
(`signoff sim records/wake_pulses.toml wake_pulses --corner ff_high_rc -j 2 --samples 0`
on commit cfbd27c). The traces below come from a copy of that run's folder with VGC, Z,
K2, SN2 and the source nodes of the legs saved, run by ngspice with signoff's start-up
lines.

PD falls at 110.31 us. K2 rises at once and Xk3 pulls VGC from 1.91 V at about 2 V/us.
VGC passes its final 1.479 V at about 110.6 us, but Z and SN2 stay near 0 V until
110.63 us, and the drain of Xpz (node SZ) is pulled to -0.42 V at 110.57 us. The sources
Xpz (W = 40 um, L = 16 um) and Xsc1 (then W = 4 um, L = 16 um) take the charge of their
channels partly through their drains while their gate falls, and at 2 V/us on that much
gate the charge exceeds their drain current. The kick therefore sees no CTAT current
and holds VGC down to 1.265 V at 110.77 us, 214 mV below its final value. Z then rises
to 1.65 V, and VGC comes back only at the slew of the CTAT OTA, whose tail the re-bias
halved, about 25 mV/us on the 12.8 pF of Xcg, the gate of Xpz and the output filter.
The CTAT output copy runs hot for about 4 us and VREF peaks at 112.56 us. A copy with
the gate of Xsc2 tied to VSS behaved the same, so the cascode is not the cause.

The PTAT side adds little: in the same run VGP stays above its final value while VREF
peaks.

## Attempts

Each attempt changes aroref_startup and was run by `signoff sim CONFIG BENCH --corner
CORNER -j 1 --samples 0`, with the overshoot given in percent of the final VREF.
Attempts 1 and 2 ran on the working tree before commit dd1f41b and were not committed.

| Attempt | Change | Worst overshoot | Worst wake-up | Kept |
|---|---|---|---|---|
| 1 | Xk3 L = 8 um, a quarter of the pull | 0.10 % (wake_pd, fast, -20 C) | 15.77 us (wake_pd, slow, -20 C, 1 us pulse) | no |
| 2 | Xsc1 W = 1 um, L = 4 um, decks at their 20 ns step | 3.9 % (wake_pd, fast, 85 C, 100 ns) | no start at ff_high_rc, -20 C (wake_pulses) | no |
| 3 | as 2, wake decks held to a 10 ns step | 3.84 % (wake_pulses, fast, 85 C) | 13.77 us (wake_pulses, slow, -20 C) | yes, commit dd1f41b |

Attempt 1 slows the kick until the drains keep up. At ff with high resistance and
capacitance VREF no longer rises above its final value (a copy of the pulse run's folder
with Xk3 edited, up to the 300 ns pulse), but at the slow corner VGC must
fall to 0.79 V, 0.83 V below VDD, and the kick then takes 3 us, so wake_pd grows by
2.1 us against attempt 2, to 15.8 us.

Attempt 2 releases the kick once VGC is near its final value, and VGC undershoots by
87 mV after the 100 ns pulse at ff_high_rc and 85 C, which the OTA recovers in about
0.4 us. The pulse run at ff_high_rc and -20 C then ended with VGP at -0.41 V and VREF at
1.93 V. One Newton step of 20 ns, as the latch cleared after the 1 us pulse (171.30 us),
put the inner nodes of the op-amp's nulling resistor at hundreds of volts (822 V at
RZ7), on the branch of the res_xhigh_po model where its resistance turns negative, and
the run stayed there. The same deck with a step of
10 ns or 5 ns runs through that case, so wake_pd and wake_pulses now hold their step to
10 ns.

The fix suggested for this fault, the OTA tail back at the bias diode's current with
Xcg halved, was tried on a copy of the netlists only: it left 8.1 % after 100 ns at
ff_high_rc and 85 C, and it doubles the OTA's transconductance over a smaller
capacitor, while the CTAT loop kept only 9.06 dB of gain margin at fast and -20 C with
the tail alone restored (commit cc4876d, doc/notes/stack-headroom.md).

## Figures of the built design

`signoff sim signoff/aroref.toml wake_pd --corner CORNER -j 1 --samples 0` on commit
dd1f41b, and `signoff sim records/wake_pulses.toml wake_pulses --corner CORNER -j 1
--samples 0` on the same cells and decks just before that commit, each at -20 and 85 C.
The overshoot (vref_peak_pct) and the wake-up (wake_us) are the worst of the cases of
the run. ff_high_rc is not a corner of wake_pd.

| Corner | Temperature | wake_pd overshoot | wake_pd wake-up | wake_pulses overshoot | wake_pulses wake-up |
|---|---|---|---|---|---|
| tt | -20 C | 0.02 % | 10.90 us | 0.02 % | 11.18 us |
| tt | 85 C | 0.01 % | 11.24 us | 0.01 % | 11.24 us |
| slow | -20 C | 0.00 % | 13.55 us | 0.00 % | 13.77 us |
| slow | 85 C | 0.07 % | 13.68 us | 0.07 % | 13.76 us |
| fast | -20 C | 0.17 % | 8.62 us | 0.18 % | 8.63 us |
| fast | 85 C | 2.77 % | 8.67 us | 3.84 % | 8.67 us |
| ff_high_rc | -20 C | | | 0.00 % | 13.28 us |
| ff_high_rc | 85 C | | | 2.99 % | 13.58 us |

Before the change the same runs gave 14.1 % (wake_pd, fast, 85 C, 100 ns) and 18.4 %
(wake_pulses, ff_high_rc, 85 C, 300 ns). The kick fires exactly once after every fall
in every run (kicks_most and kicks_least are 1).

## Other rows after the change

Each bench below ran with `signoff sim signoff/aroref.toml BENCH --corner CORNER -j 1
--samples 0` on commit dd1f41b (the loop benches on commit 416a69e, whose decks take a
transient operating point), at -20 and 85 C where the row names them. The worst value of
each row at that corner is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_corners (V) | 0.752 to 0.848 | 0.8017 | 0.7992 | 0.8019 |
| wake_ramp (us) | at most 20 | 10.90 | 12.58 | 9.22 |
| wake_pd (us) | at most 20 | 11.24 | 13.68 | 8.67 |
| kick_once, kick_fires | exactly 1 | 1 | 1 | 1 |
| startup | starts | starts | starts | starts |
| active_current (uA) | at most 35 | 21.38 | | |
| pd_current (nA) | at most 100 | | | 5.85 |
| supply_rejection (dB) | at least 50 | 55.5 | 53.8 | 55.9 |
| ptat_loop_phase (deg) | at least 45 | 67.4 | 73.0 | 60.7 |
| ptat_loop_gain (dB) | at least 10 | 15.5 | 15.2 | 16.6 |
| ctat_loop_phase (deg) | at least 45 | 70.7 | 72.8 | 68.5 |
| ctat_loop_gain (dB) | at least 10 | 15.3 | 16.3 | 14.5 |

The untrimmed rows at the slow corner and 27 C (`signoff sim signoff/aroref.toml powerup
--corner slow --at temp=27 -j 1`, 40 samples) give a mean less and plus 3 sigma of
0.76871 and 0.82440 V, and every sample starts. The cells of commit cfbd27c give the same
two values in the same run, so the change moves no sample, and the lower end, 0.7 mV
inside the limit of 0.768 V, is that of the merged design. wake_ramp at 27 C grows from
11.77 to 12.37 us in the same pair of runs.

Row headroom at the slow corner (`signoff sim signoff/aroref.toml headroom --corner slow
-j 1 --samples 0`) gives -33.4 mV at -20 C and -49.1 mV at 85 C, both from xbias.xhv, the
hold device of the kick on VBN, whose drain sits near the kick node at 3 mV while the
macro runs. It is a switch, not a current source, but it is gated by VBN and so counted
by the bench. Without it the least margins are 168.0 mV (xmir.xpc, -20 C) and 164.0 mV
(xamp.xtail, 85 C), as before the kick hold, and the new sense copy xsc1 keeps 222.6 and
398.5 mV. aroref_bias is unchanged here, so the row fails the same way on commit cfbd27c
(not run), and it stays open.

On the restored resistor models (`make wake-restored`, records/restored.toml, slow
corner, held to 17 us) commit 3e29db3 wakes in 15.15 us after PD falls and 14.18 us after
the ramp at -20 C, and in 11.74 and 10.73 us at 85 C. The cells of commit cfbd27c, run
with the same decks and configuration at -20 C only, give 14.81 and 13.76 us, so the
short sense copy costs 0.34 and 0.42 us there, and the merge of the re-bias and the kick
hold had already taken the record from the 13.34 us of doc/notes/kick-once.md to
14.81 us.
