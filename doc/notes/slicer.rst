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

Trim step followed the common-mode gap, not the supply
------------------------------------------------------

Symptom: with the DAC centred at a fixed 0.677 vdd, the fine range at ss_cold
was -76.6 to +76.0 mV and the fine LSB moved from -19 % to +14 % of its tt
value over the corners (``signoff sim signoff/angus.toml slicer --corner C``
on the earlier cell, ``/work/runs/trim_dac/before_slicer_C``).

Cause: the limiting amplifier's output common mode is 0.474, 0.453, 0.466 and
0.490 V at tt, ss_hot, ss_cold and ff_cold, while a fixed share of vdd gives
0.474, 0.450, 0.450 and 0.498 V. The ladders' own common mode is vdd/2 and
carries 0.54 of the output in the coarse range, so no resistor mix can follow
the amplifier.

Fix: a servo senses both common modes through 500 kohm pairs and drives a lift
node that reaches both outputs through equal resistors. The gap in the slicer
testbench is 1.9 mV or less at every corner, and the fine LSB moves by -7.2 %
to +7.2 % (``/work/runs/trim_dac/slicer_C``).

Servo input pair without headroom
---------------------------------

Symptom: the first servo left the DAC 57 mV above the amplifier at tt in the
fine range and 24 mV in the coarse range, with the lift at 0.59 and 0.68 V
(development run ``/work/runs/trim_dac/dev/op1``).

Cause: with an slvt input pair at 0.47 V and a degenerated lvt mirror, the
mirror node sat at 0.385 V and the pair's tail at 0.38 V, so both input
devices had 3 to 20 mV across them and the amplifier had no gain.

Fix: an rvt input pair, whose larger Vgs lowers the tail to 0.27 V, and slvt
loads, which raise the mirror node to 0.45 V. The gap then fell to 0.6 mV at tt
and 1.7 mV or less at the other corners (``/work/runs/trim_dac/dev/op2``).

Coarse step too slow with 50 fF hold capacitors
-----------------------------------------------

Symptom: a full coarse step (code -32 to 31) took 8.6 ns at tt to come within
1.4 mV of its final value, half a fine LSB, against the 8 ns that the logic
waits. With 40 fF it took 9.1 ns at ss_cold (development runs
``/work/runs/trim_dac/dev/step1`` and ``step2``).

Cause: the coarse output resistance is 27 kohm, and at ss both it and the
capacitor are 15 % larger.

Fix: 30 fF hold capacitors, which settle the step in 5.2 ns at tt and 6.9 ns at
ss_cold (``/work/runs/trim_dac/dev/step3``). The trim pair then gains about
1.5 % on the input pair at tt (flip point 1.08 times the DAC output, against
1.07 before).

Common-mode gap figure read a subtraction
-----------------------------------------

Symptom: the first run of the testbench with ``trim_cm_gap_mv`` printed 5.3 mV
at tt and 12.1 mV at ss_cold, while no single gap exceeded 1.9 mV
(``/work/runs/trim_dac/try1_slicer_tt`` and ``try1_slicer_ss_cold``).

Cause: ``compose`` reads a list of values that start with a minus sign as one
expression, so the eight negative gaps were summed.

Fix: the testbench composes the magnitudes of the gaps.

Trim step still moves more than the supply
------------------------------------------

Symptom: with the servo, the trim referred to the input moves by -7.2 %
(ss_hot), -6.5 % (ss_cold) and +7.2 % (ff_cold) from tt, while the supply moves
by 5 %.

Cause: the DAC output itself moves with the supply (-4.1, -4.9 and +4.6 % at
code -32 of the fine range). The rest comes from the StrongARM, whose flip
point lies 1.04 to 1.11 times the DAC output over the corners, against 1.08 at
tt, with both pairs at the same common mode.

Fix: none yet. The ratio grows as the hold capacitors shrink, so the trim
pair's kickback is the first suspect.

Wrong repeated 2 mV decision at ss, 100 C, low passives
-------------------------------------------------------

