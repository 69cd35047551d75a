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
          Rload_n 370    Rload_p 370                 (same loads, out_p/out_n)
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

   bias: Rbias 8 kohm into the diode Nbias (8 fins), mirrored into every tail
   mute: the main tails are switched off and the dummy pair Ndummy_p/n takes
         the same current from the loads, while Nshort joins the outputs

The degenerated pair gives the zero and pole of eq. 3.7, with the zero at
1/(Rs Cs) and the boost limited to 1 + gm Rs / 2. Each tail's output
resistance sits across Rs / 2 and lowers that ceiling, so the pair is wide
enough (96 fins) to hold its sources near 0.2 V, where the tails stay out of
triode even with the resistors 15 % low and the current at its highest.

The NC pair presents the impedance of eq. 3.8. It adds a negative
conductance at high frequency, so the gain at 8 GHz rises without touching
the DC gain. Because gm_NC x RL is 0.63 at tt (0.71 at ff_cold), below 1,
the denominator of eq. 3.9 stays positive for every C_NC. The C_NC array is
still kept small enough that the net capacitance at each output stays
positive at every code and corner, so that no code relies on the NC pole
alone for its stability. The limit is about 7 fF of load per side, so the NC
array adds 0.9 to 2.1 dB to the two stages at the top code, and the Cs array
carries most of the boost.

The tails are mirrored from a resistor reference, so the drop across each
load is a ratio of resistors and the output common mode stays between 0.45
and 0.49 V over the corners. That common mode suits the input of stage 2 and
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
Rload_p/n           370 ohm                   0.62 mA per side, output common mode 0.47 V
Nin_p/n             ``nmos_slvt``, 96 fins    gm/ID 14, gm 6.8 mS, source at 0.20 V
Rdegen              800 ohm                   gm Rs / 2 = 2.7, or 2.4 with the tails' 2.6 kohm
                                              across Rs / 2
Cdegen0..3 p/n      20.8, 41.6, 83.2,         to ground from each source, 10.4 fF per LSB
                    166.4 fF                  differential
Ndegen0..3 p/n      ``nmos_lvt``, 24 to 192   on-resistance times C near 4 ps
Ntail_p/n           ``nmos_lvt``, 96 fins     12 x reference, 0.50 mA each
Nneg_p/n            ``nmos_slvt``, 24 fins    gm 1.7 mS, gm_NC RL = 0.63
Nnegtail_p/n        ``nmos_lvt``, 24 fins     3 x reference, 0.12 mA each
Cneg0..3 p/n        0.6, 1.2, 2.4, 4.8 fF     to ground from each NC source, 0.3 fF per
                                              LSB differential
Nneg0..3 p/n        ``nmos_lvt``, 2 to 16     scaled with the capacitors
Rbias, Nbias        8 kohm, 8 fins            44 uA reference
Cbias               50 fF                     holds the mirror gate against kickback
Ndummy_p/n          ``nmos_slvt``, 24 fins    one tail current each at 0.5 V gate drive
Ndummy_tail         ``nmos_lvt``, 192 fins    24 x reference, both main tails
Nshort              ``pmos_lvt``, 64 fins     about 150 ohm across the outputs when muted
==================  ========================  ============================================

Codes
-----

The code is binary, with code3 as the most significant bit. Bit i switches in
a Cs unit of 10.4 x 2^i fF and a C_NC unit of 0.3 x 2^i fF (both
differential) in each stage, so code k gives Cs = 10.4k fF and C_NC = 0.3k
fF. The Cs zero 1/(2 pi Rs Cs) falls from 19 GHz at code 1 to 1.3 GHz at
code 15. Code 0 has neither array and is the flat setting.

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
at 1 MHz. The settling time is the last exit from that band, interpolated
between the time points of a run whose step is held to 3 ps.
``ctle.peaking_db`` is the largest peaking among the settled codes and
``ctle.unstable_codes`` the number of codes that did not settle.

The passives spread 15 % either way independently of the transistors, and
the locked corners hold them at one end only. The bench therefore runs the
codes again with ``res_scale`` and ``cap_scale`` at the other end of the
spread (0.85 at ss_hot and ss_cold, 1.15 at ff_cold, and both ends at tt) and
prints ``peaking_crossed_db``, the largest peaking among the codes that
settle there, taking the lower end at tt. It reads both scales back from
the netlist and prints no figure when they did not move. The project row
``ctle_peaking_crossed`` holds it at 12 dB or more. At ff_cold the other end
raises the peaking, so ss_hot is the binding corner.

