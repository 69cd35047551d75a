Peak-distortion model notes
===========================

Failures met while building ``angus.model`` and its tests.

Inner eye twice too large on full-swing pulses
----------------------------------------------

Symptom: the rule of 2 (main - sum of |other cursors|) applied to the
characterisation's pulse gave twice the eye that the same pulse gives when a
PRBS7 sequence is superposed from it.

Cause: the characterisation's pulse is a one-UI pulse of 0.8 V, the whole
peak-to-peak swing of the transmitter, while the factor of two assumes the
response to one symbol of half the swing (+0.4 V or -0.4 V around zero).

Fix: the model scales every characterisation pulse by 0.8 V / (2
``amplitude_v``) into a symbol response before it takes cursors, and the
known-cursor and amplitude tests compare the peak-distortion eye with the
PRBS7 superposition and with a pulse of half the amplitude.

Gain bias of the noise term
---------------------------

Symptom: on the AC pulses at tt the main-cursor gain of code 15 came out
2.00, against 1.88 as a ratio of the two pulses' peaks.

Cause: the CTLE's peaking moves its pulse's peak about 10 ps ahead of the pad
pulse's, so at the CTLE's best phase the pad sample lies on its rising edge.

Fix: none. Both cursors are sampled at the same instant as the model's noise
rule states, which errs towards more noise, and the model's guide says so.

Forty post-cursors left out the channel's echo
----------------------------------------------

Symptom: at tt the worst-case eye at the CTLE output from 3 + 40 cursors was
about 5 mV larger than the one from every cursor of the pulse, and the cursors
after the 40th still held 2.2 to 2.8 % of the main cursor.

Cause: the tail falls slowly, and the channel's echo reaches the pads twice
its bulk delay after the main cursor, about 61 UI on the 14 dB channel. The
AC pulse's window ended 64 UI after the main cursor, on the echo.

Fix: the post-cursors run until what is left of the tail, summed over |h_k|,
is below 0.5 % of the main cursor at every phase swept, and the record must
run 4 UI past that. The AC window runs 16 UI past the echo. At tt the span is
63 or 64 cursors and the inner eye lies within 0.8 mV of the full sum.

A longer channel stopped the model bench
----------------------------------------

Symptom: on a 20 dB channel the model bench stopped with "the record must
reach 3 UI before the pulse's peak and 40 UI after it".

Cause: the transient pulse's record ended a fixed 5 ns after its bit, and the
channel's extra 0.8 ns of delay moved the peak that much later.

Fix: the transient record ends 3 ns after the bulk delay of the channel that
the decks include, and never before 5 ns, so the 14 dB channel's decks are
unchanged. Past the transient's end the contour takes the AC pulse's tail,
which carries the echo without three longer transients.

The 20 dB ladder did not fit
----------------------------

Symptom: ``fitted_channel`` at 20 dB stopped with "trace: 91 ps at 50.7 ohm is
shorter than its loss networks allow".

Cause: the trace ladder kept the 26 sections of the 28.63 cm trace for a
41.01 cm one, and the inductance of its skin-effect branches grows with the
length until the external inductance left for 91 ps turns negative.

Fix: a trace of another loss keeps the 14 dB trace's sections per unit length,
37 for 41.01 cm. The 14 dB channel is unchanged.
