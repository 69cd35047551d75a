CTLE
====

Failures met while sizing ``cells/ctle_stage.sp`` and building the ``ctle``,
``return_loss`` and ``termination_startup`` testbenches. The sizing runs were
ngspice decks with the stage's sizes as parameters, followed by the ``ctle``
testbench at the four corners.

Stage 1 was 6 % off linear
--------------------------

Symptom: the first cut (96-fin ``nmos_slvt`` pair at gm/ID 12, Rs of 520 ohm,
C_NC up to 15 fF) was 6.2 % below its small-signal line at 250 mV of
differential input at tt.

Cause: two parts. The input pair ran close to weak inversion, so its gm fell
fast on the side that lost current. The cross-coupled NC pair also dropped
into triode on the low side of a large swing, because its drain fell while its
source followed its rising gate. With the NC pair shrunk to one fin the error
was 4.3 %.

Fix: the pair went to 64 fins (gm/ID 10) and Rs to 700 ohm, with 360 ohm
loads to hold the gain. The error is now 3.5 % at tt and 5.1 % at ss_hot.

Net output capacitance went negative
------------------------------------

Symptom: with C_NC at 1 fF differential per LSB (15 fF at code 15) the top
code gave 7.8 dB per stage and settled at every corner, but the measured
output capacitance per side at 1 GHz was -10 fF at stage 2 and -11 fF at
stage 1 at ff_cold.

Cause: the load that the NC pair can cancel is only about 7 fF per side (the
next stage's gates, the drains and the wire). The stage still settled because
gm_NC x RL is 0.63, so the denominator of eq. 3.9 stays positive for any C_NC,
but a negative net capacitance breaks the rule that each code keeps the net
load capacitance positive.

Fix: C_NC is 0.3 fF differential per LSB (4.5 fF at code 15). The net
capacitance is now at least 5.4 fF per side (ss_cold). The NC pair then adds
about 1.2 dB to the two stages at the top code at tt, where the larger array
added 4.4 dB, so the boost had to come from the Cs array (next note).

Peaking fell to 10.4 dB at ff_cold
----------------------------------

Symptom: after the C_NC cut, the two stages peaked 10.4 dB at ff_cold, against
the specification's 12 dB.

Cause: the Cs array (8 fF differential per LSB) put the top-code zero near
2.2 GHz, and at ff_cold every capacitor is 15 % smaller, so the boost at
8 GHz was well short of its 1 + gm Rs / 2 ceiling.

Fix: the Cs LSB went to 16 fF differential (240 fF at code 15, zero near
0.95 GHz), with Rs at 700 ohm to raise the ceiling. The lowest peaking over
the corners is now 13.1 dB (ss_hot).

Data leaked through the muted stage
-----------------------------------

Symptom: with stage 1 muted and 400 mVppd of 1 GHz square wave at the pads,
its output showed spikes of +-4.7 mV at every edge.

Cause: the idle input pair still couples its gates to the outputs through
its gate-drain capacitance.

Fix: a ``pmos_lvt`` shorts the stage outputs while ``mute`` is high. With 32
fins the spikes fell to +-1.9 mV, and with 64 fins (about 150 ohm) to
+-1.2 mV, 0.3 % of the input. The off switch adds about 2 fF per side in
data mode, which also raises the net output capacitance.

Settling limit too close to the slowest code
--------------------------------------------

Symptom: with a 500 ps settling limit, code 15 at ss_cold came in at 455 ps.

Cause: the Cs zero near 1 GHz and its pole leave a slow doublet tail, which is
normal for the top code and not a sign of instability.

Fix: the step is watched to 1.5 ns and a code counts as settled when it stays
within 2 % of its step from 750 ps after the edge. The limit still catches a
latched NC pair through the step-gain check.

Testbench traps in ngspice
--------------------------

Symptom: the first ``ctle`` runs printed empty figures for every code.

Cause: ``ac lin 2 f1 f2`` returns a single point; a vector made with ``let``
belongs to its plot and is gone once the next analysis runs; ``sum`` is not
an ngspice function; and ``print v(a) -i(b)`` is read as a difference, which
once looked like a 2.7 mV output offset.

Fix: ``ac lin 3`` gives 1 MHz, 4 GHz and 8 GHz; values carried across
analyses go through ``set`` variables; masked averages use ``mean``; and each
printed quantity is its own vector.

Step of code 4 stopped with doubled wire loads
----------------------------------------------

Symptom: the ctle bench at tt with wire_scale = 2 stopped in the step
transient of code 4 with 'timestep too small' on the mute source, 50 ps
before the step, so the run gave no figure and code 4 counted as unstable.

Cause: the trapezoidal rule rang on a stiff node of the muted path at that
load. A copy of the deck with codes 3 to 5 failed the same way with a
0.5 ps step limit, and settled code 4 in 111.5 ps with Gear's method.

Fix: the bench integrates with Gear's method, as the lane deck does. At tt
with 1x wire load every figure is unchanged (peaking 14.47 dB, no unstable
code), and at 2x every code settles (``signoff sim signoff/angus.toml ctle
--corner tt --at wire_scale=2``, 2026-12-20).

Linearity sub-bench stalled at a crossed corner
-----------------------------------------------

Symptom: at ss, 0.665 V, 0 C with passives at 0.85 (a crossed corner run
outside CI by ``python3 -m angus.crossed run``), the step transients of eight
codes stopped with 'timestep too small' at their first time point, on the
branches of the linearity sub-bench's sources and the mute source.

Cause: the outputs of the sub-bench's second stage (``lin_out_p``,
``lin_out_n``) carried no capacitance at all. Removing the sub-bench, or
loading those two nets, let every code settle with the same settle times
and step gains.

