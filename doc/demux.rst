Demux
=====

The demux turns the two slicer outputs, each a stream at 8 Gb/s, into eight
bits at 2 GHz. ``blocks/demux.sp`` holds 37 instances of ``cells/latch.sp``
and two of ``cells/divider.sp``, and the four bench clocks reach it and the
slicers through ``cells/clock_buffer.sp``. Every flip-flop is a master and a
slave latch on complementary clocks, so the demux needs no local inverter on
any clock.

Each stream is captured by a flip-flop in the middle of the slicer's valid
window, retimed once more on ck_q_n so that even bit k and odd bit k change
together, and then split twice by two (at 4 GHz and at 2 GHz). The even
stream is retimed by a second flip-flop. The odd first-rank slave is open
while ck_q_p is high, which is when a retime master would be open, so it
serves as both and the odd retime adds one latch, open while ck_q_n is high.
A split sends the older bit through three latches and the newer through two,
so both leave on the same clock edge. The dividers run from ck_q_n and place
each of their edges near the middle of the window that it samples.

Ports
-----

=========  =========  ==============================================================
Port       Direction  Description
=========  =========  ==============================================================
d_even     input      Even slicer ``q``, decided on the rising edge of ck_i_p
d_odd      input      Odd slicer ``q``, decided on the rising edge of ck_i_n
ck_q_p     input      Buffered ck_q_p, complement of ck_q_n
ck_q_n     input      Buffered ck_q_n
rst_n      input      Divider reset, active low, CMOS level
dout0..3   output     Even bits e0 to e3, dout0 oldest
dout4..7   output     Odd bits o0 to o3, dout4 oldest
clk_2g     output     Word clock, 2 GHz, dout changes just after its falling edge
vdd, vss   supply     0.70 V
=========  =========  ==============================================================

The serial order of a word is e0 o0 e1 o1 e2 o2 e3 o3.

Ranks
-----

===========  ===================================  ====================================
Rank         Samples on                           Output changes on
===========  ===================================  ====================================
First        ck_q_n rising (even), ck_q_p         ck_q_n rising (even), ck_q_p rising
             rising (odd)                         (odd)
Retime       ck_q_n rising, both streams          ck_q_n rising
Split 4g     clk_4g falling (older), rising       clk_4g rising
             (newer)
Align 4g     clk_4g falling, third latch of the   clk_4g rising
             older bit
Split 2g     clk_2g rising (older), falling       clk_2g falling
             (newer)
Align 2g     clk_2g rising, third latch of the    clk_2g falling
             older bit
===========  ===================================  ====================================

clk_4g comes from the divider on ck_q_p and ck_q_n, which toggles on ck_q_p
rising, half a period after the retimed streams change. clk_2g comes from a
second divider on clk_4g, which toggles on clk_4g falling, half a 4 GHz
period after the split outputs change. The 2 GHz latches use the divider's q
(internal ``clk_2g_b``) as their clock, and the port clk_2g is the divider's
qb, so dout changes shortly after clk_2g falls and the logic captures it on
clk_2g rising.

Clocking
--------

Times are from the rising edge of ck_i_p (t0) at the bench pins. Every phase
passes the same clock buffer, so the buffered edges keep these spacings
within the skew given under Clock buffer.

==================  =======================================================
Time after t0 (ps)  Event
==================  =======================================================
0                   Even slicer decides, d_even valid from 40 to 140
62.5                Odd slicer decides, d_odd valid from 102.5 to 202.5
93.75               ck_q_n rises and the first rank captures even bit k
156.25              ck_q_p rises, the first rank captures odd bit k, and
                    clk_4g toggles about 33 ps later (tt)
218.75              ck_q_n rises and the retime rank passes even bit k and
                    odd bit k together
==================  =======================================================

Reset
-----

rst_n low holds both latches of each divider high, without a clock, so
clk_4g and clk_2g_b are high and clk_2g is low. This matters for the 2 GHz
divider, whose clock from the 4 GHz divider stops during reset. After rst_n
rises, clk_4g falls on the first rising edge of ck_q_p, and clk_2g_b falls
on that edge of clk_4g. Release rst_n away from a rising edge of ck_q_p. The
data path has no reset and is flushed by the first words. The word boundary
then falls at the same place in the stream on every run (16 bits of latency
in the testbench, the same with the behavioural cells).

