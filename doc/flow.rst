Routed logic
============

The lane logic is placed and routed by the stock OpenROAD flow of the ASAP7
platform under ``$FLOW_HOME``. Its configuration is ``flow/config.mk``, its
constraints ``flow/constraint.sdc``, and ``python3 -m angus.flow`` (``make
flow``, and the ``flow`` bench of the sign-off) runs it to the final report,
times the routed block at each corner and prints the figures of the six flow
rows. The routed database stays under ``build/flow/work`` and is never
committed. ``make flow-image`` draws ``doc/routed_logic.png`` from its GDS.

.. figure:: routed_logic.png
   :width: 60%

   The routed lane logic, drawn by ``make flow-image`` from the GDS of
   the flow bench's run in the whole sign-off of commit ab89692 (2026-12-21).

Settings
--------

========================  =====================================================
Setting                   Value and reason
========================  =====================================================
Synthesis                 read_slang, at the slow corner (``CORNER = WC``).
                          Adders are left to abc (``ADDER_MAP_FILE`` empty),
                          whose carry chains are faster than the kit's
                          full-adder cells in the checker's counters.
Corners                   ``CORNERS = slow fast``, the WC and BC NLDM Liberty
                          of the RVT cells; repair runs at both.
Hold margin               10 ps (``HOLD_SLACK_MARGIN``).
Setup margin              0 ps (``SETUP_SLACK_MARGIN``) in the repairs after
                          clock tree synthesis and global routing. The logic
                          leaves at least 70 ps of setup slack at the slow
                          corner after placement and after the clock tree,
                          so the repairs find no setup work.
Floorplan                 45 % core utilisation, aspect ratio 1, 2 µm margin.
Placement                 One site of padding on each side of every cell in
                          global and detailed placement, and placement density
                          0.70 of the padded area. Abutted cells made pin
                          access the slowest step ahead of detailed routing.
Global routing            ``flow/route_layers.tcl`` reserves 90 % of M2 and
                          60 % of M3 (the platform reserves 25 % of every
                          layer), which leaves M2 to pin access and lifts the
                          longer wires to M4 and M5.
Skipped reports           The per-stage metrics (``SKIP_REPORT_METRICS``) and
                          the IR drop analysis (``PWR_NETS_VOLTAGES`` and
                          ``GND_NETS_VOLTAGES`` empty). The sign-off reads
                          neither.
Word clock root           ``flow/keep_word_root.tcl`` keeps the gate at the
                          root of clk_1g, so that the flow's inverter repair
                          does not clone it away.
Final timing              ``flow/corner_timing.tcl``, one session for each
                          corner on the final database, constraints and
                          extracted parasitics.
========================  =====================================================

Constraints
-----------

All times in ``flow/constraint.sdc`` are in ps, as the kit's Liberty gives
them.

==========================  ===================================================
Constraint                  Value
==========================  ===================================================
clk_2g                      500 ps at the clk_2g port
clk_1g                      clk_2g divided by two, at the first inverter after
                            the divider, where it has the polarity of the
                            clk_1g port
Uncertainty                 10 ps setup, 5 ps hold
Derate                      0.95 early and 1.05 late, on cells and nets
dout input delay            17.64 ps (least) to 39.97 ps (largest) after the
                            falling edge of clk_2g
Bus inputs, word outputs    0 to 200 ps outside, counted from the clk_1g port
Drive and load              BUFx2 on every input, 2 fF on every output
rst_n                       false path
==========================  ===================================================

The dout delays are the demux bench's ``dout_delay_min_ps`` and
``dout_delay_max_ps`` over the four corners, from the schematic (the whole
sign-off of commit 2071792, 2026-12-20): the least is at ff_cold and the
largest at ss_hot. The lane drives dout and clk_2g from the same demux, so the
delays count from the clk_2g port.

Two exceptions carry their reasons in the constraints. Every signal that the
clk_1g registers take from clk_2g registers changes half a word away from a
rising edge of clk_1g, so their hold and removal checks count from the next
clk_2g edge (``set_multicycle_path 1 -hold -start``). rst_n is asynchronous,
and the deserialiser releases it through two clk_2g stages.

Design changes for layout
-------------------------

The first runs of the flow found four things in the logic, each now changed
in ``rtl/``:

- The analog controls (CTLE code, trims, range and mute) left the logic
  through the APPLY arithmetic and the override multiplexer, more than 1 ns of
  logic at the slow corner. They now leave from registers, a clk_1g cycle
  after the sequencer or the override sets them.
- The search's best code was added up from the start and length of the
  longest run in front of the edge multiplexer. It is now a register, loaded
  with the same value on the same edge.
- prdata was a multiplexer from paddr and every status register to the port.
  It is now loaded in the setup phase of a read.
- The deserialiser used clk_1g as data for its byte enables, which put gates
  on the clock tree. A separate phase register on clk_2g now drives them.

The logic bench and the reset test gave the same results before and after
these changes (``python3 -m angus.logicbench``, nine cases, the same codes,
trims and cycle counts; ``python3 -m angus.resettest``, no unknown output).

