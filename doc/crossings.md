# Crossing runs

The shortest bench of each block was run once at the crossings of the specification's
ranges, outside CI, by `make crossings` (records/crossings.toml, which includes
the locked limits and adds the five corners below). Every row that these benches print
is held to its limit at each crossing, and every figure below is the worst over the
temperatures that the row names. The core is the extracted layout and the other five
cells are the schematic netlists. The figures below are those of the design of commit
491c0c1, after the re-bias of the stacks (doc/notes/stack-headroom.md), run on eight
cores shared with other work: powerup, startup and trim by `make crossings JOBS=3` and
`signoff sim records/crossings.toml BENCH --corner CORNER -j 3 --samples 0`, the loop
benches with the operating-point settings of commit 0bb293d (the netlists are the same),
and headroom as below. They replace the recording of commit 77dcb30, whose benches ran
on the first cut's bias.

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
| VREF at code 32 (V) | 0.752 to 0.848 | 0.7979 | 0.8035 | 0.8014 | 0.7970 | 0.8033 |
| wake-up after the supply ramp (us) | at most 20 | 8.02 | 12.11 | 7.10 | 10.26 | 12.36 |
| VREF peak after the ramp (V) | | 0.7979 | 0.8045 | 0.8022 | 0.7970 | 0.8141 |
| start-up on a 1 ms ramp | starts | starts | starts | starts | starts | starts |
| PTAT loop phase margin (deg) | at least 45 | 60.7 | 73.1 | 58.4 | 68.3 | 63.4 |
| PTAT loop gain margin (dB) | at least 10 | 17.0 | 13.9 | 17.8 | 15.5 | 17.7 |
| CTAT loop phase margin (deg) | at least 45 | 71.8 | 69.0 | 71.8 | 72.1 | 72.8 |
| CTAT loop gain margin (dB) | at least 10 | 15.7 | 14.9 | 15.8 | 16.0 | 16.2 |
| trim error (mV) | at most 1.6 | 0.024 | 0.17 | 0.27 | 0.39 | 0.53 |
| stack headroom (mV) | at least 150 | | | 160.9 | | |

Every block works and every row is met at every crossing, so no crossing is added as a
locked corner. The tightest margins are the PTAT loop phase at ff with 1.62 V and 85 C
(58.4 deg), the wake-up after the ramp at fs_cold and at ff with high resistance (12.4
and 12.1 us at -20 C) and the headroom at ff with 1.62 V (160.9 mV).

With the operating-point settings of commit 491c0c1 the operating point of loop_ctat
failed three times at the crossings: an ngspice range error at ff_high_rc and -20 C,
VREF at 1.55 V at ss_low_rc and 85 C, and, once the source nodes were set, VGCF at
-13 kV and VREF at 0.30 V at ss_low_rc and -20 C. The start check refused the false
states, and the loop decks now set the source, filter and sense nodes as well.

In the recording of commit 77dcb30 the code search at sf_cold and fs_cold landed within
8 uV of 0.8 V, which signoff first read as a figure lacking its unit prefix. Both values are true, so the trim bench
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

That bench ran at code 32 alone. It now runs codes 0, 32 and 63 and prints the worst.
On commit 39b5c13, with the trim cascodes gated by VGT, it gives 131.4 mV at code 63,
least in the CTAT output cascode xcc (134.6 mV in xco), and 182.1 mV at codes 0 and 32.
The row is missed and listed in signoff/pending (doc/notes/stack-headroom.md). The other
crossings were not run again with the three codes.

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
