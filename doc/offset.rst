Slicer offset bench
===================

The offset bench measures how well the logic's calibration trims each slicer.
For each of 32 mismatch draws it runs the first step of CAL against
transistor decisions of the lane's slicer path: with the limiting amplifier's
zero input asserted, a SAR sets both slicers' fine trims, and a check at
±k codes confirms them. The bench then finds where each slicer flips at its
calibrated trim against the level that the zero input holds, and how far that
flip moves with the previous decision. It also reads the trim pairs' common
mode against the amplifier's and the path's offset at a quiet input.

The bench no longer runs the coarse edge search, APPLY and the residual
against the eye's centre, so it prints no ``residual_mv`` and the row
``offset_residual`` stays open (``signoff/pending``). With the new cells that
part cost about 2,100 of 4,500 CPU s a corner, and the coarse range of the
smaller trim pair clipped both edges of the eye on half the slicers, so
APPLY's midpoint no longer measured the slicer (see the design notes of the
offset bench). The residual returns when APPLY keeps the trims that
calibration finds.

Circuit
-------

The deck holds the lane's slicer path as ``blocks/lane.sp`` connects it: the
termination, both CTLE stages, the limiting amplifier, the two in-phase clock
buffers and both slicers, each slicer's q loaded by one demux latch. The
latches' clocks are held, because a held latch loads q with the same two gates
as a clocked one. The slicer clocks are CMOS squares behind 50 ohm with 15 ps
edges, and the odd clock runs one UI after the even one, as in the lane. In
the decision runs a behavioural source draws them as a piecewise-linear
function of time, because a pulse source's corners are breakpoints, and
ngspice restarts the integration at each one at first order. The operating
points and the DC sweep use the pulse source, whose DC value is the same. Every
net of the bench carries the 0.15 fF wire load.

A balanced DC current source across the pads sets the input. It carries no
common-mode current, so the pads sit at the common mode that the termination
sets, as they do in the lane behind the 100 nF DC blocks. A level is the
differential voltage that the source sets at the pads. The deck drives the
``mute`` and ``zero`` pins from sources, and the CTLE code is 0 in every run,
because the code switches only capacitors.

In the zero mode a second balanced current source, which exists only in the
bench, can push a current across ``sl_p`` and ``sl_n``. It moves the slicer
input around the level that the zero input holds. The bench converts its
current to volts with the transimpedance that two operating points give under
the seed's own mismatch, one with no current and one with 20 µA, so no
resistance is assumed.

Mismatch
--------

Every transistor of the deck gets a ``delvtrand`` drawn from a Gaussian of
30 mV / sqrt(nfin x nf). Seed n draws with ``numpy.random.default_rng(n)`` in
the order of the sorted hierarchical device names (``n.xeven.xsample.nin_p``
and so on), and the deck sets each value with ``alter`` before its operating
point. In this build of the kit's BSIM-CMG a positive ``delvtrand`` raises an
NMOS current, that is, it lowers the threshold. The draw has zero mean, so the
sign does not change the spread. Resistors and capacitors are ideal and have no
mismatch.

Each seed solves its two operating points (zero mode, and stage 1 on in the
fine range with no input) with all of its mismatch from
the mismatch-free ones. When such a point fails, it is solved again in steps of
a quarter of the mismatch, because some draws drive a trim DAC's servo to its
rail.

Decisions
---------

A decision run starts from an operating point at its setting and then clocks
both slicers for two periods. The operating point stands for the logic's
8-cycle wait. Each slicer's q is read 1.5 UI after its clock edge, where the
lane's first demux rank samples it. The transient uses Gear's method with a
step limit of 2.5 ps, which the design notes of the offset bench compare with
shorter steps and with the trapezoidal rule. A run that needs the even slicer alone ends four steps
after that slicer's read.

Each run starts from nodesets: the operating point of its setting under the
seed's mismatch at code 0, with each trim DAC's nodes moved by what they moved
on the mismatch-free path between code 0 and the run's code. That move is
solved once for each code and range, and every DAC node is held within the
rails. A run whose start meets a singular matrix is made once more from the
operating point that the operating-point decks solve at its setting.

The first decision after the start is not counted. At the operating point the
StrongARM's inner nodes sit at the supply, while every later decision starts
from the lower level that a 62.5 ps reset leaves, so only the second decision
follows a decision of its own as in the lane. The transient has no noise, so
the counted decision stands for the logic's majority of 64 and for its 56 of
64 in the check.

First step of CAL
-----------------

The bench runs the first step exactly as ``offset_cal`` does, with mute and
zero asserted and the fine range:

