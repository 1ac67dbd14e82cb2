Design review
=============

The plan of aroref was reviewed before design work began. Each finding below was worked
through a concrete case, and the plan was changed before the first cut was drawn. No
limit was eased. The last column names the bench, row or recorded run that covers the
finding. The figures in the failing cases were computed from the kit's model files
during the review and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Every PMOS source is cascoded from VBPC, which came from a cascoded copy. With VBPC
       at VDD after PD falls or on a ramp, no cascode conducts and the macro stays at zero
       current.
     - fatal
     - The seed copy in aroref_bias (xseed) has no cascode, so VBN and VBPC appear as
       soon as VGP moves. The start-up senses current below a cascode (xsen1, xsen2,
       xsnd) and releases only on that current.
     - rows startup (1 ms ramp) and wake_pd, every corner, at -20 and 85 C
   * - DR2
     - At ss and -20 C only the CTAT OTA tail pulls VGC down from VDD, so the slew alone
       takes 8 to 17 us and wake-up misses 20 us.
     - serious
     - A transmission gate in aroref_startup (xtgp, xtgn) ties VGC to VGP while the kick
       is on, so the CTAT loop starts pre-biased.
     - row wake_pd at the slow corner and -20 C
   * - DR3
     - Equal kick currents into A and B lift B first, because C_A is at least twice C_B.
       The op-amp then drives VGP back to VDD and the core hiccups.
     - serious
     - The kick also sources current into node A through a follower (xk2) and is released
       only once VA is above about 0.5 V (xma) and the legs carry current.
     - rows startup and untrimmed_start (40 samples)
   * - DR4
     - Trimming the PTAT share turns a constant error into slope. A 2.4 mV offset
       trimmed out at 27 C costs about 62 ppm/C of box coefficient.
     - serious
     - The claim that trim corrects slope was removed. Constant errors are kept small by
       area (DR5), and the coefficient after trim is to be stated as a distribution over
       mismatch.
     - the recorded run of make trimmed-mismatch (doc/trimmed_mismatch.md, 15 of 20
       samples at most 50 ppm/C) and the model bench's trim-yield estimate (70.5 % on the
       restored models at tt), compared in doc/datasheet.rst
   * - DR5
     - With the kit's mismatch figures the input pair and copy mirrors of the plan gave a
       sigma of 10.3 mV at ss, 1.62 V and 27 C, using 31 of the 32 mV.
     - serious
     - Input pair of two W=10 L=8 lvt devices per side (160 um2), copy mirrors of
       W=20 L=16 (320 um2), the P_A to P_B ratio budgeted.
     - row untrimmed_spread
   * - DR6
     - At the slow corner and -20 C the output time constant is 2.2 us on silicon, not
       1.9 us, and the filtered output gate lines also start at VDD.
     - serious
     - Wake-up budgeted at 2.2 us, output gate-line filters of four 12.2 kOhm segments
       into a 40 by 40 um MIM, about 0.16 us by hand from the segment resistance and
       the MIM capacitance.
     - rows wake_pd and wake_ramp; the 14 us kept in simulation was replaced by the
       recorded run on the restored models, held to 17 us (RV2)
   * - DR7
     - ngspice drops the temperature coefficient of res_xhigh_po, which moves the box
       coefficient on silicon by about 50 ppm/C.
     - serious
     - The CTAT gain is set by the width of the CTAT output copy so that the
       coefficient holds both as simulated and with the kit's coefficient restored (RV1).
     - rows tempco_resistor_tc and tempco_resistor_tc_typical (bench tempco_rtc)
   * - DR8
     - A 5 pF MIM on VGP moves the op-amp's second pole below crossover, and 1 pF on Z
       puts a pole near 440 kHz inside the CTAT loop.
     - minor
     - VGP carries only the op-amp's own load and wiring, Z carries no added capacitor,
       and the output copies are filtered outside the loops (VGPF, VGCF).
     - rows ptat_loop_phase, ptat_loop_gain, ctat_loop_phase and ctat_loop_gain
   * - DR9
     - In power-down at ff, 1.98 V and 85 C the lvt input pairs hold about 1.5 V each.
     - minor
     - Every path from VDD to VSS in power-down holds one off device that is not lvt and
       has L of at least 1 um (the amplifier tails, the VBN diode, the power-down
       switches).
     - row pd_current
   * - DR10
     - A DC analysis can converge on the zero-current state and report a large rejection
       with VREF at 0 V.
     - minor
     - Every bench checks that the macro has started (VREF between 0.752 and 0.848 V and
       more than 20 mV across R1) before it prints a figure, and gives no figure
       otherwise. The supply rejection is taken from a transient staircase, never from a
       DC sweep.
     - every bench, and the planted fault start_kick_never_fires on row startup

