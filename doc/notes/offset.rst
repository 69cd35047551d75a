Offset bench
============

Failures met while building ``python3 -m angus.offset``, with the runs that
showed them. Every run here used the schematic netlists.

APPLY leaves residual offsets beyond the 12 mV row
--------------------------------------------------

Symptom: the worst residual against the eye's centre was 34.97 mV at tt,
22.74 mV at ss_hot, 48.42 mV at ss_cold and 45.15 mV at ff_cold, and 26, 10,
29 and 26 of the 64 residuals lay beyond 12 mV (``python3 -m angus.offset
--corner CORNER --folder /work/runs/offset/final_CORNER``, 2026-12-20).

Cause: at the eye levels the StrongARM's input pair is nearly fully switched,
and the coarse trim that the search sets near an edge switches the trim pair
just as far. The decision there follows the threshold difference of the two
conducting devices more than the trim, so the edges, and the midpoint that
APPLY takes from them, move with the StrongARM's mismatch by far more than its
offset at zero input does.

- With delvtrand on the two StrongARMs alone, seeds 1 to 6 at tt left
  residuals of up to 22.7 mV, 15.1 mV rms over the 12 slicers. With delvtrand
  on the CTLE and the limiting amplifier alone, the same seeds left at most
  3.1 mV, although their zero crossings reached 10.3 mV (run folders
  ``/work/runs/offset/diag/strongarm_N`` and ``path_N``, 2026-12-20).
- In an earlier run with the StrongARMs' mismatch of seed 8 alone, the even
  slicer's flip point moved against the mismatch-free path by 0 mV at coarse
  code 0, -4.1 mV at -10, -17.0 mV at -19 and -11.6 mV at +10
  (``/work/runs/offset/diag/curve_sa_8``, trim DAC before commit 7294bcc).
- At ss_cold, seed 9's even slicer calibrated to fine code -9, an offset of
  about 23 mV, yet its lower edge sat at coarse code -31 against an upper edge
  of +16, and APPLY set code -30. Its residual was 48.4 mV.

The coarse quantisation adds up to half a coarse LSB on each edge.

Fix: not made in the bench, which measures the design as it is. The row
``offset_residual`` stays failed until the trim that APPLY leaves, or the
slicer, changes.

The fine range covers two sigma of the calibration offsets
----------------------------------------------------------

Symptom: the offsets that calibration sees had a sigma of 42.6 mV at tt,
38.3 mV at ss_hot, 41.8 mV at ss_cold and 46.6 mV at ff_cold, against a fine
range of 82 to 94 mV, so the range covered 2.0 to 2.1 sigma. Seed 27 (and 29
at ff_cold) failed calibration on the odd slicer at code -32. Same runs as
above.

Cause: the slicer-input differential at the first calibration run, which
holds the offsets of CTLE stage 2 and the limiting amplifier alone, had a
sigma of 33 mV at tt (column ``path_offset_mv``).

Fix: not made in the bench.

Reference operating points left the SR latches undecided
--------------------------------------------------------

Symptom: every reference operating point at tt printed q = qb = 0.370 V on
both slicers, and decision runs started from those nodesets.

Cause: gmin stepping settles a cross-coupled latch at its metastable point,
whatever nodesets it is given.

Fix: a reference point found that way is solved again from itself with both
latches set low. The bench stops if a latch is still undecided.

Decision runs fell back to gmin stepping
----------------------------------------

Symptom: in the first whole run at tt, 123 of 710 decision runs fell back to
gmin stepping, and in seed 25 the edge probe ``down_5`` met a singular matrix
at ``xeven.xtrim.bias``, which then failed the bench.

Cause: three starts were far from the answer. The nodesets carried the
reference's levels on the trim code nets, which the bench's sources drive to
other levels. The StrongARM's floating tail, which follows the higher of its
gates, had been moved by the sum of each trim bit's move, to 0.81 V. Some
draws drive a trim DAC's servo to its rail (seed 25's lift node at 0.694 V).

Fix: the driven nets get no nodeset, only the trim DAC's own nodes follow the
trim bits, and each seed first solves its own operating points in four steps
of a quarter of its mismatch. Seeds 6 and 25 at tt then ran with no fallback.

A 4 ps step limit moved a residual by 3 mV
------------------------------------------

