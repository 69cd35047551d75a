Slicer
======

Failures met while sizing the trim DAC, StrongARM and SR latch, with the runs
that showed them.

SR latch held its old decision at 2 mV
--------------------------------------

Symptom: with the SR inputs on the top devices of the NAND stacks, every 2 mV
input at tt gave the same decision as the one before, whatever its sign.

Cause: the gate capacitance of a top device depends on whether the device below
it conducts, and that follows the latch state. The StrongARM output that led to
the held state carried more load, so the latch stood for an offset of more than
2 mV that followed its own state.

Fix: each SR input drives the bottom device of its stack, whose source sits at
vss, so its gate charge no longer depends on the state. The alternating 2 mV
pattern then resolved correctly at every corner.

A falling q took two gate delays
--------------------------------

Symptom: at tt the 2 mV decision reached q in 31 ps when q rose and 43 ps when
it fell, and 50 to 67 ps at ss.

Cause: in a plain NAND latch q can fall only after qb has risen, so a falling q
waits for two gates.

Fix: each input also drives an inverter and a 6-fin pull-down on the opposite
output, so both outputs switch in one stage. q then rises and falls within
1.5 ps of each other.

StrongARM spent its evaluation discharging the inner nodes
----------------------------------------------------------

Symptom: with reset switches on the inner nodes (x_p, x_n) the outputs of a
2 mV decision sat together near 0.38 V for about 10 ps before they parted, and
the decision reached q in 28 ps at tt with slvt latch devices.

Cause: the inner nodes started at vdd and had to fall by a threshold before the
latch NMOS conducted.

Fix: the inner reset switches were removed. The inner nodes now charge through
the latch NMOS to about vdd - Vt, which brought the 2 mV decision to 21 ps at
tt.

Outputs not reset at ss without inner reset
-------------------------------------------

Symptom: after the inner reset switches were removed, the slicer at ss_hot and
ss_cold stopped deciding. The falling output recovered to only 0.43 V within
the 62.5 ps reset.

Cause: the 2-fin output reset switches now also charge the inner nodes, the
tail and the drains of both input pairs through the latch NMOS.

Fix: the output reset switches grew to 4 fins. Six fins were also tried and
were 6 ps slower at ss_hot, because the inner nodes then start higher.

Last decision biased the next at ss_hot
---------------------------------------

Symptom: in the slicer testbench at ss_hot every trim slicer flipped at the
first edge of its input ramp, and a dev run with a steady -12 mV input gave
1 and 0 in turn. With the inner nodes shorted, a steady input decided
correctly, but a 2 mV input after 200 mV of the other sign was still wrong.

Cause: without inner reset switches the inner nodes charge through the latch
NMOS, and the node whose output fell starts charging late, so it starts the
next evaluation higher. The output that fell also came back only to 0.617 V
against 0.655 V for the other at the end of the 62.5 ps reset at ss_hot.

Fix: two 2-fin slvt PMOS switches on ``clk`` short x_p to x_n and out_p to
out_n during reset. Every decision of the alternating, repeated and
large-to-small patterns is then correct at tt, ss_hot, ss_cold and ff_cold, and
the 2 mV decision at ss_hot takes 36 ps in the dev run.

DC sweep of the DAC inside the slicer testbench
-----------------------------------------------

Symptom: a DC sweep of a spare trim DAC over its 64 codes, added to the slicer
testbench, took 6 minutes at tt and aborted once at its operating point.

Cause: every bit transition of the DAC's inverters needed gmin stepping, and
gmin stepping solves the whole testbench, with its eight trim slicers, again.

Fix: the sweep was taken out of the testbench. The testbench judges
monotonicity from the flip points of the trim slicers across both sign carries,
and the DAC alone was swept over every code in a separate DC run at every
corner.

Trim step 17 % large against the limiting amplifier's common mode
-----------------------------------------------------------------

Symptom: the first testbench run at tt gave a fine LSB of 3.51 mV referred to
the input for a DAC step of 3.00 mV.

Cause: the DAC centred its outputs at 0.483 V, 9 mV above the limiting
amplifier's output (0.474 V), and the trim pair, near threshold, gained about
11 % over the input pair. Kickback on the 340 ohm source of the input added
about 5 %.

Fix: the DAC centre moved to 0.677 vdd and its scale to 0.128 of the ladder
swing in the fine range and 0.537 in the coarse range, which gives 3 mV and
12 mV referred to the input at tt.

Trim flip point outside the ramp window at ss_cold
--------------------------------------------------

Symptom: at ss_cold the measure of the fine code -32 slicer found no rising
``q``, and the run was void.

Cause: the limiting amplifier's output common mode at ss_cold (0.479 V) sits
29 mV above the DAC's (0.450 V), so the trim pair has about 10 % less gain than
the input pair. The flip point fell below a window that ran from 0.85 to 1.15
times the ideal value.

Fix: the windows now run from 0.75 to 1.3 times the ideal flip point, plus
3 mV (fine) or 6 mV (coarse). The upper end covers ff_cold, where a window that
ended at 1.1 missed a flip at 1.12. The lower trim step at ss_cold is reported
as it is.
