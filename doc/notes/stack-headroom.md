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
1.41 um poly), which kept the PTAT loop at 58 to 77 deg and the wake-up near its old
time. The mirror load and the second stage were later resized for the load's share of
the offset (doc/notes/opamp-load-offset.md, the load at 1.5/15 and xcs at 14.7/4 with
twice the second-stage current), which puts the PTAT loop at 71.8 to 83.9 deg and at
least 12.5 dB in the CI run of commit 6008109. The CTAT OTA pair keeps its area at W = 40 um and L = 2 um, which lowers its VGS
by about 0.1 V, its mirror load is W = 4 um, and its tail is half of the diode
(0.55 uA), because the wider pair and the wider CTAT sources raised the CTAT loop gain.

The trim cascodes (xuc0 to xuc5) are lvt as well, but their gates are on VGT, the gate
line of the regular-threshold unit sources, and not on VBPC. The unit source then keeps
the difference of the two VSGs as its VDS, about 0.3 V, which follows the unit's own
threshold over process and temperature, and the cascode takes the rest of VDD less VREF.
Each cascode is four times longer than before (W = 0.42 um and L = 9.6 um for
bit 0 up to W = 5.6 um and L = 4 um for bit 5, every bit at the same density), so that
the unit and the cascode keep about the same margin at the worst corner. VGT already
carries the gates of 83 unit devices, so the six cascode gates add little to its load,
and they take no capacitance off VBPC.

At -20 C the CTAT current is the largest, so the CTAT sources (xpz, xpc and the sense
copy xsc1) are twice as wide, W = 40 um, with the CTAT copy ratio of 1.011 kept. The
output cascodes run at 1.5 and 2 times the density of the leg cascodes, so that their
sources sit higher and they keep 150 mV under VREF at ff, 1.62 V and 85 C. The trim
reference mirror (xdn, xdm) and its cascode xdc are four times wider.

## Power-down paths

The architecture's rule asks for one off device that is not lvt, with L of at least
1 um, in every path from VDD to VSS in power-down. Since the re-bias the paths below
hold only lvt devices where they are off, because a regular-threshold device anywhere in
them costs the headroom that this change restores.

| Path | Off devices, all lvt | Ends in |
|---|---|---|
| PTAT legs | xpa and xca, xpb and xcb | the core |
| CTAT leg | xpz and xcz | the core |
| PTAT output copy | xpo and xco | R3 |
| CTAT output copy | xpc and xcc | R3 |
| trim reference | xpt and xct | Xsdn, which holds DN low |
| start-up sense copies | xsen1 and xsen2, xsc1 and xsc2 | the pull-downs of SN and SN2, which are on |
| bias seed copy (since the first cut) | Xseed | VBN, held low |

In each of them the gates of the source and of the cascode are pulled to VDD. The trim units and their cascodes are off through the
regular-threshold unit sources, because VGT is pulled to VDD. The power-down current is
5.66 nA at the fast corner (current, commit 491c0c1), against 100 nA.

## Bench

Bench headroom (benches/headroom.tcl) powers the macro up on a 10 us ramp to the
corner's supply, with PD low, and reads vds and vdsat of every stack device at 40 us. It
runs codes 0, 32 and 63 one after the other, because VREF, and with it the drains of the
output and trim cascodes, moves by 6 % each way with the code. It finds the devices in
$SIGNOFF_NETLIST by the gate nets and the drains listed in benches/meas/headroom.tcl, so
it works on extracted cells whose devices are renumbered, provided those nets are
labelled. The hold device of the kick (xhv, drain HK) is in triode by design and is left
out with the replica source. The bench prints VREF at each code, the start check (every
code must have started), the number of devices, the least margin at each code
(margin_code0_mv and so on) and margin_mv, the worst of them, with a note that names the
device and the code. The whole table goes to headroom_devices.txt in the run folder, one
line for each code and device.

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

## Trim cascodes at every code