Symptom: seed 1 at tt, with the trims that APPLY set, gave a flip point of
7.03 mV on the odd slicer with a 1 ps step limit, 7.16 mV with 2 ps, 5.97 mV
with 3 ps and 3.97 mV with 4 ps.

Cause: not isolated. The runs show only that a decision near the threshold
depends on the step limit above 2 ps.

Fix: the decision runs used a 2 ps step limit, as the lane does, until the
step study in the next section.

Decision runs are not converged in time step
--------------------------------------------

Symptom: the flip level of eight decision decks moved by up to 3.65 mV at the
pads between the bench's old setting (Gear, 2 ps step limit, pulse clocks) and
runs with trapezoidal integration under a 0.5 ps limit. The decks were seeds 1
(tt) and 9 (ss_cold) at their residual settings and at coarse edges on the
eye levels, and seed 6 (tt) at its residual setting. Each flip was found with 12 or 13 halvings of the level by a
scratch script in ``/work/runs/offset_fast/exp`` (2026-12-20), from decks of
the run ``/work/runs/offset_fast/ref_tt`` and of the whole sign-off of
d9bd289. The new setting is trapezoidal integration under a 2.5 ps limit with
clocks that set no breakpoints.

=========================================  ============  ==========  ==========
Deck                                       Flip at       Error, old  Error, new
                                           0.5 ps, mV    setting     setting
=========================================  ============  ==========  ==========
tt seed 1, odd slicer, residual            11.13         -0.46       -0.15
tt seed 1, even slicer, residual           3.82          +0.36       +0.33
tt seed 1, even slicer at edge +22         -157.10       +3.60       +2.87
tt seed 1, odd slicer at edge -19          156.32        -3.65       -1.63
ss_cold seed 9, even slicer, residual      30.81         +0.42       -1.04
ss_cold seed 9, even slicer at edge -31    159.42        -0.27       +1.24
ss_cold seed 9, odd slicer at edge +20     -153.14       +1.84       +1.54
tt seed 6, odd slicer, residual            0.20          +2.58       +3.66
=========================================  ============  ==========  ==========

The mean error is 1.65 mV with the old setting and 1.56 mV with the new one,
and the largest 3.65 and 3.66 mV. The first residual deck took 615 Newton
iterations in 187 steps with the old setting and 445 in 129 with the new one.
The last deck was added after the run under signoff at tt, in which its
residual moved by 4.6 mV with every code unchanged, and the next section gives
its cause.

Cause: the StrongARM's regeneration needs steps well below 2 ps, and the
errors are largest at the eye levels, where the edge search decides. Each
corner of a pulse clock is a breakpoint, at which ngspice restarts at first
order with a tenth of the step, and those restarts were a fifth of the steps.

Fix: the decision runs draw the clocks with a behavioural source, which sets
no breakpoints, and integrate with the trapezoidal rule under a 2.5 ps limit.
Over these decks its mean error is a little smaller than the old setting's and
its largest the same, and it takes 28 % fewer iterations. A 0.5 ps limit, at
which Gear and the trapezoidal rule agreed within 0.4 mV on the four decks of
seed 1, takes about four times the CPU time.

The change moved the calibration code of 5 of the 8 slicers of seeds 1 to 4
at tt by one code (``/work/runs/offset_fast/ref_tt`` against ``new_tt``), and
of 25 of the 64 slicers at tt and 23 at ss_cold against the whole sign-off of
d9bd289 (``/work/runs/offset_fast/signoff_tt`` and ``full_ss_cold``). For 12
of those slicers, 5 at tt and 7 at ss_cold, the code on which the settings
differ was decided again with a 0.5 ps trapezoidal step, and it decided as the
old setting had it 6 times and as the new one 6 times. Either setting leaves
about one code of numerical error in calibration, and the figures move with
it. At tt, 20 of the 25 codes that moved lie further from zero under the new
setting, and the calibration offset sigma is 1.0 mV larger.

The counted decision depends on the dropped one
------------------------------------------------

