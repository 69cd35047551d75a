Slicer offset bench
===================

The offset bench measures how well the logic's calibration sets the lane's
slicer path. For each of 32 mismatch draws it runs both steps of CAL against
transistor decisions and operating points of the path, with stage 1, the path
offset DAC and both trim DACs in place. The first step trims each
slicer's fine DAC with the limiting amplifier's zero input asserted. The
second sets the shared path code with stage 1 running and a quiet input. The
bench then finds where each slicer flips at the trims and the path code that
APPLY keeps, and compares that flip with the eye's centre at the slicer input.
The edge search and the midpoints that APPLY reports are not part of the
bench.

Circuit
-------

The deck holds the lane's slicer path as ``blocks/lane.sp`` connects it: the
termination, both CTLE stages, the path offset DAC on ``eq_p`` and ``eq_n``,
the limiting amplifier, the two in-phase clock buffers and both slicers, each
slicer's q loaded by one demux latch. The bench stops with an error when the
netlist defines no ``path_dac``. The latches' clocks are held, because a held
latch loads q with the same two gates as a clocked one. The slicer clocks are
CMOS squares behind 50 ohm with 15 ps edges, and the odd clock runs one UI
after the even one, as in the lane. In the decision runs a behavioural source
draws them as a piecewise-linear function of time, because a pulse source's
corners are breakpoints, and ngspice restarts the integration at each one at
first order. The operating points and the DC sweep use the pulse source, whose
DC value is the same. Every net of the bench carries the 0.15 fF wire load.

A balanced DC current source across the pads sets the input, and a quiet input
is this source at zero. It carries no common-mode current, so the pads sit at
the common mode that the termination sets, as they do in the lane behind the
100 nF DC blocks. A level is the differential voltage that the source sets at
the pads. The deck drives the ``mute`` and ``zero`` pins and the path code
from sources, and the CTLE code is 0 in every run, because the code switches
only capacitors.

Nothing ahead of the limiting amplifier moves in a decision run, because the
input is a DC level. The kickback that travels back through the amplifier
moved ``eq_p`` and ``eq_n`` by 7 µV over the whole triangle of seed 1 at tt.
Without those blocks every decision of that triangle came out the same, and
the slicer input's extremes moved by 3 µV at most. A decision run therefore
leaves out the termination, the CTLE and the path DAC, with their mismatch and
nodesets, and holds ``eq_p`` and ``eq_n`` with two sources at their levels in
an operating point of the same setting under the seed's mismatch. That cuts
the transistors of a run from 358 to 216. The first step's runs take the
levels of the seed's zero-mode point, because the trims draw no current from
``eq_p`` and ``eq_n``. The operating points, the DC sweep and the reference's
own points keep the whole path.

A second balanced current source, which exists only in the bench, can push a
current across ``sl_p`` and ``sl_n``. It moves the slicer input around the
level that the quiet path holds. The bench converts its current to volts with
the transimpedance that two operating points give under the seed's own
mismatch, one with no current and one with 20 µA, so no resistance is
assumed.

Mismatch
--------

Every transistor of the deck, the path DAC's included, gets a ``delvtrand``
drawn from a Gaussian of 30 mV / sqrt(nfin x nf). Seed n draws with
``numpy.random.default_rng(n)`` in the order of the sorted hierarchical device
names (``n.xeven.xsample.nin_p`` and so on), and the deck sets each value with
``alter`` before its operating point. In this build of the kit's BSIM-CMG a
positive ``delvtrand`` raises an NMOS current, that is, it lowers the
threshold. The draw has zero mean, so the sign does not change the spread.
Resistors and capacitors are ideal and have no mismatch.

Each seed solves its two operating points (zero mode, and stage 1 on in the
fine range with no input, both at path code 0) with all of its mismatch from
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
shorter steps and with the trapezoidal rule. The triangles and ramps that
measure the flips take a 1 ps limit, because under 2.5 ps a flip at ff_cold
lay 2.6 mV from where shorter steps put it. A run that needs the even slicer
alone ends four steps after that slicer's read.

Each run starts from nodesets: the operating point of its setting under the
seed's mismatch at code 0, with each trim DAC's nodes moved by what they moved
on the mismatch-free path between code 0 and the run's code. That move is
solved once for each code and range on a deck of the trim DAC alone, with its
sense inputs held where the path holds them, and every DAC node is held within
the rails. The DAC draws no DC current from the path, so its nodes take the
same values there. A run whose start meets a singular matrix is made once more
from the operating point that the operating-point decks solve at its setting.

