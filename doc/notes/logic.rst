Lane logic
==========

Failures met while building ``rtl/``, its reset test and its synthesis.

An all-zero stream would have locked the checker
------------------------------------------------

Symptom: while the checker's unit test was written, a stream of zeros was
worked through by hand, and it passed every comparison.

Cause: the zero history predicts zeros under b[k] = b[k-6] xor b[k-7], so a
slicer stuck low (a muted or dead input) would have locked the checker and
scored a closed code as error-free.

Fix: a word only counts as clean when the history is not zero. Once locked,
the checker runs on its own prediction, which never reaches zero. The unit
test feeds 60 words of zeros and 60 of ones and asserts that neither locks.

The checker instance could not be named checker
------------------------------------------------

Symptom: Verilator stopped with a syntax error at the checker's instance in
the top.

Cause: ``checker`` is a SystemVerilog keyword.

Fix: the instance is named ``check``.

Icarus refused a bit of a variably indexed packed array
-------------------------------------------------------

Symptom: ``iverilog -g2012`` stopped with "Array index expressions must be
constant here" at ``openings[best_code][OPENING_WIDTH]``, and printed
"constant selects in always_* processes are not fully supported" for the
OPENING page decode in the read multiplexer.

Cause: Icarus cannot take a constant bit select after a variable index in a
continuous assignment, and handles constant part selects of paddr inside
``always_comb`` only partly.

Fix: the entry is first assigned to a signal of its own, and the page and
index of paddr are continuous assignments outside the ``always_comb``.

An incomplete always_comb gave a loop, not a latch
--------------------------------------------------

Symptom: a test module with ``if (enable) q = d;`` inside ``always_comb``
synthesised without any latch cell, and only a "found logic loop" warning
appeared in the log.

Cause: read_slang builds such a block as a multiplexer that feeds its own
output back, where ``always @*`` gives a ``$dlatch``.

Fix: ``make synth`` runs ``check -assert`` after ``synth``, which fails on the
loop, as well as selecting for latch cells before mapping and looking for
latch cells in the mapped statistics. Both forms are tests.

The check after mapping saw every cell output as undriven
---------------------------------------------------------

Symptom: ``check -assert`` after ``abc`` reported 69 problems, all "used but
has no driver" on wires driven by ASAP7 cells.

Cause: the Liberty cells are not loaded as modules, so the check does not know
their output pins.

Fix: the check runs once, before mapping. After mapping, the statistics are
searched for latch cells.

A delayed PRBS passes the checker (left as it is)
-------------------------------------------------

Observation: with a synthetic case file whose first post-cursor at code 0
was larger than its main cursor, the slicers returned the previous bit at
every decision. The checker locked on that stream and the search scored the
code with an opening of one coarse code, where the slicer model, which
compares each decision with its own transmitted bit, expected zero.

Cause: a one-bit delay of PRBS7 is PRBS7 at another phase, and a
self-seeding checker has no word alignment to tell them apart.

Not changed: the search works as specified. A real code would need a first
post-cursor larger than the main cursor plus every other cursor, and the
model's best phase, which maximises the inner eye, would then sample that
cursor as the main one.

The eight fail causes filled the cause field
--------------------------------------------

Symptom: the new cause for an input that is not quiet had no code, because
causes 0 to 7 already used every value of the 3-bit field.

Cause: the field was sized for the causes of the first design.

Fix: the cause is 4 bits wide (CAUSE_WIDTH in ``lane_pkg``), and the new cause
is 8. STATUS[7] was spare, so the cause takes STATUS[7:4] and the locked and
clipped flags keep their bits. The sequencer, the register block, the bench's
STATUS decoder and the documents read the wider field.

The 7-bit trims no longer fit the CODES and OVERRIDE registers
--------------------------------------------------------------

Symptom: the CTLE code and two 7-bit trims take 18 bits, and a register holds
16.

Fix: CODES and OVERRIDE keep the CTLE code, and the trims move to TRIMS (0x0E)
and OVERRIDE_TRIMS (0x0F), packed as CAL_RESULT and the EDGES registers pack
them (even in [6:0], odd in [13:7]). CODES also shows trim_range, mute and zero
as driven, so that one read gives every level of the analog controls.

Eight path codes missed the quiet check's rule at every corner
--------------------------------------------------------------

Symptom: the path step's check at ±8 codes (10 mV with a path LSB of
1.25 mV) lay below three times the quiet input's noise plus one LSB at
every corner, so a quiet slicer near the check's edge would have split its
decisions and failed a normal bring-up with cause 10.

Cause: the quiet-input noise at the slicer is 2 mV at the pads through code
0's main-cursor gain and the amplifier, 3.06 to 3.60 mV rms over the
corners, so the rule asks for 8.3 to 9.6 LSB.

Fix: PATH_CHECK_DISTANCE resets to 10 path codes (12.5 mV), the least
default that meets the rule at every corner. It must be checked again against
the LSB that characterisation measures for the path DAC.

Slicers whose live offsets differ fail the path check
-----------------------------------------------------

