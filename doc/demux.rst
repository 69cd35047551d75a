Demux
=====

The demux turns the four slicer outputs, each a stream at 8 Gb/s, into
sixteen bits at 2 GHz: the data bits on dout[7:0] and the edge bits on
edge[7:0]. ``blocks/demux.sp`` holds 74 instances of ``cells/latch.sp``, two
of ``cells/divider.sp`` and four of ``cells/clock_buffer.sp``. Every
flip-flop is a master and a slave latch on complementary clocks, so the demux
needs no local inverter on any clock.

Two clock pairs reach the demux. The in-phase pair (ck_i_p, ck_i_n) clocks
the data slicers, and the quadrature pair (ck_q_p, ck_q_n), a quarter period
later, clocks the edge slicers. In the lane the in-phase pair is the data
interpolator's out_p and out_n and the quadrature pair the edge
interpolator's, so every rank keeps its place in the bit as the phase code
moves. Each data stream is captured by a flip-flop
in the middle of its slicer's valid window, on the quadrature clock, and
retimed once more on ck_q_n so that even bit k and odd bit k change together.
The edge streams are captured a quarter period later on the in-phase clock
and retimed onto the same ck_q_n edge as the data. Both stream pairs then pass
an identical split tree (subcircuit ``demux_split``), which splits each stream
twice by two, at 4 GHz and at 2 GHz, on clocks that one pair of dividers
makes for both trees.

In the data path the even stream is retimed by a second flip-flop. The odd
first-rank slave is open while ck_q_p is high, which is when a retime master
would be open, so it serves as both and the odd retime adds one latch, open
while ck_q_n is high. In the edge path the even stream passes a latch open
while ck_q_p is high and then one open while ck_q_n is high. The odd edge
stream is held from one ck_i_n edge to the next, and a single latch open while
ck_q_n is high closes in the middle of that window. A split sends the older
bit through three latches and the newer through two, so both leave on the
same clock edge.

Ports
-----

=========  =========  ==============================================================
Port       Direction  Description
=========  =========  ==============================================================
d_even     input      Even data slicer ``q``, decided on the rising edge of ck_i_p
d_odd      input      Odd data slicer ``q``, decided on the rising edge of ck_i_n
edge_even  input      Even edge slicer ``q``, decided on the rising edge of ck_q_p
edge_odd   input      Odd edge slicer ``q``, decided on the rising edge of ck_q_n
ck_i_p     input      In-phase clock, complement of ck_i_n
ck_i_n     input      In-phase clock
ck_q_p     input      Quadrature clock, complement of ck_q_n
ck_q_n     input      Quadrature clock
rst_n      input      Divider reset, active low, CMOS level
dout0..3   output     Even data bits e0 to e3, dout0 oldest
dout4..7   output     Odd data bits o0 to o3, dout4 oldest
edge0..3   output     Crossings between e0 and o0 up to e3 and o3, edge0 oldest
edge4..7   output     Crossings between o0 and e1 up to o3 and the next word's e0
clk_2g     output     Word clock, 2 GHz, dout and edge change just after its falling edge
vdd, vss   supply     0.70 V
=========  =========  ==============================================================

The serial order of a word is e0 o0 e1 o1 e2 o2 e3 o3, and edge[7:0] read in
the same order give the crossing after each of those bits.

Ranks
-----

===========  =====================================  ====================================
Rank         Samples on                             Output changes on
===========  =====================================  ====================================
First        ck_q_n rising (data even), ck_q_p      the same edge
             rising (data odd), ck_i_p rising
             (edge even), ck_i_n rising (edge odd)
Retime       ck_q_n rising (both data streams and   ck_q_n rising
             the even edge stream), ck_q_p rising
             (the odd edge stream)
Split 4g     clk_4g falling (older), rising         clk_4g rising
             (newer)
Align 4g     clk_4g falling, third latch of the     clk_4g rising
             older bit
Split 2g     clk_2g rising (older), falling         clk_2g falling
             (newer)
Align 2g     clk_2g rising, third latch of the      clk_2g falling
             older bit
===========  =====================================  ====================================

clk_4g comes from the divider on ck_q_p and ck_q_n, which toggles on ck_q_p
rising, half a period after the retimed streams change. clk_2g comes from a
second divider on clk_4g, which toggles on clk_4g falling, half a 4 GHz
period after the split outputs change. Each divided clock and its complement
reach the 40 or 80 latch clock inputs of both trees through a clock buffer.
The 2 GHz latches use the buffered q of the divider (internal ``clk_2g_b``)
as their clock, and the port clk_2g is the buffered qb, so dout and edge
change shortly after clk_2g falls and the logic captures them on clk_2g
rising.

Clocking
--------