The first decision after the start is not counted. At the operating point the
StrongARM's inner nodes sit at the supply, while every later decision starts
from the lower level that a 62.5 ps reset leaves, so only the second decision
follows a decision of its own as in the lane. The transient has no noise, so
the counted decision stands for the logic's majority of 64 and for its 56 of
64 in the check. No decision run carries shunt resistors, because with them
transients stopped on a time step too small and were run again (see the design
notes of the offset bench).

A single-decision run takes only that first decision. It reads the difference
of the StrongARM's outputs (``decide_p`` less ``decide_n``) 55 ps after the
middle of each slicer's clock edge at the source, before the clock falls at the
slicer, and ends 1 ps after the odd slicer's read. A difference above half the
supply is a high decision, one below minus half the supply a low one, and
anything between counts as unresolved. Such a run takes about 46 % of the
Newton iterations of a two-period run.

First step of CAL
-----------------

The bench runs the first step as ``offset_cal`` does, with mute and zero
asserted, the fine range and path code 0:

1. The 7-step SAR runs on both slicers at once in offset binary (code + 64),
   from the top bit, and clears a bit that decides high. A result at code -64
   is decided once more, because the SAR never tried that code.
2. A slicer fails at a rail when its result is +63, or -64 and still high.
   The logic then stops, so the bench runs no check for that seed.
3. Otherwise both slicers are set to their result + k and then to their
   result - k, with k the reset value of the check distance register
   (``CHECK_DISTANCE_DEFAULT`` in ``rtl/lane_pkg.sv``, 8) and each code
   saturated at the rails. A slicer
   passes the check when it decides high at result + k and low at
   result - k. Both check steps run whatever the first gives, as in the logic.

The SAR's trials and the check take single decisions, and the result is
settled by counted ones. In the run of 32 seeds at tt before this method
(``/work/runs/offcpu/base_tt``), 14 of 576 first decisions differed from the
counted decision of the same run, and every one of them lay at the slicer's
result or at the code above it. A single decision that differs can therefore
only move a trial next to the result, which moves the result by one code at
most. The bench proceeds as follows:

1. The SAR runs on single decisions, and a trial on which a slicer did not
   resolve is decided by a two-period run.
2. Two-period runs then decide each slicer's result and the code above it,
   both slicers in the same runs. At the top rail only the result is needed,
   and at the bottom rail with a high repeat only that repeat.
3. When a counted decision differs from the one that the SAR used, the SAR
   runs again with every counted decision known, and steps 2 and 3 repeat, at
   most four times. The SAR then runs on counted decisions alone.
4. The check takes single decisions at result + k and result - k, which lie
   8 codes, about 12 mV, from the result, far beyond the codes at which a
   single decision differed.

When the counted decisions rise with the code, a result whose own code
decides low and whose code above decides high is the result of the SAR on
counted decisions, because every high trial of a SAR lies above its result
and every low one at or below it. The first step then keeps the codes and
rail failures that the SAR on two-period runs gives. At ss_hot the first
step of the 32 seeds took 296 single and 77 two-period runs, where the SAR on
two-period runs took 286 two-period runs.

A seed whose first step fails goes on with its codes to the second step, so
that every figure is measured for it.

Second step of CAL
------------------

The second step runs with zero and mute low, both trims at the first step's
results and the input quiet. ``offset_cal`` runs it as follows:

1. The 8-bit SAR runs on the path code in offset binary (code + 128), from
   the top bit. At each trial the logic waits 8 cycles, then counts 8 words,
   that is, 64 decisions of each slicer. The trial is high when the ones of
   both slicers together exceed 64 of 128, so a tie is low. A high clears the
   trial bit.
2. A result at -128 is decided once more. The step fails at a rail when its
   result is +127, or -128 and still high.
3. Otherwise the path code is set to its result + k and then to its
   result - k, with k the reset value of the path check distance register
   (``PATH_CHECK_DISTANCE_DEFAULT``, 10 path codes) and each code saturated at
   the rails. A slicer passes when at least 56 of its 64 decisions are ones
   above and at most 8 below.

The bench does not simulate these decisions. It derives them from operating
points, because without noise and with a fixed input each decision of a slicer
only compares the slicer input with the threshold that follows its own last
decision. For every path code that the SAR and the check try, one operating
point gives the slicer input. Each slicer is then played as a comparator with
two thresholds, one after a low decision and one after a high one, through
the 64 decisions of the wait and the 64 counted ones, carrying its last
decision from trial to trial. An input exactly at a threshold decides low.
Between the two thresholds the decisions toggle, or hold the last one when
the threshold after a high lies lower.