Fix: both nets carry the bench's wire load, as every other bench net does.

Peaking fell below 12 dB with the resistors 15 % low
----------------------------------------------------

Symptom: at ss, 0.665 V with every resistor and capacitor at 0.85 of
nominal, the largest peaking of the two stages was 9.54 dB at 100 C and
10.99 dB at 0 C, against the specification's 12 dB, while the locked corners
gave 13.11 to 15.02 dB. The ctle bench of the cells at commit 368db25 gave
these figures at the four locked corners and both crossings on 2026-12-20,
each crossing added as a corner in a configuration that includes
``signoff/angus.toml``.

Cause: an operating point of the same circuit at ss and 100 C compared the
two ends of the resistor spread. With the resistors 15 % low, the
resistor-referenced tail current rose from 0.406 to 0.479 mA, but the pair's
gm rose only from 3.86 to 4.12 mS, so gm Rs fell from 3.11 to 2.45. The
larger current also pulled the sources down from 0.143 to 0.126 V and put
the tails in triode, where their output resistance fell from 1.20 to
0.66 kohm. That resistance sits across the degeneration, so the ceiling fell
twice. A sweep of Rbias from 0.85 to 2.5 times its value at the same
crossing (tail currents 0.514 to 0.267 mA) peaked at 11.07 dB, so no tail
current reaches 12 dB with the old stage, and a smaller current helps more
than a larger one.

Attempts: three were run through the ctle bench at the four locked corners
and both crossings (2026-12-20).

1. A constant-gm reference (``nmos_slvt`` of 3 and 12 fins, 4 kohm, a
   ``pmos_lvt`` mirror and a 2 Mohm start-up leak) in place of Rbias, sized
   for the same tail current at tt. It holds gm times its own resistor, but
   its current rises with temperature and as the resistors fall (0.58 mA a
   tail at ss, 100 C, passives 0.85), so the tails went deeper into triode.
   Peaking fell to 10.63 dB at ss_hot and 6.35 dB at the hot crossing.
2. The input pair at 128 fins and Rbias at 8 kohm. Every ctle row held, with
   14.11 dB at the hot crossing, but stage 1 was 6.0 % off linear at tt and
   7.4 % at ff_cold, and the muted gain rose from -46.6 to -38.3 dB at tt.
3. The input pair at 96 fins, Rs at 800 ohm and Rbias at 8 kohm. Every ctle
   row held at every corner and crossing, but the model bench at tt
   (``signoff sim signoff/angus.toml model --corner tt``, 2026-12-20) then
   trained code 14 and gave an eye width of 0.2345 UI, against 0.25 UI
   (0.381 UI with the committed stage). Every code now peaks about 4.5 dB
   more, and the code search, which maximises the vertical opening, picks
   an over-equalised code.

