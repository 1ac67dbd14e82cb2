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
| VREF | output | 0.8 V behind about 160 kOhm, up to 10 pF, no DC load |

## Results

The figures below come from one CI run of `bash .ci/run` in a clean clone of commit
19f31a6 with an empty HOME (`signoff run` on both configurations in signoff/, 839 s on
eight cores, last lines SIGNOFF PASS for aroref_core and SIGNOFF PASS for aroref), which
gave every figure of the earlier run of commit e7a2e2c (615 s) to the last digit. The
rows of signoff/aroref.toml are simulated with the core drawn and extracted
(layout/aroref_core.tcl) and the other five cells as schematic netlists, at the tt, slow
(ss, 1.62 V, -20 C) and fast (ff, 1.98 V, 85 C) corners; the core row comes from
signoff/aroref_core.toml on the extracted core alone. The worst value over the corners,
supplies, temperatures and samples that each row names is given.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| VREF at code 32, typical | 0.768 to 0.832 V | 0.8022 V | tt | extracted core | met |
| VREF at code 32, every corner | 0.752 to 0.848 V | 0.8022 V (least 0.8001 V) | fast | extracted core | met |
| untrimmed VREF, mean and 3 sigma of 40 samples | 0.768 to 0.832 V | 0.7790 to 0.8230 V | slow, 27 C | extracted core | met |
| every mismatch sample starts | 40 of 40 | 40 of 40 | slow, 27 C | extracted core | met |
| trim error after the code search | at most 1.6 mV | 0.71 mV | tt, 27 C, 1.8 V | extracted core | met |
| box temperature coefficient after trim | at most 50 ppm/C | 26.0 ppm/C | tt, 1.8 V | extracted core | met |
| box temperature coefficient at typical (stretch) | at most 25 ppm/C | 26.0 ppm/C | tt | extracted core | missed, in signoff/pending |
| box coefficient with the resistor coefficient restored | at most 50 ppm/C | 30.1 ppm/C | slow, 1.62 V | extracted core | met |
| the same at typical (stretch) | at most 25 ppm/C | 20.7 ppm/C | tt | extracted core | met |
| DC supply rejection, 1.62 to 1.98 V | at least 50 dB | 61.1 dB | slow | extracted core | met |
| mean shift, 200 mVpp at 10 MHz on VDD | at most 5 mV | 0.19 mV | slow | extracted core | met |
| mean shift, 200 mVpp at 100 MHz on VDD (stretch) | at most 5 mV | 0.20 mV | slow | extracted core | met |
| wake-up after PD falls, and after a 1 us PD pulse | at most 20 us | 11.75 us | slow, -20 C | extracted core | met |
| wake-up after a 10 us supply ramp | at most 20 us | 9.22 us | slow, -20 C | extracted core | met |
| active supply current | at most 35 uA | 22.2 uA | tt | extracted core | met |
| power-down supply current | at most 100 nA | 0.72 nA | fast | extracted core | met |
| PTAT loop phase margin | at least 45 deg | 55.7 deg | fast, 85 C | extracted core | met |
| PTAT loop gain margin | at least 10 dB | 16.9 dB | slow, -20 C | extracted core | met |
| CTAT loop phase margin | at least 45 deg | 67.7 deg | fast, -20 C | extracted core | met |
| CTAT loop gain margin | at least 10 dB | 13.4 dB | fast, -20 C | extracted core | met |
| start-up on a 1 ms supply ramp | starts | starts | every corner, -20 and 85 C | extracted core | met |
| core balance current, equal currents into A and B | 1.3 to 4 uA | 1.63 to 3.14 uA | slow to fast | extracted core alone | met |
| model against the extracted macro, -20 to 85 C | at most 1 mV | 0.153 mV | tt | model against extracted core | met |

The drawn core is 82.34 by 63.00 um (5195.3 um², a figure of the same run that binds
nothing), passes DRC in KLayout and Magic and matches its schematic in LVS, and the
planted layout fault (tests/faults/, one Q2 unit left off E2) is caught by LVS.
The trim code is searched at 27 C and 1.8 V by each trim and tempco run. The two box
coefficient rows are set against each other: ngspice drops the body temperature
coefficient of res_xhigh_po, the kit's own coefficient tilts VREF the other way, and
the CTAT gain is centred between the two (doc/notes/ctat-gain-centring.md, three
recorded attempts), which leaves the typical stretch row as simulated 1.0 ppm/C over.
The two planted circuit faults are caught in the same run: the start-up kick that never
fires fails row startup, and the width of the CTAT output copy with two digits
transposed (22.02 um for 20.22 um) puts VREF at 0.8429 V at tt and fails
function_typical.

