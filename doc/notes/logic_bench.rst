Logic bench
===========

Failures met while building the logic bench (``angus/logicbench.py``,
``angus/logic_model.py`` and ``tests/logic``) against the lane logic.

A case with no checks printed pass
----------------------------------

Symptom: the first run of case a printed ``pass, 0 checks``.

Cause: cocotb 2 returns a ``Logic`` object, not a ``LogicArray``, for a
one-bit port, so ``to_unsigned()`` raised in the dout driver. An exception in a
background task ends the cocotb test, and the result file was still written,
with an empty list of checks.

Fix: every port is read with ``int()`` after ``is_resolvable``. The bench now
adds a failed check when cocotb reports the test as failed and when the
scenario did not reach its end, so a case cut short is a miss.

CONTROL.hold did not hold
-------------------------

Symptom: in case i, STATUS read SETTLE after the bench had set CONTROL.hold.

Cause: hold keeps the sequencer in RESET only while it is there. The bench set
it a few cycles after reset release, when the sequencer had already entered
SETTLE.

Fix: the bench writes restart and hold together, which returns the sequencer
to RESET and keeps it there while TIMEOUT_CAL is written.

TRAIN_CYCLES looked stale after a reset
---------------------------------------

Symptom: in case h, TRAIN_CYCLES read 65 just after the reset in SEARCH,
against a limit of 64.

Cause: the bench read it last of 21 registers, about 65 cycles after release.

Fix: the bench reads TRAIN_CYCLES first and compares it with the cycles since
release, within 4.

A late STATUS read undid READY in the trace
-------------------------------------------

Symptom: the training trace ended in APPLY, after its READY entry.

Cause: the STATUS poller had a read in flight when ready rose, and that read
returned the state from before the edge.

Fix: a read that completes after polling has stopped is dropped, and the end
state is recorded at the edge of ready or fail.

The committed case file still held 6-bit trims
----------------------------------------------

Symptom: with the 7-bit model, ``load_case`` refused
``tests/cases/logic_tt.json`` with "missing key(s) slicer_noise_v_rms,
slicer_offset_v", and its trim tables held 64 codes against the 128 needed.

Cause: the file was written by the model bench before the trim DAC gained
its seventh bit, and it cannot be rewritten from the transistors while the
slicer and trim DAC cells are being redesigned.

Fix: ``python3 -m angus.logic_model widen`` extends each table to codes −64
to 63 by the rule of ``angus.model.trim_table`` (one mean LSB a code beyond the
measured codes), adds zero own offsets and the model's 1 mV own noise, and
says so in the file's ``generator`` field. ``make case`` replaces the file
once the cells settle. The widened fine range (−185 to 182 mV in 2.9 mV
steps) is twice the span of the present 7-bit cell.

The clipped and ties cases stopped testing anything under the ratio
--------------------------------------------------------------------

Symptom: with the search scoring opening over span, case d (every level
scaled until the best code clipped) and case e (five codes at the best
code's levels, the others at 0.7 of theirs) no longer separated a correct
search from a wrong one.

Cause: a ratio does not change when the levels are scaled, so case e's other
codes kept their ratios, and case d clipped every code alike, where the rule
to be tested is that a clipped code ranks below an unclipped one.

Fix: case d scales only the scan levels of the best code and the codes above
it, so that the codes below stay unclipped, and case e gives the other codes
one extra post-cursor of 0.1 of their peak level, which lowers their ratios.
Both derivations check their property on the model and refuse a case file
that does not have it.

Case p's eyes were first sized in volts
---------------------------------------

Symptom: the unit test of the derived cases refused case p on its typical
case, whose inner openings came out as 6, 6, 6, 9, 10, ... coarse codes
instead of rising at every code.

Cause: the inner eyes were set from 20 to 76 mV, which the case file's
3.1 mV coarse step resolves but the test's 12 mV step does not.

Fix: the eyes are set as shares of the coarse range (0.1 to 0.38 of it), so
that the inner opening rises by about two coarse codes a code and the widest
span stays inside the rails on any case file.