Symptom: seed 6's odd slicer at tt kept every code under the new step setting,
yet its residual moved from 12.21 to 16.79 mV (whole sign-off of d9bd289
against ``signoff sim signoff/angus.toml offset --corner tt --out
/work/runs/offset_fast/signoff_tt``, 2026-12-20). Thirteen halvings of its
residual deck found the flip at 2.78 mV at the pads with the old setting,
3.86 mV with the new one and 0.20 mV with a 0.5 ps trapezoidal step. A row of
levels 0.25 mV apart with the old setting (scratch script in
``/work/runs/offset_fast/exp``) gave these decisions:

=====================  ==============  =================
Level at the pads, mV  First decision  Counted decision
=====================  ==============  =================
-1.00 to 1.00          low             low
1.25 to 2.25           low             high
2.50 to 2.75           high            low
3.00 to 4.00           high            high
=====================  ==============  =================

Cause: a high first decision raised the counted decision's threshold from
about 1.1 to about 2.8 mV at the pads. Between the two, the counted decision
is not monotonic in the level, so the flip that a bisection finds depends on
its path, and a step setting that moves the first decision's threshold moves
the residual by the whole band. The sign-off of d9bd289 had found the lower
flip and the new setting the upper one.

Fix: not made. Such a band appears wherever the first decision's threshold
lies between the two thresholds of the counted one, and a residual found
there can move by their difference, here about 2.8 mV at the slicer input.

Attempts on the residual and the range
--------------------------------------

The committed design is the first recorded attempt: the trim DAC follows the
limiting amplifier's common mode, and the offset bench leaves up to 35.0,
22.7, 48.4 and 45.1 mV at tt, ss_hot, ss_cold and ff_cold, with the fine range
covering 2.00 to 2.14 σ of the offsets that calibration sees. Two more were
run at tt on copies of the cells, with ``python3 -m angus.offset --corner tt
--jobs 2`` and 32 seeds (schematic, 2026-12-20). Neither is in the cells.

==========================================  ===========  ========  =========  ==============  ============
Attempt at tt                               Fine LSB     Worst     Residual   Fine range / σ  Calibration
                                            (mV)         residual  σ (mV)                     failures
                                                         (mV)
==========================================  ===========  ========  =========  ==============  ============
1, committed cells                          2.873        34.97     13.35      2.09            1
2, fine step 1.2 times larger               3.444        47.13     20.29      2.49            0
   (Rfine_top 8.6 to 11.5 kohm)
3, StrongARM input and trim pairs           2.968        62.72     27.77      2.20            0
   12 to 24 fins
==========================================  ===========  ========  =========  ==============  ============

Attempt 2 widened the range as planned and removed the calibration failure,
but the residual grew. Its slope against the edges' midpoint went from -2.26
to -4.49 mV per coarse code, so four fine steps already stand for more than
the coarse edges move at the eye levels. Nulling the slope needs a fine LSB
near 2.3 mV, which shrinks the range to about ±71 mV, so the ratio cannot
repair both rows. Attempt 3 made the residual worse although the pairs'
mismatch halved, which points at the pairs' large-signal behaviour at the eye
levels rather than at their mismatch alone. Both changes together left up to
71 mV on the first six seeds, and seed 3's odd slicer flipped beyond the
bench's ±64 mV window, which stops the bench.

The runs took 25 to 35 CPU s a seed on an idle machine, about 15 CPU minutes
a corner, against 35 to 40 s on the shared machine of the CI run.

The first step in the zero mode
-------------------------------

The next failures were met while the bench was rebuilt for the first step of
CAL, on the cells of commit f220bd0, whose zero input has no function yet, so
its zero mode is the muted path. Runs with ``python3 -m angus.offset --corner
tt --seeds 4 --jobs 2`` (schematic, 2026-12-21), run folders
``/work/runs/offset/devN_tt``.

Two-decision runs see another threshold than many decisions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: the SAR's two-decision runs leave each slicer's flip between 0 and
one fine LSB (1.44 mV) above the zero-mode level, yet the ramps, whose flips
come after many decisions, put the flip of seed 1 at -1.02 mV (even) and
-1.50 mV (odd), and of seed 3's odd slicer at -1.70 mV (``dev4_tt``).

Cause: the trim pair's kickback moves the trim DAC's output during the first
nanosecond of clocking, and a two-decision run starts from an operating point
with no such history. In seed 1's rising ramp (a copy of its deck with the
trim nets averaged over one period, ``/work/runs/offset/exp/kick.sp``) the
even trim pair's common mode rose from 463.1 mV over the first period to
469.3 mV after 0.5 ns and 470.0 mV after 2 ns, and its differential by
0.44 mV within the first 0.25 ns.