Times are from the rising edge of ck_i_p (t0) at the slicer clock pins. The
quadrature pair follows the in-phase pair by a quarter period.

==================  =======================================================
Time after t0 (ps)  Event
==================  =======================================================
0                   Even data slicer decides e_k, valid from 40 to 140
31.25               Even edge slicer decides the crossing after e_k, valid
                    from 71.25 to 171.25
62.5                Odd data slicer decides o_k, valid from 102.5 to 202.5
93.75               Odd edge slicer decides the crossing after o_k, and
                    ck_q_n rises, so the first rank captures e_k
125                 ck_i_p rises and the first rank captures the even edge
156.25              ck_q_p rises, the first rank captures o_k, and clk_4g
                    toggles about 33 ps later (tt)
187.5               ck_i_n rises and the first rank captures the odd edge
218.75              ck_q_n rises and the retime rank passes e_k, o_k and
                    both edge bits together
==================  =======================================================

Every first rank samples 93.75 ps after its own slicer's edge, in the middle
of the valid window. The even edge bit stays valid until its first rank
reopens at 250 ps, so it is held at 218.75 ps by the latch open while ck_q_p
is high. The odd edge bit is valid from about 200 ps to 325 ps, and the latch
open while ck_q_n is high closes on it at 281.25 ps.

Reset
-----

rst_n low holds both latches of each divider high, without a clock, so
clk_4g and clk_2g_b are high and clk_2g is low. This matters for the 2 GHz
divider, whose clock from the 4 GHz divider stops during reset. After rst_n
rises, clk_4g falls on the first rising edge of ck_q_p, and clk_2g_b falls
on that edge of clk_4g. Release rst_n away from a rising edge of ck_q_p. The
data path has no reset and is flushed by the first words. The word boundary
then falls at the same place in the stream on every run (16 bits of latency
in the testbench, the same with the behavioural cells), and the edge words
follow it.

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
clock_buffer    Two inverters of 8 and 32 fins, non-inverting. One on each
                divided clock.
==============  ===================================================================

Margins
-------

The testbench ``benches/demux.sp`` feeds the demux through four clock buffers
from 50 ohm sources with 15 ps edges, and loads each phase with 15 fF for its
slicer. Each of the four inputs is a pattern through its own clock buffer with
the same load, with every transition 15 ps (early) or 40 ps (late) after its
slicer edge, so the inputs are valid from 40 to 140 ps after the buffered
edges (the bench prints the window it made). The data patterns are PRBS7
split into even and odd bits. The edge patterns are the data patterns
inverted and a quarter period later, so a bit that leaves on a pin of the
other path is counted. The patterns start at bit 11 of each stream, rst_n is
released at 0.5 ns and every figure is taken from 1.5 ns to 4 ns, five words.
The transient runs with a 2 ps step limit.

Setup is the time from the last data transition to the sampling edge, and
hold from the sampling edge to the next transition, both at mid-rail on the
simulated waveforms. Each entry is the worst over both streams and, in the
split ranks, over the older and newer bit. The edge order is counted at the
latency that fits dout best, so an edge word that left a word early or late
against dout would count every bit that differs. All figures are from the
schematic, with ``blocks/demux.sp`` of commit 916d3a8 (2026-12-21, run folders
``/work/runs/edge/demux4_CORNER``), run with::

    signoff sim signoff/angus.toml demux --corner tt

and likewise with ``--corner ss_hot``, ``ss_cold`` and ``ff_cold``.

================  =====  ======  =======  =======
Setup, ps         tt     ss_hot  ss_cold  ff_cold
================  =====  ======  =======  =======
First             53.5   53.4    53.5     53.5
Retime even       105.8  98.6    100.7    110.1
Retime odd        94.3   85.7    88.6     99.3
Retime odd slave  105.9  98.7    100.7    110.1
Split 4g          88.8   96.4    94.1     83.9
Align 4g          232.9  226.3   228.5    236.8
Split 2g          138.0  142.8   140.8    135.2
Align 2g          482.8  476.2   478.3    486.7
Edge first        53.3   53.0    53.2     53.3
Edge retime even  74.9   67.7    69.8     79.2
Edge retime odd   74.9   67.8    69.8     79.2
Edge split 4g     88.8   95.7    94.1     83.9
Edge align 4g     232.9  226.4   228.5    236.7
Edge split 2g     137.9  142.7   140.8    135.2
Edge align 2g     482.8  476.2   478.3    486.7
================  =====  ======  =======  =======