======================  =====  ======  =======  =======  ===============  =============
Peaking (dB)            tt     ss_hot  ss_cold  ff_cold  ss, 100 C, 0.85  ss, 0 C, 0.85
======================  =====  ======  =======  =======  ===============  =============
Committed stage         14.47  13.11   15.02    14.52    9.54             10.99
Attempt 1, constant gm  14.87  10.63   15.45    15.37    6.35             9.29
Attempt 2, 128 fins     19.09  17.68   19.69    18.85    14.11            15.75
Attempt 3, 96 fins      19.05  17.57   19.58    18.98    13.80            15.49
======================  =====  ======  =======  =======  ===============  =============

Attempts 4 to 8 were run on a development copy of the ``ctle`` testbench's
AC analysis, with the path DAC on the stage-2 outputs, which took the
committed stage to 12.41 dB at ss_hot and 9.06 dB at the hot crossing. The
figures are for code 15, the largest peaking at every corner.

4. Wider tails, 192 and 288 fins with the reference diode at 16 and 24 fins.
   The extra current pulled the sources lower (0.108 and 0.099 V at the hot
   crossing), the tails' output resistance fell to 524 and 467 ohm, and
   peaking fell to 8.88 and 8.68 dB.
5. Rbias at 7.7 and 10 kohm with the 64-fin pair. Less current lifted the
   sources, but the hot crossing still peaked only 9.59 and 10.50 dB.
6. The input pair at 96 fins with Rs at 700 ohm and Rbias at 7 kohm. The
   sources rose to 0.159 V and the tails' resistance to 1.08 kohm, but the
   hot crossing peaked 11.64 dB.
7. Attempt 3's stage with the Cs array cut to 0.6 and 0.5 of its size, to
   hold the low codes where the eye is widest. The top code's zero moved up
   with it, and the hot crossing peaked 12.1 and 11.5 dB, which left 0.1 dB
   of margin at 0.6 and none at 0.5.
8. The stage of the fix below with 400 ohm loads and Rbias at 8.8 kohm
   (0.46 mA a tail at tt). Every ctle, return loss and start-up row held at
   the locked corners, with 12.40 dB at ss_hot's crossed passives, and the
   widest-code eye widths matched the fix. The lower current left stage 1
   5.2 % off linear at tt and 6.7 % at ff_cold, against 3.5 and 4.4 % before.

Fix: the input pair at 96 fins, Rs at 800 ohm, Rbias at 8 kohm, the loads at
370 ohm and the Cs array at 10.4 fF differential per LSB. The wide pair lifts
the sources to about 0.20 V at tt, so the tails' output resistance at the
hot crossing is 1.40 kohm at stage 1 and 1.85 kohm at stage 2, where it was
0.66 and 0.89 kohm. The smaller Cs array holds codes 1 to 6, among which the eye is widest,
within 1.6 dB of their old peaking at tt, while the higher ceiling carries
the top code past 12 dB with the passives 15 % low. The ``ctle`` testbench now
also prints ``peaking_crossed_db`` with the passives at the other end of
their spread, so the locked corners guard the crossings.

The stage's comments now give the figures of the new operating point at tt
(development deck, 2026-12-21): gm Rs / 2 = 2.7, or 2.4 with the tails'
2.6 kohm across Rs / 2, where the old comment gave 1.9 for a stage whose
tails (about 1.4 kohm at ss_cold) made it about 1.40. The NC pair's gm RL is
0.63 at tt and 0.71 at ff_cold, and its comment now states the rule as < 1.

The model's eye width at the widest code was compared on characterisations
of the old and new stages at each locked corner (``python3 -m
angus.characterise --corner C --json F`` on copies of the tree, then
``model.evaluate`` at every code of the AC pulses):

=============================  =============  =============  =============  =============
Widest code, width (UI)        tt             ss_hot         ss_cold        ff_cold
=============================  =============  =============  =============  =============
Old stage                      6, 0.445       5, 0.395       4, 0.431       8, 0.454
New stage                      7, 0.448       5, 0.405       5, 0.438       9, 0.456
=============================  =============  =============  =============  =============

