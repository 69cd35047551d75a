Angus datasheet
===============

Angus is a 16 Gb/s NRZ receive lane on the ASAP7 predictive FinFET models at
0.7 V. It terminates the pads in 100 Ω, equalises with a two-stage CTLE with
capacitive degeneration and a switched negative-capacitance (NC) array,
limits, slices at half rate with two StrongARM slicers with trim DACs, and
demultiplexes each slicer 1:4 to a 2 GHz clock. SystemVerilog logic on a
1 GHz word clock calibrates the slicers and searches the CTLE code. The README
gives the block diagram, the results of every row at every corner with their
runs, and the bring-up rule. This page gathers what you need when you
integrate the lane and plan its layout.

Every figure on this page comes from the schematic (transistor cells with
ideal resistors and capacitors, junction areas and estimated wire loads) or
from the peak-distortion model built on it, as each table says. Nothing in
the lane has been drawn, so no figure comes from an extracted layout.

NC array and capacitive degeneration
------------------------------------

The CTLE code switches the degeneration capacitors and the NC array together.
The ctle bench also runs every code with the NC array switched off, so you can
see what the array adds to the capacitive degeneration alone. The figures are
the best peaking at 8 GHz over DC across the 16 codes, from
``signoff sim signoff/angus.toml ctle --corner C`` (schematic, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Corner
     - Best peaking, array as coded (dB)
     - Best peaking, array off (dB)
     - Added by the array (dB)
   * - tt
     - 14.47
     - 13.28
     - 1.18
   * - ss_hot
     - 13.11
     - 11.33
     - 1.78
   * - ss_cold
     - 15.02
     - 13.18
     - 1.84
   * - ff_cold
     - 14.52
     - 13.81
     - 0.71

Without the array the best peaking at ss_hot is 11.33 dB, under the 12 dB
that the specification asks for. The array adds least at ff_cold, where the
capacitors are 15 % smaller. Its size is capped by the rule that every code
keeps a positive net capacitance at the CTLE outputs (``ctle_net_cap``), so it
cannot cancel more of the load than that.

Wire loads
----------

Because no analog block is drawn, the layout step is taken by doubling the
estimated wire load of every local net, from 0.15 fF to 0.3 fF, and rerunning
every bench that carries a row at every corner (``make wire-loads``). The
whole table, with every margin at every corner at both loads and the run that
made each figure, is in ``doc/wire_loads.rst``. The figures below are taken
from it.

The margins that move most are the timing margins at the slow corners. At
ss_hot and ss_cold the logic's code search moves from code 11 to code 13 when
the wire loads double, because the added load slows the CTLE outputs and a
stronger code then gives a taller vertical opening. A stronger code leaves a
narrower eye in time (``doc/long_runs.rst``), so the model's eye width at
1e-12 loses most of its margin there. The NC array does not buy the load back
at the trained code: the CTLE's 3-dB bandwidth at that code falls by about
4 % at the slow corners and 1 % at tt and ff_cold. The lane's eye on
transistors keeps a wide margin in height and width. The offset rows are
unmet at both loads, and the load moves them by a few millivolts. The demux
gains hold margin at 2x, because the doubled load slows the data more than the
clocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - Worst corner
     - Margin at 1x
     - Margin at 2x
     - Left at 2x
   * - Model eye width at 1e-12 (UI)
     - model
     - ≥ 0.25
     - ss_hot
     - 0.066
     - 0.012
     - 19 %
   * - Same at ss_cold (UI)
     - model
     - ≥ 0.25
     - ss_cold
     - 0.076
     - 0.027
     - 35 %
   * - Lane eye width at the slicer input (UI)
     - schematic
     - ≥ 0.40
     - ss_cold
     - 0.321
     - 0.281
     - 87 %
   * - Lane eye height at the slicer input (mVppd)
     - schematic
     - ≥ 60
     - ss_hot
     - 266.7
     - 262.4
     - 98 %
   * - CTLE peaking, best code (dB)
     - schematic
     - ≥ 12
     - ss_hot
     - 1.11
     - 1.13
     - 102 %
   * - Model against lane eye height (%)
     - model and schematic
     - ≤ 20
     - ff_cold
     - 14.76
     - 14.75
     - 100 %
   * - Worst Sdd11 to 8 GHz (dB)
     - schematic
     - ≤ −10
     - ss_cold
     - 3.40
     - 3.39
     - 100 %
   * - Least demux hold margin (ps)
     - schematic
     - ≥ 0
     - ff_cold
     - 6.2
     - 8.5
     - 137 %
   * - clk_2g falling to dout, largest (ps)
     - schematic
     - ≤ 200
     - ss_hot
     - 40.0
     - 45.4
     - 86 %
   * - Energy per bit at tt (pJ)
     - schematic
     - ≤ 1.0
     - tt
     - 0.760
     - 0.758
     - 100 %
   * - Residual offset after trim (mV)
     - schematic
     - ≤ 12
     - ss_cold
     - −36.4
     - −35.9
     - unmet

The stretch row for the eye height with doubled wire loads holds at both slow
corners: 322.4 mVppd at ss_hot and 443.8 mVppd at ss_cold against 50 mVppd
(``make wire-loads``; CI also prints it at those two corners). A margin is
the figure less its minimum, or its maximum less the figure. "Left at 2x" is
the margin at 2x over the margin at 1x.