The model bench of the same run, at tt, fits the model from block runs and puts it
within 0.153 mV of the extracted macro over -20 to 85 C at code 31, and within 0.429 mV
with the resistor coefficient restored in both. From the model the trim spans -46.7 to
+45.3 mV about code 32 in steps of 1.452 to 1.463 mV, every step positive. Its
trim-yield estimate gives every part within 1.6 mV after trim and 78.3 % within
50 ppm/C (70.5 % on the restored resistor models), set mostly by the op-amp offset
(doc/datasheet.rst, Model, and doc/notes/opamp-load-offset.md).

Recorded runs outside CI:

- Crossings (doc/crossings.md, the benches of `make crossings` on the design of commit
  491c0c1, loop decks of commit 0bb293d): the shortest bench of each block at five
  crossings of process, resistors and capacitors, supply and temperature (ss with low RC
  at 1.62 V and -20 C, ff with high RC at 1.98 V and 85 C, ff at 1.62 V and 85 C, sf and
  fs at 1.62 V and -20 C), extracted core, and the stack headroom at ff, 1.62 V and
  85 C (160.9 mV against 150 at code 32). Every row is met at every crossing. The
  headroom bench now takes the worst of codes 0, 32 and 63, and at that crossing gives
  131.4 mV at code 63 in the output cascodes on commit 39b5c13, an open item
  (doc/notes/stack-headroom.md).
- Trimmed mismatch (doc/trimmed_mismatch.md, `make trimmed-mismatch` on commit b5019cd,
  extracted core): 20 fixed-seed samples at tt and 1.8 V, each trimmed at 27 C and swept
  from -20 to 85 C on the restored resistor models. All 20 trim within 1.6 mV (worst
  0.74 mV); 15 of 20 are at most 50 ppm/C, and the worst is 87.8 ppm/C at code 40.
  Samples trimmed far from the nominal code tilt most (doc/notes/ctat-gain-centring.md).
  No row of the specification binds this run. The model's estimate at tt is 70.5 % on
  the restored models.
- Wake-up on the restored resistor models (`make wake-restored` on commit 77dcb30,
  records/restored.toml, doc/notes/wake-up-time.md, extracted core): wake_pd and powerup
  at the slow corner, -20 and 85 C, held to 17 us. The worst is 13.32 us after PD falls
  at -20 C, and 10.84 us after the supply ramp.
- Model at the slow and fast corners (`make model-corners` on commit b5019cd): the model
  is within 0.216 mV of the extracted macro at slow and 0.076 mV at fast over -20 to
  85 C (0.557 and 0.300 mV with the resistor coefficient restored), and every step of
  the 64-code sweep is positive at both.
- Output noise (`make noise` on the circuits of commit f1b6a1f, unchanged since): at tt
  8.8 uV/rtHz at 10 Hz, 1.0 uV/rtHz at 1 kHz, 61 uV rms from 0.1 to 10 Hz and 172 uV rms
  from 10 Hz to 100 kHz. No row binds it (doc/datasheet.rst, Output noise).

In the CI run VREF does not rise above its final value after PD falls, after the 1 us PD
pulse or after the supply ramp (wake_pd and powerup print vref_peak_v), and in the crossing
and restored-model runs above it peaks at most 1.6 % above it (fs, 1.62 V, -20 C, after
the ramp). After short PD pulses at ff with high resistance and capacitance, 1.98 V and
-20 C, the start-up kick fired twice and VREF peaked up to 5.3 % above its final value.
The kick is now held released by a settled VBN once the wake latch has cleared, wake_pd
adds a 100 ns pulse and counts the kicks after each PD fall, and rows kick_once and
kick_fires hold the count to one. `make wake-pulses` records pulses of 100 ns to 3 us,
and on the 10 us ramp at fs, 1.62 V and -20 C the kick still fires twice, which no row
covers, and VREF now peaks 2.9 % above its final value there (doc/notes/kick-once.md).
After the stack re-bias VREF peaked up to 18.4 % above its final value after short PD
pulses, because the CTAT kick pulled VGC far past its final value before its long sense
copy saw any current. The sense copy is now short, wake_pd and wake_pulses print the
worst overshoot in percent (vref_peak_pct), and rows wake_peak and wake_peak_pulses
hold it to 10 %. It is at most 3.84 % at tt, slow, fast and ff with high resistance and
capacitance, at -20 and 85 C (commit dd1f41b, doc/notes/wake-overshoot.md).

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
