# Wake-up time at the slow corner

Once the output current is final, VREF settles with the time constant of R3 and its
load, and a first-order settling to 1.6 mV takes 6.2 such time constants. At the slow
corner ngspice gives R3 182.5 kOhm and a time constant of 1.87 us, so no start-up
sequence wakes faster than 11.6 us there. ngspice also drops the body coefficient of
res_xhigh_po, so on silicon R3 is larger at -20 C (about 208 kOhm, 2.2 us, in the
budget of the aroref architecture) and smaller at 85 C. A simulated figure therefore does not carry the silicon margin.

The margin is held on the restored resistor models instead. records/restored.toml runs
wake_pd and powerup at the slow corner (ss, 1.62 V, high resistance and capacitance) at
-20 and 85 C through `tclsh benches/restored_run.tcl`, which points the kit's resistor
models at the copy with the body coefficient restored, and holds both wake-ups to 17 us.
`make wake-restored` runs it and leaves the output in build/wake_restored.

| Bench | Temperature | Simulated (us) | Restored (us) |
|---|---|---|---|
| wake_pd, after PD falls | -20 C | 11.75 | 13.32 |
| wake_pd, after PD falls | 85 C | 11.73 | 9.89 |
| wake_pd, after the 1 us pulse | -20 C | 11.32 | 12.35 |
| wake_pd, after the 1 us pulse | 85 C | 10.87 | 9.24 |
| powerup | -20 C | 9.22 | 10.84 |
| powerup | 85 C | 8.24 | 7.48 |

The simulated column comes from `signoff sim signoff/aroref.toml wake_pd --corner slow
-j 5 --samples 0` (and the same for powerup), the restored column from `make
wake-restored`. No run peaks above its final value. The reworked start-up (Wake-up rework: traces and
attempts, Figures of the built design) brings the steps before the output settles to 0.2 to 0.3 us at this
corner, so the restored wake-up at -20 C is 3.7 us inside 17 us.

## First cut

The first cut woke in 16.1 us after PD fell (85 C) and 16.0 us after the supply ramp
(-20 C) at the slow corner in the CI run of `signoff run`. The kick pulled VGP down
while VBPC was still at VDD, because VBPC waited for VBN, so the cascodes carried no
current and VGP fell to 0.3 V, well below its final 0.77 to 0.86 V. VGC followed VGP
through the transmission gate. When VBPC fell the legs and the CTAT copy carried
several times their final current, Z rose to 1.5 V and VREF to about 1.4 V, and the
CTAT OTA then slewed the 12.8 pF on VGC back up with its small tail current.

Changes tried on copies of the first-cut netlist, each from the first row unless it says
otherwise, with the wake_pd deck at the slow corner (-20 C and 85 C):

| Change | Wake-up (us) | Kept |
|---|---|---|
| none (nulling resistor of 3 segments, rf L=88) | 16.8, 18.4 | |
| kick pull-down xk1 L=8 | 24.1, 23.0 | no |
| kick pull-down xk1 L=0.5 | 20.5, 14.7 | no |
| VBPC pulled to VSS during the kick | 46.5, 36.3 | no |
| CTAT OTA tail doubled | 14.3, 18.5 | no, the CTAT loop gain margin falls to 8.9 dB |
| CTAT OTA tail doubled and kick pull-down with its source at VBN | 25.5, 18.4 | no |
| nulling resistor of 14 segments, rf L=44 | 15.2, 16.1 | yes, for the PTAT loop margin |
| as the row above, kick pull-down through an NMOS diode | 56.0, 40.8 | no |

None of these brought the simulated wake-up under the 14 us that was first kept as a
proxy for the silicon margin, and a serial sequence cannot, because the clean settling
alone takes 11.6 us. The proxy is replaced by the restored run above.
