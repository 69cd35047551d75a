Limiting amplifier
==================

Failures met while sizing ``cells/limiting_amp.sp`` and building its
testbench. The runs were ngspice decks with the cell's sizes as parameters,
and then the ``limiting_amp`` testbench at the four corners.

Gain grew with amplitude
------------------------

Symptom: in the first cut at tt the small-signal gain was 2.17, but 100 mV in
gave 263 mV out, 21 % above the linear value.

Cause: the feedback pair ran at gm/ID 14 (16 fins, 76 uA each). It sees the
full output swing and compressed before the gain pairs did, so the loop gain
fell as the signal grew and the closed-loop gain rose.

Fix: the feedback pair runs at gm/ID 7 (9 fins, 14 uA per fin), so it stays
linear over the output swing. The output at 60 mV in is now 0.96 to 0.97 of
the linear value at every corner, a mild compression.

Gain fell 2 dB at ss_hot
------------------------

Symptom: with a resistor into an ``nmos_lvt`` diode as the bias, the gain
was 8.8 dB at tt and 6.7 dB at ss_hot. A constant-gm bias (K = 4) in its
place still gave 9.3 dB and 7.3 dB.

Cause: at ss_hot the supply is 5 % lower and the resistors 15 % higher, so
each load drops more at the same current. The stage 1 output fell to 0.37 to
0.39 V, which left the stage 2 tail 0.10 V of drain voltage and cut its
current by 23 %. The same low node left the input pair at 0.1 V of drain voltage for an
input common mode of 0.52 V, where the gain fell a further 1.9 dB.

Fix: stage 1 has less drop (600 ohm, 0.48 mA, and a feedback tail of
0.25 mA). Its output now sits at 0.46 V at ss_hot, and the gain moves by
0.25 dB or less for an input common mode from 0.42 to 0.52 V. The gain at
ss_hot is still 1.5 dB below tt, because gm/ID falls at 100 C (see below).

Constant-gm bias moved with mismatch
------------------------------------

Symptom: with a delvtrand of 30 mV over the root of the fin count on the four
bias devices only, 24 seeds at tt spread the supply current by 22 % sigma
(0.46 of 2.11 mA). Through a 0.21 V load drop that is about 45 mV sigma of
output common mode.

Cause: the loop sets its current from a gate-voltage difference of about
90 mV across Rs. A few mV of mismatch between the two NMOS devices, or in the
PMOS mirror, moves that current by tens of percent. K = 16 with larger
devices still left 16 %.

Fix: the tails are mirrored from a resistor reference (3.6 kohm into a 32-fin
diode). The same 24 seeds on every device now spread the current by 6.5 %
sigma. The resistor reference does not track gm/ID over temperature, so the
gain at ss_hot is 7.3 dB against 8.8 dB at tt. That is below the 8 dB aim at
ss_hot and is left as it is, because a common mode that wanders by 45 mV per
die would reach the slicer pair.

Pulse cursors could not be read
-------------------------------

Symptom: the first testbench run failed at the measure that looked for the
time of the pulse maximum. It found no crossing, so every cursor after it was
void.

Cause: with about 30 GHz of bandwidth the 62.5 ps pulse has a flat top with a small
overshoot, so its maximum is touched at one sample and never crossed.

Fix: the pulse centre is taken halfway between the output's two
half-amplitude crossings, and the main cursor and the cursors one UI either
side are read there. The delay is taken against the centre of the input
pulse, found the same way, because the 2 ps edges move the input centre 1 ps
from the nominal value first used.

Output short alone left a large leak
------------------------------------

Symptom: the first zero-input short was a transmission gate across the
outputs only. At tt, 32 PMOS fins left 52 % of a +50 mV input offset between
the outputs, and 256 fins still left 12 % while the 3-dB bandwidth fell from
33.1 to 27.3 GHz.

Cause: the short lowers the output resistance of stage 2, which also lowers
the loop gain of the active feedback. The closed-loop gain therefore falls
about 2.8 times less than the output resistance, the factor 1 + 1.8 that the
loop had taken off.

Fix: a second short across the stage 1 outputs. It leaves about 1/14 of the
offset ahead of stage 2, so the two shorts multiply. With 216 and 108 fins
the leak is 1.1 to 1.6 % at the four corners.

Stage 1 short alone raised stage 2's offset
-------------------------------------------

Symptom: with the stage 1 short alone (64 fins), a 10 mV delvtrand on one
stage 2 device gave 29.2 mV between the outputs with zero high against
12.9 mV with zero low.

Cause: the feedback pair's differential current flows through the stage 1
short, so the loop opens and stage 2's own offset sees its open-loop gain.

Fix: the output short stays. Both together leave 18 % of stage 2's offset,
which is about 0.7 mV σ at the slicer input.

NMOS half of the transmission gate carried little
-------------------------------------------------

Symptom: replacing the NMOS fins of both transmission gates by as many PMOS
fins (216 and 108 PMOS fins against 192 + 24 and 96 + 12) cut the input leak
by 11 to 16 % at the same bandwidth at every corner.

Cause: the outputs and the stage 1 outputs sit at 0.45 to 0.49 V, so an NMOS
switch with its gate at vdd has only 0.20 to 0.25 V of gate drive. One
``nmos_slvt`` fin passes 0.17 (ss_cold) to 0.38 (tt) of the current of one
``pmos_slvt`` fin with its gate at 0 V.

