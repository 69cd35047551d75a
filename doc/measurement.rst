Lane measurements
=================

The lane testbench drives the transistor lane from a bench transmitter, lets
ngspice write its waveforms, and then measures them with the Python package
``angus``. The package builds the transmitter's sources, reads the waveform
files, samples the demux outputs, compares the received bits with the PRBS7
that was sent, and measures the eye at the slicer input and the energy per bit.
Every function raises an error on an input it cannot measure. None of them
returns zero for a missing file, an empty window or a stream it cannot align.

=====================  ===========================================================
Module                 Main functions
=====================  ===========================================================
``angus.prbs``         ``prbs7(count, seed=0x7F)``
``angus.tx``           ``legs``, ``pwl_inline``, ``write_sources``, ``write_pwl``
``angus.waves``        ``read_wrdata(path, names=None, min_rows=10)``
``angus.sampling``     ``crossings``, ``sample_bits``, ``serial_from_words``
``angus.compare``      ``compare(received, reference=None, min_bits=127, expected_shift=None)``
``angus.eye``          ``eye(time, volts, ui, phases, settle, reference=None, interval=None)``
``angus.energy``       ``energy_per_bit_pj(time, current, vdd, start, bits, convention="source")``
=====================  ===========================================================

Pattern
-------

The pattern is PRBS7 with the polynomial x^7 + x^6 + 1, so that every bit is
``b[k] = b[k-6] xor b[k-7]``. The seed is a non-zero 7-bit number and gives the
first seven bits, most significant bit first. One period holds 127 bits, 64
ones and 63 zeros. The default seed of all ones starts the pattern with
``1111111 0000001 0000011``.

Transmitter
-----------

``legs(bits, start)`` returns the corner points of the two open-circuit source
legs, which the testbench places behind 50 ohm each.

=========================  ======================================================
Quantity                   Value
=========================  ======================================================
UI                         62.5 ps (16 Gb/s)
Leg level                  +200 mV or -200 mV around 0 V, p high for a one
Open-circuit differential  800 mVppd, which is 400 mVppd into a matched 100 ohm
Edge                       20 ps from 20 % to 80 %, a linear ramp of 33.3 ps
Before ``start``           both legs at 0 V
=========================  ======================================================

Both legs stay at 0 V until ``start`` so that the operating point sees no
differential input and the DC blocks begin uncharged. Set ``start`` after the
operating point has settled. The ramp of bit k begins at ``start + k * UI`` and
reaches its 50 % point 16.7 ps later. Every change of level takes the same
33.3 ps, including the first half-size step away from 0 V.

ngspice 45 does not read ``PWL(file=...)``. Write the sources with
``write_sources(path, bits, start)``, which puts ``Vtx_p`` and ``Vtx_n`` (to
ground, on nets ``tx_p`` and ``tx_n`` unless you name others) in a netlist
fragment as inline PWL with continuation lines, and ``.include`` that fragment
in the deck. ``pwl_inline`` returns the same text for one leg. ``write_pwl``
writes two columns of time and value, which is the format of the XSPICE
``filesource``.

Waveforms
---------

Write waveforms in the deck's ``.control`` block with ``set wr_singlescale`` and
``set wr_vecnames`` before ``wrdata``. The file then has a header line of names,
with time first, and one row per time point. ``read_wrdata(path, names)``
returns a dictionary of arrays keyed by the names you ask for, plus ``time``.
A name matches in either spelling that ngspice uses, so ``v(x)`` finds ``x`` and
``i(vdd)`` finds ``vdd#branch``. The reader raises on a missing file, a missing
column, a non-numeric or infinite field, a row with the wrong number of
fields, time that goes backwards, and fewer rows than ``min_rows``.

Sampling the demux
------------------

``sample_bits(time, clock, data, vdd, delay, edge="rising")`` finds the clock's
crossings of vdd/2 in the direction given, by linear interpolation, and reads
each data waveform ``delay`` after every crossing. A level above vdd/2 is a
one. A level within 10 % of vdd of the threshold raises an error, because the
read then sits on a transition. Pass ``after`` to skip the edges before reset
is released. Since dout changes on the falling edge of clk_2g, sample it on
the rising edge.

