Path offset DAC
===============

Failures met while sizing ``cells/path_dac.sp`` and building its testbench.
Every run was the ``path_dac`` testbench (or the ``ctle`` testbench, where
named) under ``signoff sim`` at the corners given.

The range did not hold over the corners
---------------------------------------

Symptom: with the reference current taken from vdd through a resistor into
the sink diode, the nearer end of the range was 153.8, 160.0, 181.7 and
203.6 mV at ss_hot, ss_cold, tt and ff_cold. Scaled so that ss_hot reached
160 mV, the mean step at ff_cold was 1.67 mV and at tt 1.51 mV.

Cause: the limiting amplifier's gain falls from 2.77 at tt to 2.32 at ss_hot
and rises to 2.97 at ff_cold, mostly with temperature, while the resistor
reference follows the supply instead.

Fix: the reference is a weak-inversion beta multiplier, whose current rises
with absolute temperature. The spread fell from 33 % to 19 % (161.8 to
191.7 mV), and the largest mean step is 1.51 mV at ff_cold.

A DC sweep over the code took 3 minutes a corner
------------------------------------------------

Symptom: a DC sweep of one source, decoded into the eight bits by B sources,
needed dynamic gmin stepping at all 256 points and took 194 CPU s at tt. With
the bits ramped over quarter-code steps the sweep stopped at code -101, where gmin and source stepping both failed.

Cause: the kit's BSIM-CMG cards take unlimited Newton steps, so a bit that
jumps by vdd sends Newton away from the previous point's solution.

Fix: the testbench finds operating points at the ends, the major carry and
each bit alone, builds every code's amplifier input from the single-bit
points, and reads the amplifier's compression from one smooth sweep of a test
current. A corner takes about 6 CPU s, and the composed DNL agrees with the
full sweep's to 0.005 LSB at tt.

The first composition counted the DAC's own load twice
------------------------------------------------------

Symptom: composed from the bit currents, the ends missed the simulated ones
by 6.3 mV at tt.

Cause: each bit's measured current already held the change in the PMOS
sources' current with the output voltage, and the swept transfer, taken with
the DAC in place, held that load again.

Fix: the bits are composed as voltages at the amplifier's input, where the
front end is linear. The ends now agree to 0.002 mV at tt.

The switches loaded the CTLE outputs
------------------------------------

Symptom: with the switch gates at vdd, the ``ctle`` testbench at tt gave
12.38 dB of peaking against 14.47 dB without the DAC, and 12 codes whose step
did not settle.

Cause: with vdd on its gate an on switch sat in triode, so each output saw the
large sink drains through it. An AC run of the DAC alone showed 1.1 kohm to
ground at 8 GHz and 310 fF at low frequency on each output, and the slow
tail node added a long settling tail to every step.

Fix: the switch gates swing to ``vcas``, about 0.55 V, from inverters supplied
by that node, so every on switch is saturated and cascodes its sink. Each
output now sees about 6.6 kohm and 5 fF at 8 GHz, and no code fails to
settle.

The cascode level starved the reference mirror
----------------------------------------------

Symptom: with ``vcas`` taken from a diode stacked on the reference diode, the
nearer end fell to 124.7 mV at ss_cold and 142.1 mV at ss_hot.

Cause: the PMOS copy of the reference then had to drive a node at 0.55 V and
ran out of drain voltage.

Fix: ``vcas`` has its own branch, a resistor from vdd into the lvt diode over
a copy of the reference diode.

The largest sinks ran out of drain at ss_hot
--------------------------------------------

Symptom: at ss_hot the composed DNL reached -0.68 LSB and the composition
missed the simulated ends by 1.2 mV.

Cause: the PTAT current is 25 % higher at 100 C, so each source resistor
carried about 0.2 V and the largest sink kept only 0.1 V of drain at full code,
where its current fell with the output voltage.

Fix: the source resistors carry 0.125 V at tt. The units grew from 64 to 96
fins, so that a unit keeps 2.0 % sigma of current and the major carry stays
monotonic at 3 sigma. The DNL at ss_hot is now -0.52 LSB.

The major carry left 3 sigma under mismatch
-------------------------------------------

Symptom: with 96-fin units, a check of the cell alone over 200 delvtrand
seeds at tt (outputs held at 0.46 V) gave the step from code -1 to 0 a DNL
sigma of 0.376 LSB, and one seed at -1.075 LSB, not monotonic. The estimate
from the sinks' fin counts alone was 0.32 LSB.

Cause: the same check with mismatch on the sinks alone gave 0.308 LSB, and on
the switches alone 0.176 LSB. A switch's threshold sets its tail voltage, and
so its sink's drain voltage, and the sinks at 20 nm keep a finite output
resistance.

Fix: the units grew to 192 fins (128 fins still left 0.347 LSB), which gave
0.292 LSB at tt. Doubling the switches
of bits 6 and 7 instead, to halve their share, lowered those two tails against
the other bits' and moved the major carry by +0.52 LSB at tt and +2.78 LSB at
ss_hot (nominal, no mismatch), so the switches keep one density on every large
bit.

The major carry failed under mismatch at ss_hot
-----------------------------------------------

Symptom: the same check at ss_hot, with 192-fin units, gave the major carry a
DNL sigma of 1.07 LSB, and 68 of 200 seeds were not monotonic.

