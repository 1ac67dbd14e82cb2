# Time step of the interference runs

The 100 MHz interference run is the longest single run of CI: 353 s at tt on commit
2b97d58, with its step held to a twentieth of a period (0.5 ns) over all 60 us. Two
ways to shorten it were tried at tt with `signoff sim` (extracted core, other cells
schematic), and neither was kept.

## Breakpoints only under the sine
A pulse source meant to put a breakpoint every twentieth of a period from the start of
the sine, with 20 ns steps before it, cut the 100 MHz run to 70 s. ngspice did not step
on the pulse edges: the traces of both runs show 20 ns steps at 10 MHz and about 2 ns at
100 MHz while the sine is on, so the sine was under-resolved (VDD read 187.7 mVpp at
10 MHz against 199.5 mVpp with the held step). The figures of those runs are not
evidence of anything.

## Convergence of the held step
Halving the largest step to a fortieth of a period moved the mean shift as follows.

| Run | Twentieth of a period | Fortieth of a period |
|---|---|---|
| interference_10m, tt | 0.1016 mV | 0.0981 mV |
| interference_100m, tt | 0.1095 mV | 0.1554 mV |

The 10 MHz figure moves by 3.5 uV. The 100 MHz figure moves by 46 uV, so at a twentieth
of a period it is resolved only to about 0.05 mV, against a limit of 5 mV, and a coarser
or shorter run cannot be shown to leave it in place. Both runs keep their step and
length. The datasheet's interference figures carry this resolution.
