Slicer
======

Each slicer samples the limiting amplifier output on the rising edge of its
buffered 8 GHz clock and holds the decision for one clock period. It contains
three leaf cells, joined in ``blocks/slicer.sp``:

- ``trim_dac``, a 7-bit two's-complement DAC that sets a differential voltage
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
``t0`` to ``t6``           input      trim code, two's complement, ``t6`` is the sign
``range``                  input      high selects the coarse trim range
``q``, ``qb``              output     decision, held for one clock period
``vdd``, ``vss``           supply
=========================  =========  ==============================================

Design
------

StrongARM
~~~~~~~~~

The input pair has 12 fins a side and the trim pair 8, both slvt on one tail
and one pair of inner nodes. With both pairs at the same common mode the trim
pair takes 40 % of the tail current, and the decision flips where the input is
about 0.7 times the trim pair's differential voltage (0.71 at tt). A trim pair
as large as the input pair took half the tail current and added about 12 mV
sigma of its own. The smaller pair is driven with a wider swing instead, so the
DAC's scale is about 1.4 times what an equal pair would need.

Every node that carries the last decision is reset while ``clk`` is low. Both
outputs and both inner nodes (``x_p``, ``x_n``) have a PMOS to vdd, and each
pair is also shorted by a PMOS. The inner reset and the smaller trim pair
together cost 0.6 ps on the 2 mV decision at tt. Without it the inner node on the side whose output fell started the
next evaluation lower.

The StrongARM's own offset was estimated from 32 fixed seeds, with a delvtrand
drawn from a Gaussian of 30 mV/sqrt(nfin) on every device of the StrongARM and
its trim pair. Each seed's StrongARM drove an SR latch, saw its input through
340 ohm and 10 fF and held its trim gates at the input common mode behind
30 kohm and 16 fF. Its flip point was found on two staircases, 8.7 mV steps and
then 1.1 mV steps about the first result (schematic, scratch script
``/work/runs/slicer/mc/sa_mc.py``, 2026-12-21):

==========================================  ========  ========
StrongARM own offset, sigma of 32 seeds     tt        ss_cold
==========================================  ========  ========
Equal trim pair (12 fins), commit f220bd0   27.9 mV   28.8 mV
8-fin trim pair and inner reset             22.9 mV   22.7 mV
==========================================  ========  ========

SR latch
~~~~~~~~

Each SR input drives the bottom device of its NAND stack, a PMOS pull-up on its
own output and an inverter that pulls the opposite output low, so that ``q``
rises and falls in one stage. The pull-up's gate charge depends on the output
it drives: the output sits at vdd when the decision repeats and at vss when it
changes. That difference alone moved the threshold by 1.25 mV with the previous
decision at ss_hot. A 1-fin PMOS capacitor from each input to the opposite
output takes it up. The move then stays within 0.53 mV at every corner in the
testbench and within 0.75 mV in the test outside it, whose step is 0.25 mV.

Both StrongARM outputs are precharged high, so the SR latch sees 1 on both
active-low inputs during reset and holds. ``out_n`` falls when ``in_p`` wins and
drives the set input.

Trim DAC
~~~~~~~~

The DAC is an R-2R ladder on each side, driven by inverters, and a resistive
network that scales the ladder swing to 0.433 in the coarse range and 0.2165 in
the fine range, which is 2.35 mV a code at the DAC at tt. The code bits drive
the ladders directly in both ranges, and ``range`` only switches the network,
so a coarse step is two fine steps (4.7 mV at the DAC) and every one of the 128
codes moves the output in both ranges. The coarse range reaches about +-0.3 V
at the DAC and +-200 to +-233 mV at the slicer input. The scale is set by
resistor ratios alone, so the step follows vdd and nothing else.

The coarse scale cannot exceed about 0.45. The outputs must sit at the
amplifier's common mode (0.45 to 0.49 V) while the ladders' own common mode is
vdd/2, so the other resistors that lift them take at least half of the load.
A fine LSB of 1.5 to 2 mV at the input then needs a fine scale of about 0.22,
half the coarse one.

Each code bit drives the n ladder's leg and an inverter whose output drives the
p ladder's leg, so the p ladder carries the offset-binary code and the n ladder
its complement. Leg 6 takes the sign the other way round (``t6`` on the p
ladder, its inverse on the n ladder). The DAC has 56 transistors.

