Logic bench
===========

The logic bench runs the lane logic (``rtl/lane_logic.sv``) in Icarus under
cocotb, with the peak-distortion model in the place of the analog lane. The
testbench drives clk_2g at 2 GHz and, 30 ps after each falling edge, puts the
next eight transmitted bits of the periodic PRBS7 on dout. Each bit is the
slicer decision that ``angus.logic_model`` gives under the controls that the
logic drives at that moment (ctle_code, trim_even, trim_odd, trim_range,
path_code, mute, zero and idle_req), so both SAR steps, their checks and the
code search close their loops around the model. The link partner honours
idle_req, and sends nothing while it is high, unless a case makes it send
data throughout. The testbench reaches the registers through the APB port on
clk_1g, and it reads STATUS continuously while the lane trains.

The model decides bit n on the even slicer for even n and on the odd slicer
for odd n::

    zero low:  v = data + offset_v[slicer] + slicer_offset_v[slicer]
                   + (mute ? 0 : stage1_offset_v) + trim_v[range][trim + 64]
                   + path(path_code) + sigma * g
               data = quiet ? 0 : (mute ? mute_leak : 1) * levels_v[ctle_code][n mod 127]
               sigma = quiet ? quiet_noise_v_rms : noise_v_rms
    zero high: v = slicer_offset_v[slicer] + trim_v[range][trim + 64]
                   + slicer_noise_v_rms * g
    path(c) = c * path_lsb_v, held at +-path_range_v
    decision = v > 0

quiet is high while idle_req is high and the partner honours it. g is a unit
Gaussian drawn from a numpy Generator with the seed of the case, so every run
of a case repeats exactly. ``offset_v`` is the offset of CTLE stage 2 and the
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
characterisation, and refuses to write a case file without them.
``angus.logic_model.load_case`` refuses a file with a missing key, a list of
the wrong length (a trim table holds the 128 codes −64 to 63), a value that is
not a finite number, codes out of order, a trim table that does not rise
strictly with its code, a negative noise, a path LSB or range that is not
positive, or a mute leak outside 0 to 1. The bench then stops with exit code
2. A case file written before the path DAC lacks ``quiet_noise_v_rms``,
``path_lsb_v`` and ``path_range_v``, and the bench names them and asks you to
write the file again with ``make case``.

The committed ``tests/cases/logic_tt.json`` was written by the model bench
for 6-bit trims and then widened by ``python3 -m angus.logic_model widen
tests/cases/logic_tt.json``, as its ``generator`` field says. The widening
extends each table from codes −32 to 31 to codes −64 to 63 by one mean LSB a
code, the rule by which ``angus.model.trim_table`` extends a characterisation
beyond its measured codes, and adds zero own offsets and the 1 mV own noise.
Its fine range is therefore −185 to 182 mV in 2.9 mV steps, twice the span of the
7-bit trim DAC cell, whose extra leg halves the step. It has no path DAC
figures yet, so the bench stops on it until ``make case`` writes it again
from a characterisation that measures the path DAC.

Cases
-----

Each case has its own fixed seed and changes only the case data, the
partner or register settings, never the RTL. Cases b to o derive their data
from whatever case file is loaded.

====  ==================================  ==========================================  ===========================
Case  Condition                           Data or register change                     Expected end
====  ==================================  ==========================================  ===========================
a     Normal bring-up                     none                                        READY on a best code
b     Odd own offset beyond the fine      odd slicer's own offset 150 mV, or 1.5      FAIL, cause 2, odd
      range                               times the fine range if that is more        calibration at −64
c     Closed low codes                    codes 0 to 5 closed, unless already closed  READY, codes 0 to 5 left
                                          by 8 sigma                                  within 104 cycles each
d     Eye taller than the coarse range    every level scaled until the best code      READY, both edges of both
                                          clears both coarse rails by 4.5 sigma,      slicers clipped
                                          then by 15 % more
e     Equal openings                      codes 6 to 10 take the best code's levels,  READY on code 8
                                          the others 0.7 of theirs, noise off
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
====  ==================================  ==========================================  ===========================

A closed code has levels with a heavy post-cursor at its own amplitude (0.3 of
main cursor against 0.5 and 0.2 of the two bits before), so that no trim is
error-free even with 8 sigma of noise in its favour. Case e runs without noise
because five identical codes must measure exactly equal openings for the tie
rule to be seen.

Checks
------

Every case ending in READY is checked against the model's own rating of the
case data. The search cannot measure an edge to better than the noise, so
each code's opening must lie between the model's opening with every decision
4.5 sigma clear of the threshold and its opening with every decision allowed
4.5 sigma beyond it. A code counts as open only if the checker can lock from
the calibrated centre (CAL_RESULT / 2, rounded either way).

==========================================  ========================================================
Check                                       Rule
==========================================  ========================================================
State                                       STATUS state and cause, ready and fail ports
Codes                                       CODES, TRIMS and PATH equal the driven ports, fine
                                            range, mute, zero and idle_req low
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
Openings                                    OPENING[c] of every code within the model's noise band
Search start                                each code is first held at the calibrated centre for at
                                            least 16 cycles
Chosen code                                 middle of the longest run of equal best measured
                                            openings, and within noise of the model's best
