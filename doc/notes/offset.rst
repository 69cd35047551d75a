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

Fix: the decision runs use a 2 ps step limit, as the lane does.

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
