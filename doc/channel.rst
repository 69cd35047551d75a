Board channel
=============

The channel between the bench transmitter and the pads is a coupled
differential RLGC model of a board trace followed by a connector. Its loss
comes from skin effect in the conductors and from the laminate's loss tangent,
and the trace length is chosen so that Sdd21 is exactly 14 dB down at 8 GHz.
It is written as the subcircuit ``channel`` in ``bench/channel.sp``: a
lossless delay line for the bulk delay, then an RLGC ladder of the trace, then
a ladder of the connector. The 150 fF pad capacitors are not part of it, so
every bench places them at both ends of the pad nets itself.

Model
-----

Each line of the pair is described by its odd- and even-mode impedances and a
homogeneous dielectric, so both modes travel at the same speed.

=========================  ==============================  ==============================
Quantity                   Trace                           Connector
=========================  ==============================  ==============================
Structure                  edge-coupled stripline          mated board-to-board pins
Length                     28.63 cm (fitted)               12 mm
Zodd / Zeven at 1 GHz      50 / 58 ohm                     45 / 60 ohm
Dk / Df at 1 GHz           4.2 / 0.022 (FR-4 class)        3.2 / 0.004
Conductor                  copper, 76 um x 17.5 um         copper alloy, 300 um x 200 um
Skin-resistance factor     1.5                             1.2
Loss at 8 GHz              4.56 dB conductor,              0.12 dB
                           9.32 dB dielectric
=========================  ==============================  ==============================

The series impedance per metre is ``Zint(f) + j w Lext``. The internal impedance
``Zint`` is that of a slab carrying current on both faces, ``Rdc u coth(u)``
with ``u = (1 + j) te / (2 delta)``. It runs smoothly from the DC resistance to
the skin-effect asymptote, whose resistance is the skin-resistance factor times
``Rs / (2 (w + t))``. The factor stands for edge crowding and the return current
in the planes. The copper is taken as smooth. The shunt admittance per metre is
``j w C0 er(f)``, where ``er(f)`` is a wideband Debye (Djordjevic-Sarkar)
permittivity with poles from 1e4 to 1e12 rad/s. It is causal and holds the
quoted Dk and Df at 1 GHz, so Dk falls from 4.61 at 1 MHz to 4.08 at 8 GHz.
Sdd21 is the S21 of the odd mode with 50 ohm per line, and Scc21 that of the
even mode.

A 100 ohm stripline of 10 to 15 cm on a low-loss laminate (Dk 3.5, Df 0.004)
loses only 2 to 3 dB at 8 GHz, and the same 15 cm on this FR-4 class laminate
loses 7.4 dB, so without roughness or discontinuities 14 dB needs the 28.6 cm
used here.

Ladder and fit
--------------

A lumped ladder can only stand for a line whose sections are short. The loss of
one section is too high by about ``(w ts)^2 / 8`` of itself for a section delay
``ts``, which is 1.5 % at 16 GHz for 3.5 ps sections. The full 2 ns of the
trace would therefore need some 600 sections. Instead, each ladder keeps
3.5 ps per section, and two lossless T lines (``rel=10``) carry the rest of the
delay. LTRA stalls in ngspice and TXL and CPL have no valid AC analysis, so the
loss stays in the ladder.

Every section is a symmetric T of the following elements per conductor.

==========================  ==================================================
Element                     Stands for
==========================  ==================================================
series R                    DC resistance
series R parallel L         skin effect, resistance and internal inductance
series L, coupled by K      external inductance, K = (Ze - Zo) / (Ze + Zo)
shunt C and R-C             capacitance and dielectric loss, to ground
same, between the lines     the mutual part, scaled by (1 - Zo/Ze) / 2
==========================  ==================================================

The fit runs in three steps in ``angus/channel.py``:

1. The trace length is solved so that the equations give 14.00 dB at 8 GHz.
2. R parallel L branches are fitted to R(f) and R-C branches to G(f) of each line
   (non-negative least squares, corners spread over 30 MHz to 200 GHz).
