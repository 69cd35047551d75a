Peak-distortion model
=====================

The model rates every CTLE code of the lane from pulse responses that the
block benches take on transistors at the same corner. It works at the
limiting amplifier's input, where the path is still linear, and finds the
best sampling phase, the worst-case eye and the eye on the 1e-12 contour
there. It then carries the levels of a PRBS7 sequence through the limiting
amplifier to the slicer input, for the agreement with the transistor lane and
for the logic bench's case file. The code is ``angus/model.py`` and its tests
are ``tests/test_model.py``.

Pulses and symbols
------------------

The characterisation holds, for each of the 16 codes, the response to a
one-UI pulse of height ``amplitude_v`` at the pads, at the CTLE output and
(small-signal) at the slicer input, with the limiting amplifier at full gain
(``slicer``) and in its low-gain scan mode (``slicer_scan``). All of them lie
on one uniform time axis that starts at the beginning of the bit at the
transmitter source. A transmitted symbol
is half the source swing of 800 mVppd, +400 mV for a one and -400 mV for a
zero, so the model scales every pulse by 0.8 V / (2 ``amplitude_v``) and
works on these symbol responses. A full-swing pulse of 0.8 V is therefore
halved. Every eye below is peak to peak.

Note that the functions that take ``time`` and ``pulse`` expect a symbol
response. If you pass a characterisation pulse of 0.8 V directly, every level
and eye comes out twice too large. ``characterisation(char).pulses`` holds the
scaled responses.

Cursors and the inner eye
-------------------------

The cursors at phase t are the symbol response h sampled at t + k UI, with
k = 0 the main cursor. The worst-case (peak-distortion) inner eye is

.. math::

   E(t) = 2 \left( h_0(t) - \sum_{k \ne 0} |h_k(t)| \right)

A negative main cursor gives a negative eye, which means no eye. The phases
swept lie within 1.5 UI of the pulse's peak, and every phase of one pulse uses
the same cursors. Before the main cursor there are 3, or one or two fewer
where the record does not reach that far at the earliest phase. After it the
span follows the pulse's tail: it ends at the first cursor n for which the
sum of every |h_k| with k > n, up to the record's end, is below 0.5 % of the
main cursor at every phase swept. The record must reach at least 3 UI before
the peak and 4 UI past the span's last cursor at the latest phase, so that
its end is seen to be quiet.

A fixed span of 40 post-cursors left out 2.2 to 2.8 % of the main cursor at
tt, two thirds of it the channel's echo, which reaches the pads twice the
channel's bulk delay after the main cursor (about 61 UI on the 14 dB
channel). The rule takes 63 or 64 post-cursors there, and the inner eye then
lies within 0.8 mV of the one from every cursor of the record. These figures come from the model
on the AC results of ``/work/runs/lead/char_tt`` taken on the longer window
below (``/work/runs/model/char_tt_long.json``).

The best phase is the phase of the largest E(t) on a 0.25 ps grid within half
a UI of the pulse's largest magnitude. When several grid points share the
largest value within 1 nV, as a flat top does, the middle of that run is
taken. The model does not take the middle of a span within some tolerance of
the best, because the pulses are linear here and the height rows and the
agreement are judged at one phase, where the largest eye is the right choice.
A pulse whose walls close at different rates has its best phase off the
middle of its open span (the known-cursor test shows 2 ps).

The model finds two best phases for each code. The contour is taken at the
best phase of the CTLE-output pulse. The slicer samples at the best phase of
the small-signal slicer-input pulse, which is later by the amplifier's delay.
Because the amplifier's DC transfer is monotonic, the best phase of its
small-signal pulse also gives the largest worst-case eye at the slicer input.

The 1e-12 contour
-----------------

At each phase the eye height on the contour is

.. math::

   H(t) = E(t) - 2 Q \sigma_v - 2 \frac{V_{os} + V_{sens}}{G}

with the terms below. The eye width on the contour is the phase span around
the best phase over which H(t) stays positive, less 2 Q sigma_j, the clock
skew and the slicer aperture, in UI. The span's ends are interpolated between
grid points, and a width below zero is reported as zero.

=======================  ========================================================  ==========
Term                     Value                                                     Where
=======================  ========================================================  ==========
Q                        7.03, for a bit error ratio of 1e-12                      assumed
sigma_v                  2 mV rms at the pads times the main-cursor gain           assumed
Main-cursor gain         CTLE-output over pad symbol response, both at the best    pulses
                         CTLE phase
