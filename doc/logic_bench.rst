Logic bench
===========

The logic bench runs the lane logic (``rtl/lane_logic.sv``) in Icarus under
cocotb, with the peak-distortion model in the place of the analog lane. The
testbench drives clk_2g at 2 GHz and, 30 ps after each falling edge, puts the
next eight transmitted bits of the periodic PRBS7 on dout. Each bit is the
slicer decision that ``angus.logic_model`` gives under the controls that the
logic drives at that moment (ctle_code, trim_even, trim_odd, trim_range,
path_code, mute, zero, idle_req and scan), so both SAR steps, their checks
and the code search close their loops around the model. The link partner honours
idle_req, and sends nothing while it is high, unless a case makes it send
data throughout. The testbench reaches the registers through the APB port on
clk_1g, and it reads STATUS continuously while the lane trains.

The model decides bit n on the even slicer for even n and on the odd slicer
for odd n::

    zero low:  v = data + a * (offset_v[slicer] + (mute ? 0 : stage1_offset_v) + path(path_code))
                   + slicer_offset_v[slicer] + trim_v[range][trim + 64] + a * sigma * g
               data = quiet ? 0 : (mute ? mute_leak : 1) * levels[ctle_code][n mod 127]
               levels = scan ? scan_levels_v : levels_v
               a = scan ? scan_gain_ratio : 1
               sigma = quiet ? quiet_noise_v_rms : noise_v_rms
    zero high: v = slicer_offset_v[slicer] + trim_v[range][trim + 64]
                   + slicer_noise_v_rms * g
    path(c) = c * path_lsb_v, held at +-path_range_v
    decision = v > 0

quiet is high while idle_req is high and the partner honours it, and scan
follows the logic's scan port. g is a unit
Gaussian drawn from a numpy Generator with the seed of the case, so every run
of a case repeats exactly. In the scan mode the amplifier's gain falls by
``scan_gain_ratio``, and everything that passes through it falls with it: the
offsets ahead of it, the path DAC's voltage and the path's noise. The trims and
each slicer's own offset act after the amplifier and do not scale. The levels
of the scan mode are the characterisation's own (``scan_levels_v``, through the
scan mode's DC curve), not the full-gain levels scaled. ``offset_v`` is the offset of CTLE stage 2 and the
amplifier as each slicer sees it, and ``stage1_offset_v`` that of stage 1,
which only an unmuted stage 1 passes. The path DAC acts before the amplifier,
but the model adds its voltage at the slicer input, as characterisation
refers it, and so does not compress it. With zero high the amplifier's outputs
are shorted, so the data, the path's offset (``offset_v``), the stage-1
offset and the path's noise are all gone, and only the slicer's own offset
and its own noise remain. The model bench writes ``slicer_noise_v_rms`` as
1 mV rms, an assumed figure for the StrongARM's own input-referred noise,
because ngspice's transient devices are noiseless and no bench measures it.
It is not the pad's 2 mV carried through the path's gain (``noise_v_rms``,
11.1 mV at tt), because the short removes that path. On the quiet input the
pad noise reaches the slicer through the gain of code 0, at which CAL runs
(``quiet_noise_v_rms``, 3.4 mV at tt).

Running the bench
-----------------

::

    python3 -m angus.logicbench                    # every case on tests/cases/logic_tt.json
    python3 -m angus.logicbench --case PATH        # another case file
    python3 -m angus.logicbench --only aeg         # some cases, while you work

The bench compiles the RTL once with cocotb's Icarus runner, in
``$SIGNOFF_DIR`` when signoff runs it and in ``build/logic`` otherwise, and
then runs each case in a simulation of its own, in a folder named after the
case. It installs nothing. Each case prints ``pass`` or ``MISS`` with every
failed check and what it saw, and the bench ends with two figures.

===========  ==============================================================
Figure       Meaning
===========  ==============================================================
cases        Cases run
failures     Failed checks over every case; a case that could not run
             counts one
===========  ==============================================================

The exit code is 0 when the bench ran, whatever it found. It is 1 when a
simulation crashed or wrote no result, and 2 when the case file cannot be read
or the RTL does not compile, in which case no figure is printed. A failing case
stays in the list and counts in ``failures``.