Fix: none in the decision runs, which would need about eight more periods
each to settle. The own residual therefore holds this difference too, and the
ramp window reaches below the zero-mode level (1.2 mV on those cells, 0.6 mV
on the cells of the first working slicer and zero input, whose flips lay
higher).

A ramp's first decisions follow the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: the rising ramp of seed 1 found the even slicer's flip at -0.21 mV,
at its first two counted decisions (``dev2_tt``). The same slicer's threshold
after a low decision lay at -1.11 mV in a ramp that began 1.5 mV lower
(``dev1_tt``).

Cause: the uncounted first decision came out high, so the first counted one
was a low after a high. It only shows that the threshold after a high lies
above that level, while the next high bounds the threshold after a low from
one side only.

Fix: a rising ramp's flip counts only when its last low follows another low,
and a falling ramp's only when its last high follows another high. Otherwise
the flip lies beyond the ramp's start.

The committed StrongARM's threshold moves by over 1.6 mV with its last decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: seed 4's even slicer decided high and low in turn on every decision
of a rising ramp from -4.3 to -1.0 mV (``dev3_tt/seed_04/ramp_up_below``), so
its threshold after a low decision lay below -4.3 mV while the one after a
high decision lay above -1.0 mV. Seeds 1 to 3 had memories of 0.09 to
0.92 mV.

Cause: the committed StrongARM only equalises its inner nodes (design review,
M5).

Fix: not in the bench. A slicer that passed the first step and whose flip
lies beyond both ramps is entered at ±4.5 mV, beyond the own-residual row.

A reference operating point met a singular matrix
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: with the 7-bit trim DAC, the reference operating point at coarse
bit 4 printed ``Warning: singular matrix: check node xla.x_n`` before gmin
stepping began, which the runner counts as a failure (``dev1_tt``).

Cause: not isolated. The direct solution started from the coarse reference's
nodesets, with the code's own nodes far from them.

Fix: a point that fails from nodesets is solved once more by gmin stepping
from the latches alone.

On the first working cells
~~~~~~~~~~~~~~~~~~~~~~~~~~

The next failures came on the merge of the first working StrongARM, trim DAC
and zero input (commits 9e2236e and 0a5f93f), ``python3 -m angus.offset
--seeds 4`` at tt and ``--seeds 2`` at ss_cold, run folders
``/work/runs/offset/newN_CORNER`` (schematic, 2026-12-21).

Coarse decision runs fell back to gmin stepping
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom: every edge probe and every residual run started with gmin stepping
(``new1_tt``), and a probe took 5.2 CPU s against 1.9 s for the same deck
from a direct solution. With the DAC's nodes held within the rails, 14 of
seed 2's 31 runs, every down probe and every residual run, still stepped
(``new2_tt``).

Cause: the nodesets added each trim bit's move to the code-0 point, and the
new DAC's coarse-range logic (the doubled code and its clip) is not additive.
The sums put its gates at 1.4 V and -0.7 V (``/work/runs/offset/exp/opcheck``).

Fix: each DAC's nodes move by what they moved on the mismatch-free path
between code 0 and the run's own code, solved once a code and held within the
rails. No run of ``new3_tt`` stepped.

A decision run met a singular matrix
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom: ``up_5`` of seed 1 at ss_cold printed ``Warning: singular matrix:
check node n.xeven.xhold.nset_even#di`` before gmin stepping, which failed
the bench (``new1_ss_cold``). Several reference points met the same at the
new SR latch's inner nodes.

Cause: not isolated. The warning comes from the direct solution before gmin
stepping completes.

Fix: such a run is made once more from the operating point that the
operating-point decks solve at its setting.

The residual lay beyond 64 mV
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom: seed 3's odd slicer flipped beyond the residual search's ±64 mV,
which stopped the bench (``new1_tt``).

Cause: the coarse edges clipped at both rails for most slicers (edges -64 and
+63 at the eye levels of ±229 mV at tt), so APPLY set -2 or a rail.

Fix: the search looks out in doubling steps to the eye levels and enters a
flip beyond them there, so the bench keeps its other figures. The clipping
itself is the coarse range's, and the bench does not change it.