V_os                     12 mV residual offset at the slicer input                 specification
V_sens                   slicer sensitivity                                        ``slicer.sensitivity_v``
G                        limiting amplifier's small-signal DC gain                 ``la.gain``
sigma_j                  0.5 ps rms random jitter                                  assumed
Skew                     ``clock.skew_s``                                          clock bench
Aperture                 ``slicer.aperture_s``                                     slicer bench
=======================  ========================================================  ==========

Both main cursors are sampled at the same instant. The CTLE's peaking moves
its pulse's peak ahead of the pad pulse's at the high codes, so the pad sample
lies on its rising edge and the gain, and so the noise, comes out larger than
a ratio of the two peaks.

Bathtub
-------

``bathtub(contour)`` returns the estimated bit error ratio against phase. The
voltage margin is

.. math::

   Q(t) = \frac{E(t)/2 - (V_{os} + V_{sens})/G}{\sigma_v}

The timing terms are folded in by moving the walls. The wall before the best
phase moves later, and the wall after it earlier, each by
Q sigma_j + (skew + aperture) / 2 with Q = 7.03, and at each phase the lower
of the two margins is kept. The ratio is the Gaussian tail of that margin,
capped at 0.5. The bathtub crosses 1e-12 exactly at the contour width. It is
the error ratio of the worst-case bit pattern, which bounds that of every
other pattern. Because the jitter shift is taken at 1e-12, the curve is
pessimistic above that level and optimistic below it.

Levels at the slicer input
--------------------------

``levels`` gives the noiseless level of every bit of a periodic sequence at a
phase, by circular superposition of the cursors over the period (bit n is
sampled at phase + n UI). The slicer-input levels use the small-signal
slicer pulse and then the amplifier's DC transfer f as a Wiener model,

.. math::

   y = f(s / G)

where s is the small-signal level and G the small-signal gain. A level whose
s / G lies beyond the measured DC curve raises an error, because f is not
known there. ``noiseless_eye_at_slicer`` is the lowest one less the highest
zero, the same measure as the transistor lane's eye at one phase.

``scan_levels`` gives the same levels with the amplifier in scan mode, from
the ``slicer_scan`` pulse through the scan-mode DC curve (``la.scan_dc_in_v``,
``la.scan_dc_out_v``) and its small-signal gain ``la.scan_gain``, at the
phase of the full-gain slicer pulse. ``scan_linearity_pct`` gives the largest
``|f(x) - G x| / (G |x|)`` of the scan curve over the levels of every code
that the search can scan, where x is a level referred to the amplifier's
input. A code counts when its scan levels lie within the ends of the coarse
trim table, so that the search finds both its outer edges. It raises
``ModelError`` when no code does.

Figures of a code
-----------------

``evaluate(char, code)`` returns a dictionary, and ``rate_codes(char)`` one
for each code in order.

====================  ====  ==================================================================
Key                   Unit  Meaning
====================  ====  ==================================================================
``code``                    CTLE code
``phase_s``           s     slicer sampling phase from the bit's start at the transmitter
``ctle_phase_s``      s     best phase of the CTLE-output pulse, where the contour is taken
``inner_eye_v``       V     E at ``ctle_phase_s``, CTLE output
``main_cursor_gain``        CTLE-output main cursor over pad main cursor
``noise_v_rms``       V     sigma_v at the limiting amplifier's input
``contour_height_v``  V     H at ``ctle_phase_s``
``contour_width_ui``  UI    eye width on the 1e-12 contour
``clear_span_s``      s     span where H stays positive, before the timing terms
``slicer_eye_v``      V     noiseless PRBS7 eye at the slicer input at ``phase_s``
====================  ====  ==================================================================

Logic bench case file
---------------------

``case_file(char, path, generator)`` writes the case file that the logic
bench reads, with every code's 127 PRBS7 levels at its slicer phase through
the Wiener map (``levels_v``) and the same levels in scan mode
(``scan_levels_v``). ``scan_gain_ratio`` is ``la.scan_gain`` over
``la.gain``, the factor by which an offset ahead of the amplifier, the path
DAC's step and the path noise at the slicer shrink in scan mode. Each trim table holds the 128 codes -64 to 63, interpolated
between the measured codes and extended beyond them by the range's LSB, and
it must rise with the code. The noise at the slicer input with data
(``noise_v_rms``) is 2 mV times the largest main-cursor gain of the 16 codes
times G. On the quiet input, while the link partner idles for CAL's path
step, it is 2 mV times the main-cursor gain of code 0, the code at which CAL
runs, times G (``quiet_noise_v_rms``). The path DAC's step and range at the
slicer input (``path_lsb_v`` and ``path_range_v``) are copied from the
characterisation's keys of the same names, which its path DAC deck measures,
and ``case_file`` raises ``ModelError`` when either is missing or not
positive. The offsets, the stage-1 offset and the mute leak are zero, and a
bench case that needs them sets them itself. The slicer's own noise
(``slicer_noise_v_rms``), which alone reaches it in the zero-input mode, is
an assumed 1 mV rms (``SLICER_NOISE_V_RMS``), and the slicers' own offsets
(``slicer_offset_v``) are zero.

