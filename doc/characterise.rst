Block characterisation
======================

The peak-distortion model does not simulate the lane. It works on figures that
``angus.characterise`` takes from short ngspice benches of the lane's own
blocks, on transistors, at the corner and temperature of the header it is
given. Every bench is written by the module, run through ``angus.ngspice`` and
read back in Python, and the results come back as one dictionary: the pulse
responses of every CTLE code, the limiting amplifier's transfer curve, the
trim DAC's steps, the slicer's sensitivity, offset and aperture, and the clock
delay to the slicer's sampling instant.

Running it
----------

From Python, pass a corner, a corner header, the leaf-cell netlist and a run
folder::

    from angus import characterise, ngspice
    result = characterise.characterise(corner, header, netlist, folder)

Under ``signoff`` the header and netlist are ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. The benches include ``blocks/ctle.sp``,
``blocks/slicer.sp`` and ``bench/channel.sp`` themselves. Every figure is taken
at the temperature that the header sets, so to characterise a corner's process
and supply at 25 C you pass a header moved there with ``ngspice.retemper``.

By hand, the command line builds the header with ``ngspice.corner_header``
from the corners of ``signoff/angus.limits.toml`` and concatenates
``cells/*.sp``::

    python3 -m angus.characterise --corner ss_hot --folder build/characterise/ss_hot --json ss_hot.json

It prints its progress, the CPU seconds of each bench and the main figures,
and writes the dictionary as JSON when you give ``--json``. A bench that fails,
an output file that is missing, garbled or short, or a flip point that falls
outside its staircase or scan on the wider rerun stops the run with an error. Nothing is
replaced by a default.

Benches
-------

Each bench runs in its own subfolder of the run folder, two at a time.

===========  ==========================================================================
Bench        Circuit and analysis
===========  ==========================================================================
``ac_op``    The ``ac`` circuit's operating point, printed node by node
``ac``       Transmitter to slicers, AC of every code, seeded with ``ac_op``'s nodes
``la``       Limiting amplifier with both slicers, DC sweep of its input
``dac``      Trim DAC at the eight trim cases, operating point
``trim``     Five slicer chains on rising staircases, at fine code 0 and each range's ends
``sense``    One slicer chain on the history staircases, on the odd clock
``fine``     Three slicer chains on steps scanned about the predicted sampling instants
``coarse``   Only when ``fine`` misses an instant: three chains scanned in 2.5 ps steps
===========  ==========================================================================

A slicer chain is a limiting amplifier at rest (both inputs at the CTLE's
output common mode), two ideal sources in series with its outputs that add
the test input, then one ``slicer`` from ``blocks/slicer.sp`` clocked through
its own ``clock_buffer`` from the bench clock behind 50 ohm, with the lane's
wire loads. The slicer therefore sees the amplifier's real output impedance and
common mode, and its kickback lands on them as it does in the lane. The bench
clock is a CMOS square wave at 8 GHz with 15 ps edges, as the lane drives
``ck_i_p``, and ``ck_i_n`` is the same wave one UI later.

Every deck starts its operating point with gmin stepping and a 1e12 ohm shunt
on every node, because a direct Newton start met singular matrices at some
corners, which the runner counts as failures. The ``ac`` deck instead starts
from a ``.nodeset`` at every node of ``ac_op``'s operating point, which saves
up to 2 CPU seconds at each of its 18 operating points. Transients use Gear's
method with a 1 ps maximum step. A 0.5 ps step gave the same trim decisions at
tt, and a 2 ps step moved one of them.

Every slicer chain starts its SR latch low (an ``.ic`` on ``q`` and ``qb``),
which is the level that the chain's lead-in period decides. Left to the
operating point, the latch of a chain at fine code 0 sits at its balance
point, with ``q`` and ``qb`` both at 0.37 V at tt, and falls only 50 to 120 ps
into the run. With the latch started low, no node of the ``trim``, ``sense``
and ``fine`` decks moves by more than 9 uV between 30 and 200 ps at any
corner (the most at ss_hot, 100 C, on a latch output), so the bench clock's
first edge starts at 30 ps.

Pulses
------

The ``ac`` bench holds the lane's whole front end: an AC source of 1 V
differential (open circuit) behind 2 x 50 ohm, the 100 nF DC blocks, 150 fF on
each pad at both ends, the channel, the termination, the two CTLE stages, the
limiting amplifier and both slicers with their clocks held low, with every
wire load of ``blocks/lane.sp``. The demux is left out, because it loads only
the SR latch outputs. One ``.control`` loop alters the four code sources and
runs an AC analysis from 62.5 MHz to 64 GHz in 62.5 MHz steps for each code,
writing the differential response at the pads, at the CTLE output and at the
slicer input.

Each pulse is the inverse FFT of the transmitter pulse's spectrum times the
response. The transmitter pulse is exactly what ``angus.tx`` sends for a lone
one: a one-UI trapezoid of 0.8 V differential (open circuit) whose linear
ramps last 33.3 ps (20 ps from 20 to 80 %). Its spectrum is

.. math::

   X(f) = A\,T\,\mathrm{sinc}(fT)\,\mathrm{sinc}(f\tau)\,e^{-j\pi f (T + \tau)}

with A = 0.8 V, T = 62.5 ps and tau = 33.3 ps. The spectrum is zero-padded to a
0.25 ps time step. The grid gives a 16 ns period, which holds the channel's
1.9 ns delay and the tails, and above 50 GHz the response times the source
spectrum is below 4e-6 of its DC value.

Time zero is the start of the bit at the transmitter source, the start of its
rising ramp, as in ``angus.tx`` and the lane bench. A transmitted bit k
starts at ``start + k * UI`` there, so a sampling instant found on these pulses
carries over to the lane unchanged.

The DC value is not the DC blocks' zero. The PRBS is balanced and the blocks'
10 us time constant is far longer than any run, so the DC point is the
signed magnitude of the response at 1 MHz, where the blocks are transparent.
It is taken at codes 0 and 15 and must agree within 0.1 %, because the codes
switch only capacitors. The magnitude at the lowest grid point would not do,
because the channel's skin effect already lowers it by 1.4 % at 62.5 MHz.

The dictionary keeps a window from 8 UI before the earliest main cursor to
16 UI past the channel's echo after the latest, that is twice the channel's
bulk delay plus 16 UI (77 UI on the 14 dB channel) and never less than 64 UI,
on one time axis for every code and signal:

==============  ====================================================================
Key             Contents
==============  ====================================================================
``time``        seconds from the start of the bit at the source, 0.25 ps steps
``amplitude_v`` 0.8, the open-circuit differential height of the source pulse
``pad``         16 lists (code 0 to 15), differential volts at the pads
``ctle``        16 lists, differential volts at the CTLE output
``slicer``      16 lists, small-signal differential volts at the slicer input
==============  ====================================================================

The slicer pulses are linear. The limiting amplifier clips a full-swing pulse,
so use its DC transfer curve to map levels at the slicer input. The tail is
long. At tt and code 15 the CTLE-output cursors from 41 to 64 UI after the
main one sum to 5.5 mV in magnitude, and those from 65 to 200 UI to 1.1 mV,
both for the 0.8 V pulse.

Transient pulses
----------------

``zero_level_pulses(corner, header, netlist, folder, code, amplitude_v)``
runs the same circuit in three transients that share one time base. The
source holds zero differential through the operating point, steps to the zero
level (``-amplitude_v / 2``, open circuit) at 10 ps, and after 3 ns of
settling either stays there, sends a one-UI pulse to ``+amplitude_v / 2``
(full swing), or sends one to 0 (half swing), with the transmitter's edges.
Each pulse is its run less the zero-level run, so the step's slow tail
cancels. The DC blocks charge to the quiet level at the operating point, so
the line sits at the zero level when the pulse comes, as it does in a
balanced pattern. The record ends 3 ns after the channel's bulk delay, and
never before 5 ns after the pulse's bit starts. The runs use Gear's method and
a 1 ps maximum step and cost about 60 CPU seconds together. The function returns the time from the start of
the pulse's bit at the source on a 0.25 ps grid, the full- and half-swing
CTLE-output pulses, and the CPU seconds.

The model and lane benches compare these pulses with the AC pulse at the
trained code (``pulse_error_pct``, and ``linearity_pct`` for twice the
half-swing pulse against the full one), and take the model's eye on the
1e-12 contour from the full-swing transient pulse. A lone pulse from a quiet
line instead drives the CTLE to twice the data level and reads 15 to 17 %
below the AC pulse at the best codes, which no pattern does.

Limiting amplifier
------------------

The ``la`` bench drives the amplifier from ideal sources about the output
common mode of an idle termination and CTLE (code 0), and loads it with both
slicers of ``blocks/slicer.sp``, clocks low, and the lane's wire loads. It
sweeps the differential input from -0.4 to 0.4 V in 5 mV steps.

===================  =======================================================================
Key                  Definition
===================  =======================================================================
``dc_in_v``          differential input of the sweep
``dc_out_v``         differential output at each input
``gain``             slope of the sweep at zero input (central difference over 10 mV)
``bandwidth_hz``     3-dB frequency of slicer input over CTLE output in the ``ac`` bench,
                     code 0, which is the amplifier's own voltage gain with its real load
===================  =======================================================================

The bandwidth is higher than in the ``limiting_amp`` testbench, which includes
the pole of its 330 ohm sources with the amplifier's input capacitance.

Trim
----

The ``dac`` bench finds the DAC's own differential output at codes -64, -1, 0
and 63 of both ranges in one operating point. The trim pair is smaller than
the input pair, so it balances the input pair where the input is about 0.675
(``TRIM_RATIO``) times minus that output. The ``trim`` bench measures that
ratio at both ends of each range. It gives fine code 0 and codes -64 and 63 of
each range a chain of their own, on a staircase that spans 0.96 to 1.04 times
the predicted flip point, widened by 1 mV. The staircase holds one level
through each decision and moves halfway through each reset, one lead-in period
below the span and then 8 equal steps up through it. The flip point is half a
step below the first high decision, taken from the count of low decisions, as
the ``slicer`` testbench takes it from its ramp. If a flip falls outside its
staircase, the bench runs again on staircases five times as wide.

The ratio at an end is the flip's move from fine code 0 to that end over the
DAC's move between them. Every trim voltage is then the DAC's move from code 0
of its range times the ratio at the end on the code's side, so the tables hold
the DAC's own steps, its sign carry at -1 and 0 included, without a slicer
chain for each code.

==================  ===================================================================
Key                 Definition
==================  ===================================================================
``codes``           -64, -1, 0 and 63, in each range
``volts``           trim at each code, referred to code 0 of the same range, so a
                    positive code raises the input that the slicer sees
``fine_lsb_v``      (volts at 63 - volts at -64) / 127, fine range
``coarse_lsb_v``    (volts at 63 - volts at -64) / 127, coarse range
``fine_ratios``     ratio at code -64 and at code 63, fine range
``coarse_ratios``   ratio at code -64 and at code 63, coarse range
==================  ===================================================================

A step is a seventh of the staircase's span, 1.5 mV at fine code -64 and
2.6 mV at coarse code 63 at tt, so each ratio is known to about 0.5 %. A ratio
outside 0 to 1, or a DAC that does not move between two cases, stops the run.

Slicer sensitivity and offset
-----------------------------

The slicer remembers its last decision. After a large high decision it needs
0.4 to 0.6 mV more input to decide high again, and after a large low decision
0.4 to 0.6 mV less. The ``sense`` bench measures both flip points. Every test
level follows a large input (+-200 mV), alternately high and low, and the two
resulting staircases rise through 7 steps each, from 1.4 mV below to 1 mV above
the flip point that the DAC predicts after a high decision and mirrored after a
low one. If a flip falls outside, the bench runs again on staircases three
times as wide. A decision counts only when ``q`` is at the right level
40 ps after the slicer's clock pin crosses vdd/2, the opening of the SR
latch's valid window, so a right decision that comes late counts as wrong.

==================  =================================================================
Key                 Definition
==================  =================================================================
``sensitivity_v``   half the distance between the flip points after a high and after a
                    low decision, the least input beyond the offset that resolves right
                    within the window whatever the last decision was
``offset_v``        minus the midpoint of the two flip points, at fine code 0, added to
                    the input in the same sense as the trim
==================  =================================================================

A staircase step is 0.4 mV, so each flip point is known to 0.2 mV. The
``trim`` staircases decide after low decisions, so their flip points carry
the memory too, but it cancels in every trim voltage.

Sampling instant and aperture
-----------------------------

A step from b - 20 mV to b + 20 mV (1 ps edge) arrives at the slicer input at
some time after the clock source's upward vdd/2 crossing in each period, and
falls back during the reset. A step that arrives early is seen whole and gives
high, one that arrives late is missed and gives low. If the slicer weighs its
input with a window w(t), the decision turns where the share W of w after the
step equals (20 mV - b) / 40 mV. Three scans about the slicer's own flip point
use b = -16 mV (W = 0.9), b = 0 (W = 0.5) and b = +16 mV (W = 0.1).

Each instant lies near a fixed multiple of the delay from the clock source to
the slicer's clock pin, which the ``trim`` bench gives: 1.13 times it for
W = 0.9, 1.32 for W = 0.5 and 1.52 for W = 0.1. The factors fit the earlier
two-stage scans of every corner, and in the runs below the instants fell
within 0.8 ps of them. The ``fine`` bench scans 1.8 ps either
side of the predicted instant in 0.3 ps steps for W = 0.5, and 3.5 ps either
side in 0.5 ps steps for the other two. If an instant falls outside its scan,
the ``coarse`` bench scans 0 to 32.5 ps in 2.5 ps steps and the ``fine`` bench
runs again about its results.

Near the 90 % and 10 % points the decisions alternate over a few picoseconds
at the slow corners, because of the slicer's memory. The flip offset is taken
from the count of high decisions, which finds the middle of that band.

=======================  =================================================================
Key                      Definition
=======================  =================================================================
``sample_delay_s``       from the bench clock source (ck_i_p) crossing vdd/2 upward to the
                         step time at which the decision turns for W = 0.5, the effective
                         sampling instant
``aperture_s``           step time at W = 0.1 less the step time at W = 0.9, the span over
                         which the decision's dependence on the step goes from 90 % to 10 %
``skew_s``               difference between the delays from ck_i_n's source (``sense``)
                         and from ck_i_p's (``fine``) to their slicer clock pins
=======================  =================================================================

The even and odd paths are the same cells with the same loads, so the skew is
zero to the solver's resolution. To sample the lane at an instant t after the
start of a bit at the transmitter, place the clock source's upward crossing
at t - ``sample_delay_s``.

Results
-------

The figures below come from ``python3 -m angus.characterise --corner CORNER``,
which builds its header with ``ngspice.corner_header`` and concatenates
``cells/*.sp`` (schematic, 2026-12-21). The first column is commit c09d87c at
tt, whose DAC doubled the code in the coarse range and whose characterisation
ran a slicer chain for every trim case and two stages of step scans (run
folder ``/work/runs/trim15/char_base_tt``). The others are commit 309ac85 (run
folders ``/work/runs/trim15/char3_CORNER``). The eye is the peak-distortion
inner eye of the CTLE-output pulse at its best phase, with symbols of
+-400 mV, 3 pre-cursors and 40 post-cursors.

==================================  ==============  ==============  ==============  ==============  ==============
Figure                              tt, c09d87c     tt              ss_hot          ss_cold         ff_cold
==================================  ==============  ==============  ==============  ==============  ==============
Temperature (C), vdd (V)            25, 0.700       25, 0.700       100, 0.665      0, 0.665        0, 0.735
Best CTLE code                      15              15              10              11              15
Main cursor at the CTLE output, mV  307.2           307.2           235.5           308.3           264.6
Inner eye at the CTLE output, mVpp  182.3           182.3           145.0           183.5           181.2
Limiting amplifier gain (V/V)       2.766           2.766           2.328           2.710           2.967
Limiting amplifier bandwidth, GHz   34.0            34.0            25.0            29.5            43.4
Fine LSB, mV                        1.589           1.599           1.513           1.509           1.677
Fine trim at -64 and 63, mV         -101.7, +100.0  -102.8, +100.3  -96.7, +95.4    -96.6, +95.0    -107.9, +105.1
Coarse LSB, mV                      6.410           3.134           2.988           2.938           3.292
Coarse trim at its ends, mV         -205.2, +198.6  -199.1, +198.9  -191.0, +188.5  -186.8, +186.3  -209.3, +208.8
Ratio at fine -64 and 63            --              0.683, 0.677    0.675, 0.675    0.675, 0.675    0.683, 0.677
Ratio at coarse -64 and 63          --              0.657, 0.667    0.666, 0.666    0.649, 0.658    0.657, 0.667
Sensitivity, mV                     0.4             0.4             0.6             0.2             0.4
Offset at fine code 0, mV           +0.05           +0.05           +0.09           +0.21           +0.11
Aperture, ps                        4.5             4.1             6.0             5.3             3.5
Sample delay, ps                    15.50           15.35           19.05           18.10           12.99
Skew, ps                            0.000           0.000           0.000           0.000           0.000
==================================  ==============  ==============  ==============  ==============  ==============

The coarse ends of c09d87c are codes -32 and 31, where its doubled code met the
ladder's ends. Its trim flips were found on staircases of 5 mV (fine) and
10 mV (coarse) steps, so its trims are known to about 2.5 % and its LSBs to
about 3 %. The ratios are known to about 0.5 %, so they show that the trim pair
compresses by 1 to 4 % at the coarse range's ends, and the tables carry that. A
ratio of exactly 0.675 is a flip within half a step of the prediction. At
ss_hot and ss_cold the aperture is wider than the 5 ps that the timing budget
of *Angus receive lane architecture* (Budgets) allows. The aperture is known to
about 0.5 ps and the sample delay to 0.15 ps. No run needed a wider staircase,
a wider history or the coarse scan.

CPU time
--------

The CPU seconds are the sum over the benches that ngspice reports. Every run
below shared the machine with other simulations (load average 6 to 11 on 8
cores), which inflates the figures. The first two rows were run one after the
other at tt, so they compare alike.

=============================  =====  ====  ====  ====  =====  ======  =====  =====  =====
Run                            ac_op  la    dac   ac    trim   coarse  sense  fine   Total
=============================  =====  ====  ====  ====  =====  ======  =====  =====  =====
tt, c09d87c (char_base_tt)     1.7    4.4   7.6   16.7  102.8  38.9    26.6   65.4   264.1
tt, 08fbdb0 (char2_tt)         0.6    2.0   1.3   12.0  27.9   --      12.1   22.5   78.5
tt, 309ac85 (char3_tt)         1.1    2.0   2.0   10.7  33.2   --      16.5   32.8   98.4
ss_hot, 309ac85                0.6    1.7   0.6   9.9   23.8   --      12.6   17.6   66.7
ss_cold, 309ac85               1.0    2.1   2.6   10.3  25.8   --      13.8   32.0   87.5
ff_cold, 309ac85               1.4    3.6   1.4   8.7   24.3   --      11.8   20.0   71.3
=============================  =====  ====  ====  ====  =====  ======  =====  =====  =====

Commits 08fbdb0 and 309ac85 run the same decks, with the DAC's devices in
another order. The slicer and trim DAC benches (``trim``, ``coarse``, ``sense``
and ``fine``) fell from 233.7 to 62.5 CPU seconds at tt in the paired runs,
and took 54.0 to 82.5 in the others. About half of the saving comes from fewer
and shorter runs (5 trim chains of 9 periods against 8 of 11, history
staircases of 29 periods against 41, one stage of step scans of 16 periods
against two of 15 and 22), and the rest from the DAC, whose 56 transistors
halve the cost of a slicer chain period (0.62 against 1.17 CPU seconds in
``trim``). A run that misses a flip or an instant pays for its wider rerun or
its coarse scan on top. A transient pulse costs 15 to 20 CPU seconds more.