Cells
-----

==============  ===================================================================
Cell            Design
==============  ===================================================================
latch           Clocked inverter (2 fins a device) into a clocked keeper (1 fin)
                and an output inverter (3 fins). Transparent while ck is high and
                ckb low, q follows d. 12 devices.
divider         Two latches of its own, each a clocked inverter, a clocked
                keeper and a NAND with rst_n as its output stage, then a
                feedback inverter and output inverters of 6 fins. q toggles on
                ck rising and qb leads q by one inverter.
clock_buffer    Two inverters of 8 and 32 fins, non-inverting.
==============  ===================================================================

Margins
-------

The testbench ``benches/demux.sp`` feeds the demux through four clock buffers
from 50 ohm sources with 15 ps edges. Each data input is a PRBS7 pattern
through its own clock buffer with the slicer clock load, with every
transition 15 ps (early) or 40 ps (late) after its slicer edge, so the inputs
are valid from 40 to 140 ps after the buffered ck_i edges (the bench prints
the window it made). The patterns start at bit 11 of each stream, rst_n is
released at 0.5 ns and every figure is taken from 1.5 ns to 5 ns. Setup is the time from the last data transition to the
sampling edge, and hold from the sampling edge to the next transition, both at
mid-rail on the simulated waveforms. Each entry is the worst over both streams
and, in the split ranks, over the older and newer bit. All figures are from
the schematic, run with::

    signoff sim signoff/angus.toml demux --corner tt

and likewise with ``--corner ss_hot``, ``ss_cold`` and ``ff_cold``.

================  =====  ======  =======  =======
Setup, ps         tt     ss_hot  ss_cold  ff_cold
================  =====  ======  =======  =======
First             47.9   45.2    46.2     49.3
Retime even       107.7  100.5   103.1    111.7
Retime odd        88.3   77.1    80.9     94.9
Retime odd slave  107.7  100.5   103.1    111.7
Split 4g          78.1   81.3    80.6     75.6
Align 4g          232.4  225.8   227.8    236.3
Split 2g          146.5  155.1   152.0    141.7
Align 2g          481.3  474.6   476.5    485.4
================  =====  ======  =======  =======

================  ====  ======  =======  =======
Hold, ps          tt    ss_hot  ss_cold  ff_cold
================  ====  ======  =======  =======
First             51.5  53.8    53.0     50.1
Retime even       14.2  18.6    17.5     11.4
Retime odd        14.2  19.1    17.7     11.3
Retime odd slave  14.2  18.6    17.5     11.4
Split 4g          43.2  35.4    38.5     47.0
Align 4g          9.7   12.9    12.2     7.7
Split 2g          93.7  81.6    85.6     100.9
Align 2g          8.0   10.9    10.4     6.2
================  ====  ======  =======  =======

The retime odd slave is the latch after the shared one, open while ck_q_n is
high. The retime and align ranks close a latch on the same edge that opens
the latch before it, so their hold margin is one clock-to-q delay, which is
smallest at ff_cold (6.2 ps). Every word carried the sent bits in order at
every corner (``demux.order_errors`` = 0 over 7 words, 56 bits). The order
check was also run on altered copies of the testbench. It found 8 errors
with dout0 and dout1 swapped (transistor cells at tt), and with the
behavioural cells 4 errors with dout3 and dout4 swapped and 14 with the odd
stream delayed by one bit.

Doubled wire loads
------------------

The same testbench was run with every wire load doubled (``wire_scale`` = 2
in the corner header of a deck built like the signoff one, with ngspice). The
table gives each figure and, in brackets, its change from the figures above.

