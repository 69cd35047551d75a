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
two common modes agree, so the DAC centres its outputs at 0.677 vdd, the
limiting amplifier's output common mode at tt (0.474 V). The DAC is an R-2R
ladder on each side, driven by inverters, and a resistive divider that scales
the ladder swing and sets the common mode. ``range`` switches the divider's
rail resistors. The DAC scale was set so that the LSB referred to the input is
3 mV at tt with the limiting amplifier's output resistance (340 ohm) in front of
the slicer, because the kickback on that resistance weakens the input pair
against the trim pair by about 5 %.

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

    signoff sim signoff/angus.toml slicer --corner tt

and the same command with ``--corner ss_hot``, ``--corner ss_cold`` and
``--corner ff_cold``. The
clock comes from a CMOS source behind 50 ohm through ``clock_buffer``, the
input from ideal sources behind 340 ohm and 10 fF, and ``q`` drives the input
of one demux ``latch`` and 1 fF. Delays are taken from ``clk`` at vdd/2 to
``q`` at vdd/2.

==============================  ========================  ========  ========  ========  ========
Figure                          Testbench name            tt        ss_hot    ss_cold   ff_cold
==============================  ========================  ========  ========  ========  ========
2 mV resolve time, ps           ``resolve_2mv_ps``        25.5      33.2      30.2      20.9
Fastest 2 mV decision, ps       ``small_min_ps``          24.1      32.1      28.8      19.5
Fastest 200 mV decision, ps     ``large_min_ps``          15.5      20.1      18.2      12.7
Slowest 200 mV decision, ps     ``large_max_ps``          16.7      21.7      19.8      13.6
q valid from, ps                ``window_start_ps``       25.5      33.2      30.2      20.9
q valid until, ps               ``window_end_ps``         140.5     145.1     143.2     137.7
Wrong decisions of 19           ``decision_errors``       0         0         0         0
Supply current, uA              ``supply_ua``             119       103       98        143
Fine LSB, mV                    ``trim_lsb_fine_mv``      3.00      2.73      2.42      3.42
Fine trim at code -32, mV       ``trim_min_fine_mv``      -96.5     -86.7     -76.6     -109.0
Fine trim at code 31, mV        ``trim_max_fine_mv``      +92.4     +85.3     +76.0     +106.5
Coarse LSB, mV                  ``trim_lsb_coarse_mv``    12.30     11.28     10.55     13.46
Coarse trim at code -32, mV     ``trim_min_coarse_mv``    -394.1    -355.4    -337.8    -431.8
Coarse trim at code 31, mV      ``trim_max_coarse_mv``    +380.8    +355.2    +327.1    +416.4
Offset at code 0, mV            ``offset_mv``             -0.5      -0.5      -0.2      -0.7
Monotonic                       ``monotonic``             1         1         1         1
==============================  ========================  ========  ========  ========  ========

The resolve time is the slowest of ten 2 mV decisions that move ``q``,
including 2 mV after 200 mV of the other sign. The valid window of ``q`` opens
at the resolve time and closes one period after the fastest 200 mV decision.
The supply current is that of one slicer, DAC in the fine range included, over
18 periods of the timing pattern.

The trim figures come from eight more slicers, each with a fixed code (-32,
-1, 0 and 31 in each range). Each sees an input that ramps over 24 clock
periods from 0.75 to 1.3 times its ideal flip point, widened by 3 mV (fine)
or 6 mV (coarse), and the flip point is taken halfway between the last low and
the first high decision. One ramp step is 2.5 mV at code -32 of the fine range
and 9.3 mV in the coarse range, so the LSB is known to about 0.04 mV and
0.15 mV.
``trim_windows_ok`` is 0 when a flip falls at the first edge of its ramp, below
the window. Trim is referred to code 0 of the same range, and the LSB is the
span from code -32 to code 31 over 63.
``monotonic`` is 1 when the flip points fall in order as the code rises across
both sign carries. The DAC alone was also swept over all 64 codes of both
ranges at tt, ss_hot, ss_cold and ff_cold in a DC run outside this testbench,
and every step was positive. The smallest step is 0.67 of the mean step, at the
sign carry at ss_hot.

At ss the fine LSB falls short of 3 mV, and the planned fine range
(-96 to +93 mV) is not met there. The DAC centre is a fixed share of vdd
(0.450 V at ss), while the limiting amplifier's output sits at 0.437 V at
ss_hot and 0.479 V at ss_cold. At ss_cold the input pair therefore carries more
current than the trim pair, and the trim step loses about 10 % on top of the
DAC's own 8 % drop with the supply. At ff_cold the step grows to 3.42 mV,
17 % above the DAC's own step there, which was not traced further. Calibration
sees the range of its corner, and the model takes the measured LSB of each
corner.

Input and clock loading
-----------------------

======================================  =========  ==========================
Quantity                                Value      Source
======================================  =========  ==========================
Input capacitance, reset (``clk`` low)  0.26 fF    testbench, AC at 1 GHz, tt
Input capacitance, ``clk`` high         0.75 fF    AC at 1 GHz, tt, one slicer
Clock pin charge over vdd               1.69 fF    testbench, tt
======================================  =========  ==========================

The clock figure is the charge drawn through the clock pin over one rising edge
divided by vdd, so it includes the Miller charge of the tail and reset
switches.
