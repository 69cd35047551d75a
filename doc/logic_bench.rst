Logic bench
===========

The logic bench runs the lane logic (``rtl/lane_logic.sv``) in Icarus under
cocotb, with the peak-distortion model in the place of the analog lane. The
testbench drives clk_2g at 2 GHz and, 30 ps after each falling edge, puts the
next eight transmitted bits of the periodic PRBS7 on dout. Each bit is the
slicer decision that ``angus.logic_model`` gives under the controls that the
logic drives at that moment (ctle_code, trim_even, trim_odd, trim_range and
mute), so the real calibration, code search and centring close their loops
around the model. The testbench reaches the registers through the APB port on
clk_1g, and it reads STATUS continuously while the lane trains.

The model decides bit n on the even slicer for even n and on the odd slicer
for odd n::

    v = (mute ? mute_leak : 1) * levels_v[ctle_code][n mod 127] + offset_v[slicer]
        + (mute ? 0 : stage1_offset_v) + trim_v[range][trim + 32] + noise
    decision = v > 0

The noise is Gaussian with the case file's ``noise_v_rms``, drawn from a numpy
Generator with the seed of the case, so every run of a case repeats exactly.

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

``angus.logic_model.load_case`` refuses a file with a missing key, a list of
the wrong length, a value that is not a finite number, codes out of order, a
trim table that does not rise strictly with its code, a negative noise or a
mute leak outside 0 to 1. The bench then stops with exit code 2.

Cases
-----

Each case has its own fixed seed and changes only the case data or register
settings, never the RTL. Cases b to i derive their data from whatever case
file is loaded.

====  =================================  ==========================================  ===========================
Case  Condition                          Data or register change                     Expected end
====  =================================  ==========================================  ===========================
a     Normal bring-up                    none                                        READY on a best code
b     Odd offset beyond the fine range   odd offset 150 mV, or 1.5 times the fine    FAIL, cause 2, odd
                                         range if that is more                       calibration at -32
c     Closed low codes                   codes 0 to 5 closed, unless already closed  READY, codes 0 to 5 left
                                         by 8 sigma                                  within 104 cycles each
d     Eye taller than the coarse range   every level scaled until the best code      READY, both edges of both
                                         clears both coarse rails by 4.5 sigma,      slicers clipped
                                         then by 15 % more
e     Equal openings                     codes 6 to 10 take the best code's levels,  READY on code 8
                                         the others 0.7 of theirs, noise off
f     Every code closed                  every code closed                           FAIL, cause 7
g     Stage-1 offset                     40 mV at the slicer input, mute low only    READY, trims within 2 fine
                                                                                     codes of the centring trim
h     Reset during SEARCH                rst_n low for 8 clk_2g periods once         no stale register, then
                                         SEARCH reaches code 6                       READY
i     CAL time-out                       CONTROL restart and hold, TIMEOUT_CAL 48,   FAIL, cause 4
                                         hold released
====  =================================  ==========================================  ===========================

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
the calibrated centre (CAL_RESULT / 4, rounded either way).

==========================================  ========================================================
Check                                       Rule
==========================================  ========================================================
State                                       STATUS state and cause, ready and fail ports
Codes                                       CODES equals the driven ports, fine range, mute low
Calibration                                 each CAL_RESULT within 2 codes of the code that cancels
                                            the slicer's offset
Openings                                    OPENING[c] of every code within the model's noise band
Search start                                each code is first held at the calibrated centre for at
                                            least 16 cycles
Chosen code                                 middle of the longest run of equal best measured
                                            openings, and within noise of the model's best
Edges                                       EDGES_EVEN and EDGES_ODD within the model's noise band,
                                            clipped flags exactly at the rails
Centring                                    each trim is 2 * (upper + lower) of its edges, saturated
Training time                               TRAIN_CYCLES within 4 cycles of the time the bench saw
Hold                                        READY or FAIL, with every control, steady for 2500
                                            cycles, longer than any time-out but SEARCH's
