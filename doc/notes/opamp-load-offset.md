# Op-amp load offset

The yield terms of the model bench put the pfet_01v8_lvt mirror load of aroref_amp
(W = 2 um, L = 10 um) at 0.86 mV sigma referred to the op-amp input, against 0.61 mV for
the input pair. The op-amp then stood at 1.05 mV sigma, while the untrimmed budget of the
architecture gives it 0.7 mV with the load included. The load was sized as if its share
were 0.2 mV, a figure that the kit's matching constant does not support.

## Sizing rule

The load's share at the input is its threshold mismatch times gm_load/gm_pair, with a
mismatch of 10.89 mV·um · sqrt(2/(W L)) for the pair of load devices. At 0.55 uA a side
the load sits in strong inversion (gm/Id of 5.5 at tt and 27 C, against 22 for the input
pair). There gm_load grows as sqrt(W/L), so the share falls as 1/L and does not depend on
W. The kit bins pfet_01v8_lvt only up to L = 20.2 um, which leaves a floor of about
0.43 mV in strong inversion. A wider load moves towards moderate inversion, where the
share falls again, but slowly, because gm/Id rises towards that of the pair. A 24/20 load
gives 0.34 mV at tt and 0.39 mV at slow and -20 C with 3.7 pF of gate on D1. Extrapolated
from the 16/20 and 24/20 operating points, a share of 0.3 mV at L = 20 um takes a width
of about 45 um at tt and 70 um at slow, which puts 7 to 11 pF of gate on D1. Nothing
within the kit's bins reaches 0.3 mV with a single load device at a size that the PTAT
loop can carry.

The second stage xcs must keep the current density of the load, so that D2 sits at D1
and the systematic offset stays small. A narrower or longer load raises its VSG, and xcs
then loses gm, which is what sets the PTAT loop's phase margin. A wider load lowers its
VSG and lets xcs grow.

## Candidates

Operating points and loop margins were taken from the loop_ptat deck in a scratch clone
of commit 7a1c478 with only aroref_amp changed, extracted core, at tt, slow and fast,
-20 and 85 C. The share is given at tt and 27 C, where the model bench reads gm/Id, and at slow and -20 C, where it is largest. The
spare is the drain-source voltage of the input pair above its saturation voltage at slow,
1.62 V and -20 C.

| Load W/L (um) | xcs W/L (um) | Share tt (mV) | Share slow (mV) | Gate on D1 (pF) | Mirror pole (MHz) | Pair spare (V) | Worst phase margin (deg) | Worst gain margin (dB) |
|---|---|---|---|---|---|---|---|---|
| 2/10 | 4/4 | 0.86 | 0.98 | 0.22 | 2.56 | 0.40 | 55.7 | 16.9 |
| 2/20 | 4/8 | 0.47 | | 0.46 | 0.95 | | 43.5 | 19.5 |
| 4/20 | 4/4 | 0.43 | 0.50 | 0.88 | 0.65 | 0.40 | 55.6 | 16.9 |
| 8/20 | 6/4 | 0.40 | 0.47 | 1.59 | 0.47 | 0.47 | 59.1 | 15.1 |
| 12/20 | 10/4 | 0.38 | 0.44 | 2.19 | 0.40 | 0.51 | 62.4 | 13.3 |
| 16/20 | 15/4 | 0.37 | 0.42 | 2.73 | 0.35 | 0.53 | 64.0 | 12.1 |

The mirror pole is gm_load over the gate capacitance on D1 at tt and 27 C. The 2/20 load
misses the phase margin because xcs loses gm, and at slow and -20 C its operating point
lands on a state with no loop action. The 4/20 load with xcs unchanged keeps the phase
margin with its mirror pole at 0.65 MHz, because that pole comes with a zero at twice its
frequency. The gain margin falls as the load widens. For the 12/20 load at slow and
-20 C the unity-gain frequency rises from 0.21 to 0.28 MHz and the phase crossover falls
from 1.95 to 1.75 MHz.

An 8/20 load with xcs of 7.5/4 started in neither the tt nor the fast loop_ptat run at
-20 C, because the operating point landed on the zero-current state. The same load with
xcs of 6/4 starts at every corner.

## The 12/20 candidate

With the load at W = 12 um and L = 20 um (240 um² a device) and xcs at W = 10 um and L = 4 um,
V(A) sits within 50 uV of V(B) at every corner and temperature, and at -0.2 uV at tt and
27 C. The op-amp's input-referred sigma becomes sqrt(0.61² + 0.38²) = 0.72 mV at tt.

The offset that the old sizing left (86 uV at tt and 27 C) lowered VREF by about
0.55 mV, and the CTAT gain had been centred with it present. Without it the untrimmed
VREF at tt rises by 0.57 mV, the box coefficient as simulated rises by about 4 ppm/C and
the coefficient on the restored resistor models falls by about 4.5 ppm/C at slow. The
worse of the two is about the same as before, but the typical stretch row as simulated
moves further from its 25 ppm/C.

## Wake-up after a supply ramp

