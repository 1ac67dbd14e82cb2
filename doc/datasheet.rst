aroref datasheet
================

Description
-----------

aroref is a 0.8 V current-mode bandgap reference for SKY130, delivered as a hard macro
with a 6-bit trim and a power-down pin. It biases the analog front end of a wearable
biosignal chip whose die and ground are shared with a buck converter.

A PTAT current (delta-VEB of a 1:8 pnp_05v5 pair over R1) and a CTAT current (VEB over R2)
are copied by wide-swing cascode PMOS mirrors into one output resistor R3 of about
160 kOhm. R1, R2 and R3 are res_xhigh_po segments of one unit, so their spread and drift
cancel in the ratios and the output sits at 0.8 V. The trim steers 63 binary-weighted
PTAT units into R3 or into a dump node, which moves the PTAT share by about 1.55 mV a
code. A Miller-compensated two-stage op-amp with an nfet_01v8_lvt input pair holds the
PTAT core, and a single-stage OTA forces VEB across R2. RC filters of cap_mim_m3_1 on the
gate and bias lines keep supply interference from rectifying into a shift of VREF. A
start-up circuit pulls the macro out of its zero-current state after power-up and after
PD falls.

The core cell (the pnp array in common-centroid placement, R1, R2 and the op-amp input
pair) is drawn in Magic and measures 82.34 by 63.00 um. It passes DRC in KLayout and
Magic and matches its schematic in LVS. The other five cells are schematic netlists.

Block diagram
-------------

::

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

.. figure:: aroref_core.png
   :width: 60%

   The drawn core, aroref_core.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - shared with the buck converter
   * - PD
     - input
     - power-down, active high, CMOS levels to VDD
   * - TRIM0 to TRIM5
     - input
     - static trim code, binary, TRIM5 is the MSB. Code 32 is the untrimmed setting.
   * - VREF
     - output
     - 0.8 V behind about 160 kOhm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - supply voltage
     - 1.62 to 1.98 V
     -
   * - temperature
     - -20 to 85 C
     -
   * - load on VREF
     - 10 pF
     - no DC load; with a lighter load VREF rises far above its final value after PD
       falls and after power-up, and with no load the wake-up peak row (wake_peak, VREF
       above its final value after PD falls and pulses) fails
   * - trim code
     - 0 to 63
     - about 1.55 mV a code, -49.6 to +48 mV about code 32

The figures are simulated at three corners:

.. list-table::
   :header-rows: 1
   :widths: 15 20 25 20 20

   * - Corner
     - Process
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.8
     - 27
   * - slow
     - ss
     - high
     - 1.62
     - -20
   * - fast
     - ff
     - low
     - 1.98
     - 85

A row that names its own supply or temperature (trim at 27 C and 1.8 V, the box
coefficient at each supply, the wake-up, loop and start-up rows at -20 and 85 C) runs at
those, at the corner's process, resistors and capacitors.

Results
-------

Every figure is held to the specification by ``signoff run``. A figure marked as from
the extracted core comes from the transistor-level macro, with the drawn core extracted
(capacitance only) and the other five cells as schematic netlists with estimated wire
loads. Stretch rows gate nothing.

.. include:: results.rst

Curves
------

The curves below are drawn by ``tclsh doc/plots.tcl`` from the files that the benches
leave in their run folders under build/.

.. figure:: vref_temperature.png

   VREF after trim against temperature at each corner's own supply, as ngspice simulates
   it (bench tempco) and with the res_xhigh_po body coefficient restored (bench
   tempco_rtc).

.. figure:: trim_sweep.png

   VREF against trim code at tt, 27 C and 1.8 V, from the model, with the codes run on
   the transistors.

.. figure:: wake_pd.png

   Wake-up after PD falls at the slow corner (bench wake_pd).

.. figure:: loop_gain.png

   Loop gain of the PTAT loop, opened at the op-amp output, and of the CTAT loop, opened
   at the OTA output, at tt, -20 and 85 C.

.. figure:: noise_density.png

   Output noise density of VREF at tt, from the noise run below.

Output noise
------------

