Block characterisation notes
============================

Baseline under every AC pulse
-----------------------------

Symptom: with the DC value of each response taken as the magnitude at the
lowest grid point (62.5 MHz), every pulse sat on a baseline of -20 uV at the
pads at tt, before its main cursor and in its tail.

Cause: the channel's skin effect already lowers the response by 1.4 % at
62.5 MHz, so the pulse's area was short and the inverse FFT spread the
shortfall over the whole 16 ns period.

Fix: the DC value is the signed magnitude at 1 MHz, where the DC blocks are
transparent and the channel is at its DC resistance. The baseline fell to
0.8 uV, the tail beyond 16 ns. The AC pulse at code 0 now agrees with a
half-swing transient pulse to 0.55 mV in 101 mV.

Sensitivity from resolve times
------------------------------

Symptom: the first sensitivity, the input whose decision reaches q 40 ps after
the clock, came out as 1e-12 V at tt.

Cause: 0.1 to 3 mV inputs after a large input of the other sign resolved in
28.7 to 24.5 ps, far inside the window, and the log-law extrapolation to 40 ps
has no physical meaning. The same runs also showed that a decision depends on
the one before it.

Fix: sensitivity is taken from the slicer's memory instead, as half the
distance between its flip points after a large high and after a large low
decision, with a decision counted only when q is right at 40 ps.

Alternating decisions in the step scans
---------------------------------------

Symptom: near the 90 % point of the sampling window the decisions of a scan
alternated high and low over 5 ps at tt and more at ss_hot, and one fine scan
ended inside that band, which stopped the run.

Cause: after a high decision the slicer needs 0.4 to 0.6 mV more input to
decide high again, and after a low one as much less. Where the step's
effect changes slowly with its timing, that memory spans picoseconds.

Fix: the step grew from 5 to 20 mV, which narrows the band by four, each of
the three scans gets its own coarse pass, and the early and late fine scans
span 10 ps. The flip offset is taken from the count of high decisions, which
finds the middle of the band. The memory itself was not traced to a device.

Singular matrix at the first Newton step
----------------------------------------

Symptom: after the cells gained their operating-point nodesets, the trim deck
at ss_cold and the amplifier deck at ff_cold stopped on "singular matrix" from
the runner, although ngspice recovered by gmin stepping.

Cause: not traced beyond the nodes that ngspice names, the trim node and
tail of a StrongARM at ss_cold and its output equaliser at ff_cold. Both
appeared only after the nodesets came in. The runner fails any log with that
line, as it should.

Fix: every deck goes straight to gmin stepping (``.option noopiter``) with a
1e12 ohm shunt on every node.

Cost of the AC deck's operating points
--------------------------------------

Symptom: the AC deck cost 38 CPU s at ff_cold, against 10 at tt.

Cause: each of its 18 analyses needs an operating point, and at ff_cold the
first one took 1415 iterations of gmin stepping. The direct Newton start fails even on the
channel, termination and clock buffers alone, because the clock buffers have
no nodesets.

Fix: a short deck finds the operating point once and prints every node, and
the AC deck starts from a nodeset at each of them. The AC deck then costs 5 to
7 CPU s at every corner and gives the same pulses to 1 nV.

Cost of the trim staircases
---------------------------

Symptom: the first trim deck, 8 chains on the slicer testbench's windows with
24 steps each, cost 70 CPU s at tt.

Cause: every step of every chain is a full slicer decision, and device
evaluation took over 90 % of the time.

Fix: the windows come from the trim DAC's own DC output (0.85 to 1.2 times its
prediction, plus 2 mV), so 10 steps give the same resolution, and the demux
latch is left off the trim chains. The deck costs 26 to 33 CPU s. A 2 ps
maximum step would save 40 % more, but it moved one coarse flip by a step,
and 5 ps stopped with "timestep too small" in the SR latch. A 0.5 ps step gave
the same decisions as 1 ps.

CTLE compression of a full-swing pulse
--------------------------------------

Symptom: at tt and code 15 the full-swing transient pulse has a main cursor of
252 mV at the CTLE output, against 311 mV from AC and 297 mV from twice a
half-swing pulse. At ss_hot and code 11 the figures are 204.5, 245.8 and
235.3 mV.

Cause: not traced. The CTLE is within 2 % of linear at code 0, so the
compression comes with the peaking codes.

Fix: none here. The AC pulses are the small-signal limit, and the lane bench
prints the half-swing linearity of each corner.

Singular matrix inside a completed gmin stepping
------------------------------------------------

Symptom: with the trim DAC's common-mode servo in place, the model and lane
benches at ss_hot and ss_cold stopped in the trim deck of the 25 C
characterisation with ``ngspice reported: Warning: singular matrix: check
node xla_coarse_p31.x_n`` (``python3 -m angus.wireloads`` and
``python3 -m angus.longruns scan``, 2026-12-20).

Cause: the deck starts its operating point by dynamic gmin stepping. One of
the stepping's intermediate points met a singular matrix, stepped back and
went on, and the stepping completed. The runner failed every log that
mentions a singular matrix, wherever it stands.

Fix: the runner blanks singular-matrix warnings that lie inside a gmin or
source stepping that completes (``angus.ngspice.recovered``), and still fails
one outside such a stepping, and every other failure line inside it
(``tests/test_ngspice.py``).

One trim ratio for a whole range
--------------------------------

Symptom: with the trim tables built from the DAC's DC levels and one ratio a
range, measured at fine code -64 and coarse code 63, the fine ratio came out at
0.683 and the coarse one at 0.667 at tt, 2.3 % apart against about 1 % of
staircase resolution (``python3 -m angus.characterise --corner tt``, run folder
``/work/runs/trim15/char_tt``, 2026-12-21).

Cause: the trim pair compresses at the coarse range's ends, where the DAC
drives it with about +-0.3 V. Measured at all four ends, the ratio is 0.683
and 0.677 at fine codes -64 and 63, and 0.657 and 0.667 at coarse codes -64
and 63 (run folder ``/work/runs/trim15/char2_tt``). One ratio a range would
have carried the fine range's ratio into the coarse range's other end, or the
reverse.

Fix: the ``trim`` bench measures both ends of both ranges against fine code 0,
five chains in all, and each code takes the ratio of the end on its side.

Idle time before the first clock edge
-------------------------------------

Symptom: the ``trim``, ``sense`` and ``fine`` decks spent 200 ps (263 ps in
``sense``) before their first clock edge, 14, 6 and 7 % of their timepoints
at tt, and a shorter wait would have clocked an SR latch that had not settled.

Cause: the operating point leaves the SR latch of a chain at fine code 0 at
its balance point, ``q`` and ``qb`` both at 0.37 V at tt. It falls only when
numerical noise tips it, 50 to 120 ps into the run (every node saved over the
first 200 ps of the tt decks, ``/work/runs/charcpu/probe/idle``).

Fix: every chain starts its latch low with an ``.ic`` on ``q`` and ``qb``, the
level that its lead-in period decides, and the first edge starts at 30 ps.
From 30 to 200 ps no node then moves by more than 9 uV at any corner and
temperature (``/work/runs/charcpu/probe/settle_*``), and every figure of the
model and lane benches came out the same (*Peak-distortion model*, CPU time).