Review of the first cut
-----------------------

The first cut was read as netlists and traces once it met every row on the schematic,
and the changed plan was then checked against the specification. The cases below were
simulated, some on the kit's resistor models with the body coefficient of res_xhigh_po
restored (benches/lib/restored.tcl).

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - With the kit's resistor coefficient restored, the box coefficient after trim at
       the slow corner was 48.9 ppm/C at W = 20.1 um of the CTAT output copy (54.2 before
       the trim reference diode was split, RV3), against 13.2 as simulated. After trim
       the slope depends only on the CTAT gain, and one R2 segment moves it by 5 %.
     - serious
     - Bench tempco_rtc runs the tempco deck on the restored models. The CTAT output copy
       xpc is W = 20.22 um, which raises the CTAT gain by 0.6 % and gives a worst of
       30.1 ppm/C restored and 26.0 ppm/C as simulated (doc/notes/ctat-gain-centring.md).
     - rows tempco, tempco_resistor_tc and tempco_resistor_tc_typical, and
       doc/trimmed_mismatch.md (make trimmed-mismatch)
   * - RV2
     - At the slow corner the kick held VGP near 0.3 V for 3 us while VBPC was still at
       VDD, then every leg carried several times its current and VREF overshot to 1.1 to
       1.4 V. A 1 us PD pulse while running left A and the sense node charged, so the
       kick released with no current and VREF came back after 20.26 us at -20 C.
     - serious
     - A wake latch in aroref_bias, set by PD and by the kick node, pulls VBPC to VSS
       and pumps VBN with the kick until VBN passes a trip. The PTAT kick ends once the
       sensed leg current passes 2.5 times its pull-up, a CTAT kick with its own sense
       replaces the gate from VGP to VGC, VGT is pulled down during the kick, and the
       sense nodes are emptied in power-down (doc/notes/wake-up-rework.md). At the slow
       corner wake_pd is 11.75 us and the peak equals the final VREF. On the restored
       models wake_pd is 13.32 us and powerup 10.84 us at -20 C. After PD pulses of
       200 ns and 50 ns at ff and -20 C the kick still fires twice and VREF peaks 5.4 %
       above its final value, which no row covers.
     - rows wake_pd (PD falling and a 1 us pulse) and wake_ramp with vref_peak_v, and
       the recorded run on the restored models (make wake-restored, records/restored.toml)
   * - RV3
     - The wake_pd deck of the slow corner at 85 C settled at 0.840 V in ngspice without
       ``ngbehavior=hsa`` and at 0.795 V with it. The trim reference diode xdt was one
       device of 20 fingers, which ngspice bins by finger width in HSPICE compatibility
       mode and by total width otherwise.
     - minor
     - xdt is drawn as twenty separate unit devices, every device of the macro has one
       finger, and the README states the ngspice settings that signoff uses.
     - doc/notes/ngspice-compatibility-mode.md (0.799439 V at tt in both modes) and the
       README
   * - RV4
     - The figures were reduced by ngspice control scripts, while the specification asks
       for measurement scripts in Tcl with tcltest tests.
     - minor
     - Every deck writes its traces with wrdata, and a post script (benches/meas/post.tcl)
       or a command bench (trim, tempco, tempco_rtc, model, noise) reduces them with the
       procedures of benches/meas/. The planted cases of the former ngspice tests were
       carried over as Tcl cases.
     - the tcltest suite (tests/meas/, tests/model/, tests/noise/), run by CI
   * - RV5
     - A model that carries the kit's resistor coefficient is up to 2.7 mV from the
       macro as ngspice simulates it (tt, code 32, 85 C), against the 1 mV of
       model_agreement.
     - serious
     - The model's resistor coefficient is a parameter (tc1, tc2 in model/aroref.va). The
       model bench fits every parameter for model_agreement on signoff's own header, and
       fits the coefficient from a one-segment run on the restored models for its second
       agreement figure, error_rtc_mv.
     - row model_agreement and the model bench's figure error_rtc_mv
   * - RV6
     - The trim-yield estimate needs each error term's sigma and temperature shape, which
       no other bench may supply and which one VREF sigma cannot separate.
     - serious
     - The model bench takes each sigma from the kit's matching constants and the device
       areas of $SIGNOFF_NETLIST, each sensitivity from the model's equation, and each
       temperature shape from the kind of error, then trims 10000 parts with the model.
     - the model bench's yield figures, compared in doc/datasheet.rst with the
       untrimmed_spread row and the recorded trimmed-mismatch run
   * - RV7
     - A core with one Q2 unit left off E2 balances at 2.09 uA at tt, inside any honest
       span of the core row, and every bench probes E2, which an extraction would leave
       unnamed unless it is labelled.
     - minor
     - The core row spans 1.3 to 4.0 uA, E2 is labelled on metal in
       layout/aroref_core.tcl, and the layout fault q2_emitter_off_e2 (one Q2 emitter
       left off E2) is listed on lvs.
     - row core_ptat_current (1.635, 2.230 and 3.136 uA at slow, tt and fast, extracted),
       fault q2_emitter_off_e2 caught by lvs, and the start check of every bench on the
       extracted core