======================  ============  ============  ============  ============
Wire loads doubled, ps  tt            ss_hot        ss_cold       ff_cold
======================  ============  ============  ============  ============
First setup             47.8 (-0.1)   45.1 (-0.1)   46.2 (-0.1)   49.3 (-0.0)
Retime even setup       104.0 (-3.7)  93.4 (-7.1)   98.0 (-5.1)   109.1 (-2.6)
Retime odd setup        83.5 (-4.9)   69.9 (-7.2)   74.6 (-6.4)   91.4 (-3.5)
Retime odd slave setup  104.0 (-3.7)  93.8 (-6.7)   98.1 (-5.0)   109.1 (-2.6)
Split 4g setup          78.5 (+0.4)   81.3 (-0.1)   80.9 (+0.3)   76.2 (+0.6)
Align 4g setup          228.6 (-3.8)  220.2 (-5.6)  222.8 (-5.1)  233.6 (-2.7)
Split 2g setup          147.8 (+1.2)  157.2 (+2.1)  153.8 (+1.8)  142.5 (+0.8)
Align 2g setup          477.5 (-3.8)  468.9 (-5.6)  471.4 (-5.1)  482.6 (-2.7)
First hold              51.5 (+0.0)   53.9 (+0.0)   53.0 (+0.0)   50.1 (+0.0)
Retime even hold        17.1 (+3.0)   22.5 (+3.9)   21.3 (+3.8)   13.6 (+2.2)
Retime odd hold         17.2 (+3.0)   23.1 (+4.0)   21.7 (+4.0)   13.6 (+2.3)
Retime odd slave hold   17.2 (+3.0)   22.5 (+3.9)   21.3 (+3.8)   13.6 (+2.2)
Split 4g hold           41.7 (-1.5)   32.9 (-2.5)   36.3 (-2.2)   46.2 (-0.8)
Align 4g hold           12.6 (+2.9)   16.9 (+3.9)   15.9 (+3.7)   9.9 (+2.2)
Split 2g hold           92.1 (-1.6)   78.8 (-2.7)   83.2 (-2.4)   99.7 (-1.1)
Align 2g hold           11.1 (+3.1)   15.2 (+4.3)   14.4 (+4.1)   8.5 (+2.3)
dout delay min          27.1 (+4.2)   37.6 (+6.1)   34.7 (+5.6)   20.6 (+3.0)
dout delay max          33.7 (+3.8)   45.4 (+5.4)   42.3 (+5.0)   26.4 (+2.8)
order errors            0             0             0             0
======================  ============  ============  ============  ============

Setup of the retime ranks falls by up to 7 ps at ss_hot, and every hold that
rests on a clock-to-q delay grows by 2 to 4 ps.

dout timing
-----------

========================================  ======  ======  =======  =======
Delay from clk_2g falling to dout, ps     tt      ss_hot  ss_cold  ff_cold
========================================  ======  ======  =======  =======
Minimum (``dout_delay_min_ps``)           22.9    31.4    29.2     17.6
Maximum (``dout_delay_max_ps``)           29.9    40.0    37.3     23.5
========================================  ======  ======  =======  =======

dout is then stable for the rest of the 500 ps word, so the logic, which
captures on clk_2g rising, has at least 210 ps of setup and 267 ps of hold
before its own flip-flop times. The testbench loads each dout with 1 fF and
clk_2g with 2 fF.

Clock buffer
------------

The buffer is non-inverting. Its delay from the input pin (behind 50 ohm) to
the output at mid-rail, in the testbench:

==================================  ===========  ===========  ===========  ===========
Delay, ps (rise / fall)             tt           ss_hot       ss_cold      ff_cold
==================================  ===========  ===========  ===========  ===========
ck_q_n into the demux (about 3 fF)  11.3 / 12.2  13.7 / 15.2  13.2 / 14.4  9.8 / 10.4
ck_i_p into 15 fF                   16.6 / 17.2  21.3 / 22.1  20.0 / 20.6  13.7 / 14.1
==================================  ===========  ===========  ===========  ===========

A separate sweep at tt gave 13.1, 16.6 and 19.8 ps into 5, 15 and 25 fF
(0.34 ps/fF). With two StrongARM clock inputs on ck_i and the demux on ck_q,
the ck_q phases therefore lead by about 5 ps at tt and 7 ps at ss_hot, which
the first-rank margins above include. A dummy load of about 12 fF on each
ck_q buffer would remove it.

Supply current
--------------

=============================  ======  ======  =======  =======
Average current, uA            tt      ss_hot  ss_cold  ff_cold
=============================  ======  ======  =======  =======
Demux with dividers            136.9   128.0   119.3    155.3
One clock buffer, demux load   52.3    47.6    44.3     61.5
One clock buffer, 15 fF        132.7   123.6   122.1    144.7
=============================  ======  ======  =======  =======

At tt the demux takes 6.0 fJ/bit and the four clock buffers 16.2 fJ/bit at
16 Gb/s.
