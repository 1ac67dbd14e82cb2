Chop logic
==========

Design
------

aroref_chop (rtl/aroref_chop.sv) turns the oscillator's clock into the chop clock of the
chopped mode. It holds five flops: a two-stage reset synchroniser, a two-stage synchroniser
for CHOP and a divide-by-two. The divider toggles on every rising edge of the oscillator
clock, so each phase of the chop clock lasts exactly one oscillator period whatever the
oscillator's own duty. About 4 MHz from aroref_osc gives a chop clock of about 2 MHz.

The logic sits on the gated supply VDDL. Its reset comes from the always-on side and stays
asserted until VDDL is up and the start-up kick has ended. The reset clears every flop at
once and is released on the logic's own clock through the reset synchroniser.

CHOP low clears the CHOP synchroniser and the divider at once, without a clock edge,
because aroref_osc stops with CHOP low. The chop clock and its enable are then held low.
Only the two asynchronous inputs release this clear, and they do so while every flop
behind it except the synchroniser's first stage holds a low D.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - clock
     - input
     - oscillator clock from aroref_osc, about 4 MHz, runs only with CHOP high and PD low
   * - chop
     - input
     - CHOP pin, asynchronous; low is continuous mode
   * - reset_n
     - input
     - always-on reset, active low, asynchronous; asserted in power-down and until the
       kick has ended
   * - chop_clock
     - output
     - chop clock for the switch driver in aroref_amp, low while held
   * - chop_enable
     - output
     - high while the chop clock runs, low in continuous mode, in reset and in power-down
   * - VDDL
     - supply
     - gated logic supply, off in power-down
   * - VSS
     - ground
     - shared ground

The SPICE subcircuit written by the flow bench (build/aroref_chop.spice) has the ports in
this order.

Reset sequence
--------------

1. In power-down VDDL is off and reset_n is low. The outputs of the unpowered logic float,
   so the switch driver must hold its static phase from PD and CHOP alone.
2. When PD falls, VDDL rises while reset_n is still low, which clears every flop.
3. After the kick reset_n rises, at any time with respect to the clock. The reset
   synchroniser is released on the second rising clock edge after that.
4. With CHOP high, chop_enable rises on the fourth rising edge after reset_n rises, and
   the chop clock rises on the fifth and then toggles on every edge.
5. CHOP falling, or reset_n falling, clears chop_enable and the chop clock at once.
   When CHOP rises again, chop_enable follows on the second rising edge of the restarted
   oscillator, or on the fourth if the reset synchroniser has not yet seen two edges since
   reset_n rose, and the chop clock rises one edge later.

Results
-------

The figures below come from ``make logic`` and ``make flow`` (signoff sim of the benches
logic and flow, no corners) on commit 00399d1.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - Value
     - Limit
     - Source
   * - failures of the Icarus bench
     - 0
     - 0
     - bench logic, RTL
   * - unknown outputs after reset and after VDDL off
     - 0
     - 0
     - bench logic, RTL
   * - worst setup or hold slack, ss, 1.60 V, -40 C
     - 0.601 ns
     - at least 0
     - bench flow, routed
   * - worst setup or hold slack, ff, 1.95 V, 100 C
     - 0.156 ns
     - at least 0
     - bench flow, routed
   * - routing, DRC and antenna violations
     - 0
     - 0
     - bench flow, routed
   * - chop clock period over oscillator period, tt
     - 2.0000
     -
     - bench flow, routed netlist in ngspice
   * - chop clock duty, tt
     - 0.4999
     -
     - bench flow, routed netlist in ngspice
   * - chop_enable after reset_n rises, tt
     - 3.87 periods
     - fourth edge
     - bench flow, routed netlist in ngspice
   * - first chop clock rise after chop_enable, tt
     - 1.000 period
     - one period
     - bench flow, routed netlist in ngspice

The Icarus bench runs 8000 oscillator periods with CHOP changing at random times and
24 power cycles, with a fixed seed, and checks the outputs every nanosecond against a
reference model counted in clock edges. The oscillator clock in the bench has a duty of
36 %, and in the second half of the run it stops while CHOP is low, as aroref_osc does.
In each power cycle every flop is forced unknown while VDDL is off and reset_n is held,
and the outputs must be known once VDDL returns.

The flow clock is constrained at 10 ns, 25 times faster than the oscillator, with a 5 %
early and late derate on cell and net delays. Slack is read with one corner loaded at a
time. Both corners use the one parasitic extraction of the flow, OpenRCX with the
platform's rules, and not a maximum and a minimum RC. The slow corner uses the kit's
ss_n40C_1v60 Liberty and the fast corner ff_100C_1v95. The worst path at both corners is
the hold check between the two stages of the CHOP synchroniser.

The flow bench simulates the routed netlist, with its decap and tap cells, at tt with VDDL
constant at 1.8 V, a 4 MHz clock of 40 % duty with 5 ns edges, and every input through
1 kOhm. The run needs a time step of 0.1 ns (doc/notes/chop-first-phase.md). The held
outputs couple up to 0.24 V at clock edges while the reset is asserted.

The same deck was also run by hand on the netlist of commit 00399d1 at ss, 1.62 V,
-20 C and at ff, 1.98 V, 85 C, with the header's corner, the supply and the temperature
changed. Both divide by 2.0000 with a duty of 0.5000, enable 3.87 periods
after reset_n rises and start the chop clock one period later. The held outputs couple
up to 0.16 V at ss and 0.40 V at ff. These runs are not part of the flow bench.

The wake-up of the logic inside the macro, with VDDL ramping behind its header and the
flops' storage nodes preset to all ones and to all zeros, has not been run.

The routed block measures 40 by 40 um with a core of 32 by 32 um. It holds 5 flops,
2 gates, a tie cell, 4 clock buffers, 4 port buffers, and decap cells in the rest of the
rows.