1. The 7-step SAR runs on both slicers at once in offset binary (code + 64),
   from the top bit, and clears a bit that decides high. A result at code -64
   is decided once more, because the SAR never tried that code.
2. A slicer fails at a rail when its result is +63, or -64 and still high.
   The logic then stops, so the bench runs no check for that seed.
3. Otherwise both slicers are set to their result + k and then to their
   result - k, with k = 8 and each code saturated at the rails. A slicer
   passes the check when it decides high at result + k and low at
   result - k. Both check steps run whatever the first gives, as in the logic.

A seed whose first step fails goes on with its codes to the ramps, so that
every figure is measured for it.

Own flip and memory
~~~~~~~~~~~~~~~~~~~

With both slicers at their calibrated codes and the zero input held, two
ramps of the injected current sweep the slicer input, one up and one down.
Each ramp is one transient in which every clock period moves the level by at
most 0.3 mV, so each decision samples a known level and follows the previous
decision of its own slicer. The window runs from 0.6 mV below the zero-mode
level to 0.3 mV above one fine LSB. The SAR leaves the flip between 0 and one
LSB in its own two-decision runs, and the window reaches further down because
a flip after many decisions can lie lower (see the design notes of the offset
bench).

On the rising ramp the flip is the middle of the last low decision and the
first high one, so it is the threshold after a low decision. That low must
itself follow a low, because a low that follows a high bounds only the
threshold after a high. The falling ramp gives the threshold after a high
decision in the same way. The slicer's own flip is the mean of the two, and
its memory is half their difference, positive when a high decision raises the
threshold. Decisions after the first change toggle while the level lies
between the two thresholds, and they do not move either flip.

When a slicer's flip lies outside a ramp, one more ramp runs from the
window's other end to ±4.5 mV on the side of the flip. It starts there
because a ramp's first decisions lay up to about 1 mV off those that follow
many others, and they must fall where the first ramp has already decided. A slicer that passed the first
step and still has no flip there is entered at ±4.5 mV, which lies beyond the
own-residual row, so the row fails rather than pass on a guess. A slicer whose
first step failed is left out of the own flips and memories, and its failure
is counted instead.

Figures of the first step
~~~~~~~~~~~~~~~~~~~~~~~~~

==========================  ==========================================================================
Figure                      Definition
==========================  ==========================================================================
``own_sigma_mv``            sigma over the 64 slicers of -(code + 0.5) x fine LSB at the SAR's result
``fine_range_sigmas``       the fine range's nearer end over ``own_sigma_mv``
``cal_failures``            seeds whose first step fails on either slicer, at a rail or in the check
``check_failures``          seeds in which a slicer decides the wrong way in the check
``trim_cm_gap_mv``          largest gap between a trim pair's common mode, (trim_p + trim_n) / 2, and
                            the slicer input's, (sl_p + sl_n) / 2, at the start of every ramp (fine
                            range, calibrated codes)
``own_residual_mv``         largest magnitude of a slicer's own flip against the zero-mode level
``zero_leak_mv``            largest magnitude of sl_p - sl_n in the zero mode with no current
``memory_mv``               largest magnitude of a slicer's memory
``own_flips_measured``      slicers with both flips, of 64
``own_flip_bounds``         slicers entered at ±4.5 mV because a flip lay beyond every ramp
``ramp_step_mv``            largest move of the slicer input between two decisions of one slicer
``path_sigma_mv``           sigma over the seeds of sl_p - sl_n with stage 1 on, the fine range at
                            code 0 and no input, which the path offset DAC must cover
``path_offset_mv``          largest magnitude of the same
==========================  ==========================================================================

Each trim pair's common mode and the slicer input's are read at the operating
point that starts the run, so they come from the same solution. The zero-mode
leak is the same for both slicers of a seed, and the path offset DAC of the
next round is meant to take it out, so no row holds it.

Rows
~~~~

=========================  ==============================  =========  ==================================
Row                        Figure                          Limit      Holds
=========================  ==============================  =========  ==================================
``offset_range_cover``     ``offset.fine_range_sigmas``    ≥ 3.5      fine range over the own sigma
``offset_cal_failures``    ``offset.cal_failures``         0          seeds whose first step fails
``offset_trim_cm_gap``     ``offset.trim_cm_gap_mv``       ≤ 3 mV     trim common-mode gap
``offset_own_residual``    ``offset.own_residual_mv``      ≤ 4 mV     own flip at the calibrated trim
``offset_residual``        ``offset.residual_mv``          ≤ 12 mV    not printed in this build
=========================  ==============================  =========  ==================================

The memory has no row in this round. The design target is 0.5 mV.

Reference
---------

