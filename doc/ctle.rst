CTLE and termination
====================

The equaliser is two identical stages of ``cells/ctle_stage.sp`` joined in
``blocks/ctle.sp``. Each stage is an NMOS differential pair with split tails,
a resistor Rs and a switched capacitor array Cs between the sources
(capacitive degeneration), resistive loads, and a cross-coupled pair whose
sources are joined by a switched capacitor array C_NC (negative capacitance).
This is the filter of *High-Speed Power-Efficient 850-nm Si Optoelectronic
Integrated Receivers*, section 3-2-2 (eqs. 3.7 to 3.10) and section 5-3-2,
with both arrays driven by one 4-bit code. The input of stage 1 sits on the
pad nets with ``cells/termination.sp``. Stage 1 can be muted, and stage 2
is never muted.

Calibration no longer trims the path with stage 1 muted. Its second step
runs with stage 1 live on a quiet input and sets the path offset DAC, so
stage 1's own offset is taken out there. The mute is kept for the first
step, in which each slicer is trimmed with the limiting amplifier's outputs
shorted: it keeps stage 1's offset and any data from the far end out of the
1.1 to 1.6 % that the short lets through. The dummy pair and the 64-fin
output short also belong to the stage-1 output load on which the NC array's
net capacitance and stability were sized, so removing them is left to a
rework of the stage.

::

             vdd           vdd                         vdd         vdd
              |             |                           |           |
          Rload_n 360    Rload_p 360                 (same loads, out_p/out_n)
              |             |                           |           |
   out_n -----+---+     +---+----- out_p       out_p ---+--+     +--+--- out_n
                  |     |                                  |     |
       in_p --| Nin_p  Nin_n |-- in_n          out_n --| Nneg_p Nneg_n |-- out_p
                  |     |                                  |     |
           source_p  source_n                           neg_p   neg_n
              |  +-Rdegen-+  |                             |  C_NC  |
              |  +--Cs----+  |                             |  array |
           Ntail_p       Ntail_n                    Nnegtail_p  Nnegtail_n
              |             |                             |         |
             vss           vss                           vss       vss

   bias: Rbias 7 kohm into the diode Nbias (8 fins), mirrored into every tail
   mute: the main tails are switched off and the dummy pair Ndummy_p/n takes
         the same current from the loads, while Nshort joins the outputs

The degenerated pair gives the zero and pole of eq. 3.7, with the zero at
1/(Rs Cs) and the boost limited to 1 + gm Rs / 2. The NC pair presents the
impedance of eq. 3.8. It adds a negative conductance at high frequency, so
the gain at 8 GHz rises without touching the DC gain. Because gm_NC x RL is
0.63, the denominator of eq. 3.9 stays positive for every C_NC. The C_NC
array is still kept small enough that the net capacitance at each output
stays positive at every code and corner, so that no code relies on the NC
pole alone for its stability. The limit is about 7 fF of load per side, so
the NC array adds about 1.2 dB to the two stages at the top code, and the
Cs array carries most of the boost.

The tails are mirrored from a resistor reference, so the drop across each
load is a ratio of resistors and the output common mode stays between 0.45
and 0.48 V over the corners. That common mode suits the input of stage 2 and
of the limiting amplifier.

Ports
-----

Both ``ctle_stage`` and ``ctle`` have these ports, in this order.