Symptom: at the crossing of ss, 0.665 V, 100 C and passives at 0.85 the
testbench gave ``decision_errors = 1`` and ``resolve_2mv_ps = 270.1``. The
second of two +2 mV decisions came out low, so the -2 mV decision after it
never moved ``q`` (``signoff sim build/crossed/crossed.toml slicer --corner
ss_hot_low_passives``, run of 2026-12-20 in ``build/crossed/slicer``).

Cause: probes of the slicer under timing test (``/work/runs/trim_dac2/dev/base``)
showed ``trim_p - trim_n`` at -1.25 to -1.34 mV at code 0, against -0.45 mV at
ss_hot and 0.0 mV at tt. A DC run of the DAC alone gave -1.29 mV in the fine
range and -5.30 mV in the coarse range at code 0. The ladders carry a
common-mode current, because their own common mode is vdd/2 and the servo holds
the outputs near 0.47 V. At code 0 the MSB leg of one ladder is driven by a
PMOS and that of the other by an NMOS, so the two ladders' output resistances
differ by a share of the drivers' on-resistance difference, and the current
turns that into a differential offset. Low resistors raise both the current and
the drivers' share. With the flip point moved to +1.3 mV, the StrongARM's reset
residue (``x_p - x_n`` of -0.9 mV after a high decision) was enough to turn
the repeated +2 mV decision. The trim nodes themselves remembered the last
decision by only 0.08 mV, so kickback memory on the trim nodes was not the
cause.

Fix: the ladder drivers grew from 2 and 3 fins to 6 and 9 fins, and the leg
resistors from 37.5 kohm to 39.1 kohm. The code-0 output at this crossing fell
to -0.37 mV (fine) and -1.50 mV (coarse), every decision is correct and the
2 mV decision resolves in 33.2 ps (``/work/runs/trim_dac2/slicer_ss_hot_low_passives``).
The reset residue of the StrongARM is unchanged.

Servo out of range at ff, 100 C, high passives
----------------------------------------------

Symptom: at the crossing of ff, 0.735 V, 100 C and passives at 1.15 the
testbench gave ``trim_cm_gap_mv = 9.82`` (``build/crossed/slicer``). A DC run
of the DAC alone put the coarse range 11.5 mV above the amplifier's common mode
with the lift at 0.40 V and the servo output (``gate``) at 0.60 V.

Cause: by the resistor network, the coarse range needs the lift near 0.32 V
there, where the 100 kohm bleeder draws only about 1.5 uA, so the lift device had to sit near cut-off.
The amplifier output cannot rise that far, because the gate-side load was in
triode 14 mV below its degeneration node, which sat 0.12 V under vdd
(``/work/runs/trim_dac2/dev/dcop/base2``). A single 20 nm input device also
gave the loop little gain, so even the other corners carried a gap of 1 to
2 mV. Passive changes alone cannot widen the
range, because the coarse range at ss, 0 C and low passives already needs the
lift within 20 to 30 mV of vdd.

Fix: a 10-fin current sink (about 5 uA) replaced the bleeder, each servo input
device became a stack of an slvt device on an rvt one, and the degeneration
resistors fell from 100 kohm to 80 kohm. The DC gap at this crossing fell to
1.9 mV (``/work/runs/trim_dac2/dev/dcop/final``) and the testbench gap to
0.47 mV (``/work/runs/trim_dac2/slicer_ff_hot_high_passives``). A 10 mV common-mode
step in the fine range now settles in 5.7 to 8.4 ns, against 4 to 7 ns
before, with up to 2.3 mV of overshoot at ff_cold.

Coarse step slower than the edge search waits
---------------------------------------------

Symptom: a full coarse step settled within half a fine LSB in 5.2 to 6.9 ns
with 30 fF hold capacitors, while the edge search counts words 4 ns after each
probe.

Cause: the coarse output resistance of about 27 kohm with the hold capacitor.

Fix: 16 fF hold capacitors. The step settles in 2.1 to 3.8 ns at the four
corners (``/work/runs/trim_dac2/dev/step/final``). With the smaller capacitor
the trim pair gains a little more on the input pair, and the fine LSB at tt
rose from 3.01 to 3.08 mV.

Lane operating point fell back to gmin stepping at ss_cold
----------------------------------------------------------