Later, with the ratio search, the timing repairs ran for most of the flow's
time without converging. The search's next probe, the cross products, the
table read behind paddr, the sequencer's state counter and CAL's check codes
were then restructured so that every path leaves a wide margin, with the
same behaviour cycle for cycle (Flow notes, "The timing repair never
converged"). The logic bench gave byte-identical results in all 16 cases
(``/work/runs/timing/logic_r4`` against ``/work/runs/timing/logic_ref``),
and the reset test reported no unknown output.

Results
-------

The figures come from the flow bench of commit a2f0e0b, run alone with
``signoff sim signoff/angus.toml flow --corner tt --out
/work/runs/timing/full3`` on 2026-12-21 (not a whole sign-off). They are
figures of the routed layout with its parasitics extracted by the flow's own
OpenRCX, each read from the flow's reports.

===================================  ========  ======  =====
Row                                  Limit     Figure  Unit
===================================  ========  ======  =====
Worst setup slack, slow corner       ≥ 0       111.5   ps
Worst hold slack, slow corner        ≥ 0       35.7    ps
Worst setup slack, fast corner       ≥ 0       179.1   ps
Worst hold slack, fast corner        ≥ 0       9.5     ps
Detailed router violations           0         0
Derate, early and late               ≥ 5       5       %
===================================  ========  ======  =====

The flow reports a design area of 1631 µm² at 49 % utilisation after
detailed routing. The slow corner is the kit's SS Liberty at 0.63 V and
100 C, below the lane's ss supply of 0.665 V. Its worst setup path is the
reset release into the deserialiser (``deser.reset_sync[1]`` to
``deser.pair[6]``), and in clk_1g it is CAL's count of ones at 127.8 ps. The
repairs found no setup violation after the clock tree or after global
routing. They only inserted hold buffers (221 and 22), on the register bus's
inputs above all, where the hold slack started at −157.6 ps after the clock
tree. The flow bench of commit e4f4658, with the same logic before the
partial products were written as a function (``/work/runs/timing/full2``),
gave 73.7 ps of setup slack at the slow corner on the search's next probe
(``search.after_fail_odd[3]``), and 33.9 ps, 175.0 ps and 10.3 ps for the
other slacks.

Run time
--------

The table gives the CPU time (user and system) of the flow's stages, read
from the "CPU time" line of each stage log. The columns are the whole
sign-off of commit 85a7ebd (repairs to 60 ps of setup margin), the flow
bench of commit e4f4658 (``/work/runs/timing/full2``) while other
simulations shared the machine, the bench of commit a2f0e0b with the same
logic and settings on a machine without other jobs
(``/work/runs/timing/full3``), and the bench of commit 849fe40 at 40 %
utilisation and placement density 0.60 (``/work/runs/timing/full1``). Every
run used two threads.

======================================  ========  =======  =======  =======  ====
Figure                                  85a7ebd   e4f4658  a2f0e0b  849fe40  Unit
======================================  ========  =======  =======  =======  ====
Synthesis, floorplan and placement      3.4       3.2      2.3      3.5      min
Clock tree and its repairs              42.9      1.1      0.7      1.2      min
Global routing and its repairs          69.6      1.5      1.0      1.8      min
Detailed routing                        33.8      30.7     24.1     36.7     min
Fill and final report                   0.8       0.5      0.5      0.8      min
Whole flow                              150.6     36.9     28.5     44.1     min
Wall time of the flow bench             69.4      20.9     16.1     28.0     min
Violations after the first pass         1778      2050     2025     1968
======================================  ========  =======  =======  =======  ====

With no setup work the repairs take seconds, and detailed routing is now
more than four fifths of the flow. Its first pass routes every tile, and
the next two reroute every net of each tile that still holds a violation,
so their cost follows the number of violations that the first pass leaves.
The lower utilisation and density did not cut the first pass's violations,
which are still spread over the block (M2 end-of-line keep-out and M1
spacing above all), and they made its wires longer, so the flow keeps 45 %
and 0.70. The CPU time of the router also follows the load of the machine,
by about a quarter between the runs of the same logic.

The earlier changes for the router's run time (the padding, the reserved M2
and M3 capacity and the skipped reports) were measured by runs by hand of ``python3 -m
angus.flow`` under ``/usr/bin/time -v`` with two threads, on commit e194627
(before) and 11a84e6 (after), 2026-12-21.

=====================================  ======  =====  ====
Figure                                 Before  After  Unit
=====================================  ======  =====  ====
Wall time of the whole bench           33.4    19.0   min
CPU time of the whole bench            57.3    33.6   min
CPU time of detailed routing           43.5    25.7   min
CPU time of its pin access             3.5     0.5    min
CPU time of global routing             6.0     2.3    min
Violations after the first pass        2335    1687
Violations after the second pass       262     112
=====================================  ======  =====  ====

CPU time depends on the load of the machine. In the whole sign-off of commit
d42f518 the flow used 84 CPU minutes with the settings of the before column,
62 of them in detailed routing.

The planted slip ``tests/faults/flow_hold_margin.patch`` sets the hold
margin to -100 ps, and repair then leaves a hold slack of −82.1 ps at the
slow corner and −54.3 ps at the fast corner (``python3 -m angus.flow`` on a
patched archive of commit 864783d in ``/work/runs/timing/fault_flow_hold``,
2026-12-21), so the row ``flow_hold_slow`` fails. The patch was remade on the
current configuration, where the earlier one no longer applied. It runs only
under ``signoff run --release``, and the release run of commit 7d7fe0e
(2026-12-20) caught the earlier patch by ``flow_hold_slow`` at −82.2 ps.