================  =====  ======  =======  =======
Hold, ps          tt     ss_hot  ss_cold  ff_cold
================  =====  ======  =======  =======
First             45.9   45.8    45.8     45.9
Retime even       16.8   22.5    21.3     13.2
Retime odd        16.9   22.8    21.4     13.2
Retime odd slave  16.8   22.5    21.3     13.2
Split 4g          33.5   24.0    27.5     38.6
Align 4g          9.7    12.3    11.9     7.8
Split 2g          105.1  98.3    100.4    108.9
Align 2g          11.9   15.4    14.7     9.5
Edge first        46.1   46.1    46.1     46.1
Edge retime even  47.6   53.2    52.0     44.1
Edge retime odd   47.7   53.2    52.0     44.1
Edge split 4g     33.5   24.0    27.4     38.6
Edge align 4g     9.7    12.3    11.9     7.8
Edge split 2g     105.1  98.2    100.3    108.9
Edge align 2g     12.0   15.4    14.7     9.5
================  =====  ======  =======  =======

The retime odd slave is the latch after the shared one, open while ck_q_n is
high. The edge retime rows are the latch open while ck_q_p is high (even) and
the one open while ck_q_n is high (odd). The data retime and the align ranks
close a latch on the same edge that opens the latch before it, so their hold
margin is one clock-to-q delay, which is smallest at ff_cold (7.8 ps). Every
word carried the sent bits in order at every corner, on both paths
(``demux.order_errors`` and ``demux.edge_order_errors`` = 0 over 5 words, 40
bits each, at a latency of 16 bits). The order checks also ran on altered
copies of the testbench with the behavioural cells (``tests/test_demux_bench.py``):
4 errors with dout3 and dout4 swapped, edge errors alone with edge2 and edge5
swapped or with the even edge stream one period late, errors on both paths
with dout1 and edge1 exchanged, and every word wrong with ck_q_n stopped.

Doubled wire loads
------------------

The same testbench was run with every wire load doubled
(``signoff sim signoff/angus.toml demux --corner C --at wire_scale=2``, same
commit, run folders ``/work/runs/edge/demux4_w2_CORNER``). The table gives
each figure and, in brackets, its change from the figures above.

=========================  ============  ============  ============  ============
Wire loads doubled, ps     tt            ss_hot        ss_cold       ff_cold
=========================  ============  ============  ============  ============
First setup                53.5 (-0.0)   53.3 (-0.1)   53.4 (-0.0)   53.5 (-0.0)
Retime even setup          102.1 (-3.8)  92.8 (-5.8)   95.6 (-5.1)   107.5 (-2.7)
Retime odd setup           89.5 (-4.8)   78.6 (-7.1)   82.3 (-6.3)   95.9 (-3.5)
Retime odd slave setup     102.1 (-3.8)  92.9 (-5.7)   95.7 (-5.1)   107.5 (-2.6)
Split 4g setup             89.9 (+1.1)   97.0 (+0.6)   95.0 (+0.9)   84.8 (+0.9)
Align 4g setup             229.3 (-3.6)  220.9 (-5.4)  223.6 (-4.9)  234.1 (-2.6)
Split 2g setup             139.2 (+1.2)  145.0 (+2.3)  142.9 (+2.0)  136.0 (+0.8)
Align 2g setup             479.2 (-3.6)  470.7 (-5.5)  473.4 (-4.9)  484.1 (-2.6)
Edge first setup           53.2 (-0.0)   53.0 (-0.1)   53.1 (-0.1)   53.3 (-0.0)
Edge retime even setup     71.1 (-3.8)   62.0 (-5.8)   64.7 (-5.1)   76.5 (-2.7)
Edge retime odd setup      71.2 (-3.8)   62.0 (-5.8)   64.7 (-5.1)   76.5 (-2.7)
Edge split 4g setup        89.8 (+1.0)   92.7 (-3.1)   93.1 (-1.0)   84.7 (+0.9)
Edge align 4g setup        229.4 (-3.5)  220.8 (-5.5)  223.6 (-4.8)  234.1 (-2.6)
Edge split 2g setup        139.2 (+1.2)  144.9 (+2.2)  142.8 (+2.0)  136.0 (+0.8)
Edge align 2g setup        479.2 (-3.6)  470.7 (-5.5)  473.4 (-4.9)  484.1 (-2.6)
First hold                 45.9 (-0.0)   45.8 (-0.0)   45.8 (+0.0)   45.9 (+0.0)
Retime even hold           19.9 (+3.1)   26.6 (+4.1)   25.2 (+4.0)   15.6 (+2.3)
Retime odd hold            20.1 (+3.2)   27.3 (+4.5)   25.6 (+4.2)   15.6 (+2.4)
Retime odd slave hold      19.9 (+3.1)   26.6 (+4.1)   25.3 (+4.0)   15.6 (+2.3)
Split 4g hold              31.9 (-1.6)   20.9 (-3.1)   24.8 (-2.7)   37.7 (-0.9)
Align 4g hold              12.3 (+2.5)   15.8 (+3.5)   15.3 (+3.4)   9.9 (+2.1)
Split 2g hold              103.2 (-1.8)  95.3 (-3.0)   97.8 (-2.6)   107.7 (-1.1)
Align 2g hold              14.5 (+2.6)   19.1 (+3.7)   18.2 (+3.5)   11.4 (+1.9)
Edge first hold            46.1 (-0.0)   46.1 (-0.0)   46.2 (+0.0)   46.1 (+0.0)
Edge retime even hold      50.7 (+3.1)   57.3 (+4.1)   56.0 (+4.0)   46.5 (+2.4)
Edge retime odd hold       50.7 (+3.1)   57.3 (+4.1)   56.0 (+4.0)   46.5 (+2.4)
Edge split 4g hold         31.9 (-1.7)   20.9 (-3.1)   24.9 (-2.6)   37.7 (-0.9)
Edge align 4g hold         12.3 (+2.6)   15.9 (+3.6)   15.3 (+3.4)   9.9 (+2.2)
Edge split 2g hold         103.2 (-1.8)  95.2 (-3.0)   97.8 (-2.6)   107.8 (-1.1)
Edge align 2g hold         14.5 (+2.6)   19.1 (+3.7)   18.2 (+3.5)   11.5 (+2.0)
dout delay min             24.5 (+3.8)   33.9 (+5.1)   31.5 (+5.2)   18.6 (+2.7)
dout delay max             25.4 (+3.5)   34.6 (+5.7)   31.8 (+4.8)   20.0 (+2.7)
edge delay min             24.5 (+3.8)   33.9 (+5.1)   31.5 (+5.2)   18.6 (+2.7)
edge delay max             25.4 (+3.6)   34.6 (+5.6)   31.8 (+4.8)   20.0 (+2.6)
order errors, dout / edge  0 / 0         0 / 0         0 / 0         0 / 0
=========================  ============  ============  ============  ============