Edges                                       EDGES_EVEN and EDGES_ODD within the model's noise band,
                                            clipped flags exactly at the rails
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
trims. The controls must never be unknown after reset.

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
openings          OPENING[c] of the 16 codes, 0 for a code that did not lock
checks, failures  Every check of case a, and the number that failed
trace             ``time_s``, ``state``, ``ctle_code``, ``trim_even``, ``trim_odd``,
                  ``trim_range``, ``path_code``, ``mute``, ``zero`` and
                  ``idle_req`` at every change, for a training plot
cpu_s             CPU seconds of the build and the simulation
================  ==================================================================

The trace takes the state from STATUS reads, so a state change is seen up to
three clk_1g cycles late, while the controls are seen within one clk_2g period.

Results
-------

The committed case file has no path DAC figures yet, so ``signoff sim
signoff/angus.toml logic --corner tt --out /work/runs/logic15/logic`` stops
with exit code 2 and names the three missing keys. The results below come
from ``python3 -m angus.logicbench --case
/work/runs/logic15/cases/logic_tt_standin.json --folder
/work/runs/logic15/logic_all2`` on 2026-12-21, on the RTL of commit 0620ea8.
The case file there is the committed one with stand-in figures added by
hand: a path LSB of 1.25 mV, a range of ±160 mV, and 3.38 mV rms of
quiet-input noise, the model's figure at tt. In it code 0 is closed, the
offsets are zero and the noise at the slicer with data is 11.1 mV rms. The
whole bench took 101 s (102 CPU s in the simulations).

====  ======  ======  ================================================  ==========
Case  Checks  Failed  End                                               Train
                                                                        cycles
====  ======  ======  ================================================  ==========
a     37      0       READY, code 14, trims −1 and 0, path 0            5770
b     16      0       FAIL, cause 2                                     396
c     39      0       READY, code 11, trims −1 and 0, path 1            4600
d     39      0       READY, code 10, trims −1 and 0, path 1, clipped   5770
e     39      0       READY, code 8, trims 0 and −1, path 0             6004
f     13      0       FAIL, cause 7                                     2146
g     38      0       READY, code 11, trims 0 and 0, path −33           5770
h     41      0       READY, code 12, trims −1 and −1, path 1           6017
i     14      0       FAIL, cause 4                                     305
j     14      0       FAIL, cause 1                                     379
k     37      16      FAIL, cause 10 (READY expected)                   583
l     13      0       FAIL, cause 8                                     413
m     13      0       FAIL, cause 8                                     413
n     18      0       FAIL, cause 10                                    583
o     18      0       FAIL, cause 9                                     566
====  ======  ======  ================================================  ==========

``cases = 15`` and ``failures = 16``, all from case k, which is a listed
miss. Its path offsets differ by 21 mV between the slicers, and neither
step can take a difference that only the live path shows: the trims are set
with zero high, and the path code moves both slicers together. The path SAR
centres the mean, which leaves −6.8 mV on the even slicer and 14.3 mV on the
odd one, and the odd slicer splits its decisions at −k (12.5 mV), so CAL
ends with cause 10.

In case a the trims of −1 and 0 and the path code of 0 leave −1.8 mV and
0 mV on the quiet input. In case g the path code of −33 takes the 40 mV of
stage 1, which the first step never sees, the trims stay at 0, and the kept
trims lie 0.9 mV from the eye's centre at code 11. On the RTL of commit
c09d87c, before the path step, the same case ended with both trims at the
rail (−64), the midpoint of edges that stage 1 had moved
(``/work/runs/logic15/base_logic``). In case n the path SAR runs on data and
the checks at ±10 codes find the decisions split. In case o the path SAR ends
at −128, and the majority is still high there.

Planted faults
--------------

``tests/faults/apply_midpoint.patch`` makes APPLY set each trim to the
midpoint of its edges again. Applied to an archive of commit 0620ea8
(``/work/runs/logic15/fault/copy2``, bench folder
``/work/runs/logic15/fault/logic2``, cases a and g on the stand-in case file,
2026-12-21), the bench reports ``failures = 4``: in both cases the trims
become −2 and −2 against CAL's −1 and 0 (case a) and 0 and 0 (case g).

``tests/faults/logic_tie_first.patch`` resolves a tie between equal best
openings to the first code of the run. Applied to an archive of commit
0620ea8 (``/work/runs/logic15/fault/tie_copy2``, bench folder
``/work/runs/logic15/fault/tie_bench2``, stand-in case file, 2026-12-21), the
bench reports ``failures = 23``, 16 of them from case k as without the
fault. The tie rule fails in cases a, c, d, e, g and h, which train on the
first code of a run of full openings (13 instead of 14 in case a, 6 instead
of 8 in case e).

What the bench does not cover
-----------------------------

The OVERRIDE, OVERRIDE_TRIMS, OVERRIDE_PATH and OVERRIDE_MODE registers,
the SETTLE and PATH_CHECK_DISTANCE writes,
the SEARCH and APPLY time-outs and the saturation of the error counts are not
exercised. A swap of the lower and upper clipped flags would pass, because
case d clips both edges and no case clips one alone. No case leaks data
through the zero-input mode, because the model's short is perfect, and no
case saturates a check at a rail. No case puts the path offset beyond the
top rail (+127), and the amplifier's scan mode is not in the model.