The ladders' own common mode is vdd/2, so a small servo holds the outputs at
the amplifier's common mode. Two 500 kohm resistors sense the DAC's output common
mode and two more sense the slicer inputs. A five-transistor amplifier drives a
PMOS that sources current into the lift node against an 8 uA sink, and the lift
node reaches both outputs through equal resistors, so the lift device carries
common-mode current only. A 61.7 kohm resistor from each output to vdd carries
most of the lift. The lift resistors (125 kohm) then move the common mode by
1 mV for each 2.6 mV of lift in the coarse range, and the lift sits 0.30 to
0.40 V in the coarse range and near the common mode in the fine range, far from
vdd at every corner. In the fine range a 20.75 kohm leg from each output to the
lift node halves the scale.

Every current mirror of the servo's bias (reference, amplifier tail and lift
sink) stands on a source resistor that drops about 0.1 V. Without it the
1 uA reference and its copies varied by a factor of two per sigma of threshold
mismatch, and on 4 of 32 seeds at ss_cold the amplifier's tail current left its
loads in triode and drove the lift to vdd.

=========================  =========  ==============================================
``trim_dac`` port          Direction  Function
=========================  =========  ==============================================
``t0`` to ``t6``           input      trim code, two's complement, ``t6`` is the sign
``range``                  input      high selects the coarse range
``sense_p``, ``sense_n``   input      common mode to follow, the slicer's ``in_p``, ``in_n``
``trim_p``, ``trim_n``     output     differential trim voltage to the trim pair
``vdd``, ``vss``           supply
=========================  =========  ==============================================

The ladder drivers have 6 (NMOS) and 9 (PMOS) fins, so that the drivers'
on-resistance difference leaves less than 0.4 mV at code 0.

Results
-------

The figures come from the schematic netlists (no extracted parasitics) with
the testbench ``benches/slicer.sp``::

    signoff sim signoff/angus.toml slicer --corner tt

and the same command with ``--corner ss_hot``, ``--corner ss_cold`` and
``--corner ff_cold`` (run folders ``/work/runs/benchcpu/final_after/slicer/CORNER``,
2026-12-21, with the step held to 1.5 ps). The clock comes from a CMOS source behind 50 ohm through
``clock_buffer``, the input from ideal sources behind 340 ohm and 10 fF, and
``q`` drives the input of one demux ``latch`` and 1 fF. Delays are taken from
``clk`` at vdd/2 to ``q`` at vdd/2.

================================  ==========================  ========  ========  ========  ========
Figure                            Testbench name              tt        ss_hot    ss_cold   ff_cold
================================  ==========================  ========  ========  ========  ========
2 mV resolve time, ps             ``resolve_2mv_ps``          27.4      36.4      32.4      22.4
Fastest 2 mV decision, ps         ``small_min_ps``            25.7      34.7      30.6      20.8
Fastest 200 mV decision, ps       ``large_min_ps``            16.6      21.9      20.0      13.5
Slowest 200 mV decision, ps       ``large_max_ps``            17.9      23.5      21.6      14.4
q valid from, ps                  ``window_start_ps``         27.4      36.4      32.4      22.4
q valid until, ps                 ``window_end_ps``           141.6     146.9     145.0     138.5
Wrong decisions of 19             ``decision_errors``         0         0         0         0
Supply current, uA                ``supply_ua``               95.4      86.2      80.2      112.1
Fine LSB, mV                      ``trim_lsb_fine_mv``        1.669     1.560     1.560     1.764
Fine trim at code -64, mV         ``trim_min_fine_mv``        -107.0    -99.4     -99.7     -112.6
Fine trim at code 63, mV          ``trim_max_fine_mv``        +105.0    +98.7     +98.4     +111.4
Coarse LSB, mV                    ``trim_lsb_coarse_mv``      3.38      3.15      3.15      3.64
Coarse trim at code -64, mV       ``trim_min_coarse_mv``      -215.3    -200.8    -200.8    -233.3
Coarse trim at code 63, mV        ``trim_max_coarse_mv``      +213.9    +199.4    +199.4    +228.3
Offset at code 0, mV              ``offset_mv``               +0.13     +0.13     -0.13     +0.13
Memory, mV                        ``memory_mv``               -0.27     +0.00     +0.00     -0.53
Trim common-mode gap, mV          ``trim_cm_gap_mv``          0.37      0.27      0.71      0.35
Monotonic                         ``monotonic``               1         1         1         1
Trim windows ok                   ``trim_windows_ok``         1         1         1         1
================================  ==========================  ========  ========  ========  ========

The resolve time is the slowest of ten 2 mV decisions that move ``q``,
including 2 mV after 200 mV of the other sign. The valid window of ``q`` opens
at the resolve time and closes one period after the fastest 200 mV decision.
The supply current is that of one slicer, DAC in the fine range included, over
18 periods of the timing pattern.

