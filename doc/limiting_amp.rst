Limiting amplifier
==================

The limiting amplifier sits between the second CTLE stage and the two
slicers. It adds about 8 dB of gain to the equalised signal, stays nearly
linear over the inner eye, and clips only the long runs. It is a two-stage
differential amplifier with resistive loads and an active-feedback pair, the
gain cell of *High-Speed Power-Efficient 850-nm Si Optoelectronic Integrated
Receivers*, section 3-2-3 (eq. 3.13) and section 5-3-2. The cell is
``cells/limiting_amp.sp``.

::

   in_p/in_n --> N1p/N1n (64 fins) --> x_p/x_n --> N2p/N2n (200 fins) --> out_p/out_n
                 tail Nt1 0.48 mA      600 ohm      tail Nt2 1.33 mA       340 ohm
                                          ^                                   |
                                          +------- Nfp/Nfn (9 fins) <---------+
                                                   tail Nt3 0.25 mA

   bias: Rref (3.6 kohm) into the diode Nref (32 fins), mirrored into Nt1, Nt2, Nt3

The feedback pair takes the output and pulls current from the stage 1
output of the same sign, so the transfer function is

.. math::

   H(s) \approx \frac{A_1 A_2}{(1 + s/\omega_1)(1 + s/\omega_2) + A_2\, g_{mf} R_1}

with A1 = gm1 R1 of about 2.2, A2 = gm2 R2 of about 3.4 and a loop gain
A2 gmf R1 of about 1.8 at tt. The loop trades DC gain for bandwidth without a
resistor across the load, and it suppresses the compression of stage 2. Every
device is ``nmos_slvt``, so that both pairs keep enough drain voltage with a
0.7 V supply and a 0.47 V input common mode.

The tails are mirrored from a resistor reference. Because the load and the
reference resistors move together over the corners, I x R and so both the
stage 1 and the output common mode stay within 40 mV over the four corners.
The price is the gain at ss_hot, which falls 1.5 dB below tt as gm/ID drops
at 100 C.

Ports
-----

=========  =========  =============================================================
Port       Direction  Description
=========  =========  =============================================================
in_p       input      Positive input, from the CTLE stage 2 output (0.47 V common mode)
in_n       input      Negative input
out_p      output     Positive output to both slicers, high when in_p is above in_n
out_n      output     Negative output
vdd        supply     0.70 V at tt
vss        supply     Ground
=========  =========  =============================================================

Results
-------

The ``limiting_amp`` testbench (``benches/limiting_amp.sp``) drives the cell
from two 330 ohm sources at 0.47 V common mode, which stand for the CTLE stage
load resistors, and loads each output with two 10 fF slicer inputs and the
wire load. Run it with::

   signoff sim signoff/angus.toml limiting_amp --corner tt

and with ``--corner ss_hot``, ``ss_cold`` and ``ff_cold``. Every figure below is
from the schematic.

========================================  =======  =======  =======  =======
Figure                                    tt       ss_hot   ss_cold  ff_cold
========================================  =======  =======  =======  =======
Gain at 100 MHz (dB)                      8.84     7.32     8.67     9.45
3-dB bandwidth (GHz)                      33.1     24.1     28.5     42.5
Peaking (dB)                              0        0        0        0
Output at +50 mV in (mV)                  135      113      132      146
Output at +100 mV in (mV)                 248      207      240      269
Output at +200 mV in (mV)                 338      295      318      366
Output at +400 mV in (mV)                 354      316      330      383
Output at 60 mV over linear gain          0.965    0.961    0.961    0.971
Pulse main cursor, 20 mV in (mV)          55.2     46.5     54.2     59.1
Pulse delay (ps)                          7.3      9.3      8.4      6.0
First post-cursor over main cursor        -0.001   -0.004   -0.004   0.001
Output common mode (V)                    0.474    0.453    0.466    0.490
Input capacitance per side at 1 GHz (fF)  3.2      2.9      2.9      3.6
Supply current (mA)                       2.18     1.77     1.68     2.79
========================================  =======  =======  =======  =======

The transfer curve is odd to within the solver's tolerance, so the outputs at
-50, -100 and -200 mV (printed as ``out_m50_v`` and so on) are the negatives of
those above. The pulse is 20 mV for 62.5 ps with 2 ps edges, and its cursors
are read at the centre of the output pulse and one UI either side.

.. image:: limiting_amp.png

The figure was made with ``python3 doc/limiting_amp_figures.py``, which runs
the testbench at each corner and plots its AC, DC and pulse data.

Operating range
---------------

These runs are not part of the testbench. The first two used its deck with one
value changed, and the others used short decks of their own with the same
source resistance and load.

* Input common mode from 0.42 to 0.52 V moves the gain by 0.25 dB or less and
  the output common mode by 2 mV or less at every corner.
* Doubled wire loads at ss_hot leave the gain unchanged and the bandwidth at
  23.9 GHz.
* A PRBS-like input of +/-200 mV with 15 ps edges and runs of one to five bits
  crosses zero at the output 6.7 to 9.7 ps after the input, and the delay
  varies by less than 0.02 ps between bits. The supply ramped from 0 V in
  these runs, and the bias came up at every corner.
* Two clocked slicers (``blocks/slicer.sp`` on buffered 8 GHz clocks) in place
  of the 10 fF loads at tt, with a steady input of +5 or -5 mV, move the
  differential output by 0.44 mV peak to peak and its common mode by 6.4 mV.
  Both slicers resolve the sign correctly.
* With a Gaussian delvtrand of 30 mV over the root of the fin count on every
  device, 24 seeds at tt gave an output offset of 18 mV sigma (6.6 mV at the
  input) and a supply current spread of 6.5 % sigma.
* The output noise from 0.1 to 100 GHz at tt is 1.9 mV rms from the cell
  alone, or 0.7 mV rms referred to the input through the DC gain.

Behavioural twin
----------------

``behavioural/limiting_amp.sp`` has the same ports. It has 3.2 fF on each
input, two poles at 51 GHz, a gain of 2.77 with a knee that limits at 356 mV,
and an output common mode 0.226 V below vdd. It follows the tt DC curve within
4 mV and the tt bandwidth within 1 GHz, and it does not change over corners.