The DC gain of the two stages at tt fell from -4.64 to -5.44 dB, but the
inner eye at the widest code is unchanged at tt (129.3 mVppd against
128.8). The muted gain at ss_hot rose from -46.4 to -41.5 dB with the wider
pair, and stage 1 is 4.7 % off linear there (5.1 % before) and 5.3 % at
ff_cold. The two stages draw 2.56 mA at tt, 6.5 % less than before.

Steps stopped at the crossed passives with new guesses
-------------------------------------------------------

Symptom: with the stage's operating-point guesses moved to the wide pair's
bias (outputs at 0.47 V, sources at 0.20 V), the ``ctle`` testbench at tt
stopped every step transient at passives of 0.85 with 'timestep too small'
at 30 fs, on the branches of the transmitter and linearity sub-bench
sources, so ``peaking_crossed_db`` was -1000. The steps at the corner's own
passives and at 1.15 ran.

Cause: the transient's operating point at those passives depends on the
guesses, because the kit's models take unlimited Newton steps. The explicit
operating point ahead of the AC analysis made no difference, and a copy of
the deck with the old guesses ran every step.

Fix: the guesses stay at 0.46 and 0.15 V, from which every step at both ends
of the spread runs at the four corners.

The bench took 100 to 190 CPU seconds a corner
----------------------------------------------

Symptom: ``signoff sim signoff/angus.toml ctle`` took 132, 102, 117 and 189
CPU seconds at tt, ss_hot, ss_cold and ff_cold (2026-12-21, run folders
``/work/runs/benchcpu/before/ctle/C``), the largest share of the block benches
in the sign-off's CPU budget.

Cause: three parts, found with ngspice's ``rusage`` after each analysis. The
step of every code ran 1,514 time points, because the 1 ps output step also
capped the internal step, and it took about 7 s of a code's 8.6 s at tt. The
linearity sub-bench added two more ``ctle_stage`` instances to every analysis,
although only its DC sweep read them. At ff_cold each operating point took
about 0.4 s, because direct Newton iteration needs about 140 iterations there
and gives up at the default 100, after which gmin stepping finds the same
point. Without the sub-bench the direct iteration failed there on all 132
operating points of the run.

Fix: the step is held to 3 ps and the exit from the 2 % band is interpolated
between time points. Stage 1's DC transfer is swept on the bench's own stage 1
by a DC source in series with its inputs, which is zero in the AC and
transient runs. The operating point may take 300 iterations. The passives are
read back once for each end of the spread instead of at every code. A run at 1
ps with the same interpolation gave settling times within 0.3 ps of the 3 ps
run for codes 3, 5, 7 and 11 at tt, against up to 0.7 ps at a 5 ps step and
3.7 ps at 10 ps (codes 0, 4 and 15). Against the old bench the 64 settling
times moved by -0.3 to +1.1 ps, upwards at 54 of them, because the old figure
was the last 1 ps time point outside the band, and the 3 ps step moves none by
more than 0.3 ps otherwise. The linearity figure moved by at most 0.003 % (the
sub-bench held its inputs at 0.6786 vdd, the termination's tap is at 0.67857
vdd), the step gains by at most 0.00005 dB, the peaking figures by at most
0.0001 dB, and the gains, bandwidths, capacitances, common modes and currents
not at all. The six crossings of ``python3 -m angus.crossed run --benches
ctle`` met every row (run folder ``/work/runs/benchcpu/crossed``).

User CPU seconds of ``signoff sim signoff/angus.toml ctle --corner C``, with
the bench of commit 9f5985b and the new bench run side by side at each corner
on the shared machine (run folders
``/work/runs/benchcpu/paired_before/ctle/C`` and ``paired_after``,
2026-12-21):

=======  =======  =======  =======  =======  =======
CPU (s)  tt       ss_hot   ss_cold  ff_cold  Sum
=======  =======  =======  =======  =======  =======
Before   68.7     58.1     65.8     89.7     282.3
After    26.4     17.0     19.1     47.4     109.9
=======  =======  =======  =======  =======  =======

Earlier runs of the same decks under a heavier load took up to twice as long,
so only runs made side by side are compared.
