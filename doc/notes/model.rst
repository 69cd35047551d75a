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