A case folder holds ``case.json`` (the case data as that case changed it),
``result.json`` (every check, the registers read and the training trace) and
``sim.log``. ``summary.json`` in the bench folder lists the cases and their
results.

Case file
---------

The case file is written at typical, 25 C, by the model bench::

    python3 -m angus.lane model --case-file tests/cases/logic_tt.json

The model bench takes ``path_lsb_v`` (the path DAC's mean step at the slicer
input) and ``path_range_v`` (the nearer end of its range) from the
characterisation, and refuses to write a case file without them. It also
writes the scan mode's figures: ``scan_levels_v`` for each code (the
slicer-input level of each bit with the amplifier in scan mode, at the same
phase as ``levels_v``) and ``scan_gain_ratio`` (the scan mode's small-signal
gain over the full gain).
``angus.logic_model.load_case`` refuses a file with a missing key, a list of
the wrong length (a trim table holds the 128 codes −64 to 63), a value that is
not a finite number, codes out of order, a trim table that does not rise
strictly with its code, a negative noise, a path LSB or range that is not
positive, a mute leak outside 0 to 1 or a scan gain ratio outside 0 (not
included) to 1. The bench then stops with exit code 2. A case file written
before the path DAC or the scan mode lacks some of ``quiet_noise_v_rms``,
``path_lsb_v``, ``path_range_v``, ``scan_levels_v`` and ``scan_gain_ratio``,
and the bench names them and asks you to write the file again with ``make
case``.

The committed ``tests/cases/logic_tt.json`` is written by ``make case``, the
model bench at tt with the scan mode's figures.

Cases
-----

Each case has its own fixed seed and changes only the case data, the
partner or register settings, never the RTL. Cases b to p derive their data
from whatever case file is loaded.

====  ==================================  ==========================================  ===========================
Case  Condition                           Data or register change                     Expected end
====  ==================================  ==========================================  ===========================
a     Normal bring-up                     none                                        READY on a best code
b     Odd own offset beyond the fine      odd slicer's own offset 150 mV, or 1.5      FAIL, cause 2, odd
      range                               times the fine range if that is more        calibration at −64
c     Closed low codes                    codes 0 to 5 closed at full gain and in     READY, codes 0 to 5 left
                                          scan mode, unless already closed by 8       within 104 cycles each
                                          sigma
d     Best code and those above it        scan levels of the best code and every      READY on an unclipped code
      taller than the coarse range        code above it scaled until their outer      below them, which OPENING
                                          edges clear both coarse rails by 4.5        marks clipped
                                          sigma, then by 15 % more
e     Equal scores                        codes 6 to 10 take the best code's levels,  READY on code 8
                                          the others the same with a post-cursor
                                          of 0.1 of their peak, noise off
f     Every code closed                   every code closed                           FAIL, cause 7
g     Stage-1 offset                      40 mV at the slicer input, mute low only    READY, the path code moved
                                                                                      by at least 40 mV / LSB − 2
                                                                                      codes and kept
h     Reset during SEARCH                 rst_n low for 8 clk_2g periods once         no stale register, then
                                          SEARCH reaches code 6                       READY
i     CAL time-out                        CONTROL restart and hold, TIMEOUT_CAL 48,   FAIL, cause 4
                                          hold released
j     Even own offset below the fine      even slicer's own offset as case b's,       FAIL, cause 1, even
      range                               negative                                    calibration at +63
k     Own offsets inside the fine range   own offsets 0.4 (even) and −0.6 (odd) of    READY, each CAL_RESULT
                                          the fine range, path offsets −12 mV         within one LSB of its own
                                          (even) and 9 mV (odd)                       offset
l     Input not quiet                     own noise 5 × k × LSB (116 mV rms at        FAIL, cause 8
                                          k = 8)
m     Check at the results                CONTROL restart and hold, CHECK_DISTANCE    FAIL, cause 8, each trim
                                          0, hold released                            held at its result
n     Partner sends data through CAL      the partner ignores idle_req                FAIL, cause 10
o     Path offset beyond the path DAC's   both path offsets 1.3 × path_range_v        FAIL, cause 9, path code
      range                                                                           at −128