Symptom: with the cascoded servo pair, the lane at ss_cold (1x and 2x wire
load, ``python3 -m angus.wireloads``, 2026-12-20) found its operating point
only by gmin stepping, so ``op_steps`` was 1 against the project row's 0.

Cause: the servo's nodesets were fixed values taken at tt, and its two stack
nodes had none. At ss_cold the gate node settles 53 mV and the tail 32 mV
below the tt values, and direct Newton did not converge from there.

Fix: the guesses follow vdd as the solved points do (for example gate at
vdd - 0.28 V, stack nodes at vdd - 0.31 V), and the stack nodes have their
own. An operating point of the lane deck alone then converged directly at all
four corners, at 1x and 2x wire load.

Coarse step of four fine steps out of reach of a passive DAC
------------------------------------------------------------

Symptom: with the trim pair cut to 8 fins against the input pair's 12, the
flip lies at about 0.7 times the DAC output. A fine LSB near 2 mV at the input
then needs about 2.8 mV at the DAC, and a coarse step of four fine steps needs
a coarse scale of about 1.5 times the ladder swing.

Cause: the outputs must sit at the amplifier's common mode while the ladders'
own common mode is vdd/2. The resistors that lift them to vdd and to the servo's
lift node take at least half of the load, so no resistor network gives a coarse
scale above about 0.45 with headroom left for the lift.

Fix: the coarse range doubles the code ahead of the ladder and holds it at the
ladder's ends beyond -32 and 31, and its resistor scale is twice the fine one.
A coarse step is then 4.0 fine steps at the DAC (DC runs of the DAC alone,
``/work/runs/slicer/dac/new_tt``), and the coarse range stops at about
+-0.3 V at the DAC and +-200 to +-235 mV at the input.

Threshold moved with the previous decision, inner nodes
-------------------------------------------------------

Symptom: a StrongARM and SR latch without mismatch flipped 2.50 mV apart after
a high and after a low decision at ss_hot (1.25 mV at tt), measured with 33
copies at fixed levels between 200 mV priors of either sign
(``/work/runs/slicer/mc/before_mem_ss_hot``).

Cause: the inner nodes were only shorted during reset and recharged through
the latch NMOS, so the side whose output fell started the next evaluation lower.

Fix: a 2-fin PMOS from each inner node to vdd. With the 8-fin trim pair the
move fell to 1.25 mV at ss_hot and 0.75 mV at tt
(``/work/runs/slicer/mc/v1_mem_ss_hot``, ``v1_mem_tt``). A stronger short
(4 fins) without the pull-ups left 2.0 mV (``v2_mem_ss_hot``).

Threshold moved with the previous decision, SR latch load
---------------------------------------------------------

Symptom: after the inner reset the move was still 1.25 mV at ss_hot. With the
SR latch replaced by 0.6 fF on each output it was -0.25 mV, within the 0.25 mV
step of the test (``/work/runs/slicer/mc/v1_mem_ss_hot_nosr``).

Cause: each SR input drives a PMOS pull-up on its own output. When the decision
repeats that output is already at vdd and the device's channel covers its
whole length as the gate falls; when the decision changes the output is at vss
and the device is saturated. The StrongARM output therefore carried more charge
for a repeated decision, which made a repeat slower.

Fix: a 1-fin PMOS capacitor from each SR input to the opposite output, which
holds the opposite charge. The move is -0.25 mV at ss_hot in the same test
(``/work/runs/slicer/mc/v1_mem_ss_hot_sr1``). In the testbench the move is
-0.27, 0.00, 0.00 and -0.53 mV at tt, ss_hot, ss_cold and ff_cold, in steps of
0.27 mV. The 2 mV decision is about 1.3 ps slower at tt. An lvt capacitor in
place of the slvt one gave +0.25 mV at tt and ff_cold but +0.75 mV at ss_hot
in the same test (``mem_CORNER_lvt``), against -0.75 mV at ff_cold for slvt, so
the slvt one was kept.

Servo stuck at vdd on mismatch seeds
------------------------------------