The two thresholds come from a transient (see below), which itself needs the
path code. The bench therefore runs the step twice. The first pass gives both
slicers both thresholds at the middle of the window that the first step leaves
(see below). At that code the transient measures the thresholds, and the
second pass with them gives the path code that APPLY keeps. A threshold is a
slicer-input voltage, and the path DAC acts ahead of the limiting amplifier,
so the thresholds measured at the first pass's code hold at the second's.

Flips at the kept codes
-----------------------

With both trims at their results, the path at the first pass's code and the
input quiet, one transient drives a triangle of current across the slicer
input. It rises from 0.8 mV below the zero-mode level to 1.0 mV above it
plus one fine LSB, and falls back, in steps of at most 0.6 mV, and both
slicers decide on every period. The first step's counted decisions at the
result and at the code above it leave each flip between the zero-mode level
and one fine LSB above it. On the live path a
flip after many decisions lay up to 0.6 mV below and 1.0 mV above that band at
tt, so the window reaches further on both sides (see the design notes of the
offset bench).

The triangle starts from the solved operating point of the quiet path at that
code, so its start needs no nodesets.

On the rising part the flip is the middle of the last low decision and the
first high one, so it is the threshold after a low decision. That low must
itself follow a low, because a low that follows a high bounds only the
threshold after a high. The falling part gives the threshold after a high
decision in the same way. A slicer's flip is the mean of the two, and its
memory is half their difference, positive when a high decision raises the
threshold. Each threshold is known to half a step, 0.3 mV at most.

When a slicer's flip lies outside the triangle, one more ramp in that
direction runs, in steps of at most 0.6 mV, from the window's other end to
4.5 mV from the zero-mode level on the side of the flip. It starts there
because a ramp's first decisions lay up to about 1 mV off those that follow
many others. A slicer that passed the first step and still has no flip there
is entered at 4.5 mV from the zero-mode level, which lies beyond the own-flip
row. A slicer whose first step failed is left out of the flips and memories,
and its failure is counted instead.

Residual
~~~~~~~~

The eye's upper and lower levels at the pads are those at which the
mismatch-free reference transfer reaches +H/2 and -H/2 at the slicer input.
Two operating points at the kept trims and path code, with the pads at these
levels, give the slicer input under the seed's mismatch, and the eye's centre
is the mean of the two. A slicer's residual is its flip less that centre.

Codes held across temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic calibrates once, after reset or a restart, and keeps its trims and
path code while the lane runs, so the die can warm or cool after CAL. At the
two slow corners the bench therefore also runs both steps of CAL at the other
end of 0 to 100 C, at 0 C for ss_hot and at 100 C for ss_cold, with the
corner's process, supply and passives and the same seeds, exactly as it runs
them at the corner. Only the fine LSB is taken from the corner's own reference,
because it merely places the triangle's window. It then holds the trims and
the path code that this CAL found and finds each slicer's flip at the corner,
against the eye's centre at those codes there.

A held flip is not simulated again. It is the slicer's own flip at the
corner, moved down by one fine LSB for each code that the held trim lies
above the corner's own trim, because the thresholds are slicer-input volts
and the path code does not move them. A bench of this build that measured
each held flip with a triangle of its own at the held trims agreed with this
within 0.99 mV at ss_hot and 0.51 mV at ss_cold over the 64 slicers, with a
sigma of 0.31 and 0.23 mV, which is the triangles' own step of about 0.6 mV
(whole sign-off of commit c8a90a8, scratch script
``/work/runs/held/compare_held.py``). The triangles took about 340 CPU s a
corner. The residual with held codes is the held flip less the eye's centre,
which two operating points at the held trims and path code give. A seed whose
CAL at the other temperature fails, or whose own first step fails, is counted
in ``held_cal_failures``.

By hand, ``--cal-temp T`` runs CAL at T and holds its codes at any corner.

What is simulated and what is derived
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================================  =================================================
Quantity                                       Source
=============================================  =================================================
first step's SAR trials and checks             transient, one decision, read at the StrongARM
first step's result and the code above it      transient, two periods, counted decision second
slicer input at each path code                 operating point
second step's decisions and checks             derived from those points and the two thresholds
thresholds after a low and after a high        transient triangle at the first pass's path code
slicer input at the eye's two levels           operating point at the kept codes
trim DAC nodes at each code                    operating point of the DAC alone (nodesets only)
=============================================  =================================================

The derivation was compared with two-period decision runs at the kept path
code and one code above it, on every seed at tt (scratch script
``/work/runs/offset15/scripts/verify.py``, log ``/work/runs/offset15/verify_tt.log``,
2026-12-21). Of the 128 decisions, 112 agreed. In the 16 that differ, the
slicer input lay within 0.45 mV of a threshold, that is, within the
triangle's half step plus the gap between two-decision and many-decision
thresholds that the design notes record. On the 13 seeds concerned, the kept
code can lie one code away from the one that transient decisions would give,
and the eye's centre, and with it the residual, moves by up to one path LSB.