From the characterisations of the last sign-off at 25 C (``/work/runs/lead``,
commit c09d87c) the quiet-input noise is 3.38 mV rms at tt, 3.06 mV at
ss_hot and ss_cold and 3.60 mV at ff_cold, against 10.1 to 11.1 mV with
data. The main-cursor gain of code 0 is 0.59 to 0.63 and G 2.61 to 2.86.
These figures were read from the stored AC and amplifier results by
``/work/runs/logic15/noise/quiet_noise.py``, with no new simulation.

Trained code at the corner
--------------------------

The AC pulses rate all 16 codes for training. For the trained code, the
model and lane benches also simulate a full-swing one-UI pulse from the zero
level in a transient (``doc/characterise.rst``), and the model bench's
``eye_width_ui`` and ``eye_height_mv`` are the contour of that pulse, taken by
``transient_contour`` with the AC pad pulse setting the noise gain. The
figures of the AC pulse at the same code are printed beside them as
``ac_eye_width_ui`` and ``ac_eye_height_mv``. The transient pulse includes
the CTLE's compression of its largest excursions, which the AC pulse cannot
show.

The transient record ends 3 ns after the channel's bulk delay, and never
before 5 ns, which leaves 44 to 47 UI after the CTLE output's peak. It must
reach at least 40 UI past its peak. Past its end the contour takes the AC
pulse's tail of the same code, because the far tail, with the channel's echo,
is small and linear. Running the three transients on past the echo would
add 1.4 ns to runs of 8.2 ns that cost about 60 CPU s together. The AC pulses run 16 UI past the echo, twice the
bulk delay after the latest main cursor, and at least 64 UI. Both windows
take the delay from the channel netlist that the decks include.

Width lost and scan linearity
-----------------------------

The model bench rates every code on the 1e-12 contour from the AC pulses at
the corner and prints the widest code (``widest_code``, the taller eye of
equal widths, the lower code of a full tie), its width
(``widest_width_ui``) and ``width_lost_ui``, the widest width less the AC
width of the code that the logic trained at 25 C. The project row limits the
width lost to 0.03 UI. The bench also prints ``scan_linearity_pct`` at the
corner over the codes that the scan reaches. The binding row on the model's
eye is still the transient pulse's ``eye_width_ui``.

At tt the logic, still searching on the vertical opening, trains code 10,
whose AC width is 0.375 UI, while code 6 is widest at 0.429 UI, so 0.054 UI
is lost against the 0.03 UI row. The transient width of code 10 is 0.423 UI,
against 0.438 UI with 40 post-cursors. These figures come from the model on
schematic block characterisation, ``signoff sim signoff/angus.toml model
--corner tt`` in ``/work/runs/model/new_tt``, run on a copy of the tree whose
characterisation added stand-in scan keys (scan pulses at half the slicer
pulses, the scan curve half the full-gain line), which change no figure but
``scan_linearity_pct``.

Receiver noise
--------------

The 2 mV rms at the pads is assumed. ``angus/noise.py`` measures the
receiver's own noise with an ngspice noise analysis of the characterisation's
front end at one CTLE code, at the corner and temperature of the header, and
refers it to the pads as the contour does. The deck holds the termination,
both CTLE stages of the ``ctle`` block, the path DAC at code 0, the limiting
amplifier at full gain (``scan`` and ``zero`` low) and both slicers with
their clocks low as its load, with the lane's wire loads. The tests are
``tests/test_noise.py``.

The pads are driven as in the AC pulses, from a noiseless differential source
of 1 V behind the transmitter's 2 x 50 ohm, the DC blocks, the 150 fF pads
and the channel, so the pads look back into about 100 ohm differential. The
transmitter's resistors and the channel's are noisy in the run. Their share
is split out device by device and reported as the source's, and it is left
out of every receiver figure. The noise is integrated from 1.6 MHz to 16 GHz
at 20 points per decade, as a power law between points. The deck leaves the
matrix solver at ngspice's default (Sparse 1.3), because KLU breaks the noise
analysis.