A further ramp started on the wrong side
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom: seed 4's even slicer decided low on every decision of the rising
ramp up to 1.87 mV, and high on every decision of the further ramp from
1.5 mV, so no flip was found and the slicer was entered at -4.5 mV
(``new3_tt``).

Cause: the further ramp overlapped the first by two steps only, and its first
decisions, which follow the start, lay on the other side of the threshold
that follows many decisions.

Fix: a further ramp overlaps the first by 1 mV, and a slicer that no ramp can
place is entered on the side that the first ramp gave. That overlap was still
too short for seed 18 at tt in the run of 32 seeds (``run_tt``): both
slicers decided low up to 1.87 mV on the rising ramp and high from 0.87 mV
on the further one, so both were entered at 4.5 mV. A further ramp now starts
at the first ramp's other end, which that run did not yet use.

The bench with its edge search ran 4.5 times over its CPU budget
-----------------------------------------------------------------

Symptom: at tt the bench took 4507 ngspice CPU s for 32 seeds against the
1,000 s that the sign-off allows it (``/work/runs/offset/run_tt``, shared
machine). The ramps took 1179 s, the edge search 883 s, the residual search
1240 s, the SAR and check 684 s and the reference 436 s.

Cause: each new trim DAC holds 114 transistors, so a two-period decision run
takes about 2.3 CPU s against about 1.6 s before, and the ramps added about
37 s a seed. The edge search, APPLY's midpoint and the residual search
measured little on these cells, because the coarse range clipped both edges
of the eye on half the slicers.

Fix: the edge search, APPLY and the residual against the eye's centre leave
the bench, with the reference points that served only them, and the ramps
move 0.3 mV a decision in place of 0.2 mV. The row ``offset_residual`` is
then not measured, and it stays in ``signoff/pending`` until APPLY keeps the
trims that calibration finds and the bench measures the residual of those.

A transient at ff_cold stopped under every integration method
-------------------------------------------------------------

Symptom: at ff_cold, seed 18's rising ramp stopped on a time step too small at
227 ps, with ngspice pointing at the source of the odd slicer's code bit 6,
first with the trapezoidal rule, then from its own operating point, then with
Gear integration, and the bench failed (``signoff sim signoff/angus.toml
offset --corner ff_cold``, ``/work/runs/lead/off_ff_cold``, 2026-12-21).

Cause: the 1e12 ohm shunt resistors that the decks add at every node. The same
deck without them, and with its method, step and nodesets unchanged, ran to
its end, and so did three of the seed's other runs that had needed a second
try.

Fix: the runs made from a solved operating point carry no shunt resistors.
The first run of each setting keeps them, because its start comes from
nodesets.

A ramp ran for 18 CPU minutes under the trapezoidal rule
--------------------------------------------------------

Symptom: at ss_cold, seed 29's rising ramp had run for 18 CPU minutes when it
was stopped, and the same deck had stopped an earlier 32-seed run at its end
(``signoff sim signoff/angus.toml offset --corner ss_cold``,
``/work/runs/lead/off_ss_cold``, 2026-12-21). Without the shunt resistors it
still ran past 5 minutes, and with a 1 ps step limit or a looser relative
tolerance past 150 s.

Cause: not isolated. The trapezoidal rule kept the step short on this deck,
and Gear's method did not: it finished in 74 CPU s. On seed 28's rising ramp
the two methods took 11.1 and 11.9 CPU s.

Fix: the decision runs integrate with Gear's method. A run that stops from its
own operating point is tried once more with the trapezoidal rule.

Both calibration steps on the live path
---------------------------------------

The next failures were met while the bench was rebuilt for both steps of CAL
and the residual at the kept codes, on the cells of commit c09d87c with a
behavioural stand-in for the path DAC that was never committed (runs with
``python3 -m angus.offset --corner tt --seeds 2 --jobs 2``, schematic,
2026-12-21, run folders ``/work/runs/offset15/devN_tt``).

The first step alone ran 1.5 to 1.9 times over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: at tt the first step's bench took 1527 ngspice CPU s for 32 seeds
against the 1,000 s that the plan gives the whole bench
(``/work/runs/lead/off_tt``). Its 287 two-period decision runs took 617 s,
its 64 zero-mode ramps 666 s, and the trim DAC's operating points at each code,
which serve only as nodesets, 115 s.