``serial_from_words(words)`` takes the samples as an array of shape (count, 8)
whose column j holds dout j, and returns the serial stream.

=============  =============================================
Outputs        Bits, oldest first
=============  =============================================
dout[3:0]      even bits e0 e1 e2 e3 (dout0 oldest)
dout[7:4]      odd bits o0 o1 o2 o3 (dout4 oldest)
Serial order   e0 o0 e1 o1 e2 o2 e3 o3
=============  =============================================

Bit comparison
--------------

``compare(received)`` compares the received stream with every cyclic shift of
the 127-bit PRBS7. Bit k of the stream is compared with bit ``shift + k``
(modulo 127) of the sequence. The result holds the bits compared, the errors at
the best shift, the shift, the errors at the next best shift and the positions
of the errors.

An alignment is accepted only when both of these hold:

- the best shift has at most 10 % of the bits in error;
- the next best shift has more errors than the best by at least 25 % of the
  bits.

Otherwise ``compare`` raises ``AlignmentError``. A stream that cannot be aligned
(an inverted stream, random bits, a stream too short to tell shifts apart) is
therefore a failure and never a count of zero errors. Fewer bits than
``min_bits`` (127 by default, the count of the specification's PRBS row) also
raise.

Note that PRBS7 taken every second bit is PRBS7 again at another shift, so the
bits of one slicer alone align with no errors. Pass ``expected_shift``, the
shift known from the testbench's latency, to make a stream that aligns
elsewhere fail.

Eye at the slicer input
-----------------------

``eye(time, volts, ui, phases, settle)`` measures the differential waveform at
the slicer input. The sampling instants are ``phase + k * interval``, where the
phase is measured from time zero and ``interval`` is one UI unless given. Only
instants with one UI of waveform on each side after ``settle`` are used. For one
slicer of the half-rate pair, give ``interval = 2 * ui`` and that slicer's own
clock phase. The reference still aligns then, because PRBS7 taken every second
bit is PRBS7 at another shift.

Each instant is decided as a one or a zero. Without a reference the decision is
the sign of the waveform at the instant. With ``reference`` (for example
``prbs7(127)``) the signs are first aligned with ``compare`` and the sent bit at
that alignment decides. Use the reference for a figure, because only then can
the height come out negative, and an inverted input fails to align.

The inner eye height is the lowest level of the ones less the highest level
of the zeros at the sampling phase, in mV. The eye width is the range of phase
around the sampling phase over which that height stays above zero, found by
sweeping the phase one UI either way in steps of 1/256 UI and interpolating
where the height crosses zero. It is given in UI and is zero when the height at
the sampling phase is not positive. With several phases, ``eye`` returns the
smallest height and the smallest width over them, which can come from
different phases, together with the result at each phase.

Energy per bit
--------------

``energy_per_bit_pj(time, current, vdd, start, bits)`` integrates the power
delivered by the supply, vdd times its current, over ``bits`` whole UIs from
``start`` and divides by ``bits``. The result is in pJ per bit. ``vdd`` is a
number or a waveform on the same time points.

=================  ==============================================================
``convention``     Current given
=================  ==============================================================
``"source"``       the supply source's own current from ngspice (``i(vdd)``),
                   negative while the source delivers power
``"load"``         the current the circuit draws, positive while it draws power
=================  ==============================================================

A window outside the waveform, a window of no whole UI, and a net flow of
energy back into the supply raise an error. The last one usually means that
the wrong convention was given.

Tests
-----

Run the tests from the project root::

    python3 -m pytest -v tests/test_prbs.py tests/test_tx.py tests/test_waves.py \
        tests/test_sampling.py tests/test_compare.py tests/test_eye.py tests/test_energy.py \
        tests/test_lanesim.py

They use signals with known answers (a hand-worked PRBS7 start, NRZ eyes with a
known post-cursor, constant, pulsed and rising supply currents, and a synthetic
lane run with known errors, eye, energy and pad mean) and small waveform files
in ``tests/cases/waves/``, and they run in a few seconds.