Setup of the retime ranks falls by up to 7 ps at ss_hot, and every hold that
rests on a clock-to-q delay grows by 2 to 5 ps.

dout and edge timing
--------------------

These are the input delays of the logic's flow for dout and edge alike.

========================================  ======  ======  =======  =======
Delay from clk_2g falling, ps             tt      ss_hot  ss_cold  ff_cold
========================================  ======  ======  =======  =======
dout minimum (``dout_delay_min_ps``)      20.7    28.9    26.3     15.9
dout maximum (``dout_delay_max_ps``)      21.9    29.0    27.0     17.3
edge minimum (``edge_delay_min_ps``)      20.7    28.9    26.3     15.9
edge maximum (``edge_delay_max_ps``)      21.9    29.0    27.0     17.4
========================================  ======  ======  =======  =======

Over every corner, dout and edge change 15.9 to 29.0 ps after clk_2g falls.
They are then stable for the rest of the 500 ps word, so the logic, which
captures on clk_2g rising, has at least 220 ps of setup and 265 ps of hold
before its own flip-flop times. The testbench loads each dout and edge pin
with 1 fF and clk_2g with 2 fF. dout and edge leave the buffered 2 GHz clock
through the same latch, so the two paths differ by at most 0.1 ps.

Bench clock buffers
-------------------

The testbench drives every phase through a clock buffer. Its delay from the
input pin (behind 50 ohm) to the output at mid-rail:

==================================  ===========  ===========  ===========  ===========
Delay, ps (rise / fall)             tt           ss_hot       ss_cold      ff_cold
==================================  ===========  ===========  ===========  ===========
ck_q_n into the demux and 15 fF     17.0 / 17.6  21.8 / 22.6  20.5 / 21.1  14.0 / 14.5
ck_i_p into the demux and 15 fF     16.8 / 17.3  21.5 / 22.2  20.2 / 20.8  13.8 / 14.3
==================================  ===========  ===========  ===========  ===========

With a slicer on every phase, the four phases carry nearly the same load, and
the quadrature phases lag the in-phase ones by 0.2 ps more than the quarter
period at tt.

Supply current
--------------

====================================  ======  ======  =======  =======
Average current, uA                   tt      ss_hot  ss_cold  ff_cold
====================================  ======  ======  =======  =======
Demux, dividers and clock buffers     313.5   286.5   268.0    359.3
One bench clock buffer, ck_q          139.5   129.2   127.7    153.2
One bench clock buffer, ck_i          135.1   125.5   124.0    147.9
====================================  ======  ======  =======  =======

At tt the demux takes 13.7 fJ/bit at 16 Gb/s, both paths included.
