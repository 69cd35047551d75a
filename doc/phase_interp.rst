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
code and on the clock levels, so when you include the cell in a deck, add
guesses for them from ``angus.interp.decoder_nodesets(instance, code, vdd,
clocks=...)``, and guess the StrongARM on out_n at its balanced evaluation
(both outputs at 0.473 vdd, the inner nodes at 0.05 vdd, the tail at 0.03
vdd). With these the bench's operating point converges directly at every
corner, from any of the codes tried.

The input stages restore their bias within a period. Allow 1 ns after the
clocks start before you rely on the phase, as the bench does. After a code
step the phase settles within three periods.

Bench
-----

``python3 -m angus.interp`` (bench ``phase_interp``) drives both instances
from the four bench clocks behind 50 ohm with 15 ps edges and loads each
output as in the lane: a StrongARM clock, the first rank and retiming latches
of a demux, and on the edge instance a divider. The code pins are driven
through 1 kohm with 20 ps edges. The data code steps from 0 to 127 and back
to 0, one code every 375 ps, in one transient, and the edge code is the
data code plus 32 plus the offset register's reset value (0), modulo 128.
Each code is measured in the period that ends when the next code arrives, so
every crossing used lies two to three periods after its own code step. The
integration uses the trapezoidal rule with a 2 ps step limit, and crossings
are interpolated at mid-rail. For the lane's characterisation, call
``angus.interp.phase_curves(corner, header, netlist, folder, offset=0)``,
which runs the same deck and returns both curves in seconds, each indexed by
its instance's own code.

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

Every figure below comes from the schematic (transistors with ideal resistors
and capacitors, junction areas and estimated wire loads), from one run of
``signoff sim signoff/angus.toml phase_interp --corner CORNER -j 1 --out
/work/runs/interp/CORNER`` at each corner on 2026-12-22, at commit e08afe0
for ss_hot and ff_cold and 3acf7ee for tt and ss_cold, whose cell and bench
are the same. Where two values are given they are the data and edge
instances.

=====================================  ============  =============  =============  =============  =============
Figure                                 Limit         tt             ss_hot         ss_cold        ff_cold
=====================================  ============  =============  =============  =============  =============
Monotonic errors                       0, project    0              0              0              0
DNL (step)                             0.5, project  0.255 / 0.273  0.348 / 0.366  0.235 / 0.255  0.337 / 0.358
INL (ps)                               3, project    0.784 / 0.795  0.815 / 0.824  0.827 / 0.836  1.241 / 1.249
Duty-cycle error (%)                   1.5, project  0.081 / 0.105  0.503 / 0.534  0.109 / 0.139  0.310 / 0.350
Spacing error (ps)                     2, project    0.172          0.354          0.264          0.151
Mean spacing error (ps)                              0.131          0.170          0.148          0.111
Mean step (ps)                                       0.977          0.977          0.977          0.977
Delay at code 0 (ps)                                 62.2 / 62.3    79.6 / 79.8    76.2 / 76.4    49.7 / 49.8
Supply current (uA)                                  889 / 891      727 / 729      679 / 681      1150 / 1153
Repeat error of code 0 (ps)                          0.020          0.007          0.006          0.020
Operating-point stepping methods       0             0              0              0              0
CPU time of the run (s)                              814            817            798            856
=====================================  ============  =============  =============  =============  =============

The edge instance's delay at its own code 0 is measured at data code 96. Its
current is a little above the data instance's because it also clocks the
divider.

The spacing error is the edge interpolator's INL at code c + 32 less the data
interpolator's at code c, and both curves repeat from quadrant to quadrant, so
it stays near its mean. The mean, 0.11 to 0.17 ps with the edge instance late,
matches the edge instance's extra delay at its own code 0 (0.10 to 0.17 ps),
which comes from the divider that it also clocks. An offset register value of
1 or -1 would move the spacing by a whole step of 0.977 ps and make it worse,
so its reset value stays 0.

Each run holds 34,205 time points and about 120,000 iterations over 49.4 ns
of transient. The CPU times were taken with two such runs side by side on a
shared 8-core machine that also ran other designers' simulations, so they
overstate a quiet machine. The two instances carry 478 transistors each, and
the loads another 242. The decoder, whose nodes stand still between code
steps, is evaluated at every time point, and it dominates the cost.

Not run: the lane with both interpolators in it, mismatch, doubled wire loads,
and the code updates of a running CDR, whose glitches are seen here only in
the settling after each step of the bench.

.. image:: phase_interp.png

The plot is drawn by ``make interp-plots INTERP_FROM=/work/runs/interp``
(``python3 -m angus.interp plot``) from the four run folders named above, and
``make interp-runs`` repeats the runs one after another. It shows the data instance's delay
against its code at every corner, and the DNL and INL of both instances.
