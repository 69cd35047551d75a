Lane measurements
=================

Failures met while building the ``angus`` measurement modules and their tests.

PWL sources from a file
-----------------------

Symptom: a source card ``V1 a 0 PWL(file="p.pwl")`` stopped ngspice 45 with
"parameter value out of range or the wrong type", and the run ended with no
analysis. The forms ``PWL file="p.pwl"`` and ``PWL(file=p.pwl)`` failed the
same way.

Cause: ngspice 45 has no file form of the PWL source.

Fix: ``angus.tx.write_sources`` writes both legs as inline PWL with
continuation lines into a fragment that the deck includes. A 191-bit pattern
checked this way reached the pads of a matched load at exactly +/-200 mV.
The XSPICE ``filesource`` also reads the two-column files of
``angus.tx.write_pwl``.

One slicer's bits align with PRBS7
----------------------------------

Symptom: every second bit of a PRBS7 stream compared with no errors, at a
shift other than the one sent.

Cause: decimating an m-sequence by two gives the same sequence at another
shift, so a stream that holds only even (or only odd) bits is a valid PRBS7.

Fix: ``angus.compare.compare`` takes ``expected_shift`` and fails a stream that
aligns anywhere else. The testbench knows its latency and should pass it.

Pulse-train test counted every point as a peak
----------------------------------------------

Symptom: the energy of a pulsed supply current came out 6.1 times too high.

Cause: ``numpy.isclose`` with its default absolute tolerance of 1e-8 treated
every time point of a few picoseconds as equal to the 25 ps pulse peak, so
the test itself added the pulse at every point.

Fix: the test compares times with an absolute tolerance of 1e-16 s.

A late energy window passed the tests
-------------------------------------

Symptom: the lane's energy window moved one UI later, and every test still
passed.

Cause: every supply current in the tests repeated each UI, so any window of
whole UIs gave the same energy per bit.

Fix: the energy tests add single current pulses in the UI before the window
and in its first UI, and a current that rises over the window. The lane's
measurement is tested on a synthetic run whose supply current rises and whose
pad level drifts, so a window one UI off misses its known energy by 0.3 % and
its pad mean by 79 uV.

Garbled bench files stopped the benches with a traceback
--------------------------------------------------------

Symptom: a ``result.json`` cut short stopped the model and lane benches with a
``json.JSONDecodeError`` traceback in place of their failure line. A garbled
``results.xml``, crossed-corner configuration, wire-load run record, corner
header temperature or channel delay did the same with its own parser error. A
channel delay written with a unit suffix (``td=1.9n``) was read as 1.9 s, and
one written as ``TD`` was not read at all.

Cause: the readers passed the parser's error on, and the benches catch only
their own error types. The channel reader took the leading digits of the value.

Fix: each reader checks its file and raises its module's own error
(``LogicBenchError``, ``CrossedError``, ``WireLoadError``,
``CharacterisationError``, ``LaneError``) with the file and the fault in the
message, so the bench prints it and exits non-zero. A wire-load run whose
record cannot be read is listed as a failed run.
