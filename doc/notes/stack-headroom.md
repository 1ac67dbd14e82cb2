# Headroom of the stacks

Every current source, cascode, tail and bias sink keeps at least 150 mV of VDS less
VDSAT, as the kit's model reports it, at 1.62 V with slow devices at -20 and 85 C and
with fast devices at 85 C. The margin is what a 100 mV trough of the interference sine
and the mismatch of a part need before a device leaves saturation.

## Cause

In the first cut VBPC came from a regular-threshold diode of W = 1 um and L = 8 um
that needed a VSG of about 1.49 V, so VBPC sat near 0.15 V against an NMOS sink on VBN.
The cascodes were regular threshold as well and needed a VSG of about 1.2 V at ss and
-20 C, which left the lvt sources 0.25 to 0.28 V. The sinks on VBN were W = 2 um and
L = 4 um, in moderate inversion with a VDSAT of 0.17 to 0.19 V at 85 C, and the tails
sat only 0.14 to 0.18 V above VSS under the lvt input pairs. No VBPC serves both the
sources and its own sink with regular-threshold cascodes at 1.62 V.

## Design

The cascodes of the legs, the output copies, the trim reference and the trim bits are
pfet_01v8_lvt, and so are the two sense cascodes of the start-up (xsen2, xsc2), which
are gated by VBPC. The trim steering switches are lvt too, so that a bit's cascode
drain sits at VREF and not at the VSG of a regular-threshold switch near 1.1 V.

VBPC comes from a wide-swing replica in aroref_bias. A copy of the PTAT source (xrs,
W = 30 um, L = 16 um, gate VGP) runs at half the density of the legs and sits in
triode. Below it three diode-connected lvt cascodes (xrc, xrc2 and xrc3, each
W = 0.42 um and L = 3 um) run at about 70 times the density of the leg cascodes, and
the NMOS sink xnc draws 1.65 uA, 1.5 times the bias diode. VBPC then follows the VSG
of the lvt cascodes and sits 0.26 V below VGP at tt. The replica's triode drop and the
cascode's extra VSG both grow with temperature and with fast devices, as the VDSAT of
the sources does. The replica cascodes are three separate minimum-width devices and
not one wider one, because the kit's narrow-width threshold shift is part of the extra
VSG: one device of W = 1.26 um moved the margin at ff, 1.62 V and 85 C from 161 to
142 mV. The replica current is three times what the headroom needs, so that VBPC rises
from VSS, where the wake latch holds it, to its final value within about 2 us.

The sinks on VBN are in weak inversion. The bias diode xnd is W = 64 um and L = 2 um.
The trip reference keeps a fifth of its density and the second-stage load of the
op-amp twice its current, as in the first cut. The op-amp tail is a quarter of the
diode (0.28 uA), so that the lvt pair in the core, which is drawn and keeps its size,
needs less VGS. The second stage is four times wider (W = 16 um), so that it runs at
the density of the mirror load and D2 stays at D1. With a quarter of the tail the
Miller capacitor is halved to 1 pF and the nulling resistor doubled (14 segments of the
1.41 um poly), which keeps the PTAT loop at 60 to 75 deg and the wake-up near its old
time. The CTAT OTA pair keeps its area at W = 40 um and L = 2 um, which lowers its VGS
by about 0.1 V, its mirror load is W = 4 um, and its tail is half of the diode
(0.55 uA), because the wider pair and the wider CTAT sources raised the CTAT loop gain.

At -20 C the CTAT current is the largest, so the CTAT sources (xpz, xpc and the sense
copy xsc1) are twice as wide, W = 40 um, with the CTAT copy ratio of 1.011 kept. The
output cascodes run at 1.5 and 2 times the density of the leg cascodes, so that their
sources sit higher and they keep 150 mV under VREF at ff, 1.62 V and 85 C. The trim
reference mirror (xdn, xdm) and its cascode xdc are four times wider.

In power-down the leg paths now hold two lvt devices in series, the L = 16 um source
and the cascode, both off. The architecture's rule asks for one off device that is not
lvt with L of at least 1 um in every path. The legs are the exception, because a
regular-threshold device anywhere in them costs the headroom that this change restores.

## Bench

Bench headroom (benches/headroom.tcl) powers the macro up on a 10 us ramp to the
corner's supply, with PD low and code 32, and reads vds and vdsat of every stack device
at 40 us. It finds the devices in $SIGNOFF_NETLIST by the gate nets and the drains
listed in benches/meas/headroom.tcl, so it works on extracted cells whose devices are
renumbered, provided those nets are labelled. It prints the start check, the number of
devices, margin_mv and a note that names the device with the least margin, and it
writes the whole table to headroom_devices.txt in the run folder.

## Attempts

Each figure is margin_mv of `signoff sim signoff/aroref.toml headroom --corner slow`
(with `--at temp=85` for 85 C) and of `signoff sim records/crossings.toml headroom
--corner ff_low_supply`, with the least device in parentheses.

| Design | ss, -20 C | ss, 85 C | ff, 85 C |
|---|---|---|---|
| first cut, commit 2b97d58 | 21.8 (xbias.xnc) | -31.0 (xctat.xtail) | -61.6 (xbias.xnc) |
| attempt 1: lvt cascodes, replica xrs W = 8 um and xrc W = 0.5 um, L = 1.5 um, weak-inversion sinks | 37.0 (xmir.xpc) | 106.7 (xmir.xdm) | 92.8 (xmir.xpo) |
| attempt 2: xrc L = 3 um, trim reference four times wider, narrower output cascodes, CTAT sources 1.5 times wider | 151.6 (xmir.xpc) | 164.0 (xamp.xtail) | 122.3 (xmir.xuc5) |
| attempt 3, commit cc4876d: xrs W = 10 um, CTAT sources twice as wide, OTA load W = 4 um | 167.1 (xmir.xpc) | 164.0 (xamp.xtail) | 160.7 (xmir.xuc5) |
| commit 491c0c1: attempt 3 with the CTAT OTA tail halved, the replica at three times its current and the Miller capacitor halved | 168.1 (xmir.xpc) | 164.0 (xamp.xtail) | 160.9 (xmir.xuc5) |

