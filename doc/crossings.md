# Crossing runs

The shortest bench of each block was run once at the crossings of the specification's
ranges, outside CI, by `make crossings` (records/crossings.toml, which includes
the locked limits and adds the five corners below). Every row that these benches print
is held to its limit at each crossing, and every figure below is the worst over the
temperatures that the row names. The core is the extracted layout and the other five
cells are the schematic netlists, with the start-up rework and the CTAT output copy of
W = 20.22 um in place. The figures below are those of `make crossings JOBS=4` on commit
77dcb30, where the benches reduce their traces in Tcl (about 11 min on eight cores shared
with the trimmed-mismatch run). They are the same to the digits shown as those of
commit 58177c3 and of the first recording of this table in commit 66355b1, whose
benches reduced them in ngspice control scripts.

| Corner | Process | Resistors and capacitors | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_low_rc | ss | low | 1.62 | -20 |
| ff_high_rc | ff | high | 1.98 | 85 |
| ff_low_supply | ff | low | 1.62 | 85 |
| sf_cold | sf | typical | 1.62 | -20 |
| fs_cold | fs | typical | 1.62 | -20 |

Rows that name their own temperatures (the wake-up, loop and start-up rows at -20 and
85 C, and trim at 27 C and 1.8 V) were run at those, at the crossing's process, supply,
resistors and capacitors.

| Row | Limit | ss_low_rc | ff_high_rc | ff_low_supply | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| VREF at code 32 (V) | 0.752 to 0.848 | 0.7989 | 0.8034 | 0.8019 | 0.7977 | 0.8040 |
| wake-up after the supply ramp (us) | at most 20 | 7.56 | 11.11 | 7.50 | 10.05 | 9.28 |
| VREF peak after the ramp (V) | | 0.7989 | 0.8045 | 0.8027 | 0.7977 | 0.8166 |
| start-up on a 1 ms ramp | starts | starts | starts | starts | starts | starts |
| PTAT loop phase margin (deg) | at least 45 | 56.5 | 67.5 | 53.8 | 63.2 | 58.8 |
| PTAT loop gain margin (dB) | at least 10 | 18.9 | 15.8 | 20.2 | 17.7 | 19.4 |
| CTAT loop phase margin (deg) | at least 45 | 70.0 | 67.6 | 71.3 | 70.1 | 72.2 |
| CTAT loop gain margin (dB) | at least 10 | 14.4 | 13.8 | 14.5 | 14.7 | 14.9 |
| trim error (mV) | at most 1.6 | 0.61 | 0.29 | 0.52 | 0.0077 | 0.0058 |

Every block works and every row is met at every crossing, so no crossing is added as a
locked corner. The tightest margins are the PTAT loop phase at ff with 1.62 V and 85 C
(53.8 deg) and the wake-up after the ramp at ff with high resistance (11.1 us at -20 C).

At sf_cold and fs_cold the code search landed within 8 uV of 0.8 V, which signoff
first read as a figure lacking its unit prefix. Both values are true, so the trim bench
lists error_mv in as_printed in both configurations.

A first pass of the same benches, on the schematic netlists of commit 9cff248 (before the
core was drawn, the start-up rework and the change of the CTAT output copy), also met
every row. Its slowest case was the wake-up after
the ramp at sf_cold, 17.0 us at -20 C.

## Headroom at ff, 1.62 V and 85 C

The headroom bench runs at the crossing ff_low_supply alone, where the fast devices'
larger VDSAT and the lowest supply meet (row headroom_fast_low_supply of
records/crossings.toml, at least 150 mV). After the re-bias of the stacks
(doc/notes/stack-headroom.md) it gives 160.9 mV, least in the bit-5 trim cascode xuc5,
on commit 491c0c1 (`signoff sim records/crossings.toml headroom --corner ff_low_supply
-j 1 --samples 0`, the command of `make crossings` with JOBS=1). The first cut gave
-61.6 mV there, in the VBPC sink.

The table above comes from the netlists before that re-bias. Its benches were not run
again at the crossings on commit 491c0c1.
## Wake-up after PD with the kick hold

`make crossings` runs wake_pd as well since the kick was given its hold
(doc/notes/kick-once.md). Its wake_pd, powerup and startup benches ran on commit
e764f0f with the commands of the target at `-j 2`, the other benches did not run again.
The figures are the worst over -20 and 85 C.

| Row | Limit | ss_low_rc | ff_high_rc | ff_low_supply | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| wake-up after PD falls and after PD pulses of 1 us and 100 ns (us) | at most 20 | 8.82 | 13.45 | 9.08 | 11.01 | 10.05 |
| VREF peak after PD (V) | | 0.7989 | 0.8150 | 0.8027 | 0.7977 | 0.8063 |
| kicks after each PD fall, most and fewest | exactly 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| wake-up after the supply ramp (us) | at most 20 | 7.65 | 11.27 | 7.60 | 10.11 | 11.89 |
| VREF peak after the ramp (V) | | 0.7989 | 0.8045 | 0.8027 | 0.7977 | 0.8274 |
| start-up on a 1 ms ramp | starts | starts | starts | starts | starts | starts |

Every row is met. The ramp at fs_cold and -20 C is slower than before (11.89 against
9.28 us) and peaks higher (0.8274 against 0.8166 V), because the kick fires twice there
and the hold delays the second kick.