Fix: both shorts are PMOS alone, gated from zero_b.

Pulse cursors read with zero rising
-----------------------------------

Symptom: after the zero source was added to the testbench, the pulse main
cursor at tt read 32 mV against 55 mV before.

Cause: zero rose at 100 ps, inside the 600 ps pulse transient, so the pulse
was shorted.

Fix: zero rises at 700 ps and falls at 1.7 ns, after the pulse transient
ends, and the zero-mode transient runs to 2.7 ns.

Zero-mode figures void or at the window's end
---------------------------------------------

Symptom: the first zero-mode figures failed with 'vector not available', and
then the settling times read 999.75 ps, the whole window.

Cause: each ``op`` opens a new plot, so vectors made after one analysis were
gone in the next. The transient also took the input from the source's pulse
function, which read 0 V, instead of its DC value of +50 mV, and the window
for zero high ran 5 ps into the falling edge.

Fix: levels pass between analyses as ``set`` strings, the pulse levels are
altered to 50 mV for the transient, and the zero-high window ends where the
falling edge starts.

Scan mode with the feedback pair off compressed
-----------------------------------------------

Symptom: the first scan mode turned the feedback tail off and degenerated
stage 1 to a gain of 1.3 to 1.9. Over +-200 mV of output it departed from
linear by 22 % at tt and 16 % at ss_cold, and the output common mode moved by
10 to 14 mV.

Cause: without the loop, stage 2 is a bare pair that swings 44 % of its tail
current for 200 mV out. Alone, at 0.48 V in, it compresses by 6.6 % at tt and
12.5 % at ss_hot at that level. The stage 1 loads also lost the feedback
tail's 0.25 mA, so x_p and x_n rose.

Fix: the feedback pair stays on in scan mode.

Stage 1 degeneration alone compressed at ss_hot
-----------------------------------------------

Symptom: with the feedback at full strength and a 400 ohm source resistor,
the scan mode was within 3.5 % at tt but 8.4 % off at ss_hot over +-200 mV of
output.

Cause: for a given output the loop fixes the stage 1 current swing, which was
60 % of the stage 1 tail at ss_hot. Stage 1 compressed by 6.1 %, and a larger
source resistor did not help, because the swing does not depend on it.

Fix: in scan mode 26 of the 80 feedback tail fins move into stage 1. That
lowers the swing in two ways (more tail current, and a weaker loop that
raises the transimpedance), and the feedback pair's expansion now cancels
the rest. The error is -4.1 to +3.0 % at 200 mV over the four corners.

Resistive feedback in scan mode made it worse
---------------------------------------------

Symptom: cross-coupled resistors of 1.5 or 3 kohm from the outputs to the
stage 1 outputs, switched in with scan, gave 9 to 32 % of compression at
ss_hot.

Cause: shunt feedback through a resistor loads the stage 1 outputs, so its
loop gain stays below stage 2's gain of about 2.8, while the lower
transimpedance raises the stage 1 current swing.

Fix: no resistive feedback. The loop stays with the feedback pair alone.

Large source short peaked the scan response
-------------------------------------------

Symptom: with a 1024-fin source short, which cost 0.1 dB of full gain, the
scan response rose by 1.4 dB from 1 to 9 GHz, and by 2.2 dB at its peak.

Cause: the short's junction area loads the stage 1 sources when it is off,
and with the 600 ohm source resistor that is capacitive degeneration. A code
search on such a response would favour less CTLE peaking than the full-gain
path needs.

Fix: a 256-fin short, which leaves the scan response within 0.05 dB of flat
to 9 GHz at tt, and a 70-fin input pair in place of 64 fins, which makes up
the 0.38 dB that the smaller short takes at full gain. The input capacitance
rises by about 0.15 fF per side.

Scan settling read across the zero pulse
----------------------------------------

Symptom: the first scan settling figure read 1579 ps at tt.

Cause: the scan transient ran from 0 to 4.2 ns, while the bench's zero source
is high from 0.7 to 1.7 ns, so the zero short was measured as part of the
scan mode.

Fix: scan rises at 2 ns and falls at 4 ns, after zero has fallen, and the
transient runs to 6 ns. The figures are now 74 to 193 ps.

Scan pass over every code doubled the AC deck
---------------------------------------------

Symptom: a second AC pass with scan high at each of the 16 codes raised the
AC deck from 10.8 to 58.5 CPU s at tt, and a pass at one code still added
7 CPU s.

Cause: each scan-mode analysis needed gmin stepping (3.6 CPU s at tt),
because the deck is seeded with the full-gain levels of scan_b and of the two
switched mirror gates. A scan-mode AC run that converges directly costs
about 0.5 CPU s.

Fix: one scan-mode AC run at code 8 in its own deck, seeded with those three
nodes at their scan-mode levels, which converges directly in 0.7 CPU s. Each
code's scan pulse is its full-gain CTLE response times the ratio of the
scan-mode slicer input to the full-gain CTLE output at code 8. Against the
pass at every code, no sample of any code's pulse moved by more than 0.14 mV,
0.03 % of its main cursor. The amplifier's own ratio of output to input,
without that cross term, missed by up to 1 %, because the amplifier loads the
CTLE differently in the two modes.