The output noise of the transistor-level macro, with the drawn core extracted, was run
once at tt (1.8 V, 27 C) with PD low, code 32 and 10 pF on VREF, by ``make noise``
(``signoff sim records/noise.toml noise --corner tt``) on commit 6008109. No row of the specification
binds these figures.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - density at 10 Hz
     - 8677
     - nV/rtHz
   * - density at 1 kHz
     - 1167
     - nV/rtHz
   * - noise from 0.1 to 10 Hz
     - 59.77
     - uV rms
   * - noise from 10 Hz to 100 kHz
     - 255.3
     - uV rms
   * - share of the res_xhigh_po resistors, 10 Hz to 100 kHz
     - 7.56
     - percent

The densities are interpolated on log axes, and each band is the root of the integrated
density squared. Below 1 kHz the density falls as flicker noise does. On the first cut
(commit f1b6a1f, 171.5 uV rms from 10 Hz to 100 kHz) the four devices of the lvt input
pair gave 43 % of the noise power from 10 Hz to 100 kHz and Q1 15 %, because both reach
VREF with the op-amp's gain of about seven. The re-bias of the stacks quartered the
op-amp's tail current, which raised the input pair's noise, and the breakdown by device
was not taken again. Above 100 kHz the
density rolls off with the output pole. ngspice gives the res_xhigh_po body no noise of
its own, so the run uses a copy of the kit's resistor models in which each body carries
its thermal noise (doc/notes/silent-poly-bodies.md). The kit models no flicker noise in
these resistors.

Model
-----

model/aroref.va is a Verilog-A model of the macro with the ports of cells/aroref.spice.
It computes

.. math::

   V_{REF} = R_3 \left( k_P(\mathrm{code}) \frac{V_T \ln 8}{R_1} + k_C \frac{V_{EB}(T)}{R_2} \right)
             + s \, (V_{DD} - V_{DD0})

with VEB(T) in its usual form (VG0, its slope and the curvature term eta), the PTAT share
as the fixed copy plus the six binary weights of the trim units steered by TRIM[5:0],
the systematic offsets of the op-amp and the CTAT OTA, the supply slope s, and the
resistor coefficient as a parameter. Its output is a current into R3 and the output
capacitance, switched smoothly by PD, so it wakes with the output time constant and no
event. The output turns on with the supply as a smoothstep from vdd_off, where the
macro's VREF first passes 10 % of its final value on a 100 us supply ramp, to vdd_on,
where it first comes within 2 % of it, so the model holds no VREF without a supply. The
supply pin draws the output current, the CTAT leg and supply_ptat times the PTAT leg
current, which covers the legs, copies, bias and amplifiers, and in power-down the
leakage pd_current, which the model bench takes from an operating point with PD high
because the power-down state settles over milliseconds at tt. It is compiled by OpenVAF
at each run and never committed in compiled form.
``make model`` compiles it and runs it alone with its default parameters, which are
those of a fit at tt.

The model bench (``tclsh benches/model.tcl``, a command bench of signoff/aroref.toml)
fits every parameter from block runs on the header that signoff gives for the corner:
the core alone over temperature for VEB, R1 and the PTAT current, the mirror with the
bias generator for the copies, the trim weights and the supply slope, the op-amp and the
OTA for their systematic offsets, and one res_xhigh_po segment for the resistor
coefficient on the restored models. It then simulates the model and the macro over
-20 to 85 C at the code that the trim search finds, both as ngspice simulates the
resistors (row model_agreement) and with their coefficient restored, and sweeps all 64
codes with the model.

The trim-yield estimate takes each error term's sigma from the kit's matching constants
and the device areas in the netlist, its sensitivity from the model's equation with the
fitted parameters, and its temperature shape from the kind of error: constant for the
offsets, proportional to T for the PTAT terms, following VEB for the CTAT terms, and
following VREF for R3. It trims 10000 parts with the model at 27 C and 1.8 V and sweeps
each from -20 to 85 C. In the CI run of 6008109 the largest terms at VREF, for one sigma,
are the op-amp offset (6.9 mV, constant), the PTAT output copy (1.9 mV, PTAT-shaped) and
R1 (1.6 mV, PTAT-shaped). A PTAT-shaped error is removed by the trim, while a constant or
CTAT-shaped one becomes slope after trim, at about 4.2 ppm/C per millivolt.