Cause: a decision run costs about 0.8 CPU s a clock period, almost all of it
in evaluating the transistors (2.0 of 2.3 s in a two-period run at tt). The
two trim DACs hold 228 of the path's 400 transistors. A ramp of 10 counted
periods cost about 10.5 s, and each DAC point, solved from the code-0 point of
the whole path, 1.5 to 1.8 s.

Fix: the own flips are measured on the live path, in the same transient that
gives the thresholds for the second step and the residual. That transient is
one triangle, up and down, in steps of at most 0.6 mV against 0.3 mV. The
DAC's nodes at each code come from a deck of the DAC alone, at 0.23 s a code
on seeds 1 and 2 (``dev2_tt``). The second step's decisions come from
operating points of about 0.15 s each.

The triangle first spanned the zero-mode ramps' window, 0.6 mV below the
zero-mode level to 0.3 mV above it plus one LSB. On the live path at tt,
flips lay beyond it in 17 further ramps, 15 above and 2 below, which took 284
of 1506 CPU s (``python3 -m angus.offset --corner tt --folder
/work/runs/offset15/prov_tt``, path DAC stand-in, 2026-12-21). The window now
runs from 0.8 mV below to 1.0 mV above that band, and with the step at 0.6 mV
the triangle takes 14 counted periods.

With the path DAC's 73 transistors and the trim DAC of the 2:1 coarse range in
the path, the bench took 1132 CPU s at tt and 1136 s at ss_cold, with one
further ramp (seed 13 at ss_cold) and no decision run made twice (``signoff sim signoff/angus.toml
offset --corner tt --out /work/runs/offset15/tt``, and ``ss_cold``,
2026-12-21, load average 7 to 10 on eight cores). That is still 13 % over the
plan's 1,000 s. The first step's decision runs alone take 613 s at tt, and
cutting them needs shorter runs, which the step comparisons above do not
support, or a quieter machine than these runs had. At ff_cold the bench took
1375 CPU s, of which 14 further ramps took about 165 s, because more flips
lay beyond the window there (``/work/runs/offset15/ff_cold``). The window was
not widened for it, because a wider triangle costs every seed at every corner.

No decision run carries shunt resistors any more. The first run of a setting
kept them until now, and with them transients at ff_cold stopped on a time
step too small (see above). No run of ``tt`` or ``ss_cold`` stopped without
them.

The even slicer's thresholds moved between the zero mode and the live path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: on seed 1 at tt, at the same trims and mismatch, the even slicer's
threshold after a low decision lay 0.907 mV above the zero-mode level in the
zero mode (``/work/runs/lead/off_tt``) and 0.634 mV on the live path
(``dev2_tt``). Its threshold after a high decision moved from 0.633 to
1.183 mV, so its memory changed sign. The odd slicer's thresholds agreed
within 2 µV in both modes, and so did those of seed 2's odd slicer, while
seed 2's even slicer moved by 0.5 and 0.8 mV.

Cause: not isolated. The slicer-input common mode is the same within 0.02 mV
in both modes on seeds 1 to 3 (``prov_tt``). Across the slicer input the live
path has about 220 ohm against 40 ohm in the zero mode, so kickback from
either slicer is shunted less on the live path.

Fix: none. The own flip and the memory are taken on the live path, where the
data is sliced, and the own flip therefore holds such a move.

Derived path decisions differ from two-period runs near a threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: at the kept path code and one code above it, 16 of the 128 decisions
that the bench derives from the triangle's thresholds differed from the
counted decision of a two-period run at the same codes, on 13 of the 32 seeds
at tt (``/work/runs/offset15/verify_tt.log``, 2026-12-21). Seed 2's slicers,
for example, were derived high and decided low at path code +1, where the
slicer input lay 0.37 and 0.09 mV above their thresholds after a low decision.

Cause: every such input lay within 0.45 mV of a threshold. The triangle knows
each threshold to 0.3 mV at most, and a two-period run sees the threshold that
follows one decision from the operating point, which can lie up to about 1 mV
from the one after many decisions (see above).

Fix: none. The derived decisions follow the thresholds after many decisions,
which the logic's 8-cycle wait and 64 counted decisions see. The kept code can
lie one code off, which moves the residual by up to one path LSB (1.3 to
1.5 mV at the slicer input), against 7 mV of margin to the row at the worst
corner measured.