p     Inner opening rising past the       a main cursor and one post-cursor at each   READY near code 7, below
      ratio's peak                        code, the inner eye rising from 0.1 to      the widest inner opening
                                          0.38 of the coarse range, the ratio 0.8
                                          at code 7 and 0.044 less a code away,
                                          1 mV rms of noise in scan mode
====  ==================================  ==========================================  ===========================

Cases d and e were rebuilt for the ratio. Scaling every level, as case d
once did until the best code clipped, leaves every ratio as it was and clips
every code alike, so it no longer shows that a clipped code ranks last. Now
only the best code and the codes above it are scaled, in the scan mode, so
that their outer edges reach both rails, while the codes below keep their
levels. A clipped span is cut short at the rails and inflates the measured
ratio, so a logic that ranked the clipped codes by ratio alone would choose
one of them. Case e once scaled the other codes' levels by 0.7, which also
leaves their ratios as they were. They now take the best code's levels with
one extra post-cursor of 0.1 of the peak level, which narrows their inner eye
and widens their span.

Case p has levels of its own in both modes (the full-gain levels are the scan
levels over the gain ratio). Its inner opening grows by about two coarse
codes a code, while its ratio peaks at code 7. Its noise is small enough that
the widest inner opening (code 15, ratio 0.45) lies outside the noise of the
best ratio, so a search on the inner opening alone fails the case.

A closed code has levels with a heavy post-cursor at its own amplitude (0.3 of
main cursor against 0.5 and 0.2 of the two bits before), so that no trim is
error-free even with 8 sigma of noise in its favour. Case e runs without noise
because five identical codes must measure exactly equal scores for the tie
rule to be seen.

Checks
------

Every case ending in READY is checked against the model's own rating of the
case data in the scan mode. The search cannot measure an edge to better than
the noise, so each slicer's opening at each code must lie between the model's
inner interval with every decision 4.5 sigma clear of the threshold and the
one with every decision allowed 4.5 sigma beyond it. The spans are bounded
the same way, the other way round: the narrowest has the outer edges 4.5
sigma inside, the widest 4.5 sigma outside. The sigma is the path noise in
the scan mode. A code counts as open only if the checker can lock from the
calibrated centre (CAL_RESULT / 2, rounded either way). The model's worst
score of a code takes the narrowest openings and the widest spans, and its
best score the other two.

==========================================  ========================================================
Check                                       Rule
==========================================  ========================================================
State                                       STATUS state and cause, ready and fail ports
Codes                                       CODES, TRIMS and PATH equal the driven ports, fine
                                            range, mute, zero, idle_req and scan low
Calibration                                 each CAL_RESULT within 2 codes of the code that cancels
                                            the slicer's own offset, and leaving at most one LSB of
                                            it with zero high
Path calibration                            PATH within 2 codes of the code that cancels the mean
                                            offset of both trimmed slicers on the quiet input, and
                                            leaving at most one fine LSB and two path LSBs at each
Check distance                              CHECK_DISTANCE reads 8, and 8 LSB is at least 3 sigma of
                                            the own noise plus one LSB; PATH_CHECK_DISTANCE reads
                                            10, and 10 path LSB is at least 3 sigma of the quiet
                                            input's noise plus one path LSB
idle_req                                    high from the release, falls when SEARCH first drives
                                            the coarse range, or within 2 cycles of FAIL if CAL
                                            fails, and never rises again
Zero input                                  zero high only with mute high, fine range and code 0, and
                                            low at least 8 cycles before SEARCH's first code
Scan mode                                   scan equal to trim_range at every change of the
                                            controls, so high exactly while SEARCH drives the
                                            coarse range
Openings and spans                          both openings of OPENING[c] and both spans of SPAN[c]
                                            of every code within the model's noise band, and
                                            SPAN[15:14] zero
Clipped flags                               OPENING[c][14] set wherever the narrowest outer edges
                                            reach a rail and clear wherever the widest do not
Search start                                each code is first held at the calibrated centre for at
                                            least 16 cycles