Review of the wake-up rework
----------------------------

The rework of the start-up and bias sequence (RV2) was reviewed as a plan with two
prototypes before it was built. The reviewer simulated copies of the prototype netlists
at the specification's corners and at the crossings, with PD falling and PD pulses of
1 us, 200 ns and 50 ns. Prototype 6, which brought the bias up with a detector on VBN,
was dropped (WR2, WR3). The wake latch of prototype 8 was built with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR1
     - At ff, 1.98 V and -20 C a PTAT kick floor of five times the chain current (Xms
       2/4) is 77 to 104 % of the leg current over the resistance corners. The kick never
       ends cleanly and VREF sits at 1.5 to 1.7 V with high resistance.
     - fatal
     - Xms is 4/4, a floor of 2.5 times the chain current, 38 to 52 % of the leg current
       at ff and -20 C and 17 % at the slow corner.
     - rows wake_pd and startup at the fast corner, -20 C, and the crossing corner
       ff_high_rc (doc/crossings.md)
   * - WR2
     - The VBN detector of prototype 6 falls only 5 mV of VBN past the final value at ff,
       high resistance and -20 C, inside 3 sigma of its Vt mismatch, so the bias kick can
       stay on while running.
     - serious
     - Prototype 6 was dropped.
     - no test: the design was not built
   * - WR3
     - Prototype 6 spends 3.7 us before the output settles at ss, 1.62 V and -20 C, and
       16.82 us on the restored models against 17 us.
     - serious
     - Prototype 6 was dropped.
     - no test: the design was not built
   * - WR4
     - The VBN pump of prototype 8 lifts VBNF to 0.90 V at ff with high resistance and
       85 C, which drags the PTAT output copy down for several microseconds, so the steps
       before the output settles take 2.3 us against 2 us.
     - minor
     - Xtd is 2/20 and the pump gives about 6 uA at ss and 1.62 V. The steps before
       the output settles take 0.93 and 1.19 us at ff with high resistance (-20 and
       85 C), run on a scratch copy of records/crossings.toml with wake_pd added.
     - row wake_pd, and the crossing corner ff_high_rc (doc/crossings.md)
   * - WR5
     - The CTAT sense device Xsc1 keeps 52 mV above its saturation voltage at ss, 1.62 V
       and -20 C, not 150 mV, because SCC sits at 1.338 V.
     - minor
     - Xsc2 is 4/1 in its own well tied to SCC, and Xsen2 of the PTAT sense the
       same, so Xsc1 keeps 188 mV and Xsen1 259 mV at ss, 1.62 V and -20 C.
     - row interference_10m at the slow corner
   * - WR6
     - The untrimmed sigma budget took 5.86 mV um for the copy mirrors, which are
       pfet_01v8_lvt with 10.89 mV um in the kit. The copy-ratio term is then 5.0 mV,
       not 2.9 mV, and the total 7.5 mV, leaving 9.6 mV for the mean at the slow corner.
     - minor
     - No circuit change. The measured spread holds the limit.
     - row untrimmed_spread (40 samples, slow, 1.62 V, 27 C)

