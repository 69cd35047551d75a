Lane bench design notes
=======================

Deck run from the wrong folder
------------------------------

Symptom: the first behavioural lane run stopped at once with ngspice unable to
open ``pulse.sp``.

Cause: the bench started ngspice in the run folder but passed the deck's path
relative to the project root.

Fix: the run folder is made absolute before any deck is written, and ngspice
gets the absolute path of its deck.

Sampling instant off the eye centre
-----------------------------------

Symptom: on the behavioural lane the sampling instant sat 22 ps after the left
crossing of the eye and 40 ps before the right one, about 9 ps early.

Cause: the phase comes from the slicer-input pulse response, which passes
through the limiting amplifier. A lone pulse is clipped differently from the
long runs of the pattern, so the peak-distortion optimum of the pulse is not
the centre of the real eye.

Fix: none yet. The phase is taken as the middle of the span within 10 % of
the best peak-distortion opening, which is less sensitive to the clipping than
the peak itself, and the eye width printed by the bench shows the margin on
each side. The peak-distortion model will take its pulses at the limiting
amplifier's input, where the path is linear, and will set the phase.

Long transistor runs
--------------------

Symptom: the first whole transistor lane at typical took 17 minutes of wall
time for 249 bits, about 4 CPU seconds per bit, against the plan's estimate of
one.

Cause: the four clock phases, the two slicers and the 37 demux latches switch
every 31 ps, so ngspice holds its step near 0.8 ps throughout, and each step
evaluates about 700 BSIM-CMG devices.

Fix: none needed for the typical corner. The bench's time-out in
``signoff/angus.toml`` is 90 minutes, and the CI time of each run is recorded
in the README.

Stall at ss_hot
---------------

Symptom: the lane at ss_hot made no progress past 166 ps of its transient,
while the same deck with doubled wire loads finished in 22 minutes.

Cause: the operating point at ss_hot converged only by source stepping, and
the trapezoidal rule then cut its step again and again at the first clock
edges. The circuit itself was unchanged.

Fix: every lane deck, pulse runs included, integrates with Gear's method
(``.option method=gear``). The same ss_hot deck then reached 5.2 ns in four
minutes.

make lane stopped before the eye plot
-------------------------------------

Symptom: on a fresh clone ``make lane`` compared 136 bits with no error, wrote
the eye plot in its run folder, and then stopped with an error before copying
the plot.

Cause: it ran the lane through ``signoff sim``, which also runs the stretch
row's doubled-wire case and exits 1 while a row that the lane feeds (the
model's agreement) has no value yet.

Fix: ``make lane`` runs the lane bench directly at typical with the same corner
header, and ``make bench BENCH=lane`` remains for the signoff view.

The transient pulse check failed on a lone pulse from a quiet line
------------------------------------------------------------------

Symptom: with the model and lane benches on the trained codes, the transient
full-swing pulse at the trained code read 14 to 17 % below the AC pulse at
every corner, and twice the half-swing pulse differed from it by 11 to 13 %.
With the model's eye taken from that pulse, the eye width fell to 0.22 UI at
ss_hot and 0.23 UI at ss_cold.

Cause: the pulse started from zero differential, so a 0.8 V pulse drove the
CTLE to twice the positive data level. At the peaking codes the Cs array
shorts the degeneration at 8 GHz, the input pair of each stage is nearly
undegenerated, and it compresses such an excursion. A study on copies of the
cells found that meeting 5 % on that pulse costs about 10 dB of CTLE gain.
During data the line sits at one of the two data levels, never at twice one.

Fix: the check sends the full-swing pulse from the zero level, as a one sits
in a pattern of zeros, and subtracts a run that only holds the zero level.
The pulse then agrees with the AC pulse within about 6 %, and the model's eye
of the trained code is taken from it (finding L6 of the design review).

Two sign-off simulations shared one folder
------------------------------------------

Symptom: a second ``signoff sim`` of the lane bench at another corner stopped
at once because another run was using its folder.

Fix: each concurrent ``signoff sim`` gets its own ``--out`` folder.

The lane's operating point needed gmin stepping at ff_cold
---------------------------------------------------------

Symptom: after the limiting amplifier gained its scan mode, the lane bench
at ff_cold reported ``op_steps = 1`` (gmin stepping), which fails the
project's row on a direct operating point. The other corners converged
directly.

Cause: the amplifier's scan select (``scan_b``, ``g_full`` and ``g_scan``)
had no starting guess, so Newton began those nodes at 0 V, where the
inverter and the tail selects are far from their answer.

Fix: the lane deck sets them from the scan level after the lane's instance
(``lanesim.amplifier_nodesets``). An operating-point copy of the ff_cold deck
then converged directly, and the lane bench at ff_cold under ``signoff sim``
(``/work/runs/lead/lane_ff_cold``) gave ``op_steps = 0``.