The pad-referred figure is the receiver's output noise divided by G times the
main-cursor gain of the code, which is how the contour carries pad noise to
the amplifier's input. The density figure refers the output density to the
pads at each frequency instead, through the AC transfer from the pads to the
amplifier's output, and then integrates it.

=========================  ====  ==================================================================
Key                        Unit  Meaning
=========================  ====  ==================================================================
``output_v_rms``           V     receiver's noise at the amplifier output (``sl_p`` - ``sl_n``)
``pad_v_rms``              V     ``output_v_rms`` / (G x main-cursor gain), to set against 2 mV
``pad_density_v_rms``      V     receiver's output density referred to the pads, integrated
``source_output_v_rms``    V     the source's resistors at the amplifier output
``source_pad_v_rms``       V     the same / (G x main-cursor gain)
``total_output_v_rms``     V     receiver and source together, ngspice's ``onoise_total``
``total_pad_v_rms``        V     the same / (G x main-cursor gain)
``blocks_output_v_rms``    V     each block's share at the output, by top-level instance
``largest_block``                receiver block of the largest share
``la_gain``                      G used for the referral
``measured_la_gain``             G in the same run, at 1.6 MHz
``main_cursor_gain``             as given
``band_hz``                Hz    lowest and highest frequency of the band
``cpu_s``                  s     CPU time of the ngspice run
=========================  ====  ==================================================================

From Python, ``pad_noise(corner, header, netlist, folder, code,
main_cursor_gain, la_gain=None)`` runs one ngspice process of 2 to 5 CPU s
and returns these figures. Pass ``evaluate(char, code)["main_cursor_gain"]``
and ``char["la"]["gain"]`` to refer the noise exactly as the contour does.
Without ``la_gain`` the run's own G is used, which agreed with the
characterisation's to 0.05 % at tt (``/work/runs/lead/char_tt.json``). By
hand::

   python3 -m angus.noise --corner tt --code 13 --folder build/noise/tt

This takes the main-cursor gain from the code's AC pulses through the
characterisation's AC deck first (about 3 CPU s more), unless you give it
with ``--gain``, and prints the figures as ``name = number`` lines in mV.
At tt and code 13 that gain, 1.7043, is the one ``evaluate`` gives on the
same characterisation.
Under ``signoff`` without ``--corner`` it runs on signoff's header and cells.

A run fails rather than report a figure when ngspice fails or its log names
KLU or no solver, when the raw file of spectra is missing, short, in ASCII or
disagrees with its own counts, when the noise plot does not span 1.6 MHz to
16 GHz, when the devices' spectra do not add up to the total within 0.1 %,
when the integral differs from ngspice's ``onoise_total`` by more than 1 %,
when the AC transfer is missing, garbled or off the noise plot's
frequencies, when a device belongs to no known block, and when a gain or the
code is out of range.

Noise against the assumption
----------------------------

The table comes from the schematic, one run for each row of
``python3 -m angus.noise --corner CORNER --code CODE --folder
/work/runs/noise/table/CORNER_CODE`` on commit df5f63b, 2026-12-21, at each
corner's own temperature. Codes 13, 11, 11 and 14 are the codes trained at
the four corners, and code 6 is a low code for comparison. Gain is the
main-cursor gain and G the amplifier's gain. Noise is in mV rms over 1.6 MHz
to 16 GHz.

========  ====  =====  =====  ======  =======  ===========  ==========  ===========
Corner    Code  Gain   G      Output  At pads  Density at   Source at   Pads with
                                                 pads         pads        source
========  ====  =====  =====  ======  =======  ===========  ==========  ===========
tt        13    1.704  2.764  4.38    0.930    0.836        0.113       0.937
ss_hot    11    1.256  2.326  3.76    1.287    1.166        0.124       1.293
ss_cold   11    1.682  2.709  4.29    0.941    0.838        0.113       0.948
ff_cold   14    1.825  2.967  4.41    0.815    0.756        0.103       0.822
tt        6     1.140  2.764  3.87    1.228    1.060        0.118       1.234
ss_hot    6     0.974  2.326  3.49    1.541    1.385        0.125       1.546
ss_cold   6     1.258  2.709  3.87    1.135    1.003        0.115       1.141
ff_cold   6     1.100  2.967  3.83    1.174    0.994        0.110       1.179
========  ====  =====  =====  ======  =======  ===========  ==========  ===========