Review of the model landing
---------------------------

The signed-off design was read as netlists, operating points and traces after the model
and the datasheet landed, and both commands of the README were run in a fresh clone.
RV8 changed the bias of the stacks (doc/notes/stack-headroom.md) and RV9 the release of
the kick (doc/notes/kick-once.md).

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV8
     - At ss, 1.62 V and 85 C the op-amp tail keeps -4 mV of VDS less VDSAT and the
       VBPC sink -21 mV (-62 mV at ff, 1.62 V, 85 C), and at -20 C the CTAT leg source
       37 mV. VBPC sits near 0.15 V because its regular-threshold diode needs a VSG of
       1.49 V, so no stack keeps the 150 mV that mismatch and the trough of the
       interference sine need.
     - serious
     - The cascodes and the trim switches are lvt, VBPC comes from a wide-swing replica
       of a PTAT source and a lvt cascode, and every sink on VBN is in weak inversion,
       the op-amp tail at a quarter of the bias diode.
     - row headroom at the slow corner, -20 and 85 C, and the crossing ff_low_supply
       (records/crossings.toml)
   * - RV9
     - At ff with high resistance and capacitance, 1.98 V and -20 C the PTAT kick fires
       twice after PD pulses of 100 ns to 3 us, and VREF peaks at 0.847 V after 100 ns
       and 0.839 V after 300 ns against 0.8045 V final. The release reads a copy of VGP,
       which the op-amp swings to 1.71 V once it takes over from the kick.
     - moderate
     - A hold path in aroref_bias (hw on WAKEB, hv on VBN) keeps the kick released
       while VBN stays near its running value once the wake latch has cleared. If the
       legs stay without current, VBN falls to the level that the floor alone sets and
       the kick fires again.
     - wake_pd with a 100 ns pulse, rows kick_once and kick_fires at every corner at -20
       and 85 C, and the recorded runs of make wake-pulses (records/wake_pulses.toml)
   * - RV10
     - The model drives 0.8 V into VREF with VDD at 0.5 V, settles before a 10 us ramp
       ends while the transistors take 7 to 11 us after it, and draws only the output
       current from VDD.
     - moderate
     - The output turns on as a smoothstep from vdd_off to vdd_on, fitted from a 100 us
       supply ramp of the macro, and the supply pin draws the CTAT leg, supply_ptat PTAT
       leg currents and the output current, or the power-down leakage pd_current taken
       from an operating point with PD high.
     - the model bench's figures macro_wake_ramp_us and model_wake_ramp_us, the supply
       currents of both, and model_vref_low_supply_v, which fails the bench at or above
       the 0.5 V supply; ``make model`` runs the same checks on the model alone
   * - RV11
     - ``make`` in a fresh clone stops at the powerup bench, which finds no
       build/aroref_core.gds.
     - minor
     - The powerup target draws the core first.
     - both README commands in a fresh clone with an empty HOME before each landing
   * - RV12
     - The documents allowed loads up to 10 pF; with no load VREF rises far above its
       final value after PD falls, failing wake_peak.
     - minor
     - README and datasheet state 10 pF on VREF.
     - row wake_peak (10 pF on VREF)

Review of the merged re-bias and kick hold
------------------------------------------

