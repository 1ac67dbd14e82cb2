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

The datasheet, doc/datasheet.rst, gives every figure with its limit, its value at each
corner, its source and the run that made it, with the main curves. A Verilog-A model,
model/aroref.va, covers VREF against temperature, supply and trim code with a smooth
wake-up. Its parameters are fitted by the model bench from block runs at the corner it
runs at, and it carries the 64-code trim sweep and the trim-yield estimate.

    make          # netlists from the xschem cells, then the power-up bench at tt, printing VREF
    make test     # everything CI runs: netlists, layout, measurement tests, signoff run, open items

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
| VREF | output | 0.8 V behind about 160 kOhm, 10 pF, no DC load |

## Results

The figures below come from one CI run of `bash .ci/run` in a clean clone of commit
6008109 with an empty HOME on eight cores (1169 s, last lines SIGNOFF PASS for
aroref_core and SIGNOFF PASS for aroref). A second run on commit b9c6f85, which changed
only documents and the model's default parameters, passed in 1114 s with every figure
the same. The rows of signoff/aroref.toml are simulated
with the core drawn and extracted (layout/aroref_core.tcl) and the other five cells as
schematic netlists, at the tt, slow (ss, 1.62 V, -20 C) and fast (ff, 1.98 V, 85 C)
corners; the core row comes from signoff/aroref_core.toml on the extracted core alone.
The worst value over the corners, supplies, temperatures and samples that each row names
is given. doc/results.rst holds the locked rows of the same run, generated.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| VREF at code 32, typical | 0.768 to 0.832 V | 0.8020 V | tt | extracted core | met |
| VREF at code 32, every corner | 0.752 to 0.848 V | 0.7994 V (highest 0.8024 V) | slow | extracted core | met |
| untrimmed VREF, mean and 3 sigma of 40 samples | 0.768 to 0.832 V | 0.7746 to 0.8199 V | slow, 27 C | extracted core | met |
| every mismatch sample starts | 40 of 40 | 40 of 40 | slow, 27 C | extracted core | met |
| trim error after the code search | at most 1.6 mV | 0.72 mV | fast, 27 C, 1.8 V | extracted core | met |
| box temperature coefficient after trim | at most 50 ppm/C | 27.7 ppm/C | tt, 1.98 V | extracted core | met |
| box temperature coefficient at typical (stretch) | at most 25 ppm/C | 27.1 ppm/C | tt | extracted core | missed, in signoff/pending |
| box coefficient with the resistor coefficient restored | at most 50 ppm/C | 27.8 ppm/C | slow, 1.62 V | extracted core | met |
| the same at typical (stretch) | at most 25 ppm/C | 23.2 ppm/C | tt | extracted core | met |
| DC supply rejection, 1.62 to 1.98 V | at least 50 dB | 53.9 dB | slow | extracted core | met |
| mean shift, 200 mVpp at 10 MHz on VDD | at most 5 mV | 0.27 mV | slow | extracted core | met |
| mean shift, 200 mVpp at 100 MHz on VDD (stretch) | at most 5 mV | 0.35 mV | slow | extracted core | met |
| wake-up after PD falls, and after PD pulses of 1 us and 100 ns | at most 20 us | 14.41 us | slow, -20 C | extracted core | met |
| wake-up after a 10 us supply ramp | at most 20 us | 13.40 us | slow, -20 C | extracted core | met |
| active supply current | at most 35 uA | 24.3 uA | tt | extracted core | met |
| power-down supply current | at most 100 nA | 6.4 nA | fast | extracted core | met |
| PTAT loop phase margin | at least 45 deg | 71.8 deg | fast, 85 C | extracted core | met |
| PTAT loop gain margin | at least 10 dB | 12.5 dB | slow, -20 C | extracted core | met |
| CTAT loop phase margin | at least 45 deg | 68.5 deg | fast, -20 C | extracted core | met |
| CTAT loop gain margin | at least 10 dB | 14.4 dB | fast, -20 C | extracted core | met |
| start-up on a 1 ms supply ramp | starts | starts | every corner, -20 and 85 C | extracted core | met |
| core balance current, equal currents into A and B | 1.3 to 4 uA | 1.63 to 3.14 uA | slow to fast | extracted core alone | met |
| model against the extracted macro, -20 to 85 C | at most 1 mV | 0.086 mV | tt | model against extracted core | met |
| chop logic: failures of the self-checking bench, unknown outputs after reset | 0 | 0, 0 | Icarus | RTL | met |
| chop logic: worst setup or hold slack, 5 % derate | at least 0 ns | 0.601 ns slow, 0.156 ns fast | OpenROAD | routed logic | met |
| chop logic: routing, DRC and antenna violations | 0 | 0 | OpenROAD, KLayout | routed logic | met |
| stack headroom, VDS less VDSAT, worst of codes 0, 32 and 63 (the project's own row) | at least 150 mV | 163.6 mV | slow, 85 C | extracted core | met |
| start-up kicks after each PD fall and pulse (the project's own rows) | exactly 1 | 1 | every corner, -20 and 85 C | extracted core | met |
| VREF above its final value after PD falls and pulses, with 10 pF on VREF (the project's own row) | at most 10 % | 4.43 % | fast, 85 C | extracted core | met |

The drawn core is 82.34 by 63.00 um (5195.3 um², a figure of the same run that binds
nothing), passes DRC in KLayout and Magic and matches its schematic in LVS, and the
planted layout fault (tests/faults/, one Q2 unit left off E2) is caught by LVS. The
three planted faults of aroref are caught in the same run: the start-up kick that never
fires fails row startup, the width of the CTAT output copy entered with two digits
transposed (44.04 um for 40.44 um) fails function_typical (0.8430 V at tt in a
`signoff sim` of the patched tree), and the chop logic's synchroniser with its second
stage bypassed fails logic_bench.

Every stack device keeps its 150 mV because the cascodes are lvt and biased by a
wide-swing replica of the PTAT source, the sinks on VBN run in weak inversion and the
trim cascodes take their gate from the trim units' own gate line
(doc/notes/stack-headroom.md). The start-up kick is held released by a settled VBN once
the wake latch has cleared, so it fires once after every PD fall and every PD pulse
(doc/notes/kick-once.md), and its CTAT sense copy is short, so VGC is not pulled past its
final value (doc/notes/wake-overshoot.md). The re-bias put the lvt load of the op-amp
closer to weak inversion, which raised its share of the offset, so the load is 1.5 by
15 um with a second stage of twice the current (doc/notes/opamp-load-offset.md). These
repairs and their review are in doc/design_review.rst (RV8 to RV11, MR1 to MR9). They
cost margin elsewhere: against the CI run of commit 19f31a6 supply rejection fell from
61.1 to 53.9 dB, the wake-up after PD from 11.75 to 14.41 us, the PTAT gain margin from
16.9 to 12.5 dB, and the active current rose from 22.2 to 24.3 uA.

The model bench of the same run, at tt, puts the model within 0.086 mV of the extracted
macro over -20 to 85 C at code 31, and within 0.516 mV with the resistor coefficient
restored in both. From the model the trim spans -46.7 to +45.2 mV about code 32 in steps
of 1.442 to 1.460 mV, every step positive. Its trim-yield estimate gives every part
within 1.6 mV after trim and 78.2 % within 50 ppm/C (70.4 % on the restored resistor
models), with an untrimmed sigma of 8.02 mV, set mostly by the op-amp offset. The model
turns on with the supply between 1.10 and 1.32 V as fitted at tt and holds VREF at 0 V
with a 0.5 V supply. It draws 24.33 uA against the macro's 24.32 uA, and wakes 7.66 us
after a 10 us supply ramp reaches 1.62 V, against 10.53 us for the macro, because it has
no start-up sequence before its output settles.

Recorded runs outside CI:

- Wake-up on the restored resistor models (`make wake-restored` on commit 6008109,
  records/restored.toml, extracted core): wake_pd and powerup at the slow corner, -20
  and 85 C, held to 17 us. The worst is 16.14 us after PD falls at -20 C, and 14.91 us
  after the supply ramp. The margin is thin (13.32 us on the first cut).
- Output noise (`make noise` on commit 6008109): at tt 8.7 uV/rtHz at 10 Hz,
  1.2 uV/rtHz at 1 kHz, 59.8 uV rms from 0.1 to 10 Hz and 255 uV rms from 10 Hz to
  100 kHz (172 uV rms on the first cut). No row binds it (doc/datasheet.rst, Output
  noise).
- Model at the slow and fast corners (`make model-corners` on commit 37b32ac, the
  circuits of 6008109): the model is within 0.190 mV of the extracted macro at slow and
  0.108 mV at fast over -20 to 85 C (0.670 and 0.428 mV with the resistor coefficient
  restored), and every step of the 64-code sweep is positive at both.
- Crossings (doc/crossings.md): recorded on the re-biased design of commit 491c0c1, with
  wake_pd on commit e764f0f; the loop benches ran again at the five crossings with their
  operating point from a transient on the tree of commit dd1f41b
  (doc/notes/false-operating-point.md). They were not run again on commit 6008109, after the trim cascodes, the short CTAT sense
  copy and the op-amp load changed. At ff, 1.62 V and 85 C the headroom bench gives
  131.4 mV at code 63 in the output cascodes xcc and xco (commit 39b5c13), an open item
  in signoff/pending (doc/notes/stack-headroom.md).
- PD pulses of 100 ns to 3 us (`make wake-pulses`, records/wake_pulses.toml): one kick
  after every pulse and at most 3.84 % overshoot at tt, slow, fast and ff with high
  resistance and capacitance, at -20 and 85 C, on commit 3f4736b; with the op-amp load
  of commit 6008109 only the ff case with high resistance and capacitance ran again
  (14.51 us, 3.83 %, doc/notes/opamp-load-offset.md).
- Trimmed mismatch (doc/trimmed_mismatch.md, `make trimmed-mismatch` on commit b5019cd):
  15 of 20 trimmed samples at most 50 ppm/C on the restored resistor models. This ran on
  the first cut's bias and was not run again.

On the 10 us ramp at fs, 1.62 V and -20 C the kick still fires twice, which no row
covers (doc/notes/kick-once.md).

## Use

`make` and `make test` are given at the top. Recorded runs outside CI:

    make model              # compile model/aroref.va with OpenVAF and run the model alone
    make model-corners      # the model bench at the slow and fast corners
    make noise              # output noise of the macro at tt (doc/datasheet.rst, Output noise)
    make plots              # the datasheet's curves from the run folders of make test and make noise
    make tables COMMIT=id   # doc/results.rst from the run folders of make test on that commit
    make layout-png         # doc/aroref_core.png from the drawn core
    make crossings          # shortest bench of each block at the crossings (doc/crossings.md)
    make trimmed-mismatch   # 20 trimmed mismatch samples over temperature (doc/trimmed_mismatch.md)
    make wake-restored      # wake-up at the slow corner on the restored resistor models
    make logic              # the chop logic's Icarus bench (doc/logic.rst)
    make flow               # the chop logic through the OpenROAD flow, and its routed netlist in ngspice
    make wake-pulses        # PD pulses of 100 ns to 3 us at tt, slow, fast and ff with high R and C

The project needs `signoff`, the sign-off command installed on the design machines, as
well as xschem, ngspice, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, yosys, OpenROAD
with its flow scripts under $FLOW_HOME and the sky130A PDK under $PDK_ROOT, and Debian's tcl, tcllib and gnuplot-nox packages, which .ci/run installs
where they are missing.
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
| benches/ | ngspice testbenches, one for each group of rows, the Tcl command benches (trim, tempco, headroom, model, noise), and the measurement procedures in benches/meas/ |
| model/ | the Verilog-A model of the macro |
| rtl/ | the chop logic in SystemVerilog |
| flow/ | the chop logic's OpenROAD flow settings, constraints and session scripts, and the conversion of its routed netlist to SPICE |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the Magic script that draws the core, and the script that renders doc/aroref_core.png |
| records/ | configurations of the recorded runs outside CI (crossings, wake-up on the restored models, PD pulses of 100 ns to 3 us, output noise) |
| tests/ | tcltest tests of the measurement procedures, the model bench's fits, the run scripts and the datasheet generators, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves and generated tables (doc/tables.tcl, doc/plots.tcl), the design review table, the recorded results and notes on design failures |

The six schematics were first typed out by a short script, which is not kept, and have
been edited as schematics since.