Chosen code                                 middle of the longest run of equal best scores
                                            measured in OPENING and SPAN, by the ranking of the
                                            search, and its best score in the model at least
                                            the worst score of every other code
Edges                                       EDGES_EVEN and EDGES_ODD within the model's noise band,
                                            clipped flags exactly at the rails, each slicer's
                                            opening in OPENING equal to its edges' difference,
                                            and STATUS[9] equal to the chosen code's clipped flag
                                            and set if an edge lies at a rail
Kept codes                                  each trim is its CAL_RESULT and path_code is PATH's
                                            result; MIDPOINTS holds upper + lower of each
                                            slicer's edges, saturated
Training time                               TRAIN_CYCLES within 4 cycles of the time the bench saw
Hold                                        READY or FAIL, with every control, steady for 2500
                                            cycles, longer than any time-out but SEARCH's
Errors                                      ERRORS_EVEN and ERRORS_ODD zero over that hold in READY
==========================================  ========================================================

A FAIL case checks the state, the cause, the ports, CODES and TRIMS, the zero
and idle_req rules, the training time and the hold. Cases b and j also check the rail of the
failing slicer and that the model puts its offset beyond the fine range, case
b the other slicer's calibration, case l that the own noise is at least
3 × k × LSB while both own offsets lie inside the fine range, and case m that
CHECK_DISTANCE reads back 0 and that the check holds each trim at its own
result. Case n checks that every offset lies within range and both trims
are calibrated, so that the data alone fails the check, and that the path
step ran with idle_req high and stage 1 live. Case o checks the rail, that
the model puts the mean path offset beyond the path DAC's range, and both
trims. The controls must never be unknown after reset. Cases c and f check
that every closed code reads zero in OPENING and SPAN, case d that OPENING
marks the scaled codes clipped and that the chosen code lies below them,
unclipped, and case e that the five tied codes read alike. Case p checks that
the chosen code's inner opening is below the widest one.

Bring-up for the model bench
----------------------------

The model bench calls ``angus.logicbench.bring_up(case_path, folder,
seed=1)`` at every corner. It compiles the RTL in ``folder`` and runs case a
on the given file, which takes about 12 s. It raises
``logic_model.CaseError`` for a bad case file and ``LogicBenchError`` for a
build or a simulation that did not run, and otherwise returns a dict.

================  ==================================================================
Key               Value
================  ==================================================================
state, cause      STATUS at the end, for example ``"READY"`` and 0
ctle_code         Trained CTLE code
trim_even/odd     Fine trim codes after APPLY
path_code         Path DAC code after APPLY, as CAL found it
trim_range        0 in READY
train_cycles      TRAIN_CYCLES, clk_1g cycles from reset release to READY or FAIL
openings          The smaller of the two openings in OPENING[c] of the 16 codes, 0 for
                  a code that did not lock
search            OPENING[c] and SPAN[c] of the 16 codes, as ``opening_even``,
                  ``opening_odd``, ``span_even``, ``span_odd``, ``clipped`` and
                  ``locked``
checks, failures  Every check of case a, and the number that failed
trace             ``time_s``, ``state``, ``ctle_code``, ``trim_even``, ``trim_odd``,
                  ``trim_range``, ``path_code``, ``mute``, ``zero``, ``idle_req``
                  and ``scan`` at every change, for a training plot
cpu_s             CPU seconds of the build and the simulation
================  ==================================================================

The trace takes the state from STATUS reads, so a state change is seen up to
three clk_1g cycles late, while the controls are seen within one clk_2g period.

Results
-------

The results below come from ``make logic`` on 2026-12-22 (log
``/work/runs/held/logic.log``), on the case file that ``make case`` wrote at
tt with the scan mode's own levels (scan gain 1.46 against 2.77 at full
gain) and a path LSB of 1.82 mV. In it code 0 is closed, the offsets are
zero, and the coarse range reaches about ±200 mV in 3.1 mV steps. The bench
took 84 CPU s in the simulations.

====  ======  ======  ================================================  ==========
Case  Checks  Failed  End                                               Train
                                                                        cycles