Symptom: case k of the logic bench (path offsets of −12 mV on the even
slicer and 9 mV on the odd one) ended in FAIL with cause 10 instead of
READY, on a quiet input.

Cause: step 1 trims each slicer with zero high, where no path offset is
seen, and the path DAC moves both slicers together, so the 21 mV by which
the slicers' offsets differ on the live path is left split between them. The
path SAR centres the mean, leaving −6.8 and 14.3 mV, and the odd slicer
splits its decisions at −k (12.5 mV). Before the trims were kept, APPLY
centred each slicer on its own edges and took the difference.

Fix: none yet, and case k stays in the bench as a listed miss. A difference
between the slicers that only the live path shows (their input common mode
or kickback on the amplifier's outputs, for example) must stay well under
k × LSB less three times the noise, which the offset bench's seeds can
confirm, or CAL needs a step that trims each slicer on the live quiet input.
Note that cause 10 then names the input although the input was quiet. With
the path DAC's larger step of a later build (1.82 mV at tt) the check at ±10
codes lies 18 mV out, so the case now reaches READY and leaves −6.7 and
14.8 mV on the quiet input, which the case's own check on that residual
fails.

The path step's sum of both counts missed the word period
---------------------------------------------------------

Symptom: the first flow run with the path step (``signoff sim
signoff/angus.toml flow --corner tt --out /work/runs/logic15/flow``) left
a setup slack of −63.4 ps at the slow corner after clock tree synthesis, on
the path from the word register to ``calibration.phase``, and repair after
global routing stayed at −92.8 ps on ``calibration.path_trial[0]``. The run
was stopped there.

Cause: each SAR step was judged on the cycle of its last word, so the word
passed through both slicers' bit counts, their accumulators, the sum of both
and the majority compare into the trial code and the phase within one word
period. The slicer step alone had left 16.3 ps.

Fix: each step is judged a cycle after its last word, from the registered
counts, so that the word only reaches the accumulators within a cycle. Every
step takes 17 cycles instead of 16, with the same 8 cycles of wait and 8
counted words after the trial code is set, and CAL takes 334 cycles.
The flow then met every row (``signoff sim signoff/angus.toml flow --corner
tt --out /work/runs/logic15/flow2`` on commit 0620ea8, 2026-12-21): setup
slack 36.7 ps and hold slack 44.7 ps at the slow corner, 176.5 ps and
14.2 ps at the fast corner, no route violations, with the worst setup path
now in the sequencer's state cycle counter.

A search on the inner opening over-equalised
--------------------------------------------

Symptom: the search scored each code by the smaller of the two slicers'
error-free trim ranges. At full gain the limiting amplifier flattens that
opening from about code 7, the tie rule took the middle of the plateau
(codes 11 to 14), and the model's eye width on the 1e-12 contour lost 0.08
to 0.15 UI against the widest code (design review, M4). The model shows that
scoring on a linear eye (the amplifier's scan mode) does not mend it alone:
there the inner opening at the best phase goes on growing until about code
13, while the eye width peaks at a middle code.

Cause: the inner opening is the main cursor less the residual ISI, h0 − S,
and the CTLE's peaking raises h0 faster than it adds ISI well past the code
of least ISI. The eye width follows the ISI against the main cursor.

Fix: the search also finds each slicer's outer edges, where the last sent
zero is still decided zero and the last sent one still one, and scores a
code by its openings over its spans, which follows (h0 − S) / (h0 + S) and
peaks next to the widest code. The ratio is compared by cross-multiplication,
and a code with an edge at a rail ranks below every unclipped code, because
its span is cut short and its ratio inflated. A code that locks takes 613
cycles of the search instead of 331.

make synth stopped once the area passed 1000 µm²
------------------------------------------------

Symptom: with the outer edges in the search, ``make synth`` wrote its
netlist and statistics and then failed without a message.

Cause: Yosys prints the cell area in the statistics' cell count line in
exponent form once it reaches 1000 µm² (``7672 1.21E+03 cells``), and the
Makefile's pattern for that line took only digits and a point. The unit test
read the line with the same pattern.

Fix: both patterns take the exponent form. The figures are unchanged.

The error counts missed setup at the slow corner
------------------------------------------------

Symptom: with the ratio search, the flow with its reduced run time
(``signoff sim signoff/angus.toml flow``, ``/work/runs/lead/flowmerge``)
routed with no violation but left −23.1 ps of setup slack at the slow corner,
on the path from the checker's history to ERRORS_ODD. Other paths of the
search's brackets and the trim outputs sat between 1 and 25 ps.

Cause: the error counts added each word's mismatch count in the cycle of the
word, behind the prediction's XNOR tree, the bit count and a 16-bit
saturating adder. The larger block moved the checker's cells apart, and the
flow repaired timing to zero slack before routing, so the routed parasitics
took the path past setup.

Fix: the counts add the registered per-word counts one cycle later, and a
clear drops the word of its cycle one cycle later too, so every count is the
same. The flow repairs to 60 ps of setup slack before routing
(``SETUP_SLACK_MARGIN``). That margin was later dropped, when the logic was
restructured so that the repairs have no setup work (Flow notes, "The timing
repair never converged").