At the trained codes the receiver's own noise is 0.82 to 1.29 mV rms at the
pads, and at code 6 it is 1.13 to 1.54 mV, so the assumed 2 mV covers it at
every corner with at least 1.3 times to spare. The source's resistors add
0.10 to 0.13 mV, which moves the sum by under 1 %. The figure rises as the
code falls, because the main-cursor gain falls faster than the output noise
does, and ss_hot is highest because both of its gains are the lowest.

The CTLE gives the largest share at the output (2.7 to 3.9 mV), the path DAC
at code 0 the next (1.7 to 1.8 mV), then the amplifier (1.1 to 1.4 mV) and the
termination (0.3 to 0.6 mV). The idle slicers give under 0.01 mV. At tt and
code 13, 100 points per decade moved the pad figures by under 0.1 % and no
block's share by more than 0.2 %, and starting the band at 16 kHz instead of
1.6 MHz moved every figure by under 0.1 % (``/work/runs/noise/checks``).

CPU time
--------

At each corner the model bench characterises the blocks at the corner and,
away from 25 C, again at 25 C for training (*Block characterisation*). Then
it runs the three transient pulses of the trained code, the logic and the
noise run. The lane bench makes the same characterisations before its lane.
A characterisation cost 60 to 110 CPU s in the bench runs below, which shared
the machine with other simulations.

The ``trim``, ``sense`` and ``fine`` decks take about 70 % of a
characterisation. Together they simulate 122 periods of a slicer chain (five
chains for 9 periods, one for 29 and three for 16). The 1 ps step limit sets
the step all through, so each period costs 143 to 164 timepoints at about
three Newton iterations, and device evaluation takes 90 % of the time. Every
period carries a decision that a figure reads, and a 2 ps limit moved a trim
flip, so neither the periods nor the step limit were cut. Three things held
nothing, and commit b157de8 removed them:

- The ``trim``, ``sense`` and ``fine`` decks waited 200 ps (263 ps in
  ``sense``) for the first clock edge while an SR latch, which the operating
  point leaves at its balance point, fell. Every latch now starts low, as its
  lead-in period leaves it, and the first edge starts at 30 ps. This saves 170
  timepoints in each deck.
- The ``path`` deck found the operating point at code 0 twice, each time with
  about 500 iterations of gmin stepping. It now reads code 0 from its first
  operating point.
- The transient pulses held the line quiet for 0.2 ns before the step to the
  zero level, which still needs the channel's 1.9 ns bulk delay to reach the
  receiver. The step now starts at 10 ps, which saves 190 timepoints in each
  of the three runs.

The table below compares each changed deck of the characterisation at the
corner's own temperature, from the model bench runs before and after,
rerun side by side on the same machine with ngspice's ``rusage``
(``/work/runs/charcpu/paired``). Iterations are exact. The CPU seconds vary by
up to 20 % between runs of the same deck, so the ``la`` deck, which did not
change, is rerun beside them as a check.

========  ==============  ==============  ==============  ============  ============  ==========
Corner    ``trim``        ``sense``       ``fine``        ``path``      CPU s of      ``la`` CPU
          iterations      iterations      iterations      iterations    the four      s, as check
========  ==============  ==============  ==============  ============  ============  ==========
tt        4940 to 4501    13516 to 13157  8684 to 8307    2032 to 1523  36.4 to 33.1  2.2, 2.3
ss_hot    4598 to 4112    13111 to 12719  8303 to 7869    1535 to 1151  41.7 to 36.6  2.2, 2.0
ss_cold   4895 to 4411    13316 to 12974  8666 to 8197    1720 to 1290  41.1 to 40.6  1.9, 2.0
ff_cold   4933 to 4505    13176 to 13036  8872 to 8502    2068 to 1612  39.1 to 35.2  2.1, 2.2
========  ==============  ==============  ==============  ============  ============  ==========

The four decks need 4.8 to 6.2 % fewer iterations. Weighted by each deck's
CPU, that is about 5 % of a characterisation. The three transient pulses at tt need 2.2 % fewer
(52033 to 50890 iterations, 87 CPU s before and after).