The repairs of RV8 and RV9 changed the bias of every stack, so the changed plan was
given to a reviewer who had no part in it, with the specification, before the two were
merged and landed. The reviewer ran the benches on scratch copies of both changes and of
their merge at the specification's corners, at the crossings, at trim codes 0, 47 and
63, with PD pulses of 100 ns to 3 us and with four and forty mismatch samples. The nine
faults below were found, and the merged design was then repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 33 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - The re-bias without the kick hold locks into a relaxation oscillation after a
       300 ns PD pulse at ff with high resistance and capacitance, 1.98 V and -20 C.
       VREF stays at 1.28 to 1.35 V, VBPC near VSS, and the kick fires again about
       every 6.5 us until the run ends.
     - fatal
     - The re-bias lands only together with the kick hold, sized as in MR2, which
       recovers this case with one kick.
     - rows kick_once and kick_fires, and make wake-pulses at ff with high resistance
       and capacitance (records/wake_pulses.toml)
   * - MR2
     - The hold device xhv was sized against the first cut's bias diode (W = 2 um,
       L = 4 um). Against the re-biased diode (W = 64 um, L = 2 um) it sinks about
       9 nA, the hold does not hold, and the kick fires up to five times after PD
       pulses with VREF at 1.054 V. kick_once fails at the fast corner and -20 C.
     - serious
     - xhv is W = 32 um, L = 2 um, half the width of the bias diode at its length.
     - rows kick_once and kick_fires, and make wake-pulses
   * - MR3
     - At ff with high resistance and capacitance, 1.98 V and 85 C, VREF peaks 18.4 %
       above its final value after a 300 ns PD pulse, and 14.1 % after the 100 ns pulse
       of wake_pd at the fast corner. The CTAT kick pulls VGC 214 mV past its final
       value because its long sense copy gives no current while VGC falls fast, and VGC
       comes back only at the slew of the CTAT OTA.
     - serious
     - The sense copy xsc1 is W = 1 um, L = 4 um, so the kick ends as VGC nears its
       final value, and the wake decks hold their step to 10 ns
       (doc/notes/wake-overshoot.md). The worst overshoot is 3.84 %.
     - rows wake_peak (wake_pd) and wake_peak_pulses (records/wake_pulses.toml, make
       wake-pulses)
   * - MR4
     - At ff, 1.62 V, 85 C and code 63 VREF is 0.857 V, and the trim cascodes on VBPC
       keep 64 to 108 mV. The headroom bench ran at code 32 alone, where five of the six
       bits are dumped.
     - serious
     - The trim cascodes are gated by VGT, so each unit source keeps the step between
       the regular and the lvt threshold, and are four times longer. The bench runs
       codes 0, 32 and 63 and prints the worst. The output cascodes xco and xcc keep
       134.6 and 131.4 mV at that case and stay open.
     - row headroom at the slow corner, -20 and 85 C, and the crossing ff_low_supply,
       listed as open in signoff/pending
   * - MR5
     - The hold device of the kick (xhv, gate VBN, drain HK) is in triode by design and
       failed the headroom row at -49.1 mV at slow and 85 C.
     - moderate
     - HK is in the triode list of aroref_bias in the headroom bench.
     - the tcltest case of the stack selection
   * - MR6
     - The untrimmed spread spends the margin that the plan keeps: at the slow corner,
       1.62 V and 27 C the 40 samples give a sigma of 8.37 mV and 0.7726 to 0.8228 V,
       against 7.32 mV and 0.7790 V before the re-bias. The quartered op-amp tail moves
       the lvt mirror load toward weak inversion, which raises its share of the offset.
     - moderate
     - See doc/notes/opamp-load-offset.md for the load sizes tried on the re-biased
       op-amp.
     - row untrimmed_spread, and the model bench's untrimmed_sigma_mv and yield figures
   * - MR7
     - loop_ctat found a false operating point at ss with low resistance and capacitance
       and 85 C (VREF 1.546 V), and stopped in source stepping at ff with high
       resistance and capacitance and -20 C.
     - minor
     - Both loop decks take their operating point from a transient of 100 us from the
       nodesets (doc/notes/false-operating-point.md).
     - rows ptat_loop_phase, ptat_loop_gain, ctat_loop_phase and ctat_loop_gain, and
       both loop benches at the five crossings (records/crossings.toml)
   * - MR8
     - Power-down paths whose off devices are all lvt, beyond the legs that the note
       named: the start-up sense copies, the trim reference, both output copies and the
       bias seed copy.
     - minor
     - No circuit change. The note lists every such path, and the power-down current
       is 5.66 nA at fast.
     - row pd_current
   * - MR9
     - VBPC takes about 4 us, not about 2 us, to rise from 0.23 to 0.96 V after the
       wake latch clears (ff with high resistance and capacitance, 85 C), and the PTAT
       phase margin at ff, 1.62 V and 85 C is 58.4 deg, below the 60 to 75 deg that
       the note stated.
     - minor
     - The note states the simulated figures. No row fails.
     - rows wake_pd and ptat_loop_phase, and the crossing ff_low_supply
