Flow notes
==========

Each entry is a failure met while bringing the lane logic through the stock
OpenROAD flow (``make -C $FLOW_HOME`` with ``flow/config.mk``, run folders
under ``build/flow``, 2026-12-20).

The tree builder crashed on clk_1g
----------------------------------

Symptom: ``clock_tree_synthesis`` ended on signal 11, first right after
"Clock net clk_2g has 27 sinks", later in ``setupCharacterization``.

Cause: the generated clock sat first on the divider's own output pin and
then on the inverter right after it. The flow's ``repair_clock_inverters``
clones that inverter next to its loads and deletes it, and the tree builder
then reads the deleted pin.

Fix: the constraints root clk_1g at the first inverter after the divider,
found by walking from the divider's output, and ``flow/keep_word_root.tcl``
marks that gate dont_touch before the floorplan.

The tree builder left most clk_1g registers without a tree
----------------------------------------------------------

Symptom: the tree builder found 24 sinks on the root net of clk_1g, while
914 registers hung on the clk_1g port's net behind a synthesis buffer, and
setup slack fell to -3.2 ns after the tree.

Cause: the tree builder skips a clock net behind a buffer that drives an
output port, and global placement removes every other buffer, which leaves
the registers split between the root net and the port's net.

Fix: a hook before the tree builder first moved every load behind buffers of
the word clock onto its root net (913 loads), so one tree served them. After
the logic changes below (registered controls and prdata, and the phase
register), synthesis drives every clk_1g register and the port's buffer from
the root net itself, and the tree builder finds 938 sinks there. The hook
then moved no load in the whole sign-off and the release run of 7d7fe0e,
so it was removed.

Delay buffers of 800 ps in clk_1g
---------------------------------

Symptom: the tree builder inserted 22 delay buffers (about 700 ps) ahead of
part of clk_1g, and setup slack fell to -700 ps.

Cause: the deserialiser used clk_1g as data for its byte enables. The tree
builder counted those gates as macro sinks and balanced their latency against
the registers'.

Fix: a separate phase register on clk_2g (``phase_low``, reset to the
opposite value of the divider so that synthesis keeps both) drives the
enables, and no gate loads the clock tree.

Paths longer than the word period
---------------------------------

Symptom: at the slow corner the worst setup slack was -1.18 ns before
placement, on the path from the search's run length through the best code,
the edge multiplexer, the APPLY arithmetic and the override multiplexer to
the trim outputs and prdata, and -0.52 ns on the checker's error counters.

Cause: the kit's full-adder cells ripple through the counters' carries, and
the analog controls and prdata were combinational from the search's
registers and the bus address.

Fix: adders are left to abc (``ADDER_MAP_FILE`` empty), the analog controls
and prdata leave the logic from registers, and the best code is a register.
The logic bench and the reset test gave the same results after the change.

Hold checks across the clock crossing
-------------------------------------

Symptom: hold repair after the tree inserted 953 buffers and left 340 ps of
hold violation on the pair-to-word path and the reset release.

Cause: clk_1g reaches its registers about 440 ps after clk_2g reaches its
own, and the timer assumes that the pair can change on every clk_2g edge.
It changes only on the edge at which clk_1g falls.

Fix: a hold multicycle of one clk_2g cycle from clk_2g to clk_1g, with its
reason in the constraints.

Fake misses at the word ports
-----------------------------

Symptom: the flow's own reports showed setup misses of 50 to 100 ps on
outputs and bus inputs timed from the clk_1g port, which a session with one
corner does not show.

Cause: in a session with both corners, the generated clock's latency at the
``-reference_pin`` mixes them, a slow launch against a fast reference.

Fix: ``flow/corner_timing.tcl`` times the final database in one session for
each corner, and the flow bench reads those reports.

Detailed routing took most of the flow's CPU time
-------------------------------------------------

Symptom: in the whole sign-off of commit d42f518 the flow used 84 CPU
minutes, 62 of them in detailed routing, whose first pass left 2,335
violations on a block of about 8,000 cells. Global routing reported no
overflow, and M5 to M7 carried less than 3 % of its demand.

Cause: the platform reserves 25 % of every layer, so global routing put 41 %
of its demand on M2. The detailed router also needs M2 for the access to
every M1 pin, which global routing does not count, and 1,543 of the
violations were on M2, end-of-line keep-out above all. They were
spread evenly over the block, so the second and third passes, which reroute
every net of a tile that holds a violation, went over most of the block
again. Abutted cells also made pin access slow, 3.5 CPU minutes in detailed
routing and about as much again in global routing.