The trim figures come from eight more slicers, each with a fixed code (-64,
-1, 0 and 63 in each range). Each sees an input that ramps through its flip
point, and the flip point is taken halfway between the last low and the first
high decision. Each ramp runs over 18 clock periods. At codes -64 and 63 it steps by 1.9 mV
(fine) and 3.6 mV (coarse), so the fine LSB is known to about 0.015 mV. Trim is referred to code 0
of the same range. Each LSB is the span from code -64 to code 63 over 127.
``monotonic`` is 1 when the flip points fall in
order as the code rises across both sign carries. ``trim_cm_gap_mv`` is the
largest mean gap, over the ramps, between the common mode of a trim pair and
that of its input pair.

Fine code 0 sees a ramp that rises over 9 periods and falls over the next 9.
Every decision before its rising flip is low and every one before its falling
flip is high, so ``memory_mv`` is the threshold after a high decision less the
threshold after a low one. Its step is 0.27 mV, so it is known to within one
step, and ``offset_mv`` is the rising flip.

Against commit f220bd0 (equal trim pair, inner nodes only shorted, 6-bit
step), the 2 mV decision is 1.8 to 2.8 ps slower and the valid window of ``q``
opens 1.6 to 2.8 ps later and closes 0.8 to 1.8 ps later, so it still runs from
about 22 to 147 ps at every corner. About 1.3 ps comes from the SR latch's even
load and the rest from the inner reset. The slowest corner, ss_hot, resolves
2 mV in 36.4 ps against the 40 ps limit.

The fine range reaches -99.4 to +98.7 mV at ss_hot and -99.7 to +98.4 mV at
ss_cold, 4.3 times the StrongARM's own offset sigma (22.7 to 22.9 mV), with a
fine LSB of 1.56 to 1.76 mV. Both ends are known to about 1 mV, the ramp's
half step. The coarse LSB is 2.02 to 2.06 fine LSBs, and the coarse range runs
from +-200 mV (ss) to +-233 mV (ff_cold) over all 128 codes. The trim pair does
not limit it: the coarse range at the input is 0.71 times the DAC's output at
its ends, the same ratio as near code 0. The figures other than the coarse LSB
are those of the DAC that doubled its code in the coarse range, to the
testbench's resolution.

The testbench holds its transient step to 1.5 ps and starts its operating
points with gmin stepping. Against the same bench with 1 ps steps at commit
9f5985b no flip point, trim, offset or memory figure moved at any corner,
every delay moved by less than 0.1 ps (at most 0.097 ps, ``small_min_ps`` at
tt), the supply current by at most 0.06 uA, the clock pin charge by at most
0.003 fF and the trim common-mode gap by at most 0.003 mV. A 2 ps step moved the coarse flip at code 63 by a whole ramp
step (3.6 mV) at tt, so 1.5 ps is kept. The run times are given in the notes
on the slicer.

At commit 309ac85 the testbench took 119 to 138 s a corner, wall time with
other runs sharing the machine, against 190 to 330 s with the DAC of 114
transistors that doubled the code in the coarse range. Each of its nine DACs
now has 56.

Previous decision
~~~~~~~~~~~~~~~~~