The whole sign-off voided the bench at ss_cold and ff_cold
----------------------------------------------------------

Symptom: in the whole sign-off of commit c09d87c the spec check failed,
because every offset row at ss_cold and ff_cold was not measured, although the
bench had printed all its figures there. The sign-off named a line that the
bench had printed, ``cal_2: ... ngspice reported: doAnalyses: TRAN: Timestep
too small ... run again from its operating point`` (also seen in
``signoff sim signoff/angus.toml offset --corner ss_cold`` and ``ff_cold``,
run folders ``/work/wt/chk_sc`` and ``/work/wt/chk_fc``, 2026-12-21).

Cause: the sign-off voids a run whose output carries an ngspice error, and
the bench reported each decision run that had stopped on a time step too
small before it ran it again from its operating point. Those runs stopped
because of the shunt resistors that their decks carried (see above).

Fix: no decision run carries shunt resistors, so none stops and the bench
prints no ngspice error. The whole sign-off of commit d42f518 measured every
offset row at all four corners.

The bench took over 1,000 CPU s a corner
----------------------------------------

Symptom: in the whole sign-off the bench took 1,030 to 1,187 CPU s a corner,
and the sign-off as a whole ran over its CPU budget. At tt, 860 s of the
bench's own total went as follows: 463 s in the first step's 288 two-period
runs, 288 s in the 32 triangles, 57 s in the operating points of the seeds and
53 s in the reference (``signoff sim signoff/angus.toml offset --corner tt``,
run folder ``/work/runs/offcpu/base_tt``, schematic, 2026-12-21).

Cause: every decision run evaluated all 358 transistors at each of its Newton
iterations (about 450 for two periods), and the termination, the CTLE and the
path DAC, 142 of them, hold still in every run. The first step's SAR also
spent two periods on every trial, although its counted decision differed from
the first one only at the result or the code above it (14 of 576 decisions).

Fix: the decision runs hold ``eq_p`` and ``eq_n`` at their operating point and
leave out the blocks ahead of the limiting amplifier, and the SAR and the
check take single decisions, with two-period runs at each result and the code
above it. Seeds 1 to 4 at tt kept every code, flip, memory and residual
(``python3 -m angus.offset --corner tt --seeds 4 --folder
/work/runs/offcpu/m8_tt``). Under signoff the bench then took 472 to 539 CPU s
a corner against 852 to 931 s before, with every code the same and two
thresholds moved by one triangle step (Slicer offset bench, Results).

Looser tolerances did not cut the Newton iterations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: a two-period run of seed 1 at tt took 454 Newton iterations over 129
time points. With ``vntol=1e-5``, ``abstol=1e-10`` or ``reltol=2e-3`` it took
453, 442 and 451, and with ``chgtol=1e-15`` 463, with the q levels moved
(scratch decks in ``/work/runs/offcpu/exp``).

Cause: most time points sit at the 2.5 ps step limit and converge in three or
four iterations whatever the tolerance.

Fix: none. The tolerances stay at the defaults.

Leaving out the demux latches left q without a DC path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: a triangle deck without the two held demux latches met a singular
matrix at ``dq_even`` and ``dq_odd`` and ran no time point.

Cause: the latches' outputs keep their wire loads but lose every device that
drives them.

Fix: the latches stay in every run.

Trim DAC decks from code 0's nodes took longer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: the trim DAC alone at fine code +8 took 275 iterations by gmin
stepping and 375 from the nodesets of code 0, to the same node voltages
within 20 nV.

Cause: not isolated.

Fix: none. The DAC decks keep gmin stepping.

CPU seconds of one deck doubled with the machine's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom: one two-period deck, run five times with the same 454 iterations,
took 0.9 to 2.1 CPU s while the load average lay between 6 and 11 on eight
cores.

Cause: other simulations shared the cores and their caches.

Fix: each run of the new bench went beside the older bench's run at the same
corner, so that both saw about the same load, and the comparisons use the
bench's own ``cpu_s``. Two tt runs of the new bench at different times took
457 and 475 CPU s.

Seed 9's even slicer flipped beyond the ramps at ff_cold
--------------------------------------------------------