Symptom: with a delvtrand of 30 mV/sqrt(nfin) on every device of a limiting
amplifier at rest and of the DAC that senses it, 4 of 32 seeds at ss_cold left
the DAC 54 to 138 mV above the amplifier with the lift within 11 mV of vdd
(``/work/runs/slicer/dacmc/ss_cold_p0``).

Cause: the servo's bias mirrors (2-fin reference, 4-fin tail, 16-fin sink) ran
in weak inversion, where 21 mV of threshold mismatch doubles a copied current.
On those seeds the amplifier's tail current exceeded what its degenerated loads
could carry, the loads fell into triode and the amplifier lost its gain.

Fix: each mirror device stands on a source resistor that drops about 0.1 V, and
the devices grew to 4, 8 and 32 fins. The gap on the same 32 seeds is then
5.7 mV sigma, 14.3 mV at worst, with at least 104 mV across the lift device in
the coarse range (``/work/runs/slicer/dacmc/ss_cold_b2``).

Lift headroom at ss_cold
------------------------

Symptom: the lift PMOS had about 70 mV across it in the coarse range at
ss_cold, against a saturation voltage near 90 mV, and a +2 sigma offset of the
amplifier's reference opened a gap of 17.8 mV.

Cause: the lift resistors moved the common mode by only 1 mV for each 7.5 mV
of lift, so the lift had to sit close to vdd and move far.

Fix: the resistors to vdd fell from 100 kohm to 61.7 kohm and the lift resistors
from 191.6 kohm to 125 kohm, the sink grew to 8 uA and the lift device to
32 fins. With the sensed common mode moved by +27 mV the lift sits at 0.544 V
at ss_cold (121 mV below vdd) and the DAC follows within 0.1 mV. With -27 mV it
follows within 2 mV at ss_hot (``/work/runs/slicer/dac/final_CORNER_SHIFT``).

Testbench slower with the new DAC logic
---------------------------------------

Symptom: the testbench with a ninth trim slicer for the memory figure took
5 min 55 s at tt against 3 min 8 s before (``/work/runs/slicer/v1_slicer_tt``,
``base_slicer_tt``).

Cause: the doubling logic adds about 60 transistors to each DAC, and the
testbench holds nine DACs. The machine also carried other runs.

Fix: the memory figure comes from the fine code 0 slicer, whose ramp now rises
and falls, so the testbench keeps eight trim slicers, and the ramps run over 18
periods instead of 24. The deck then took 190 to 330 s a corner on the shared
machine (``/work/runs/slicer/v4_slicer_CORNER``). Run beside the deck of commit
f220bd0 at tt, the deck with 24-period ramps took 250 s against its 155 s, so
the testbench is still slower than before under the same load.

Trim window flag printed empty
------------------------------

Symptom: the first testbench run with the memory figure printed
``trim_windows_ok =`` with no value, and the log held an invalid expression.

Cause: the flag's product named the memory slicer's edge before it was
measured.

Fix: the memory measures come before the flag.

The servo's own offset sets the trim common-mode gap under mismatch
-------------------------------------------------------------------

Symptom: the offset bench under mismatch found gaps of up to 15.0 mV at tt
and 16.0 mV at ss_hot between a trim pair's common mode and the limiting
amplifier's, against the project's 3 mV, where the slicer bench without
mismatch gives 0.3 to 0.7 mV (``signoff sim signoff/angus.toml offset``,
``/work/runs/lead/off_tt`` and ``off_ss_hot``, 2026-12-21).

Cause: the servo amplifier's own offset. A Monte Carlo of the DAC alone (32
seeds, delvtrand of 30 mV/sqrt(nfin) on every device, tt, fine range, code 0,
``/work/runs/lead/servo``) gave a gap of 6.4 mV sigma and 16 mV at worst: the
64-fin input pair 5.9 mV sigma, the 8-fin loads 3.3 mV, and the bias, lift,
sink and ladders under 0.2 mV.

Three attempts are recorded. None is in the cell.

===  =================================================  ===========  ===========  ==========================================
#    Servo                                              Gap sigma    Worst gap    Cost
===  =================================================  ===========  ===========  ==========================================
1    committed cell: degenerated bias mirrors, lift     5.6 mV       14.8 mV      none
     headroom (DAC and amplifier at rest, 32 seeds)
