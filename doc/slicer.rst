Slicer
======

Each slicer samples the limiting amplifier output on the rising edge of its
buffered 8 GHz clock and holds the decision for one clock period. It contains
three leaf cells, joined in ``blocks/slicer.sp``:

- ``trim_dac``, a 6-bit two's-complement DAC that sets a differential voltage
  on the StrongARM's trim pair;
- ``strongarm``, a StrongARM latch with a trim pair in parallel with its input
  pair, which evaluates while ``clk`` is high and resets while it is low;
- ``sr_latch``, a NAND SR latch that holds the decision while the StrongARM
  resets.

``q`` is high when ``in_p`` was above ``in_n`` at the rising clock edge. A
positive trim code adds to the input, so code ``n`` moves the decision
threshold to ``-n`` times the LSB.

Ports
-----

=========================  =========  ==============================================
Port                       Direction  Function
=========================  =========  ==============================================
``in_p``, ``in_n``         input      data from the limiting amplifier, NMOS pair
``clk``                    input      buffered 8 GHz CMOS clock, evaluates when high
``t0`` to ``t5``           input      trim code, two's complement, ``t5`` is the sign
``range``                  input      high selects the coarse trim range
``q``, ``qb``              output     decision, held for one clock period
``vdd``, ``vss``           supply
=========================  =========  ==============================================

Design
------

The input pair and the trim pair are equal devices on one tail and one pair of
inner nodes. Two equal pairs at the same common mode balance exactly where
``in_p - in_n = -(trim_p - trim_n)``, so the trim step referred to the input
follows the DAC step and not the pair's curvature. This holds only while the
two common modes agree, so the trim DAC senses the slicer's own inputs and holds
its output common mode at theirs.

Trim DAC
~~~~~~~~

The DAC is an R-2R ladder on each side, driven by inverters, and a resistive
network that scales the ladder swing to 0.128 in the fine range and 0.537 in
the coarse range. ``range`` switches the fine-range legs in. The scale is set
by resistor ratios alone, so the step follows vdd and nothing else. The DAC
scale was set so that the LSB referred to the input is 3 mV at tt with the
limiting amplifier's output resistance (340 ohm) in front of the slicer.

The ladders' own common mode is vdd/2, and in the coarse range the ladders carry
0.54 of the output, so no passive mix can follow the limiting amplifier's output
common mode over the corners. A small servo does it instead. Two 500 kohm
resistors sense the DAC's output common mode and two more sense the slicer
inputs. A five-transistor amplifier (64-fin rvt input pair, degenerated PMOS
mirror) drives a PMOS that sources current into the lift node, and the lift
node reaches both outputs through equal resistors. The lift device therefore
carries common-mode current only, and neither its output resistance nor its
mismatch enters the differential scale. In the fine range the fine-range top
legs also go to the lift node, so the servo has the same reach in both ranges.
A DAC whose loads copy the amplifier's output stage would match the common
mode by construction, but its step would follow vdd - Vgs, which moves from
-12 % to +8 % of its tt value over the corners. The servo was chosen for that
reason.

=========================  =========  ==============================================
``trim_dac`` port          Direction  Function
=========================  =========  ==============================================
``t0`` to ``t5``           input      trim code, two's complement, ``t5`` is the sign
``range``                  input      high selects the coarse range
``sense_p``, ``sense_n``   input      common mode to follow, the slicer's ``in_p``, ``in_n``
``trim_p``, ``trim_n``     output     differential trim voltage to the trim pair
``vdd``, ``vss``           supply
=========================  =========  ==============================================

The servo's input offset becomes a common-mode gap. With 30 mV/sqrt(nfin) per
device it is about 6 mV sigma, which scales the trim step by about 2 %. The
servo and its bias draw about 3 uA, and the lift and bleeder 6 to 16 uA, so one
DAC draws less in the fine range than before (the slicer's supply current at
tt fell from 119 uA to 99 uA).

The StrongARM has no switches from its inner nodes to vdd. They recharge
through the latch NMOS to about vdd - Vt during reset, which shortens the
evaluation. Two PMOS switches short the inner nodes to each other and the
outputs to each other during reset, so that one decision does not bias the
next. Both outputs are precharged high, so the SR latch sees 1 on both
active-low inputs during reset and holds. ``out_n`` falls when ``in_p`` wins and
drives the set input. Each SR input drives the bottom device of its NAND stack,
so that its load does not depend on the held state, and also pulls the opposite
output low through an inverter, so that ``q`` rises and falls in one stage.

Results
-------

The figures come from the schematic netlists (no extracted parasitics) with
the testbench ``benches/slicer.sp``::

    signoff sim signoff/angus.toml slicer --corner tt --out /work/runs/trim_dac/slicer_tt

and the same command with ``--corner ss_hot``, ``--corner ss_cold`` and
``--corner ff_cold`` (run folders ``/work/runs/trim_dac/slicer_CORNER``). The
clock comes from a CMOS source behind 50 ohm through ``clock_buffer``, the
input from ideal sources behind 340 ohm and 10 fF, and ``q`` drives the input
of one demux ``latch`` and 1 fF. Delays are taken from ``clk`` at vdd/2 to
``q`` at vdd/2.