Symptom: since the limiting amplifier's scan mode, the even slicer of seed 9
at ff_cold had its flip after a high decision above the ramps, so it was
entered at the 4.5 mV bound against the 4 mV own-flip row, with 1.94 mV of
memory (whole sign-off of 85a7ebd). The bench's earlier form, which ran every
trial for two periods, gave the same bound. The same seed, alone, gave the
same figures again (``/work/runs/ownflip/base_ff``, 2026-12-21). On its
triangle the slicer decided high at the last four levels up to the apex and
low one step (0.57 mV) below the apex. On the falling ramp from 4.5 mV it
decided high all the way down to 0.8 mV below the zero-mode level.

Cause: time-step error of the 2.5 ps step limit, not the cells. The triangle
was run again with dumps of the nodes around each decision under step limits
of 2.5, 1, 0.5 and 0.25 ps, and the falling ramp under 2.5 and 0.25 ps
(``/work/runs/ownflip/probe``). Under 1, 0.5 and 0.25 ps the triangle put the
threshold after a low decision between 1.3 and 2.0 mV at the slicer input and
the one after a high decision between 0.1 and -0.5 mV. That is an own flip of
about +0.9 mV against the zero-mode level (-0.21 mV) and a memory of about
-0.9 mV. Under 0.25 ps the falling ramp put the threshold after a high
decision between 0.53 and -0.02 mV. Under
2.5 ps the triangle's decisions changed at its apex, which is a corner of the
injected current and so a breakpoint. After it the time points sat at another
phase to the clock edges, and the StrongARM's inner nodes read 1 mV apart at
the same point of the clock. The two scripts that made and read these decks
are ``probe.py`` and ``look.py`` in that folder.

The cells were measured as well. The amplifier's differential output
impedance and its settling are the same with the stage 1 of the scan mode as
with the stage 1 before it (commit e194627), each amplifier loaded by both
slicers in reset and its inputs held at 0.484 V
(``/work/runs/ownflip/zout``, ``zdeck.py``).

============================  =========  =========  =========  =========
Figure                        tt, old    tt, new    ff_cold,   ff_cold,
                                                    old        new
============================  =========  =========  =========  =========
Full gain, DC, ohm            225.8      225.7      165.8      165.6
Full gain, 8 GHz, ohm         242.7      243.1      176.9      177.1
Zero mode, DC, ohm            39.78      39.78      29.54      29.54
1 fC kick left after 62.5 ps  < 0.01 %   < 0.01 %   < 0.01 %   < 0.01 %
============================  =========  =========  =========  =========

Under 0.25 ps the amplifier's output common mode held within 0.1 mV around
the decisions. The only node that followed the decisions was the trim DAC's output, whose
differential fell by 0.17 mV after a run of high decisions, about 0.12 mV at
the slicer input. Before the scan mode the same seed gave 1.19 mV, because
the draw follows the sorted device names. The amplifier's new devices moved
every draw from the amplifier on, which moved seed 9's path code from -25 to
-14 and with it the level at which the triangle runs. The even slicer's own
draw and its code (+9) did not move.

Fix: the triangles and ramps integrate under a 1 ps step limit, which costs
about twice the CPU time of a ramp. The first step's runs keep 2.5 ps. Seed 9
alone then gave a flip of +0.91 mV and a memory of -0.86 mV
(``/work/runs/ownflip/step1_ff``), and under signoff the worst own flip at
ff_cold fell to 2.65 mV with no bound (``/work/runs/ownflip/off_ff_cold``).
The cells were not changed.

The 1 ps limit still leaves a threshold about one triangle step (0.57 mV)
from where 0.25 ps puts it on some slicers. The triangles of seeds 1 to 6 at
tt and 1 to 8, 21 and 31 at ff_cold, and both ramps of seed 31 there, were
run again under 0.25 ps (``/work/runs/ownflip/recheck``, ``recheck.py``). On
5 of the 32 slicers of those triangles and on seed 31's falling ramp, one
counted decision next to a threshold came out the other way (two on seed 4's
even slicer at ff_cold), and every other counted decision agreed. Under
0.5 ps those six decided as under 0.25 ps, while seed 2's odd slicer at tt,
which agreed at 1 ps, moved one decision. A level that lies within a small
part of a step of a threshold is decided by the time points at any of these
limits.