Fix: ``flow/route_layers.tcl`` reserves 90 % of M2 and 60 % of M3 ahead of
global routing, and every cell has a site of padding on each side.
``doc/flow.rst`` gives the run time before and after.

The settings below were tried by runs by hand on 2026-12-21. The first row
is the whole flow of commit e194627. The second is the same flow with padding
from placement on, stopped after the first pass. The others are global and
detailed routing alone on that padded placement and clock tree, with the first
pass only (``DETAILED_ROUTE_END_ITERATION = 0``).

==================================  ==========  ==============
Reserved capacity                   Violations  CPU time (min)
==================================  ==========  ==============
25 % of every layer, no padding     2335        13.7
25 % of every layer                 2258        13.3
M2 50 %, M3 40 %                    2043        10.7
M2 70 %, M3 50 %                    1795        10.0
M2 90 %, M3 60 %                    1544        9.2
M2 70 %, M3 50 %, clock on M2-M7    1862        8.9
==================================  ==========  ==============

Padding alone left the violations where they were and only sped up pin
access. Clock routing from M2 instead of M4 was not kept, because it left
more violations than the same capacities with the clock on M4, and its gain
in CPU time was within the spread that the machine's load gives.

The timing repair never converged
---------------------------------

Symptom: in the whole sign-off of commit 85a7ebd the flow used 151 CPU
minutes, 43 of them in the repair after clock tree synthesis and 70 in the
repair after global routing. The first repair found 174 endpoints within its
60 ps margin at the slow corner (worst ``search.bad_odd[29]`` at 14.6 ps of
real slack, then ``trim_even[4]``) and stopped after about 1,400 moves at
−2.5 ps of its margin. The second stopped after about 1,700 moves with 160
endpoints still inside the margin.

Cause: eight groups of paths took most of the word period at the slow
corner, and the repair can only size, buffer and clone along them, so each
move on one path took slack from its neighbours. Static timing of the placed
design of commit 9f5985b (slow corner, ideal clocks, placement parasitics,
``/work/runs/timing/base``) found 215 clk_1g endpoints with less than 100 ps
of setup slack:

============================  ==========  =========  =============================================
Endpoints                     Count       Worst      Path
============================  ==========  =========  =============================================
prdata                        16          −35.0 ps   paddr (200 ps into the cycle), the table
                                                     multiplexer and the opening's subtraction
Bracket registers             121         −22.0 ps   bracket select, middle of the bracket, pass
                                                     or fail, write-back
Trim outputs                  14          −19.1 ps   the same middle, then the sequencer's and the
                                                     override's multiplexers
Cross products                8           −5.9 ps    8 × 8 multiplier
State cycle counter, cause    20          20.0 ps    increment, limit compares, next state
Error counters                28          37.6 ps    paddr, the clear's decode
path_code                     7           45.0 ps    an 18-bit adder in CAL's check codes
APPLY's word count            1           97.2 ps    paddr, the restart's decode
============================  ==========  =========  =============================================

Fix: the logic was restructured so that no path needs the repair, with the
same behaviour cycle for cycle. The logic bench gives byte-identical results
in every case, with the same 10,002 cycles of case a.

- The search prepares the next probe while the current one is counted. The
  ends of the current and the next bracket are registered, the probe after a
  pass and after a fail are registered from them, and the last word of the
  probe only selects one of them. The probe itself is a register.
- Each cross product is taken as two partial products of 8 × 4 bits, which
  the store adds. The code is ranked in the cycle after its store, the first
  cycle of the next code's wait, so the search takes no extra cycle.
- The tables keep each code's openings in place of its upper edges, so that
  an OPENING read takes no subtraction behind paddr. The best code's lower
  edges and openings are registered, and EDGES and the midpoints add them
  from there.
- The sequencer counts the cycles in a state from one, which takes the
  increment out of the limit compares.
- CAL's check codes saturate the distance at the code's range first, so
  their adders are 9 and 10 bits wide rather than 18.

The same static timing on the restructured logic left 3 endpoints under
100 ps, the least at 91.5 ps (``/work/runs/timing/r3``, commit 8fcf4d9).
After clock tree synthesis the best code's clipped flag fell to 16.6 ps
(flow bench of commit 849fe40 in ``/work/runs/timing/full1``), because the
best code drives 28 table multiplexers through three buffers, and the repair
after global routing had to mend it. The registers of the best code's lower
edges and openings took it out. On commit e4f4658 the least setup slack at
the slow corner is 84.8 ps after placement and 76.1 ps after the clock tree
in clk_1g, and 70.6 ps on the dout inputs in clk_2g
(``/work/runs/timing/full2_sta``). The repairs now aim at zero setup margin
(``SETUP_SLACK_MARGIN = 0``), find no setup work and take seconds.