The estimate of the CI run of 6008109 is compared with two runs on the transistors
below. The trimmed-mismatch run was made on the first cut's bias (commit b5019cd) and was
not run again after the re-bias of the stacks. The model bench runs at tt, while the untrimmed_spread row is taken at the slow
corner and 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Model estimate (tt)
     - Transistors
     - Run
   * - untrimmed sigma of VREF
     - 8.02 mV
     - 7.55 mV
     - untrimmed_spread row, 40 samples, slow, 1.62 V, 27 C
   * - parts within 1.6 mV after trim
     - 100 %
     - 20 of 20
     - recorded trimmed-mismatch run, restored models
   * - parts within 50 ppm/C after trim, as simulated
     - 78.2 %
     - not run
     -
   * - parts within 50 ppm/C after trim, restored models
     - 70.4 %
     - 15 of 20 (75 %), first cut
     - recorded trimmed-mismatch run, restored models, commit b5019cd

The estimate and the runs agree within what 20 or 40 samples can resolve (a share of 75 %
from 20 samples has a standard error of about 10 %). Where they differ, the estimate
leaves out the mismatch of the pnp saturation-current slope, of the cascodes and of the
resistor heads, and adds every term linearly. The untrimmed sigma of the estimate is
8.02 mV at tt, 6 % above the 7.55 mV that the 40 samples of the same CI run give at the
slow corner and 27 C. A sigma from 40 samples is itself uncertain by about 11 %.
At the slow corner (``make model-corners`` on commit 37b32ac, the circuits of 6008109)
the estimate gives an untrimmed sigma of 8.48 mV, 78.5 % of parts within 50 ppm/C as
simulated and 60.3 % on the restored models, and at fast 7.56 mV, 76.7 % and 80.9 %.

The op-amp offset (1.10 mV sigma at its input) is above the 0.7 mV that the plan's budget
gives it, because of the pfet_01v8_lvt mirror load of aroref_amp. The re-bias of the
stacks quartered the op-amp's tail current and moved the load toward weak inversion,
which raised its share, so the load is now W = 1.5 um and L = 15 um with the second stage
at the load's density and twice its current. The sizes tried before and after the
re-bias are in doc/notes/opamp-load-offset.md.

The recorded trimmed-mismatch run (doc/trimmed_mismatch.md, ``make trimmed-mismatch`` on
commit b5019cd, extracted core) trims 20 fixed-seed samples at tt and 1.8 V and sweeps
them from -20 to 85 C on the restored resistor models. The worst sample is 87.8 ppm/C
at code 40.