Attempts 1 and 2 ran on the working tree before commit cc4876d and were not committed.
Between attempts 2 and 3 the replica was swept over xrs W = 6 to 10 um and xrc of
0.42 um by 3 um or 0.5 um by 1.5 um. Narrower replica sources move the whole window
down fast (xrs W = 6 um left the ff case at 10 mV), so xrs is the knob and xrc sets
the spread over temperature.

Attempt 3 met the headroom but cost the loops and the wake-up, which the last row
restores without moving a margin by more than 1 mV. On commit cc4876d the CTAT loop
kept only 9.06 dB of gain margin at fast and -20 C (loop_ctat), so the CTAT OTA tail
was halved (commit 105cb20). On that commit wake_pd gave 16.3 to 17.3 us at tt and
18.5 to 19.4 us at slow, because VBPC climbed from VSS to 0.8 V on 0.55 uA and the PTAT
loop, with a quarter of the tail on the same 2 pF, crossed over at 67 to 108 kHz. A
Miller capacitor of 0.5 pF alone left the PTAT loop 31 to 44 deg, and with the nulling
resistor four times larger 8.5 dB of gain margin at slow, so commit 491c0c1 takes 1 pF
with twice the resistor.

The loop decks (benches/lib/loop.sp) and the noise deck start their operating point
from .nodeset values of a tt power-up. The values follow the new bias (VBN 0.481 V,
VBPC at VDD less 1.01 V, VGC at VDD less 0.696 V, the tails, the replica node and the
OTA's diode node), because with the old values the operating point of loop_ptat at tt
and -20 C landed on the false state with E2 near -1e9 V
(doc/notes/false-operating-point.md).

## Other rows after the re-bias

Every bench below ran once at each corner on commit 491c0c1 with
`signoff sim signoff/aroref.toml BENCH --corner CORNER -j 2` (interference_10m at the
slow corner only, tempco at tt only, tempco_rtc with -j 3), with the core extracted and the other cells as
schematics. The worst value of each row at that corner is given, with the first cut's
worst over the corners from the CI run of commit 19f31a6 for comparison.

| Row | Limit | tt | slow | fast | first cut |
|---|---|---|---|---|---|
| headroom (mV) | at least 150 | 172.4 | 164.0 | 179.7 | -31.0 at slow, 85 C (this bench on commit 2b97d58) |
| function_corners (V) | 0.752 to 0.848 | 0.8017 | 0.7992 | 0.8019 | 0.8001 to 0.8022 |
| untrimmed_spread, mean and 3 sigma (V) | 0.768 to 0.832 | | 0.7726 to 0.8228 | | 0.7790 to 0.8230 |
| untrimmed_start | 40 of 40 | | 40 of 40 | | 40 of 40 |
| wake_ramp (us) | at most 20 | 9.82 | 11.72 | 8.02 | 9.22 |
| wake_pd (us) | at most 20 | 10.82 | 13.54 | 11.27 | 11.75 |
| active_current (uA) | at most 35 | 21.29 | | | 22.2 |
| pd_current (nA) | at most 100 | | | 5.66 | 0.72 |
| ptat_loop_phase (deg) | at least 45 | 67.1 | 72.7 | 60.4 | 55.7 |
| ptat_loop_gain (dB) | at least 10 | 15.5 | 15.0 | 16.1 | 16.9 |
| ctat_loop_phase (deg) | at least 45 | 70.9 | 73.0 | 68.8 | 67.7 |
| ctat_loop_gain (dB) | at least 10 | 15.5 | 16.4 | 14.6 | 13.4 |
| startup | starts | starts | starts | starts | starts |
| supply_rejection (dB) | at least 50 | 55.5 | 53.8 | 55.9 | 61.1 |
| trim (mV) | at most 1.6 | 0.25 | 0.11 | 0.27 | 0.71 |
| tempco (ppm/C) | at most 50 | 27.2 | | | 26.0 |
| tempco_typical, stretch (ppm/C) | at most 25 | 26.5 | | | 26.0 |
| interference_10m (mV) | at most 5 | | 0.23 | | 0.19 |
| tempco_resistor_tc (ppm/C) | at most 50 | 25.8 | 29.8 | 22.9 | 30.1 |
| tempco_resistor_tc_typical, stretch (ppm/C) | at most 25 | 24.2 | | | 20.7 |

The power-down current rises eight times, to 5.66 nA, because the legs are now held off
by lvt devices alone. The sigma of the untrimmed spread rises from 7.32 mV (powerup at
the slow corner on commit 2b97d58) to 8.37 mV, and the supply rejection falls by 5 to 7 dB. Both rows are still
met.
The stretch row tempco_typical stays missed and listed in signoff/pending. The
restored stretch row keeps 0.8 ppm/C to spare, against 4.3 ppm/C before. At tt VREF(85 C)
less VREF(-20 C) is -1.81 mV as simulated (1.8 V) and +2.03 mV on the restored models,
and the CTAT gain was not centred again (doc/notes/ctat-gain-centring.md).

`make wake-restored` on the same design gives 14.77 us after PD falls and 12.65 us after
the supply ramp, both at -20 C, against the 17 us that the restored wake-up is held to
(13.32 and 10.84 us on commit 77dcb30, doc/notes/wake-up-time.md). The model bench, the
noise run and the trimmed-mismatch run were not run again.