Before the seeds, each corner runs the path without mismatch. A DC sweep of
the level gives the small-signal gain, and the levels that give ±H/2 at the
slicer input, with H the lane's eye height in the CI run of commit 7047f2c
(458.9, 327.7, 448.9 and 491.8 mV at tt, ss_hot, ss_cold and ff_cold), bound
the search for the fine range's ends. Ten halvings
find the flip at fine codes -64 and +63, which the DC sweep refers to the
slicer input at the flip level. These two ends are the fine range, and their
difference over 127 codes is the fine LSB. An operating point with 20 µA
across the slicer input gives the mismatch-free transimpedance of the zero
mode, which the log prints.

Running the bench
-----------------

Run it by hand with::

   python3 -m angus.offset --corner tt --folder build/offset/tt

``--seeds N`` runs seeds 1 to N and ``--jobs 2`` runs two seeds side by side.
Under signoff the bench takes the corner, header and netlist from the
environment, runs all 32 seeds one after another, and is started with::

   signoff sim signoff/angus.toml offset --corner tt --out DIR

The bench prints each reference step and one line for each seed, then its
figures as ``name = value`` lines and the ngspice CPU seconds as ``cpu_s``.
It exits with a non-zero code when a run fails. The run folder holds every
deck and log, the table ``offset_runs.csv`` with each ngspice run and its CPU
seconds, and the table ``offset_seeds.csv`` with one row for each seed and
slicer:

======================  ================================================================
Column                  Content
======================  ================================================================
``cal_code``            fine code that the SAR left
``rail_fail``           the SAR ended at a rail
``check``               ``pass``, ``fail`` or ``not run``
``cal_fail``            the first step failed
``own_offset_mv``       -(code + 0.5) x fine LSB
``zero_level_mv``       sl_p - sl_n in the zero mode with no current
``path_offset_mv``      sl_p - sl_n with stage 1 on and no input
``own_flip_mv``         own flip against the zero-mode level
``flip_bound``          the flip was entered at ±4.5 mV
``flip_up_mv``          threshold after a low decision
``flip_down_mv``        threshold after a high decision
``memory_mv``           half the difference of the two
``ramp_step_mv``        largest move of the input between two decisions of one slicer
``ohms``                zero-mode transimpedance under the seed's mismatch
``cm_gap_mv``           worst trim common-mode gap of the ramps
``runs, cpu_s``         runs and ngspice CPU seconds of the seed
======================  ================================================================

Figures
-------

These figures come from the schematic netlists of the cells of commit
f096dfc, with the bench of that commit, which integrated its decision runs
with the trapezoidal rule, run on 2026-12-21 under signoff with the other
corners beside them::

   signoff sim signoff/angus.toml offset --corner tt --out /work/runs/lead/off_tt
   signoff sim signoff/angus.toml offset --corner ss_hot --out /work/runs/lead/off_ss_hot

============================================  ========  ========
Figure                                        tt        ss_hot
============================================  ========  ========
Own offset sigma, mV (``own_sigma_mv``)       23.20     24.10
Fine range, nearer end, mV                    98.76     94.10
Fine LSB, mV                                  1.567     1.495
Fine range in own sigmas                      4.26      3.90
Seeds whose first step fails                  0         0
Worst own flip, mV (``own_residual_mv``)      1.77      1.88
Slicers entered at 4.5 mV                     0         0
Worst trim common-mode gap, mV                15.0      16.0
Worst zero-mode leak, mV                      2.20      2.36
Worst memory, mV                              0.61      0.49
Largest ramp step, mV                         0.289     0.286
Path offset sigma at a quiet input, mV        37.6      25.3
Largest path offset, mV                       92.9      64.1
ngspice CPU, s                                1527      1439
============================================  ========  ========

The same runs at ss_cold and ff_cold did not finish. At ss_cold the rising
ramp of seed 29 ran for 18 CPU minutes under the trapezoidal rule and was
stopped, and 28 seeds had passed the first step with own flips within
2.4 mV. At ff_cold a transient stopped on a time step too small with the
shunt resistors, and a second run after that repair had passed 21 seeds
(design notes of the offset bench). The bench now integrates with Gear's
method. The README gives the figures of the whole sign-off's runs at the
corners that had finished when it was written.

The first step passes: no seed fails, the fine range covers 3.9 to 4.3 sigma
of the own offsets, and every own flip lies within 1.9 mV of the zero input.
The row ``offset_trim_cm_gap`` misses, because the servo's own offset sets the
gap under mismatch (``doc/notes/slicer.rst``). The path offset of 25 to 38 mV
sigma is what the path offset DAC has to cover.

The CPU times were taken with up to eleven runs on the eight cores, so they
are higher than on an idle machine.