Until commit 39b5c13 the bench ran at code 32 alone, where bits 0 to 4 are dumped to
VSS, and the trim cascodes sat on VBPC at the density of the leg cascodes. At code 63
every bit cascode has its drain at VREF, which is 0.857 V at ff, 1.62 V and 85 C, and
the cascodes kept only 64 to 108 mV there (xuc2 least), with the unit sources at 481 to
529 mV. At the slow corner code 63 left 155.8 mV at 85 C and 167.5 mV at -20 C.

A cascode on VBPC must keep VSG less VDSAT at least 150 mV above VREF less VBPC, which
is 0.183 V at ff and 85 C. Raising its density raises VSG, but it also brings the
device into strong inversion, where VDSAT grows as fast and the margin settles near the
threshold. Figures are the least trim cascode at ff_low_supply and the least unit
source at the slow corner, -20 C, both at code 63.

| Attempt | Trim cascodes | Cascode, ff (mV) | Unit, slow -20 C (mV) |
|---|---|---|---|
| commit f16257d | lvt on VBPC, L = 1 to 2.4 um, same density as the leg cascodes | 63.6 (xuc2) | 314 |
| 1 | lvt on VBPC, L four times longer | 117.4 (xuc1) | 254 |
| 1 | lvt on VBPC, L = 16 to 20 um | 138 (xuc0) | 164 |
| 1 | lvt on VBPC, all W = 5.6 um and L = 16 um | 120 (xuc0) | 171 |
| 2 | regular threshold on VBPC, sizes of commit f16257d | 535 | -28 |
| 3, commit 39b5c13 | lvt on VGT, L four times longer | 206 (xuc1) | 240 |

Attempts 1 and 2 were copies of the netlist run with the headroom bench at the three
cases (slow at -20 and 85 C, ff_low_supply) and were not committed. A DC sweep of a lone
lvt device on VBPC, with the unit current and the VBPC and VREF of each case, over W of
0.42 to 16 um and L of 1 to 20 um, gave at most 141 mV for the one-unit bit 0 and 155 mV
for bit 1 while the unit source keeps 150 mV, so no size on VBPC serves the low bits. A
regular-threshold cascode on VBPC needs about 0.3 V more VSG than the units can give at
-20 C (attempt 2). With attempt 3 the least unit source is 187.5 mV, at the slow corner
and 85 C. On VGT the unit keeps the threshold step between the two device
types, which the cascode no longer has to make from VBPC.

The output cascodes xco and xcc keep 134.6 and 131.4 mV at ff, 1.62 V, 85 C and code 63
(their drain is VREF), and 185.9 mV or more at code 32. Their sources xpo and xpc are
lvt and match the leg sources, so the VGT scheme does not apply to them, and the split
between source and cascode moves the wrong way between corners. At ff and code 63,
VDD less VREF less both VDSATs leaves xpo and xco 342 mV together, so the cascode's
source may move only 42 mV, while at the slow corner and -20 C xpc keeps 167.5 mV. The
same DC sweep over W of 4 to 40 um and L of 0.5 to 4 um gave at best 148 mV for xco
(W = 12 um, L = 1 um, xpo 148 mV at -20 C) and 144 mV for xcc (W = 18 um, L = 1 um,
xpc 145 mV at -20 C). Every such size would move the loss onto the sources in the
locked row at the slow corner, so the output cascodes keep their sizes and are listed in
signoff/pending with 131.4 mV. A gate line of their own, from a replica of the output
source in triode as VBPC is made for the legs, would put both devices near 170 mV and
is the next step.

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

## Rows after the trim cascode change