The threshold's move with the previous decision was also measured outside the
testbench, on a StrongARM and SR latch without mismatch: 33 copies, each with a
fixed test level from -4 to +4 mV in 0.25 mV steps, took turns of a 200 mV
prior of either sign and the test level (``/work/runs/slicer/mc/sa_mc.py`` in its
memory mode, run folders ``/work/runs/slicer/mc/*mem*``, schematic):

===================================================  =======  =======  =======
Threshold after high less after low, mV              tt       ss_hot   ff_cold
===================================================  =======  =======  =======
Commit f220bd0                                       +1.25    +2.50    --
Inner nodes reset, 8-fin trim pair                   +0.75    +1.25    --
The same, SR latch replaced by 0.6 fF on each side   --       -0.25    --
This design (SR latch with even load)                --       -0.25    -0.75
===================================================  =======  =======  =======

Trim DAC alone
~~~~~~~~~~~~~~

The DAC alone, sensing a limiting amplifier at rest, was swept over all 128
codes of both ranges at every corner, 32 codes a deck (scratch script
``/work/runs/trim15/sweep/sweep.py``, run folders
``/work/runs/trim15/sweep/CORNER_RANGE``, 2026-12-21, schematic of commit
6cfcf4e, whose DAC lists the same devices in another order). The output rises at every code in both ranges at every corner:

===================================  =========  =========  =========  =========
DAC alone, DC                        tt         ss_hot     ss_cold    ff_cold
===================================  =========  =========  =========  =========
Fine output at code -64, mV          -150.5     -143.5     -143.1     -157.8
Fine output at code 63, mV           +148.2     +141.2     +140.8     +155.4
Fine step, least to largest, mV      2.34-2.49  1.93-2.26  2.23-2.27  2.45-2.79
Coarse output at code -64, mV        -303.0     -287.0     -287.8     -318.2
Coarse output at code 63, mV         +298.3     +282.5     +283.3     +313.3
Coarse step, least to largest, mV    4.72-5.02  3.86-4.52  4.49-4.57  4.94-5.63
Common-mode gap, fine, mV            0.20       0.58       0.02       0.24
Common-mode gap, coarse, mV          0.25       0.76       0.03       0.30
Lift, fine, V                        0.453      0.435      0.456      0.463
Lift, coarse, V                      0.329      0.328      0.396      0.303
===================================  =========  =========  =========  =========

The mean coarse step is 2.000 (ss_hot) to 2.017 (ff_cold) mean fine steps. The
gap and the lift move by less than 0.01 mV and 2 mV over the codes. The ends,
gaps and lifts are those of the DAC that doubled the code, whose ladder spanned
the same codes at its coarse ends.

Mismatch
~~~~~~~~

The servo's own offset becomes a gap between the trim pair's common mode and the
amplifier's. It was measured on 32 fixed seeds, each with a delvtrand drawn
from a Gaussian of 30 mV/sqrt(nfin) on every device of a limiting amplifier at
rest and of the DAC that senses it, at code 0 of both ranges (scratch script
``/work/runs/slicer/dacmc/dac_mc.py``, run folders
``/work/runs/slicer/dacmc/CORNER_b2``, schematic):

=============================================  ========  ========  ========
32 seeds, coarse range (fine within 0.3 mV)    ss_hot    ss_cold   ff_cold
=============================================  ========  ========  ========
Common-mode gap, sigma, mV                     5.61      5.74      5.53
Worst gap, mV                                  +14.8     +14.3     +13.4
Highest lift, V                                0.467     0.561     0.495
Lowest lift, V                                 0.206     0.246     0.134
Amplifier common mode, sigma, mV               9.7       11.6      13.7
=============================================  ========  ========  ========

The DAC followed the amplifier's own common-mode spread on every seed, and
at least 104 mV stayed across the lift device (ss_cold). The gap of about
6 mV sigma scales the trim step by about 2 %. A gap within 3 mV on every one of 32 seeds would
need about 1.2 mV sigma, about 20 times the fins of today's servo amplifier.
With four times the fins (256-fin inputs, 32-fin loads) the gap fell to
2.9 mV sigma, 6.9 mV at worst (``/work/runs/slicer/dacmc/ss_cold_ota256``),
but a 10 mV common-mode step then took 23 to 31 ns to settle within 1 mV,
against 6 to 19 ns today (``/work/runs/slicer/ota``), so that change was not
taken.

The sensed common mode was also moved by +-27 mV in DC runs of the DAC alone,
about 2 sigma of the servo's offset and of the amplifier's common mode together
(``/work/runs/slicer/dac/final_CORNER_SHIFT``). The DAC followed within 0.5 mV,
and within 2 mV at ss_hot with -27 mV.

The lift's headroom at ss_cold in the coarse range was measured again on the
DAC of 56 transistors, over every code with the sensed common mode moved by
+-27 mV (``/work/runs/trim15/sweep/sweep.py``, run folders
``/work/runs/trim15/sweep/ss_cold_coarse_SHIFT``) and on 32 seeds at codes
-64, 0 and 63 (``/work/runs/trim15/lift/dac_mc.py``, run folders
``/work/runs/trim15/lift/ss_cold_codeCODE``, 2026-12-21, schematic of commit
6cfcf4e). The
seeds draw their threshold shifts in the order of the DAC's device names, so
they are not the seeds of the table above.

=====================================================  ===========
Coarse range, ss_cold                                  Across lift
=====================================================  ===========
Nominal, every code                                    269 mV
Sensed common mode +27 mV, every code                  120 mV
32 seeds, least at codes -64, 0 and 63                 118 mV
=====================================================  ===========

On those seeds the gap was 6.08 mV sigma and 13.1 mV at worst in the coarse
range, and the lift moved by less than 1 mV between codes -64 and 63.

Input and clock loading
-----------------------

======================================  =========  ==========================
Quantity                                Value      Source
======================================  =========  ==========================
Input capacitance, reset (``clk`` low)  0.31 fF    testbench, AC at 1 GHz, tt
Clock pin charge over vdd               1.98 fF    testbench, tt
======================================  =========  ==========================

The sense resistors of the trim DAC add about 0.07 fF to the input
capacitance. The clock figure is the charge drawn through the clock pin over one rising edge
divided by vdd, so it includes the Miller charge of the tail and reset
switches.