What ran
--------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - What it covers
     - Result
   * - CI, ``bash .ci/run`` in a clean clone of commit 6008109 with an empty HOME, 1169 s
       on eight cores
     - both configurations in signoff/, every row at tt, slow and fast with the core
       extracted, the model bench at tt, the logic and flow benches, the planted faults,
       the tcltest suite (558 tests)
     - SIGNOFF PASS for aroref_core and for aroref
   * - crossings, ``make crossings`` benches on commit 491c0c1, wake_pd on e764f0f, the
       loop benches on the tree of dd1f41b
     - the shortest bench of each block at ss with low RC, ff with high RC, ff at 1.62 V,
       sf and fs at 1.62 V and -20 C (doc/crossings.md); not run again on 6008109
     - every row met at every crossing except the headroom at ff, 1.62 V, 85 C and
       code 63 (131.4 mV against 150, open)
   * - trimmed mismatch, ``make trimmed-mismatch`` on commit b5019cd (first cut's bias)
     - 20 trimmed samples over temperature on the restored resistor models
     - 15 of 20 at most 50 ppm/C, no row binds it; not run again
   * - wake-up on the restored resistor models, ``make wake-restored`` on commit 6008109
     - wake_pd and powerup at the slow corner, -20 and 85 C, held to 17 us
     - worst 16.14 us after PD falls at -20 C, 14.91 us after the ramp
   * - PD pulses of 100 ns to 3 us, ``make wake-pulses`` benches on commit 3f4736b
     - one kick and the overshoot after each pulse at tt, slow, fast and ff with high RC
     - one kick everywhere, at most 3.84 % above the final VREF; with the op-amp load of
       6008109 only ff with high RC ran again (3.83 %)
   * - the model bench at slow and fast, ``make model-corners`` on commit 37b32ac (the circuits of 6008109)
     - the model fitted at each corner against the macro over -20 to 85 C
     - 0.190 mV at slow and 0.108 mV at fast (0.670 and 0.428 mV restored), every step of the 64-code sweep positive
   * - output noise, ``make noise`` on commit 6008109
     - the figures above
     - no limit

The crossing, trimmed-mismatch and restored wake-up runs were first recorded while the
benches reduced their traces in ngspice control scripts. Recorded again with the Tcl
reductions, they gave the same figures to the digits shown, as did CI
(doc/notes/tcl-reduction.md).

Four planted faults are caught: the start-up kick that never fires (row startup), the
width of the CTAT output copy entered with two digits transposed (44.04 um for 40.44 um,
row function_typical, VREF 0.8430 V at tt against 0.832 V), the chop logic's CHOP
synchroniser with its second stage bypassed (row logic_bench), and one Q2 unit left off
E2 in the layout (LVS).

The following did not run:

* the noise run at the slow and fast corners,
* the model bench at the slow and fast corners in CI, because the model_agreement row is
  given at tt (it ran at both outside CI),
* the crossing runs of the interference, supply rejection and current benches, which are
  not the shortest bench of their block.

Misses
------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Row
     - Figure
     - Reason
   * - tempco_typical (stretch, 25 ppm/C at tt)
     - 27.1 ppm/C
     - The CTAT gain is centred between the coefficient as ngspice simulates it and the
       kit's own resistor coefficient, so that tempco and tempco_resistor_tc both hold at
       every corner (worst 27.8 ppm/C, slow, 1.62 V, restored). The restored stretch row
       is met at 23.2 ppm/C (doc/notes/ctat-gain-centring.md). Three recorded attempts,
       on the first cut; the gain was not centred again after the re-bias.
   * - op-amp offset budget of the plan (no row)
     - 1.10 mV sigma
     - The mirror load of aroref_amp gives most of it. The sizes tried and their cost
       in wake-up time are in doc/notes/opamp-load-offset.md.
   * - headroom at ff, 1.62 V, 85 C (the project's own crossing row)
     - 131.4 mV
     - At code 63 the output cascodes xcc and xco keep 131.4 and 134.6 mV against 150.
       No size on VBPC keeps both them and their lvt sources at 150 mV; they need a gate
       line of their own (doc/notes/stack-headroom.md). Listed in signoff/pending.

Release check
-------------

``signoff run signoff/aroref.toml --release`` and ``signoff run signoff/aroref_core.toml
--release`` were run once, in the clean clone of commit e7a2e2c that CI had just built
(they were not run on commit 6008109, where signoff/pending still lists open items),
with an empty HOME. Their check lines were:

::

   aroref_core  PASS lvs, pex, drc, spec (2 of 2), faults (1 of 1)
                N/A lef, lock, rebuilt, goals
                SIGNOFF PASS aroref_core: 5 passed; not applicable: lock, lef, rebuilt, goals
   aroref       PASS spec (19 of 19 items, 842 s), faults (2 of 2 items, 39 s)
                N/A reference, liberty, arcs, logic (no Liberty, the rows judge the
                transistors and the model), lock, rebuilt, goals
                SIGNOFF PASS aroref: 2 passed; not applicable: lock, logic, liberty, arcs,
                reference, rebuilt, goals

In a clone with nothing beside it signoff notes that there is no ../shared/lock, so the
lock is compared by ``signoff lock`` in the working checkout instead, which reported
LOCK PASS (neither locked file missing or changed). The stretch row tempco_typical is printed as missed and
gates nothing, and it stays in signoff/pending with its figure.