==============================  ========================  ========  ========  ========  ========
Figure                          Testbench name            tt        ss_hot    ss_cold   ff_cold
==============================  ========================  ========  ========  ========  ========
2 mV resolve time, ps           ``resolve_2mv_ps``        25.5      33.2      30.4      20.8
Fastest 2 mV decision, ps       ``small_min_ps``          24.1      32.1      28.9      19.4
Fastest 200 mV decision, ps     ``large_min_ps``          15.5      20.1      18.3      12.6
Slowest 200 mV decision, ps     ``large_max_ps``          16.7      21.8      19.9      13.6
q valid from, ps                ``window_start_ps``       25.5      33.2      30.4      20.8
q valid until, ps               ``window_end_ps``         140.5     145.1     143.3     137.6
Wrong decisions of 19           ``decision_errors``       0         0         0         0
Supply current, uA              ``supply_ua``             98.9      87.6      82.5      117.0
Fine LSB, mV                    ``trim_lsb_fine_mv``      3.01      2.80      2.82      3.23
Fine trim at code -32, mV       ``trim_min_fine_mv``      -96.8     -88.6     -89.7     -103.6
Fine trim at code 31, mV        ``trim_max_fine_mv``      +93.2     +87.8     +88.0     +100.0
Coarse LSB, mV                  ``trim_lsb_coarse_mv``    12.36     11.50     11.59     13.30
Coarse trim at code -32, mV     ``trim_min_coarse_mv``    -394.1    -360.1    -366.5    -427.1
Coarse trim at code 31, mV      ``trim_max_coarse_mv``    +384.4    +364.4    +363.4    +410.8
Offset at code 0, mV            ``offset_mv``             -0.7      -0.7      -0.5      -0.7
Trim common-mode gap, mV        ``trim_cm_gap_mv``        0.8       1.9       1.9       0.1
Monotonic                       ``monotonic``             1         1         1         1
==============================  ========================  ========  ========  ========  ========

The resolve time is the slowest of ten 2 mV decisions that move ``q``,
including 2 mV after 200 mV of the other sign. The valid window of ``q`` opens
at the resolve time and closes one period after the fastest 200 mV decision.
The supply current is that of one slicer, DAC in the fine range included, over
18 periods of the timing pattern.

The trim figures come from eight more slicers, each with a fixed code (-32,
-1, 0 and 31 in each range). Each sees an input that ramps over 24 clock
periods through its flip point, and the flip point is taken halfway between
the last low and the first high decision. At codes -32 and 31 the ramp runs
from 0.85 to 1.15 times the flip point at tt, widened by 2 mV (fine) or 6 mV
(coarse), so one ramp step is 1.4 mV in the fine range and 5.4 mV in the coarse
range, and the LSB is known to about 0.02 mV and 0.09 mV.
``trim_windows_ok`` is 0 when a flip falls at the first edge of its ramp, below
the window. Trim is referred to code 0 of the same range, and the LSB is the
span from code -32 to code 31 over 63.
``monotonic`` is 1 when the flip points fall in order as the code rises across
both sign carries. ``trim_cm_gap_mv`` is the largest mean gap, over the ramps,
between the common mode of a trim pair and that of its input pair.
The earlier DAC was also swept over all 64 codes of both ranges in a separate
DC run. That sweep has not been repeated for the servo DAC, whose ladders and
scale are the same resistors as before.

With the servo the trim step follows the supply. The DAC's own output at code
-32 of the fine range moves by -4.1 % (ss_hot), -4.9 % (ss_cold) and +4.6 %
(ff_cold) from tt, and the trim referred to the input by -7.2 %, -6.5 % and
+7.2 %. The difference comes from the StrongARM, whose flip point lies 1.04
(ss) to 1.11 (ff_cold) times the DAC output, against 1.08 at tt. A smaller hold
capacitor raises that ratio, which went from 1.07 to 1.08 at tt when it fell
from 50 fF to 30 fF. With the earlier DAC, centred at a fixed 0.677 vdd, the
fine range at ss_cold was -76.6 to +76.0 mV and the fine LSB moved from -19 %
to +14 % over the corners.

The DAC alone was also run outside this testbench, from a limiting amplifier
at rest (development runs in ``/work/runs/trim_dac/dev``, schematic):

=============================================  ======  ======  =======  =======
Figure                                         tt      ss_hot  ss_cold  ff_cold
=============================================  ======  ======  =======  =======
Common-mode gap, fine range, mV                -0.6    -1.7    -1.1     -0.1
Common-mode gap, coarse range, mV              +0.6    +0.7    -0.4     +1.0
Full coarse step to within 1.4 mV, ns          5.2     6.8     6.9      3.8
Full fine step to within 1.4 mV, ns            0.9     1.2     1.2      0.7
=============================================  ======  ======  =======  =======

The gap is the same at codes -32, -1, 0 and 31 to 0.5 mV. A 10 mV step of the
sensed common mode settles to within 1 mV in 4 to 7 ns in the fine range, with
at most 1.7 mV of overshoot (ff_cold), and in 12 to 23 ns without overshoot in
the coarse range. A change of range disturbs the common mode by up to 43 mV
(ff_cold, coarse to fine), which settles within 3 mV in 5 to 14 ns.

Input and clock loading
-----------------------

======================================  =========  ==========================
Quantity                                Value      Source
======================================  =========  ==========================
Input capacitance, reset (``clk`` low)  0.33 fF    testbench, AC at 1 GHz, tt
Input capacitance, ``clk`` high         0.75 fF    AC at 1 GHz, tt, one slicer
Clock pin charge over vdd               1.69 fF    testbench, tt
======================================  =========  ==========================

The sense resistors of the trim DAC add about 0.07 fF to the input
capacitance. The clock figure is the charge drawn through the clock pin over one rising edge
divided by vdd, so it includes the Miller charge of the tail and reset
switches.