====  ======  ======  ================================================  ==========
a     42      0       READY, code 6, trims −1 and 0, path 0             10002
b     17      0       FAIL, cause 2                                     396
c     44      0       READY, code 7, trims −1 and 0, path 0             7432
d     44      0       READY, code 5, trims −1 and 0, path 0             10002
e     44      0       READY, code 8, trims 0 and −1, path 0             10516
f     14      0       FAIL, cause 7                                     2178
g     43      0       READY, code 6, trims 0 and 0, path −22            10002
h     46      0       READY, code 6, trims 0 and 0, path 0              10002
i     15      0       FAIL, cause 4                                     305
j     15      0       FAIL, cause 1                                     379
k     42      1       READY, code 5, trims −25 and 38, path 3           10016
l     14      0       FAIL, cause 8                                     413
m     14      0       FAIL, cause 8                                     413
n     19      0       FAIL, cause 10                                    583
o     19      0       FAIL, cause 9                                     566
p     43      0       READY, code 7, trims 0 and 0, path 0              10516
====  ======  ======  ================================================  ==========

``cases = 16`` and ``failures = 0``, with ``listed_misses = 1``, from case
k. Its path offsets differ by 21 mV between the slicers, and neither
calibration step can take a difference that only the live path shows. The
path step centres the mean, and the check at ±10 path codes lies 18 mV out,
so CAL passes and the lane reaches READY with −6.7 mV on the even slicer and
14.8 mV on the odd one at the quiet input, where the case allows 5.2 mV.

In case a the measured scores peak at code 6 (openings of 62 on both slicers
over spans of 94 and 93 coarse codes, 0.663), ahead of code 7 (0.627) and
code 5 (0.626), while the inner openings go on growing to code 13. Codes 10
and up reach the top rail with their outer edges, so they are clipped and
rank last. In case d the scan levels of the best code and those above it are
scaled past the coarse range by the derivation, OPENING marks them clipped,
and the search trains on code 5. In case g the path code of −22 takes the
40 mV of stage 1. In case p the search trains on code 7 while the inner
opening is widest at code 15.

Planted faults
--------------

Each logic fault below was applied with ``git apply`` to a copy of the tree
of this build in ``/work/runs/held/fault_NAME``, and the bench was run there
on the committed case file, on 2026-12-22. The whole sign-off runs each of
them again.

==========================  ==============  ================================================
Patch                       failures        Where the bench catches it
==========================  ==============  ================================================
``search_inner_only``       14              the tie rule on the measured scores in cases a,
                                            c, d, g, h and p; in cases d and p the model's
                                            best within noise as well; in case d the choice
                                            of a clipped code (12), and in case p of the
                                            widest inner opening (code 15)
``logic_tie_first``         2               case e trains on code 6, the first of the tied
                                            run, against the tie rule and the expected 8
``apply_midpoint``          9               APPLY's trims differ from CAL_RESULT in cases
                                            a, d, e, g, h and p
==========================  ==============  ================================================

``tests/faults/search_inner_only.patch`` makes the search rank codes by their
inner openings alone, as the search did before the ratio, and ignore the
spans and the clipped flags. ``tests/faults/logic_tie_first.patch`` resolves
a tie between equal best scores to the first code of the run. Now that the
scores are ratios, only case e holds a tie, where the vertical opening tied
over the plateau in most cases. ``tests/faults/apply_midpoint.patch`` makes
APPLY set each trim to the midpoint of its edges again. The runs also
reported case k as a listed miss, with 2, 1 and 3 failed checks.

What the bench does not cover
-----------------------------

The OVERRIDE, OVERRIDE_TRIMS, OVERRIDE_PATH and OVERRIDE_MODE registers,
the SETTLE and PATH_CHECK_DISTANCE writes,
the SEARCH and APPLY time-outs and the saturation of the error counts are not
exercised. No case puts an inner edge at a rail, because case d clips only
the outer edges of the codes that it scales, so the EDGES clipped flags are
only seen clear, and no case clips one side alone. No case has every open
code clipped, so the ranking of clipped codes among themselves is not seen.
No case leaks data through the zero-input mode, because the model's short is
perfect, and no case saturates a check at a rail. No case puts the path
offset beyond the top rail (+127).