The gate capacitance on D1 rises from 0.22 to 2.19 pF. During the supply ramp the load's
gate-source capacitance holds D1 near VDD, while the pair pulls D1 down with only a small
tail current. In the powerup deck at tt and -20 C the mirror output is still off at the
end of the ramp, D2 falls to 0.72 V, xcs drives VGP towards VDD, the PTAT legs lose their
current and the start-up kick fires a second time. wake_ramp at the slow corner and -20 C
rises from 9.22 to 13.26 us, and to 15.33 us on the restored resistor models
(records/restored.toml), against the 17 us held there. The wake-up after PD falls
changes by less than 0.4 us, but at the fast corner and -20 C VREF now peaks 3.1 % above
its final value after PD falls.

## The 4/20 candidate

The 4/20 load keeps the current density of the 2/10 load, so xcs and the systematic
offset stay nearly as they were (VREF at tt moves by -0.28 mV). It was run through the
powerup bench at every corner, loop_ptat at every corner, the 40-sample untrimmed run,
the model bench at tt and the restored-model wake-up runs (signoff sim in a scratch
clone of commit 4357beb with only aroref_amp changed, extracted core).

| Figure | 2/10 load (CI run of f1b6a1f) | 4/20 load |
|---|---|---|
| wake_ramp, slow, -20 C | 9.22 us | 12.67 us |
| powerup on the restored models, slow, -20 C | | 12.95 us |
| wake_pd on the restored models, slow, worst | 13.32 us | 13.01 us |
| PTAT loop, worst phase margin | 55.7 deg | 55.6 deg |
| PTAT loop, worst gain margin | 16.9 dB | 16.9 dB |
| untrimmed VREF, 40 samples, slow, 27 C, mean ± 3 sigma | 0.7790 to 0.8230 V | 0.7830 to 0.8198 V |
| model: untrimmed sigma at tt | 7.87 mV | 6.35 mV |
| model: parts within 50 ppm/C after trim, as simulated | 78.3 % | 83.9 % |
| model: the same on the restored resistor models | 70.5 % | 74.6 % |

## Decision

Neither candidate is built into the macro. The yield after trim has no row of the
specification, while the wake-up after a supply ramp does, and both candidates spend
3.5 to 4 us of its margin at the slow corner because the larger gate on D1 makes the
start-up kick fire twice on the ramp. The gain in yield is also bounded by the other
terms of the estimate: the CTAT output copy (2.5 mV at VREF per sigma, CTAT-shaped)
turns into slope after trim as the op-amp offset does. The next revision should take
the 4/20 load together with a start-up that holds the kick through the ramp, and the
CTAT copy at a larger area.

## The re-biased op-amp

After the re-bias of doc/notes/stack-headroom.md the tail carries 0.28 uA, 0.14 uA a
side, and the 2/10 load moved towards weak inversion. At the slow corner its gm/Id is
12.2 at -20 C and 8.7 at 85 C, and its share at the input is 1.44 and 1.32 mV against
0.61 mV for the pair. The 40-sample untrimmed run at the slow corner and 27 C gave 0.76871
to 0.82440 V, only 0.7 mV inside the lower limit, and the model bench at tt gave an
untrimmed sigma of 9.64 mV.

A load of lower W/L and the same area cuts the share, because it moves back towards
strong inversion. The operating points below are from the loop_ptat deck at the slow
corner with only the load and xcs changed, xcs at the load's density. The pair spare is
the drain-source voltage of the input pair above its saturation voltage at -20 C.

| Load W/L (um) | xcs W/L (um) | Share, -20 C (mV) | Share, 85 C (mV) | Load VSG, -20 C (V) | Pair spare (V) |
|---|---|---|---|---|---|
| 2/10 | 16/4 | 1.44 | 1.32 | 0.76 | 0.52 |
| 1/20 | 3.7/4 | 0.85 | 0.76 | 0.90 | 0.37 |
| 1.5/20 | 5.5/4 | 0.83 | 0.74 | 0.85 | 0.42 |
| 2/20 | 7.4/4 | 0.80 | 0.72 | 0.82 | 0.45 |

The 1/20 load gives nearly the whole gain without more gate on D1, so both attempts
take it. A load of lower W/L also sources less current when the pair is overdriven, and
xcs at its density pulls VGP up more slowly, which is what the wake-up after a short PD
pulse needs.

Each figure below comes from `signoff sim signoff/aroref.toml BENCH --corner CORNER`
on the working tree over commit 3f4736b with only aroref_amp changed, extracted core.
The attempts were not committed on their own.

### Attempt 1

The load at W = 1 um and L = 20 um, xcs at W = 3.7 um and L = 4 um, the second-stage
load nl unchanged. The untrimmed run gave 0.77734 to 0.81759 V and the model bench 7.28 mV
of untrimmed sigma with 82.2 % of parts within 50 ppm/C after trim (70.2 % on the
restored resistor models). The PTAT loop kept 50.8 deg (fast, 85 C) and 19.9 dB (slow,
-20 C). The attempt was dropped because wake_peak failed at 14.3 % at the fast corner and
85 C after the 100 ns PD pulse, and wake_pd rose to 17.5 us.