Cause: ``vcas`` came from a resistor into the replica diode. At ss_hot that
current is lower (supply 0.665 V, resistors 15 % higher) while the PTAT
reference is 25 % higher, so the replica sat 46 mV below nbias and the
largest sink kept only 0.05 V of drain. Its output resistance was then low,
and each switch's threshold moved its sink's current.

Fix: the replica takes its own PMOS copy of the PTAT reference, so it follows
nbias, and ``vcas`` is one rvt gate drop at about 2 uA above it. The largest
sink keeps 0.09 V at ss_hot and 0.18 V at tt. Over 200 seeds at ss_hot the
sigma fell to 0.41 LSB, with 3 seeds not monotonic (worst -1.17 LSB), so the
3-sigma aim is still missed there. At tt it is 0.27 LSB with none. A larger lift (Rcas 40k)
raised the output conductance that each output sees at 8 GHz at tt from 167
to 298 uS, so the lift stops at 60k, at 238 uS.

A held path code drifted with temperature
-----------------------------------------

Symptom: the offset bench at ss_hot with CAL run at 0 C, its trims and path
code then held at 100 C, gave a residual against the eye's centre of up to
28.4 mV over 32 seeds, and 17.0 mV at ss_cold with CAL at 100 C, against the
12 mV row. At its own temperature every slicer stayed within 3.2 and 5.2 mV
(``python3 -m angus.offset --corner C --jobs 2``, run folders
``/work/runs/held/base_ss_hot`` and ``base_ss_cold``, 2026-12-22).

Cause: the PTAT reference made the step at the slicer input rise from 1.349
to 1.588 mV a code from 0 to 100 C at ss, while the largest path offsets fell.
These are the current mismatches of the CTLE's split tails and NC tails,
whose transconductance at a fixed current falls with temperature, so their
offset at the slicer input falls by about a third. The amplifier's own offset
falls with its gain, by about 14 %. A DC sensitivity run of every CTLE and
amplifier device at 0 and 100 C at ss (scratch script
``/work/runs/held/sens/sens.py`` with ``an.py``, mismatch-free path, 10 mV on
one device at a time) put the drift of a held code at 15.8 mV sigma at the
slicer input with the PTAT step, and at 3.0 mV at its least, for a step that
falls to 0.72 of its cold value.

Fix: the reference is a threshold over a resistor, an lvt device of 24 fins
at about 0.3 uA per fin across 28 kohm, whose current falls with
temperature. The step at the slicer input falls from 1.828 to 1.404 mV from
ss_cold to ss_hot (0.77), and the held residual is 9.59 mV at ss_hot and
7.64 mV at ss_cold (run folders ``/work/runs/held/r108_C``). Other device
types and fin counts of the same circuit gave 0.76 to 0.83; a steeper slope
needs a device deeper in weak inversion, whose current then depends more on
its threshold. The range at ss_hot sets the current, so the cold corners now
carry more: the range runs from 178.5 mV at ss_hot to 256.5 mV at ff_cold,
and the step from 1.40 to 2.02 mV.

The larger current loaded the CTLE
----------------------------------

Symptom: with the new reference and the sinks' source resistors still
dropping 0.15 V at tt, the ``ctle`` testbench's step at code 0 settled in
567 ps at tt and 647 ps at ff_cold, against 381 ps at tt before and the
testbench's limit of 750 ps, and the CTLE lost 0.2 to 0.3 dB of peaking at
tt, ss_cold and ff_cold.

Cause: an AC run of the DAC alone at tt, its outputs held at 0.471 V, gave a
conductance at each output that rose from 77 uS at 1 MHz to 288 uS at 8 GHz,
against 60 and 213 uS before. Above the pole of each large sink's drain the
tail node is held, and the on switch's own output conductance loads the
output. That conductance grows with the current and falls fast with the
switch's drain voltage, which was about 0.17 V at tt.

Fix: every source resistor drops 0.10 V at tt (108 kohm a unit), and ``vcas``
follows, so the switches gain about 50 mV of drain and the sinks keep at
least 0.10 V at ss_hot. The conductance at 8 GHz fell to 201 uS (56 uS at
1 MHz), the step settles in 333 ps at tt and 406 ps at ff_cold, and the
peaking is within 0.14 dB of what it was at every corner. The cost is
matching. A unit's current moves about 7.6 % for 10 mV of threshold against
6.6 %, and over 200 seeds of the cell alone (scratch script
``/work/runs/held/mc/mc.py``) the major carry's DNL sigma is 0.31 LSB at tt
and 0.43 LSB at ss_hot, against 0.27 and 0.42, with 1 and 5 seeds not
monotonic against 0 and 3.

The new reference stopped the start-up bench at two crossings
-------------------------------------------------------------

Symptom: with the threshold-over-resistor reference, ``make crossed`` could
not run the ``termination_startup`` testbench at ss_cold with the passives at
0.85 and at ff_cold at 100 C with the passives at 1.15. The power-up
transient stopped with a time step too small at 0.17 us, while the supply
was still ramping, where the cells before it ran. Every locked corner ran.

Cause: the reference's loop runs through the PMOS mirror with positive
feedback until ``Nsense`` takes over, so while the supply ramps it starts in
a step that the integration could not follow.

Fix: 100 fF from ``pgate`` to vdd slows the loop, and both crossings run
(``signoff sim build/crossed/crossed.toml termination_startup``). A
capacitor from ``sense_drain`` to vss alone fixed one crossing of the two.
At the locked corners the DC and AC figures stay the same, and the pad
common mode settles within 5 us of where it did.