No figure moved. The model bench at every corner gave the same trained code,
trims, path code, phase, ``eye_width_ui``, ``eye_height_mv``,
``ac_eye_width_ui``, ``width_lost_ui``, ``training_us``, ``pulse_error_pct``
and ``linearity_pct`` to the last printed digit, and the characterisations
at both temperatures the same trim ratios and LSBs, path DAC figures,
sensitivity, offset, aperture and sample delay (to 1 fs). The lane bench at
tt and ss_hot, wire loads as estimated and doubled, gave the same errors,
eye height and width, energy, pad mean and ``op_steps``, on an unchanged
lane deck. The runs were ``signoff sim signoff/angus.toml BENCH --corner
CORNER`` on the schematic, on commit 9f5985b (``/work/runs/charcpu/before``)
and on commits b157de8 and ed73ea3, which differ only in a test
(``/work/runs/charcpu/a1`` for the model at tt, ``/work/runs/charcpu/a2`` for
the rest).

The characterisations at 25 C for ss_hot and ss_cold are one circuit, the
same process, supply and passives at the same temperature, and they gave the
same figures in every run. They are still run once in each bench, because
benches share no results and each computes what it prints from its own
simulations.

Functions
---------

==========================================================  ===================================================
Function                                                    Returns
==========================================================  ===================================================
``characterisation(char)``                                  checked characterisation with symbol responses
``cursors(time, pulse, phase, ui, pre, post)``              ``Cursors`` (values, main, others)
``inner_eye(cursors)``                                      E, peak to peak
``inner_eyes(time, pulse, ui)``                             the phase window and E at each of its phases
``best_phase(time, pulse, ui)``                             best phase, s
``main_cursor_gain(time, pad, ctle, phase)``                CTLE-output over pad main cursor
``contour(time, ctle, pad, la_gain, sensitivity_v, ...)``   ``Contour`` (height, width, span, terms, H(t))
``bathtub(contour)``                                        phases and estimated bit error ratio
``levels(time, pulse, bits, phase, ui)``                    level of each bit of a periodic sequence
``wiener(small_signal, dc_in, dc_out, gain)``               f(s / G)
``slicer_levels(char, code, bits, phase)``                  slicer-input levels through the Wiener map
``scan_levels(char, code, bits, phase)``                    the same in scan mode, through the scan curve
``scan_linearity_pct(char, phases)``                        scan curve's worst error over the scanned levels, %
``noiseless_eye_at_slicer(char, code, bits, phase)``        lowest one less highest zero, V
``evaluate(char, code)``, ``rate_codes(char)``              figures of one code, of all 16
``window(time, pulse, ui)``                                 phases swept and the cursor span
``tail_span(tails, main)``                                  post-cursors by the 0.5 % rule, or None
``widest_code(widths, heights)``                            the widest code
``width_lost(widths, chosen)``                              widest width less the chosen code's, UI
``transient_contour(char, code, time, ctle, amplitude_v)``  ``Contour`` of a transient CTLE pulse of that swing
``trim_table(codes, volts, lsb)``                           128 trim volts for codes -64 to 63
``case_file(char, path, generator)``                        the case file's contents, also written to path
``plot_bathtub(char, code, path)``                          PNG of one code's bathtub
``plot_openings(char, path)``                               PNG of the openings against code
``noise.pad_noise(corner, header, netlist, folder, ...)``   receiver noise at one code, output and at the pads
==========================================================  ===================================================

Running the model
-----------------

On a characterisation saved as JSON::

   python3 -m angus.model tt.json --case-file case.json --plots build/model

This prints one line per code and the widest code's width and height on the
contour, writes the case file and two small PNGs, the bathtub of the widest
code and the vertical openings against code. ``plot_bathtub(char, code,
path)`` and ``plot_openings(char, path)`` draw them from Python. Run the tests
with ``python3 -m pytest -v tests/test_model.py``. They use synthetic pulses
with known cursors and need no simulator.

Inputs that fail
----------------

Every function raises ``ModelError`` instead of returning a figure from an
input it cannot use: a missing key, a NaN or a non-numeric value, a pulse
whose length differs from the time axis, a non-uniform or falling time axis,
a count of pulses other than 16, a record that ends before 3 UI ahead of the
peak or inside the pulse's tail, a transient pulse shorter than 40 UI after
its peak, a zero amplitude, a DC curve (full gain or scan mode) that falls or
whose slope at zero differs from its gain by more than 25 %, a scan gain that
is not below the full gain, a trim table that does not rise, a CTLE or pad
main cursor that is not positive at the best phase, and a sequence that is not
binary or holds only one value.