After the pulse the wake latch pumps VBN, and the tail pulls D1 to 0.80 V and D2 to
0.61 V (1.25 and 1.15 V with the 2/10 load). xcs, a quarter of its old width, takes
longer to pull VGP up from the kick, so the legs carry too much current for about 1 us.
Hand runs of the wake_pd deck of that case gave the peak of VREF after the 100 ns pulse
for other sizes.

| Load W/L (um) | xcs W/L (um) | nl W (um) | Peak after the 100 ns pulse |
|---|---|---|---|
| 2/10 | 16/4 | 128 | 2.8 % |
| 1/20 | 3.7/4 | 128 | 14.3 % |
| 2/20 | 7.4/4 | 128 | 10.5 % |
| 1.5/15 | 7.4/4 | 128 | 9.6 % |
| 1/20 | 7.4/4 | 256 | 9.9 % |
| 1/20 | 11.1/4 | 384 | 6.8 % |
| 1/20 | 16/4 | 128 | 5.7 %, VREF 11 mV low |

A wider xcs with the old current leaves D2 away from D1, and the systematic offset moved
VREF by 11 mV, so xcs keeps the density of the load and the second stage gets more
current instead.

### Attempt 2

The load at W = 1 um and L = 20 um, xcs at W = 11.1 um and L = 4 um, and nl three times
wider (W = 384 um), so that the second stage carries three times its current at the
load's density. The untrimmed run gave 0.77751 to 0.81772 V and the model bench 7.28 mV
with 81.0 % within 50 ppm/C (72.1 % restored). The PTAT loop kept 77.2 deg and 11.7 dB,
wake_pd 15.96 us at worst with an overshoot of 6.75 % (fast, 85 C), wake_ramp 14.28 us
(slow, -20 C), supply_rejection 52.8 dB at slow, and active_current rose to 27.25 uA.
The attempt was dropped because the PD pulses of the wake_pulses record
(`signoff sim records/wake_pulses.toml wake_pulses --corner ff_high_rc -j 2 --samples 0`)
took 20.80 us at 85 C after the 100 ns pulse, against 20 us and the 13.58 us of the
2/10 load. Hand runs of that deck gave 15.3 us at worst and a 3.3 % overshoot for a
1.4/14 load with xcs at 14.7/4 and nl at twice its width, and 17.2 us for the 1/20 load
with four times the second-stage current.

### Attempt 3, kept

The load at W = 1.5 um and L = 15 um (22.5 um² a device, W/L of 0.1), xcs at
W = 14.7 um and L = 4 um, and nl twice as wide (W = 256 um, four times the bias diode).

| Row | Limit | 2/10 load | Attempt 3 | Run |
|---|---|---|---|---|
| untrimmed_spread, mean and 3 sigma (V) | 0.768 to 0.832 | 0.76871 to 0.82440 | 0.77474 to 0.82007 | powerup, slow, 27 C, 40 samples |
| untrimmed_start | 40 of 40 | 40 of 40 | 40 of 40 | the same run |
| function_typical (V) | 0.768 to 0.832 | | 0.79996 | the same run |
| wake_ramp, slow, 27 C (us) | at most 20 | 12.37 | 12.95 | the same run |
| ptat_loop_phase, worst (deg) | at least 45 | 60.7 | 71.5 (fast, 85 C) | loop_ptat, every corner |
| ptat_loop_gain, worst (dB) | at least 10 | 15.2 | 12.4 (slow, -20 C) | loop_ptat, every corner |
| wake_pd, worst (us) | at most 20 | 13.68 | 14.38 (slow, 85 C) | wake_pd, every corner |
| wake_peak, worst (%) | at most 10 | 2.77 | 5.60 (fast, 85 C) | wake_pd, every corner |
| kick_once and kick_fires | 1 | 1 | 1 | wake_pd, every corner |
| wake_pulses, ff_high_rc (us) | at most 20 | 13.58 | 14.51 (85 C) | wake_pulses record, ff_high_rc |
| wake_peak_pulses, ff_high_rc (%) | at most 10 | 3.84 | 3.83 (85 C) | the same run |
| supply_rejection (dB) | at least 50 | 53.8 | 53.4 | supply_rejection, slow |
| active_current (uA) | at most 35 | 21.38 | 24.32 | current, tt |
| pd_current (nA) | at most 100 | 5.85 | 6.36 | current, fast |

The figures of the 2/10 load are those of doc/notes/wake-overshoot.md (commit dd1f41b,
the loop benches on commit 416a69e), with the untrimmed run and wake_ramp at 27 C from
the same note. The second stage costs 2.9 uA more at tt. Row startup starts at the
slow corner. Row headroom at the slow corner still fails only on xbias.xhv
(doc/notes/wake-overshoot.md), and without it the least margins are 168.2 mV (xmir.xpc,
-20 C) and 163.6 mV (xamp.xtail, 85 C). The input pair keeps 0.37 V to spare at slow and
-20 C with the 1/20 load (loop_ptat operating point), whose VSG is larger than that of
the 1.5/15 load. The model bench, wake_ramp at -20 and 85 C, the CTAT loop, trim and the
restored-model wake-up were not run on attempt 3.