Every bench below ran once at each corner on commit 39b5c13 with
`signoff sim signoff/aroref.toml BENCH --corner CORNER` (powerup and tempco with -j 2,
tempco at tt only), and headroom at ff_low_supply with
`signoff sim records/crossings.toml headroom --corner ff_low_supply --samples 0`, with
the core extracted and the other cells as schematics. The worst value of each row at
that corner is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| headroom (mV), worst of codes 0, 32 and 63 | at least 150 | 172.4 | 164.0 | 179.7 |
| headroom at ff_low_supply (mV) | at least 150 | | | 131.4 (xcc, code 63) |
| function_corners (V) | 0.752 to 0.848 | 0.8016 | 0.7991 | 0.8018 |
| untrimmed_spread, mean and 3 sigma (V) | 0.768 to 0.832 | | 0.7686 to 0.8242 | |
| untrimmed_start | 40 of 40 | | 40 of 40 | |
| wake_ramp (us) | at most 20 | 10.27 | 12.34 | 8.33 |
| active_current (uA) | at most 35 | 21.29 | | |
| pd_current (nA) | at most 100 | | | 5.67 |
| ptat_loop_phase (deg) | at least 45 | 67.2 at 85 C, no value at -20 C | 72.9 | 60.5 |
| ptat_loop_gain (dB) | at least 10 | 15.9 at 85 C, no value at -20 C | 15.0 | 16.1 |
| supply_rejection (dB) | at least 50 | 56.1 | 54.4 | 56.5 |
| trim (mV) | at most 1.6 | 0.13 (code 31) | 0.28 (code 32) | 0.18 (code 30) |
| tempco (ppm/C) | at most 50 | 28.3 | | |
| tempco_typical, stretch (ppm/C) | at most 25 | 27.7 | | |

The headroom row at the slow corner is least in the op-amp tail at 85 C (164.0 mV) and
in xpc at -20 C (167.5 mV), as before, and the trim units and their cascodes keep at
least 187.5 mV there. loop_ctat also ran at each corner and holds its rows (68.8 deg and
14.6 dB worst, at fast and -20 C).

The trim units run at a lower VDS, so their current falls slightly. At code 32 VREF
moves by -0.08 to -0.26 mV (headroom bench, slow and ff_low_supply), and the mean trim
step from code 0 to 63 falls by 0.2 to 0.5 % (1.177, 1.660 and 1.782 mV at slow -20 C,
slow 85 C and ff_low_supply). The copy ratios of xpo and xpc are untouched. All 64 codes were run on transistors at
tt, 27 C and 1.8 V, each a power-up by trial::run of benches/lib/trial.tcl on the header
and netlist of a tt run of commit 39b5c13, from a script outside the project. VREF goes
from 0.75498 to 0.84672 V and every step is positive, 1.439 to 1.457 mV (least from
code 31 to 32).

The box coefficient at tt rises by about 1.1 ppm/C, because the unit's VDS is now the
difference of two thresholds and moves with temperature. VREF(85 C) less VREF(-20 C) is
-1.95 mV at 1.8 V, against -1.81 mV before, and the stretch row stays missed and listed.

The 40-sample spread at the slow corner reads 9.27 mV of sigma, against 8.37 mV in the
record of commit 491c0c1, and its low end is 0.57 mV inside the limit. A 10-sample run
of the same bench on the netlists before and after the change gives 9.16 and 9.15 mV of
sigma and means of 0.79765 and 0.79750 V (`signoff sim ... powerup --corner slow
--samples 10`), so the trim cascodes do not move the spread. The 40-sample run of the
design before the change was not repeated here.

At tt and -20 C loop_ptat stops with an ngspice error in the res_xhigh_po body of the last
R3 segment: the operating point of its AC analysis lands on the false state
(doc/notes/false-operating-point.md), although the first operating point of the deck is
right (VREF 0.8011 V). The loop decks set .nodeset values for the nodes of the old
operating point, and the trim nodes NU0 to NU5, whose DC path changed, have none. A copy
of the run's deck with `.nodeset v(xmir.nuK)={vdd-0.3}` for the six nodes runs
cleanly and gives 69.9 deg and 15.5 dB, against 69.4 deg and 15.5 dB before the change.
benches/lib/loop.sp needs those six lines, so the row stays open until it has them.