Figures
-------

==========================  ==========================================================================
Figure                      Definition
==========================  ==========================================================================
``residual_mv``             largest magnitude of a slicer's flip less the eye's centre, at the kept
                            codes
``path_sigma_mv``           sigma over the seeds of the offset that the second step sees: the slicer
                            input at path code 0 less the mean of both slicers' flips
``path_range_mv``           nearer end of the path DAC's range at the slicer input, mismatch-free
``path_range_sigmas``       ``path_range_mv`` over ``path_sigma_mv``
``path_offset_mv``          largest magnitude of the offset that the second step sees
``cal_failures``            seeds in which either step fails on either slicer, at a rail or in a check
``check_failures``          seeds in which a slicer fails the first step's check
``path_failures``           seeds whose second step fails, at a rail or in its check
``residual_held_mv``        at ss_hot and ss_cold, largest magnitude of a slicer's flip less the eye's
                            centre with the codes of CAL at the other end of 0 to 100 C held
``held_cal_failures``       seeds in which that CAL fails on either slicer
``own_sigma_mv``            sigma over the 64 slicers of -(code + 0.5) x fine LSB at the SAR's result
``fine_range_sigmas``       the fine range's nearer end over ``own_sigma_mv``
``trim_cm_gap_mv``          largest gap between a trim pair's common mode, (trim_p + trim_n) / 2, and
                            the slicer input's, (sl_p + sl_n) / 2, at the start of every ramp
``own_residual_mv``         largest magnitude of a slicer's flip against the zero-mode level
``zero_leak_mv``            largest magnitude of sl_p - sl_n in the zero mode with no current
``memory_mv``               largest magnitude of a slicer's memory
``own_flips_measured``      slicers with both flips, of 64
``own_flip_bounds``         slicers entered at 4.5 mV because a flip lay beyond every ramp
``fine_lsb_mv``             fine LSB at the slicer input
``path_lsb_mv``             path LSB at the slicer input, mismatch-free
``ramp_step_mv``            largest move of the slicer input between two decisions of one slicer
==========================  ==========================================================================

The own flip is measured on the live path, where the data is sliced, and not
in the zero mode, which saves a second transient a seed. It therefore also
holds any move of a threshold between the two modes (see the design notes of
the offset bench).

Rows
~~~~

===========================  ============================  =======  ===============================================
Row                          Figure                        Limit    Holds
===========================  ============================  =======  ===============================================
``offset_residual``          ``offset.residual_mv``        ≤ 12 mV  flip at the kept codes against the eye's centre
``offset_residual_held``     ``offset.residual_held_mv``   ≤ 12 mV  the same with CAL's codes from the other end
                                                                    of 0 to 100 C, at ss_hot and ss_cold
``offset_path_range_cover``  ``offset.path_range_sigmas``  ≥ 3.5    path range over the path sigma
``offset_range_cover``       ``offset.fine_range_sigmas``  ≥ 3.5    fine range over the own sigma
``offset_cal_failures``      ``offset.cal_failures``       0        seeds whose calibration fails
``offset_trim_cm_gap``       ``offset.trim_cm_gap_mv``     ≤ 3 mV   trim common-mode gap
``offset_own_residual``      ``offset.own_residual_mv``    ≤ 4 mV   own flip at the kept trim
===========================  ============================  =======  ===============================================

The memory has no row in this round. The design target is 0.5 mV.

Reference
---------