==========  =========  ==============================================================
Port        Direction  Description
==========  =========  ==============================================================
in_p        input      Positive input (stage 1: the pad, at the termination's vcm)
in_n        input      Negative input
out_p       output     Positive output, high when in_p is above in_n
out_n       output     Negative output
code0       input      Code bit 0 (CMOS level)
code1       input      Code bit 1
code2       input      Code bit 2
code3       input      Code bit 3, most significant
mute        input      High mutes the stage (``ctle``: stage 1 only)
vdd         supply     0.70 V at tt
vss         supply     Ground
==========  =========  ==============================================================

Sizes
-----

Sizes were set from the device tables (tables/tt) and from ngspice sweeps of
the stage. Operating points are at tt.

==================  ========================  ============================================
Device              Size                      Reason
==================  ========================  ============================================
Rload_p/n           360 ohm                   0.66 mA per side, output common mode 0.46 V
Nin_p/n             ``nmos_slvt``, 64 fins    gm/ID 10, gm 5.4 mS, source at 0.16 V
Rdegen              700 ohm                   gm Rs / 2 = 1.9, DC gain -2.2 dB per stage
Cdegen0..3 p/n      32, 64, 128, 256 fF       to ground from each source, 16 fF per LSB
                                              differential
Ndegen0..3 p/n      ``nmos_lvt``, 24 to 192   on-resistance times C near 6 ps
Ntail_p/n           ``nmos_lvt``, 96 fins     12 x reference, 0.53 mA each
Nneg_p/n            ``nmos_slvt``, 24 fins    gm 1.8 mS, gm_NC RL = 0.63
Nnegtail_p/n        ``nmos_lvt``, 24 fins     3 x reference, 0.135 mA each
Cneg0..3 p/n        0.6, 1.2, 2.4, 4.8 fF     to ground from each NC source, 0.3 fF per
                                              LSB differential
Nneg0..3 p/n        ``nmos_lvt``, 2 to 16     scaled with the capacitors
Rbias, Nbias        7 kohm, 8 fins            50 uA reference
Cbias               50 fF                     holds the mirror gate against kickback
Ndummy_p/n          ``nmos_slvt``, 24 fins    one tail current each at 0.5 V gate drive
Ndummy_tail         ``nmos_lvt``, 192 fins    24 x reference, both main tails
Nshort              ``pmos_lvt``, 64 fins     about 150 ohm across the outputs when muted
==================  ========================  ============================================

Codes
-----

The code is binary, with code3 as the most significant bit. Bit i switches in
a Cs unit of 16 x 2^i fF and a C_NC unit of 0.3 x 2^i fF (both differential)
in each stage, so code k gives Cs = 16k fF and C_NC = 0.3k fF. The Cs zero
1/(2 pi Rs Cs) falls from 14 GHz at code 1 to 0.95 GHz at code 15. Code 0 has
neither array and is the flat setting.

Results
-------

Every figure below is from the schematic, with junction areas and wire
loads, and none from a layout. The ``ctle`` testbench (``benches/ctle.sp``)
drives both stages from a 50 ohm per leg source through 100 nF DC blocks,
150 fF per pad and the termination, and loads stage 2 with
``cells/limiting_amp.sp``. Gains are taken from the pads to the stage 2
output. Run it with::

   signoff sim signoff/angus.toml ctle --corner tt

and with ``--corner ss_hot``, ``ss_cold`` and ``ff_cold``. For every code the
bench prints ``dc_gain_db_codeK`` (1 MHz), ``peak_db_codeK`` (gain at 8 GHz
over the gain at 1 MHz), ``net_cap_ff_codeK`` (the smaller of the two stage
outputs, per side, from a current probe at 1 GHz) and ``settle_ps_codeK``.

A code is counted as settled when, after a 20 mV differential step at the
pads, the output stays within 2 % of its step from 750 ps after the edge to
the end of the run at 1.5 ns, and its step gain is within 1 dB of the AC gain
at 1 MHz. ``ctle.peaking_db`` is the largest peaking among the settled codes
and ``ctle.unstable_codes`` the number of codes that did not settle. One
corner takes about 85 s of CPU.

Two stages at tt:

======  ================  ===========  ==============  ============
Code    Peaking at 8 GHz  DC gain      Net C per side  Settling
        (dB)              (dB)         (fF)            (ps)
======  ================  ===========  ==============  ============
0       0.53              -4.45        8.34            34
1       3.29              -4.45        8.45            54
2       5.67              -4.45        8.50            62
3       7.51              -4.45        8.60            70
4       8.95              -4.45        8.56            78
5       10.03             -4.45        8.66            140
6       10.90             -4.46        8.68            162
7       11.58             -4.46        8.77            184
8       12.19             -4.46        8.62            206
9       12.65             -4.46        8.68            226
10      13.06             -4.46        8.67            248
11      13.41             -4.46        8.72            268
12      13.73             -4.46        8.61            290
13      14.00             -4.46        8.63            310
14      14.25             -4.46        8.57            330
15      14.47             -4.46        8.57            350
======  ================  ===========  ==============  ============

Stage 1 alone at code 15 (from the pads to its output, loaded by stage 2)
peaks 7.4 dB over a DC gain of -2.3 dB, and stage 2 peaks 7.1 dB.

Over the corners:

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Largest peaking, ``peaking_db`` (dB)   14.47    13.11    15.02    14.52
Codes not settled                      0        0        0        0
Least net C per side (fF)              8.34     6.85     5.43     8.86
DC gain, two stages (dB)               -4.46    -5.43    -4.67    -3.98
Settling of code 15 (ps)               350      256      456      264
Stage 1 error from linear, 250 mV (%)  3.5      5.1      2.8      4.4
Supply, two stages (mA)                2.74     2.13     2.06     3.58
Input common mode (V)                  0.475    0.451    0.451    0.499
Stage 1 output common mode (V)         0.461    0.453    0.461    0.468
Stage 2 output common mode (V)         0.464    0.452    0.458    0.474
Muted gain, code 15, to 8 GHz (dB)     -46.6    -45.3    -45.1    -48.3
=====================================  =======  =======  =======  =======

The linearity figure is for stage 1 alone, driven at its input common mode
and loaded by a second stage, as the largest departure from its
small-signal line over +-250 mV, in percent of the linear output at 250 mV.
One stage draws 1.37 mA at tt, against a budget of 1.6 mA.

With stage 1 muted and a 400 mVppd, 1 GHz square wave at the pads, the
stage 1 output shows edge spikes of +-1.2 mV at tt. That run used a separate
development deck and is not part of a testbench.

Termination
-----------

``cells/termination.sp`` places 50 ohm from each pad to a centre tap. A
divider of 5.625 kohm and 11.875 kohm holds the tap at 0.679 vdd (0.475 V at
tt) with 40 uA, and 2 pF decouples it. The divider's source resistance is
3.82 kohm.

The ``return_loss`` testbench (``benches/return_loss.sp``) drives a 100 ohm
differential port through the DC blocks into the pads (150 fF each), the
termination, the CTLE in data mode and its load, and prints the worst Sdd11
from 1 MHz to 8 GHz over the 16 codes. The worst case is at 8 GHz and the
highest code.

The ``termination_startup`` testbench (``benches/termination_startup.sp``)
powers up with both 100 nF DC blocks empty and the transmitter at 0 V behind
50 ohm per leg. The divider charges both blocks in common mode with a time
constant near 0.76 ms, and ``settle_us`` is the time at which the pad common
mode comes within 5 mV of its final value for good. Link training must wait
at least this long after power-up.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Worst Sdd11 to 8 GHz (dB)              -14.42   -13.41   -13.40   -14.30
Final vcm (V)                          0.475    0.451    0.451    0.499
Start-up to within 5 mV (us)           3514     3996     3994     3020
=====================================  =======  =======  =======  =======