Errors                                      ERRORS_EVEN and ERRORS_ODD zero over that hold in READY
==========================================  ========================================================

A FAIL case checks the state, the cause, the ports, the training time and the
hold. The controls must never be unknown after reset.

Bring-up for the model bench
----------------------------

The model bench calls ``angus.logicbench.bring_up(case_path, folder,
seed=1)`` at every corner. It compiles the RTL in ``folder`` and runs case a
on the given file, which takes about 5 s. It raises
``logic_model.CaseError`` for a bad case file and ``LogicBenchError`` for a
build or a simulation that did not run, and otherwise returns a dict.

================  ==================================================================
Key               Value
================  ==================================================================
state, cause      STATUS at the end, for example ``"READY"`` and 0
ctle_code         Trained CTLE code
trim_even/odd     Fine trim codes after APPLY
trim_range        0 in READY
train_cycles      TRAIN_CYCLES, clk_1g cycles from reset release to READY or FAIL
openings          OPENING[c] of the 16 codes, 0 for a code that did not lock
checks, failures  Every check of case a, and the number that failed
trace             ``time_s``, ``state``, ``ctle_code``, ``trim_even``, ``trim_odd``,
                  ``trim_range`` and ``mute`` at every change, for a training plot
cpu_s             CPU seconds of the build and the simulation
================  ==================================================================

The trace takes the state from STATUS reads, so a state change is seen up to
three clk_1g cycles late, while the controls are seen within one clk_2g period.

Results
-------

The results below come from ``python3 -m angus.logicbench --case
logic_tt_provisional.json`` on the RTL of this revision. The real case file
has not been written yet, so that run used a provisional typical file: an
equation model of the 14 dB channel, two ideal zero-pole CTLE stages whose zero
sweeps from 18 to 1.4 GHz over the codes, a limiting amplifier of gain 2.5 with
a 14 GHz pole and a soft rail at 0.45 V, fine and coarse LSBs of 3.0 and 12.3 mV,
5 mV rms of noise, and offsets of 11 mV (even), -17 mV (odd) and 4 mV
(stage 1). Codes 0 to 6 are closed in it and the best inner eye is 382 mVppd
at code 11. The whole bench took 34 s (40 CPU s).

====  ======  ======  =========================================  ==========
Case  Checks  Failed  End                                        Train
                                                                 cycles
====  ======  ======  =========================================  ==========
a     24      0       READY, code 11, trims -6 and 2             3771
b     9       0       FAIL, cause 2                              372
c     26      0       READY, code 11, trims -2 and 4             3807
d     26      0       READY, code 11, trims -2 and -2, clipped   3771
e     26      0       READY, code 8, trims -4 and 4              3965
f     8       0       FAIL, cause 7                              1911
g     26      0       READY, code 11, trims -16 and -6           3577
h     28      0       READY, code 11, trims -4 and 6             3771
i     9       0       FAIL, cause 4                              305
====  ======  ======  =========================================  ==========

``cases = 9`` and ``failures = 0``. The training cycles are TRAIN_CYCLES;
in case i they count from the restart that set the hold. In case g the trims of -16 and -6 lie 0
and 2 fine codes from the trims that the model's noiseless edges give, and
leave 5.6 and 6.6 mV of residual offset. Cases a, c, g and h were also run with
ten other seeds each and passed every check.

Planted fault
-------------

``tests/faults/logic_tie_first.patch`` resolves a tie between equal best
openings to the first code of the run. Applied to a copy of the repository,
the bench reports ``failures = 3``: case d trains on code 10 of the clipped
run 10 to 12, and case e on code 6 of the run 6 to 10.

What the bench does not cover
-----------------------------

The OVERRIDE and OVERRIDE_MODE registers, the SETTLE register, the SEARCH and
APPLY time-outs and the saturation of the error counts are not exercised. A
swap of the lower and upper clipped flags would pass, because case d clips
both edges and no case clips one alone.