Before the seeds, each corner runs the path without mismatch. A DC sweep of
the level gives the small-signal gain, and the levels that give ±H/2 at the
slicer input, with H the lane's eye height in the CI run of commit 7047f2c
(458.9, 327.7, 448.9 and 491.8 mV at tt, ss_hot, ss_cold and ff_cold), are the
eye's levels at the pads. They also bound the search for the fine range's
ends. Ten halvings find the flip at fine codes -64 and +63, which the DC sweep
refers to the slicer input at the flip level. Each halving first solves the
operating point at its level, and its decision run holds ``eq_p`` and ``eq_n``
there. These two ends are the fine
range, and their difference over 127 codes is the fine LSB. Operating points
at path codes -128 and +127 give the path range against code 0, and their
difference over 255 codes the path LSB.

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
``cal_code``            fine code that the first step's SAR left
``rail_fail``           that SAR ended at a rail
``check``               ``pass``, ``fail`` or ``not run``
``cal_fail``            the first step failed
``path_trial_code``     path code of the first pass, at which the triangle ran
``path_code``           path code that the second step kept
``path_rail``           the second step ended at a rail
``path_check``          ``pass``, ``fail`` or ``not run``
``path_fail``           the second step failed
``own_offset_mv``       -(code + 0.5) x fine LSB
``zero_level_mv``       sl_p - sl_n in the zero mode with no current
``path_offset_mv``      slicer input at path code 0 less the mean of both flips
``kept_level_mv``       slicer input at the kept path code, quiet input
``centre_mv``           eye's centre at the slicer input
``flip_mv``             flip, slicer-input volts
``residual_mv``         flip less the eye's centre
``own_flip_mv``         flip less the zero-mode level
``flip_bound``          the flip was entered at 4.5 mV
``flip_up_mv``          threshold after a low decision, against the zero-mode level
``flip_down_mv``        threshold after a high decision, against the zero-mode level
``memory_mv``           half the difference of the two
``ramp_step_mv``        largest move of the input between two decisions of one slicer
``ohms``                transimpedance across the slicer input, live path
``cm_gap_mv``           worst trim common-mode gap of the ramps
``runs, cpu_s``         runs and ngspice CPU seconds of the seed
``held_cal_code``       fine code of CAL at the other temperature (slow corners only, as the
                        columns below)
``held_path_code``      path code of CAL at the other temperature
``held_cal_fail``       either step of that CAL failed
``held_centre_mv``      eye's centre at the held codes
``held_flip_mv``        flip at the held trim, the own flip moved by the trim difference
``residual_held_mv``    held flip less the held centre
======================  ================================================================

Results
-------

These figures come from the schematic netlists, in the offset bench of the
whole sign-off of commit afe4458 (``bash .ci/run`` on a fresh clone,
2026-12-22, folder ``build/signoff/angus/spec/offset/CORNER``).

============================================  ========  ========  ========  ========
Figure                                        tt        ss_hot    ss_cold   ff_cold
============================================  ========  ========  ========  ========
Worst residual, mV (``residual_mv``)          4.99      3.83      6.45      10.35
Worst residual, codes held from the other     -         9.75      7.59      -
end of 0 to 100 C, mV
Path offset sigma, mV (``path_sigma_mv``)     40.03     26.67     36.75     49.46
Largest path offset, mV                       87.13     58.92     79.39     104.73
Path range, nearer end, mV                    231.21    178.41    232.31    256.37
Path LSB, mV                                  1.818     1.403     1.827     2.016
Path range in path sigmas                     5.78      6.69      6.32      5.18
Seeds whose calibration fails                 0         0         0         0
Seeds whose calibration at the other end      -         0         0         -
fails
Own offset sigma, mV (``own_sigma_mv``)       22.33     23.39     21.94     22.06
Fine range, nearer end, mV                    98.78     94.13     93.76     102.04
Fine LSB, mV                                  1.568     1.494     1.489     1.620
Fine range in own sigmas                      4.43      4.02      4.27      4.63
Worst own flip, mV (``own_residual_mv``)      2.01      1.67      1.94      2.65
Slicers entered at 4.5 mV                     0         0         0         0
Worst trim common-mode gap, mV                20.37     19.93     20.76     20.05
Worst zero-mode leak, mV                      1.81      1.91      1.83      1.76
Worst memory, mV                              0.84      0.55      0.27      1.03
Largest ramp step, mV                         0.561     0.549     0.582     0.570
ngspice CPU, s                                459       922       912       577
============================================  ========  ========  ========  ========

Every row but ``offset_trim_cm_gap`` is met at every corner. The worst
residual leaves 1.7 mV of the 12 mV row at ff_cold, and with codes held from
the other end of the temperature range 2.3 mV at ss_hot. With CAL at 25 C and
its codes held at ss_hot the worst residual is 7.35 mV, in a run that still
measured the held flips with triangles of their own (``--cal-temp 25 --jobs
2``, ``/work/runs/held/r108_ss_hot_cal25``). The path range covers 5.2 to 6.7
sigma of the path offset that the second step sees. No seed fails either step
at either temperature. The trim common-mode gap is the servo's own offset
under mismatch (``doc/notes/slicer.rst``). The memory reaches 1.0 mV at
ff_cold against the design target of 0.5 mV.

At the slow corners the calibration at the other temperature takes about as
much CPU time as the rest of the bench: at ss_hot 446 CPU s for CAL at 0 C,
21 for the reference at 0 C and 9 for the operating points at the held codes,
against 447 for the rest (``offset_runs.csv`` of that run). The CPU times of
the whole sign-off ran with eight benches side by side.