2    input devices 4096 fins a level, loads 256 fins    1.0 mV       4.1 mV at    nominal gap -2.0 mV at tt and -13.5 mV
     (DAC alone, 32 seeds)                                           tt           at ss_hot, 30 ns common-mode settling
3    a slow balance amplifier of 16-high 1024-fin       0.39 to      1.27 mV      68 more transistors in each DAC, and one
     sram stacks steering an auxiliary pair (DAC        0.48 mV                   characterisation took 366 CPU s against
     alone, 64 seeds, every corner, both ranges)                                  234 s beside it at tt
===  =================================================  ===========  ===========  ==========================================

Fix: not made. The third attempt meets the row, but it raises the cost of
every run with a slicer by about half on top of the 7-bit DAC's own rise, and
the sign-off is already near its CPU budget. The gap only scales the trim
step by a few per cent, because calibration trims at the gap that data later
sees. The row stays in ``signoff/pending``. A coarse range without code
doubling would make room for the third attempt.

Singular pivot in the amplifier sweep at ss_cold
------------------------------------------------

Symptom: with the DAC of 56 transistors, its code inverters placed ahead of the
ladders, the characterisation at ss_cold stopped in the limiting amplifier's DC
sweep with ``la.sp: ngspice reported: Warning: singular matrix: check nodes
xeven.trim_p and xeven.xsample.tail`` (``python3 -m angus.characterise
--corner ss_cold``, run folder ``/work/runs/trim15/char2_ss_cold``,
2026-12-21). tt, ss_hot and ff_cold ran.

Cause: the sweep's first point is tried by a direct Newton step from the
guess, before gmin stepping, and the StrongARM's tail floats while its clock is
low. The sparse solver met a zero pivot on that step with the DAC's nodes in
that order. Gmin stepping then solved the point, but the warning lay outside
the stepping, so the runner counted it. The same deck with the DAC of commit
c09d87c, or with the new DAC's code inverters listed after the ladders, gave no
warning.

Fix: the code inverters are listed after the ladders. The slicer testbench gave
the same figures with either order (``trim_cm_gap_mv`` moved by 0.01 uV), and
the characterisation ran at every corner.

The bench spent a fifth of its time on operating points and fine steps
----------------------------------------------------------------------

Symptom: the slicer testbench took 94 to 114 CPU seconds a corner
(``signoff sim``, 2026-12-21, run folders
``/work/runs/benchcpu/before/slicer/C``).

Cause: two parts, found with ngspice's ``rusage``. Both operating points, for
the AC run and for the transient, first tried direct Newton iteration, which
fails on the trim DACs at every corner and is followed by gmin stepping. An
operating point alone took 9.9 s at tt that way, and 4.7 s when gmin stepping
starts at once, for the same solution. The transient also ran 3,288 time
points at tt, because the 1 ps output step capped the internal step between
the clock edges.

Fix: the bench sets ``noopiter`` and holds the step to 1.5 ps, which gives
2,425 time points and 7,743 Newton iterations at tt against 10,054. No flip
point, trim, offset or memory figure moved at any corner, every delay moved
by less than 0.1 ps, the supply current by at most 0.06 uA, the clock pin
charge by at most 0.003 fF and the trim common-mode gap by at most
0.003 mV. At a 2 ps step the coarse flip at code 63 moved by one ramp step
(3.6 mV) at tt and a delay by 0.23 ps.

User CPU seconds of ``signoff sim signoff/angus.toml slicer --corner C``, with
the bench of commit 9f5985b and the new bench run side by side at each corner
on the shared machine (run folders
``/work/runs/benchcpu/paired_before/slicer/C`` and ``paired_after``,
2026-12-21):

=======  =======  =======  =======  =======  =======
CPU (s)  tt       ss_hot   ss_cold  ff_cold  Sum
=======  =======  =======  =======  =======  =======
Before   56.3     58.3     57.4     54.2     226.2
After    37.7     39.0     42.0     41.1     159.8
=======  =======  =======  =======  =======  =======

Earlier runs of the same decks under a heavier load took up to twice as long,
so only runs made side by side are compared.