The figures below come from ``signoff sim signoff/angus.toml ctle --corner
C`` at each corner, on the bench of 2026-12-21 with 3 ps steps (run folders
``/work/runs/benchcpu/final_after/ctle/C``). Two stages at tt:

======  ================  ===========  ==============  ============
Code    Peaking at 8 GHz  DC gain      Net C per side  Settling
        (dB)              (dB)         (fF)            (ps)
======  ================  ===========  ==============  ============
0       0.27              -5.43        10.19           380.9
1       2.86              -5.43        10.16           373.9
2       5.33              -5.43        10.06           366.7
3       7.43              -5.43        10.03           359.4
4       9.23              -5.43        9.85            351.9
5       10.69             -5.43        9.82            344.4
6       11.91             -5.43        9.72            336.8
7       12.92             -5.43        9.68            329.5
8       13.84             -5.44        9.42            323.1
9       14.56             -5.44        9.38            320.0
10      15.20             -5.44        9.27            320.9
11      15.75             -5.44        9.23            325.6
12      16.26             -5.44        9.04            332.8
13      16.68             -5.44        8.99            341.9
14      17.08             -5.44        8.87            352.1
15      17.42             -5.44        8.81            363.1
======  ================  ===========  ==============  ============

Over the corners:

=======================================  =======  =======  =======  =======
Figure                                   tt       ss_hot   ss_cold  ff_cold
=======================================  =======  =======  =======  =======
Largest peaking, ``peaking_db`` (dB)     17.42    16.32    18.40    16.56
Same, passives at the other end (dB)     14.92    12.29    13.88    21.36
Codes not settled                        0        0        0        0
Least net C per side (fF)                8.81     8.13     6.36     10.23
DC gain, two stages (dB)                 -5.44    -6.53    -5.59    -4.94
Settling of code 15 (ps)                 363.1    457.2    419.5    329.5
NC array's share of the peaking (dB)     1.37     1.94     2.08     0.85
Stage 1 error from linear, 250 mV (%)    3.9      4.7      2.0      5.3
Supply, two stages (mA)                  2.56     2.03     1.93     3.32
Input common mode (V)                    0.475    0.451    0.451    0.499
Stage 1 output common mode (V)           0.471    0.457    0.468    0.482
Stage 2 output common mode (V)           0.472    0.456    0.465    0.484
Muted gain, code 15, to 8 GHz (dB)       -42.8    -41.5    -41.0    -45.0
=======================================  =======  =======  =======  =======

The linearity figure is for stage 1, loaded by stage 2, as the largest
departure from its small-signal line over +-250 mV, in percent of the linear
output at 250 mV. A DC source in series with the stage 1 inputs sweeps it,
and the termination holds the pads at its own common mode because no DC
current flows. That source is zero in every other analysis.
One stage draws 1.28 mA at tt, against a budget of 1.6 mA.

The crossings of ``make crossed`` (see the crossed corners page) run the
whole bench away from the locked corners, and every one of them meets 12 dB
with every code settled. The least is 12.30 dB, at ss, 0.665 V, 100 C with
the passives at 0.85, which is the figure that ss_hot prints for its other
end.

Codes 1 to 6 at tt peak 0.3 to 1.6 dB more than with the 64-fin stage that
came before, while the top code reaches 3.6 dB further. The
peak-distortion model's eye width at its widest code is 0.448 UI at tt,
0.405 at ss_hot, 0.438 at ss_cold and 0.456 at ff_cold, against 0.445,
0.395, 0.431 and 0.454 with the 64-fin stage. These are model figures on
schematic characterisations (``python3 -m angus.characterise --corner C``,
2026-12-21), rated at every code.

With stage 1 muted and a 400 mVppd, 1 GHz square wave at the pads, the
64-fin stage showed edge spikes of +-1.2 mV at stage 1's output at tt, in a
separate development deck. That run was not repeated for the 96-fin pair,
whose muted gain is about 5 dB higher.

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
Worst Sdd11 to 8 GHz (dB)              -14.32   -13.33   -13.31   -14.24
Final vcm (V)                          0.475    0.451    0.451    0.499
Start-up to within 5 mV (us)           3516     3992     3992     3021
=====================================  =======  =======  =======  =======

The termination figures come from ``signoff sim signoff/angus.toml
return_loss --corner C`` and ``termination_startup --corner C`` at commit
c284d71 (2026-12-21).
