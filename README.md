# aroref

aroref is a 0.8 V current-mode bandgap reference for SKY130, built as a hard macro with a
6-bit trim and a power-down pin. It biases the analog front end of a wearable biosignal
chip whose die and ground are shared with a buck converter. A PTAT current (delta-VEB
over R1) and a CTAT current (VEB over R2) are copied by wide-swing cascode PMOS mirrors
into one output resistor R3. R1, R2 and R3 are all res_xhigh_po segments of one unit, so
their spread and drift cancel in the ratios, and the output sits at 0.8 V rather than
1.2 V. The trim steers binary-weighted PTAT units into R3 or into a dump node. RC filters
of cap_mim_m3_1 on the output gate lines and the bias lines keep supply interference from
rectifying into a shift of VREF.

```
 VDD ──┬───────────────┬──────────────────────────┬──────────────────────────┐
   aroref_bias     aroref_mirror: P_A  P_B  P_Z   PTAT copy + 63 trim units   CTAT copy
   VBN VBPC          (cascoded)    │    │    │          │     TRIM[5:0]          │
       │                           │    │    │          └────────┬──────────────┘
 PD ── aroref_startup ── VGP ──────┘────┘    └─ VGC              ├── VREF (10 pF)
       (kick, PD buffer)  │                     │                R3 (160 kOhm)
                       aroref_amp            aroref_ctat         │
                   A ─┤2-stage op-amp├─ B    A, Z ─┤OTA├          VSS
                   │                 │
              aroref_core: Q1 (x1)   R1 + Q2 (x8)      Z ── R2 ── VSS
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | shared with the buck converter |
| PD | input | power-down, active high |
| TRIM0 to TRIM5 | input | trim code, binary, TRIM5 is the MSB; code 32 is untrimmed |
| VREF | output | 0.8 V behind about 160 kOhm, up to 10 pF, no DC load |

## Results

Every figure below comes from `signoff run signoff/aroref.toml`, run by `make test` in a
clean clone, on the schematic netlists of the six cells at the tt, slow (ss, 1.62 V,
-20 C) and fast (ff, 1.98 V, 85 C) corners. The worst value over the corners, supplies,
temperatures and samples that each row names is given. The specification holds the
temperature coefficient, supply rejection, interference and wake-up rows on the
extracted core. The core is not drawn yet, so those rows are met on the schematic only,
and that is listed as open in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VREF at code 32, typical | 0.768 to 0.832 V | 0.7994 V | tt | met |
| VREF at code 32, every corner | 0.752 to 0.848 V | 0.7957 V | slow | met |
| untrimmed VREF, mean and 3 sigma of 40 samples | 0.768 to 0.832 V | 0.7760 V (mean - 3 sigma) | slow, 27 C | met |
| every mismatch sample starts | 40 of 40 | 40 of 40 | slow, 27 C | met |
| trim error after the code search | at most 1.6 mV | 0.71 mV | fast, 27 C, 1.8 V | met |
| box temperature coefficient after trim | at most 50 ppm/C | 20.0 ppm/C | fast, 1.8 V | met |
| box temperature coefficient at typical (stretch) | at most 25 ppm/C | 16.4 ppm/C | tt | met |
| DC supply rejection, 1.62 to 1.98 V | at least 50 dB | 61.7 dB | fast | met |
| mean shift, 200 mVpp at 10 MHz on VDD | at most 5 mV | 0.11 mV | slow | met |
| mean shift, 200 mVpp at 100 MHz on VDD (stretch) | at most 5 mV | 0.13 mV | slow | met |
| wake-up after PD falls | at most 20 us | 16.1 us | slow, 85 C | met |
| wake-up after a 10 us supply ramp | at most 20 us | 16.0 us | slow, -20 C | met |
| active supply current | at most 35 uA | 21.6 uA | tt | met |
| power-down supply current | at most 100 nA | 0.68 nA | fast | met |
| PTAT loop phase margin | at least 45 deg | 55.8 deg | fast, 85 C | met |
| PTAT loop gain margin | at least 10 dB | 16.9 dB | slow, -20 C | met |
| CTAT loop phase margin | at least 45 deg | 67.2 deg | fast, -20 C | met |
| CTAT loop gain margin | at least 10 dB | 13.2 dB | fast, -20 C | met |
| start-up on a 1 ms supply ramp | starts | starts | every corner, -20 and 85 C | met |
| model against the extracted macro | at most 1 mV | none | | not measured: no model yet |

The trim code is searched at 27 C and 1.8 V by each trim and tempco run, and the
temperature coefficient is taken at the nominal corners only. The coefficient after trim
over mismatch, and with the resistor temperature coefficient that ngspice drops, has not
been run yet, and no crossing run (slow and cold, fast and hot at 1.62 V) has been
made. The design review asks for a simulated wake-up under 14 us to keep margin
on silicon, which the slow corner does not meet yet. During wake-up VREF overshoots
before it settles, to about 1.4 V at the slow corner in a run of the wake_pd deck outside
CI, so a load that VREF drives must tolerate that for a few microseconds.

## Use

    make          # netlists from the xschem cells, then the power-up bench at tt, printing VREF
    make test     # everything CI runs: netlists, layout, measurement tests, signoff run, open items

Recorded runs outside CI:

    make layout-png         # doc/aroref_core.png from the drawn core
    make crossings          # shortest bench of each block at the crossings (doc/crossings.md)
    make trimmed-mismatch   # 20 trimmed mismatch samples over temperature (doc/trimmed_mismatch.md)
    make wake-restored      # wake-up at the slow corner on the restored resistor models

The project needs `signoff`, the sign-off command installed on the design machines, as
well as xschem, ngspice, Magic, netgen, KLayout and the sky130A PDK under $PDK_ROOT.
`make layout` draws the core with layout/aroref_core.tcl into build/. `signoff run
signoff/aroref_core.toml` checks the drawn core (DRC in KLayout and Magic, LVS, the core
row and the layout fault), and `signoff run signoff/aroref.toml` runs every bench of the
macro at the tt, slow and fast corners, with the core extracted, and holds each figure to
the specification. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

signoff runs ngspice with a start-up file that holds `set num_threads=1`, `set
ng_nomodcheck`, `set norefvalue`, `set numdgt=10` and `set ngbehavior=hsa`, with the
project's root in `sourcepath`. A deck run by hand from a run folder under build/signoff/
needs the same lines in a .spiceinit. The netlists settle alike with and without
`ngbehavior=hsa` (0.799439 V at tt in both modes when this was checked): every device is drawn with one finger,
because in HSPICE compatibility mode ngspice picks the model bin of a multi-finger device
by its finger width and otherwise by its total width (doc/notes/ngspice-compatibility-mode.md).

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | the six leaf cells with their symbols |
| cells/aroref.spice | the top level, hand-written, with no devices of its own |
| benches/ | ngspice testbenches, one for each group of rows, and their measurement scripts in benches/meas/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the Magic script that draws the core, and the script that renders doc/aroref_core.png |
| records/ | configurations of the recorded runs outside CI (crossings, wake-up on the restored models) |
| tests/ | tcltest tests of the measurement and run scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, the recorded results, the core plot and notes on design failures |

The six schematics were first typed out by a short script, which is not kept, and have
been edited as schematics since.
