Phase interpolator
==================

The phase interpolator places a clock anywhere in the 125 ps period of the
bench's four 8 GHz phases, in 128 steps of 0.977 ps. Two instances of
``cells/phase_interp.sp`` serve the lane. The data interpolator clocks the
even data slicer on out_p (0 degrees) and the odd one on out_n (180 degrees).
The edge interpolator runs at the data code plus 32 plus the edge offset
register, so its out_p (90 degrees) clocks the even edge slicer and out_n
(270 degrees) the odd one, and its outputs also clock the data demux's first
rank, retiming rank and dividers.

Design
------

The code pins drive a static CMOS decoder. c6:c5 choose the quadrant, and in
quadrants 1 and 3 the five weight bits are inverted before they are decoded,
so a quadrant boundary moves only one unit and never the whole thermometer.
The reflected weight is split into rows (two bits) and columns (three bits),
and one gate for each unit forms its thermometer bit from a row and a column
signal. Each of the 32 unit cells is a 12.5 uA current source with two
switches, one to the tail of the even pair and one to the tail of the odd
pair. A unit goes to the odd pair when the reflected weight exceeds its
index, and unit 31 follows c5. Transmission gates choose the clock of each
pair, so the sign of each phase is set at the pair's gates and no switch sits
in the 0.4 mA current path.

============  ===============  ================  ==========================
Code          Even pair takes  Odd pair takes    Units on the odd pair
============  ===============  ================  ==========================
0 to 31       ck_0             ck_90             weight
32 to 63      ck_180           ck_90             32 - weight
64 to 95      ck_180           ck_270            weight
96 to 127     ck_0             ck_270            32 - weight
============  ===============  ================  ==========================

Weight is c4:c0. The output moves later by one step for each code, and code
127 wraps to code 0 by one step.

Both pairs switch fully on the rail-to-rail clocks, so the current into the
750 ohm loads is a staircase. Two poles smooth it, the load with 30 fF (25 ps)
and a 4 kohm, 8 fF section (32 ps). The mixed signal at the filter is then
close to a sine, which is what makes the crossing interpolate rather than
step. Three resistor-loaded pairs amplify it until its edges are steep, and
only then is it converted to CMOS levels. Each side is AC coupled into an
inverter biased at its own threshold by 25 kohm, so the crossing is taken at
the signal's mean whatever the corner. An inverter stage and the output
drivers follow, each with weak cross-coupled inverters between the two
sides, which hold out_p and out_n complementary and their duty cycle near
50 %.

The bias mirror takes 25 uA from a 14.5 kohm resistor, so the unit current
follows (vdd - VGS) / R while the load drop follows (vdd - VGS), and the swing
at the mixing node stays near 0.3 V at every corner.

Ports
-----

==============  =========  ==========================================================
Port            Direction  Description
==============  =========  ==========================================================
ck_0, ck_90     input      Bench clocks at the pins, CMOS levels, 8 GHz
ck_180, ck_270  input      Their complements
c0 .. c6        input      Static code from the logic, CMOS levels, c0 least significant
out_p           output     CMOS clock, rising at the code's phase
out_n           output     Complement of out_p
vdd, vss        supply     0.70 V
==============  =========  ==========================================================

Each output is sized for one StrongARM clock, seven latch clock pins and a
divider clock, about 4 fF, with a margin of two.

Operating point
---------------

The input stages sit at their own threshold at any DC input, so the
cross-coupled pairs decide the outputs at the operating point. The cell
guesses out_p low and out_n high, which puts the slicer on out_p in reset and
the one on out_n in evaluation. The decoder and the mixing path depend on the
code and on the clock levels, so a deck that includes the cell adds guesses
for them from ``angus.interp.decoder_nodesets(instance, code, vdd)``, and
guesses the StrongARM on out_n at its balanced evaluation (both outputs at
0.473 vdd, the inner nodes at 0.05 vdd, the tail at 0.03 vdd). The bench's
operating point then converges directly at every corner.

The input stages restore their bias within a period. The lead-in of the
bench is 1 ns, and code 0 measured again at the end of the run lies within
the repeat error given below.

Bench
-----

``python3 -m angus.interp`` (bench ``phase_interp``) drives both instances
from the four bench clocks behind 50 ohm with 15 ps edges and loads each
output as in the lane: a StrongARM clock, the first rank and retiming latches
of a demux, and on the edge instance a divider. The code pins are driven
through 1 kohm with 20 ps edges. The data code steps from 0 to 127 and back
to 0, one code every 312.5 ps, in one transient, and the edge code is the
data code plus 32 plus the offset register's reset value (0), modulo 128.
Each code is measured in the period that ends when the next code arrives, so
every crossing used lies 1.5 to 2.5 periods after its own code step. The
integration uses the trapezoidal rule with a 2 ps step limit, and crossings
are interpolated at mid-rail. ``angus.interp.phase_curves`` runs the same
deck for the lane's characterisation and returns both curves in seconds.

The figures are defined as follows. The delay of a code is the time from the
ck_0 pin's rising crossing to out_p's rising crossing, within one period.
Each step, from code k to k + 1 and from code 127 to code 0, is folded into
half a period either side of zero, and the mean step is their sum over 128.

===================  ==================================================================
Figure               Meaning
===================  ==================================================================
monotonic_errors     steps that are not positive, both instances
dnl_step             largest abs(step / mean step - 1)
inl_ps               largest distance of the unwrapped delay from the line of the mean
                     step, after the mean distance is removed
duty_error_pct       largest abs(duty - 50 %) over the codes and both outputs
spacing_error_ps     largest abs(edge delay - data delay - 31.25 ps) over the data codes
spacing_mean_ps      mean of the same difference, with its sign
step_ps              mean step
delay_ps             delay at the instance's own code 0
current_ua           mean supply current of an instance after the lead-in
repeat_error_ps      code 0 at the end of the run against code 0 after the lead-in
op_steps             0 when the operating point converged directly
===================  ==================================================================

Figures carrying ``data_`` or ``edge_`` belong to one instance, and the
unprefixed ones are the worse of the two. The rows are the project's, from
the review of the revised plan (P4): no monotonic error, DNL of 0.5 step or
less, INL of 3 ps or less, duty cycle within 1.5 % of 50 % and spacing
within 2 ps, at every corner.

Results
-------

RESULTS

.. image:: phase_interp.png

The plot is drawn by ``make interp-plots`` (``python3 -m angus.interp plot``)
from the four run folders named above. It shows the data instance's delay
against its code at every corner, and the DNL and INL of both instances.