3. The trace branches and the bulk delay are then moved together so that the
   ladder's Sdd21 and Scc21, with the delay lines, follow the equations in
   magnitude and phase from 25 MHz to 20 GHz, with extra weight on Sdd21 at
   8 GHz. The trace ladder holds 50.7 ohm and 91 ps at 8 GHz during this step.
   The branches thus also absorb the extra loss of the coarse sections.

Branches below 1/1000 of the largest of their kind are then dropped, which
leaves 2 skin and 4 dielectric branches in the trace and 4 and 5 in the
connector. The ladder has 26 trace and 4 connector sections, about 1300
elements.

Results
-------

=======================================  =====================  =====================
Figure                                   Equations              ngspice ladder
=======================================  =====================  =====================
Sdd21 at 8 GHz                           -14.00 dB              -14.00 dB (-13.997)
Sdd21 worst difference, DC to 16 GHz                            0.052 dB
Scc21 worst difference, DC to 16 GHz                            0.17 dB
Differential DC resistance               7.42 ohm               7.42 ohm
Bulk delay (T lines)                                            1904.4 ps
Group delay at 8 GHz                                            1990 ps
One-UI pulse peak, 0.8 V open circuit    173.4 mV at 2150 ps    173.6 mV at 2150 ps
=======================================  =====================  =====================

The pulse is 62.5 ps wide at half height with 10 ps edges, driven behind
2 x 50 ohm into 2 x 50 ohm without pad capacitance. Its transient in ngspice
agrees with the inverse FFT of the ladder's own Sdd21 from ngspice to 0.03 mV.
With 150 fF on each pad and 50 ohm references, the equations give 14.37 dB
at 8 GHz.

.. figure:: channel_loss.png

   Sdd21 of the channel from the RLGC equations and from the ngspice ladder,
   made by ``python3 -m angus.channel``.

Using the channel
-----------------

================  ==========================================
Port              Connects to
================  ==========================================
in_p, in_n        transmitter side, after the DC blocks
out_p, out_n      pad nets (add 150 fF from each to ground)
================  ==========================================

Ground is node 0. A bench instantiates it as::

    .include bench/channel.sp
    Xchannel tx_p tx_n pad_p pad_n channel
    Cpad_p pad_p 0 150f
    Cpad_n pad_n 0 150f

Data reach the pads about 2.0 ns after they leave the transmitter, so a lane
run must allow for that before its first bit. The ladder adds about 10 s to a
12 ns transient with 0.5 ps steps on one thread.

Regenerating and testing
------------------------

``make channel`` (``python3 -m angus.channel``) fits the model, writes
``bench/channel.sp``, runs the AC analysis in ``build/channel/`` and redraws
``doc/channel_loss.png``. It takes about 20 s. ``python3 -m pytest -v
tests/test_channel.py`` runs ngspice once for AC and once for the pulse, in
``build/test_channel/``, and takes about 10 s. The tests hold these limits:

====================================================  ===============
Check                                                 Limit
====================================================  ===============
ngspice Sdd21 against the equations, DC to 16 GHz     0.1 dB
ngspice Scc21 against the equations, DC to 16 GHz     0.3 dB
Sdd21 at 8 GHz, equations and ngspice                 14 +/- 0.3 dB
ngspice against the equations at 8 GHz                0.05 dB
Pulse peak, transient against inverse FFT of S21      1 %, 1 ps
Pulse peak, transient against the equations           1 %, 2 ps
Stated DC resistance against the wires                0.006 ohm
====================================================  ===============

A missing, short or garbled ngspice output, an ngspice error, or a log that
ends before the analysis finishes raises an error.

The model leaves out copper roughness, vias and the connector's resonances.
Both modes share the same branches, and the fit weights Scc21 five times less
than Sdd21, so Scc21 follows the equations less closely. The delay lines are
referenced to ground at the odd-mode impedance, so the even mode sees 50.7 ohm
in them instead of 58.8 ohm. A third, floating delay line would make the even
mode exact, but it closes a loop of lines that leaves the operating point
singular.
