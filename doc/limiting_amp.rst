Limiting amplifier
==================

The limiting amplifier sits between the second CTLE stage and the two
slicers. It adds about 8 dB of gain to the equalised signal, stays nearly
linear over the inner eye, and clips only the long runs. It is a two-stage
differential amplifier with resistive loads and an active-feedback pair, the
gain cell of *High-Speed Power-Efficient 850-nm Si Optoelectronic Integrated
Receivers*, section 3-2-3 (eq. 3.13) and section 5-3-2. A low-gain scan
mode, selected by the ``scan`` input, makes it nearly linear for the CTLE
code search. The cell is ``cells/limiting_amp.sp``.

::

   in_p/in_n --> N1p/N1n (70 fins) --> x_p/x_n --> N2p/N2n (200 fins) --> out_p/out_n
                 tails Nt1p/Nt1n       600 ohm      tail Nt2 1.33 mA       340 ohm
                 0.24 mA each             ^                                   |
                 Rdeg 600 ohm and         +------- Nfp/Nfn (9 fins) <---------+
                 Nshort_s (256 fins)               tails Nt3 (54 fins) and Nt3s (26 fins)
                 across the sources

   bias: Rref (3.6 kohm) into the diode Nref (32 fins), mirrored into every tail
   zero: Nshort_x (108 fins) across x_p/x_n and Nshort_out (216 fins) across out_p/out_n,
         PMOS, gates on zero_b from the inverter Nzero_inv_p/Nzero_inv_n (4 fins each)
   scan: Nshort_s off, Nt3s off, Nt1sp/Nt1sn (13 fins each) on, gates switched from
         bias by 4-fin NMOS switches, scan_b from the inverter Nscan_inv_p/Nscan_inv_n

The feedback pair takes the output and pulls current from the stage 1
output of the same sign, so the transfer function is

.. math::

   H(s) \approx \frac{A_1 A_2}{(1 + s/\omega_1)(1 + s/\omega_2) + A_2\, g_{mf} R_1}

with A1 = gm1 R1 of about 2.2, A2 = gm2 R2 of about 3.4 and a loop gain
A2 gmf R1 of about 1.8 at tt. The loop trades DC gain for bandwidth without a
resistor across the load, and it suppresses the compression of stage 2. Every
device in the signal path is ``nmos_slvt``, so that both pairs keep enough
drain voltage with a 0.7 V supply and a 0.47 V input common mode.

The tails are mirrored from a resistor reference. Because the load and the
reference resistors move together over the corners, I x R and so both the
stage 1 and the output common mode stay within 40 mV over the four corners.
The price is the gain at ss_hot, which falls 1.5 dB below tt as gm/ID drops
at 100 C.

The feedback tail (Nt3 and Nt3s, 80 fins) sits at the edge of triode at full
gain. Its drain, t3, is at 97, 84 and 88 mV against saturation voltages of
103, 118 and 99 mV at tt, ss_hot and ss_cold, so it carries 0.255, 0.190 and
0.195 mA where a saturated mirror of 2.5 times Nref would carry about
0.31 mA at tt. The headroom is set by the output common mode less the
feedback pair's gate voltage at gm/ID 7, and the pair's size is what keeps
the gain from expanding, so it is left as it is. Every figure below is
measured with that current.

Ports
-----

=========  =========  =============================================================
Port       Direction  Description
=========  =========  =============================================================
in_p       input      Positive input, from the CTLE stage 2 output (0.47 V common mode)
in_n       input      Negative input
zero       input      High (vdd) shorts the outputs for the slicers' offset trim
scan       input      High (vdd) selects the low-gain scan mode for the code search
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
from the schematic, with zero and scan low, in the runs of commit 9375d8c on
2026-12-21 (run folders ``/work/runs/scan/final_CORNER``, made with
``--out``).

========================================  =======  =======  =======  =======
Figure                                    tt       ss_hot   ss_cold  ff_cold
========================================  =======  =======  =======  =======
Gain at 100 MHz (dB)                      8.82     7.28     8.64     9.44
3-dB bandwidth (GHz)                      25.5     18.5     21.9     33.0
Peaking (dB)                              0        0        0        0.01
Output at +50 mV in (mV)                  135      113      132      145
Output at +100 mV in (mV)                 248      206      240      269
Output at +200 mV in (mV)                 339      295      318      367
Output at +400 mV in (mV)                 355      316      330      384
Output at 60 mV over linear gain          0.966    0.961    0.962    0.971
Pulse main cursor, 20 mV in (mV)          55.7     46.8     55.1     59.2
Pulse delay (ps)                          9.7      12.5     11.2     7.9
First post-cursor over main cursor        -0.012   -0.016   -0.021   0.000
Output common mode (V)                    0.474    0.453    0.466    0.490
Input capacitance per side at 1 GHz (fF)  3.4      3.1      3.1      3.7
Supply current (mA)                       2.18     1.77     1.68     2.79
========================================  =======  =======  =======  =======

The transfer curve is odd to within the solver's tolerance, so the outputs at
-50, -100 and -200 mV (printed as ``out_m50_v`` and so on) are the negatives of
those above. The pulse is 20 mV for 62.5 ps with 2 ps edges, and its cursors
are read at the centre of the output pulse and one UI either side.

The two zero-input shorts load the stage 1 outputs and the outputs even when
they are off. Without them (commit f220bd0, run folders
``/work/runs/zero/base_CORNER``) the 3-dB bandwidth was 33.1, 24.1, 28.5 and
42.5 GHz, the pulse delay 7.3, 9.3, 8.4 and 6.0 ps, and the first post-cursor
within 0.005 of zero. The gain, the DC curve, the common mode, the input
capacitance and the current are the same with and without them.

.. image:: limiting_amp.png

The figure was made with ``python3 doc/limiting_amp_figures.py``, which runs
the testbench at each corner and plots its AC, DC, pulse and zero-mode data.
It was made on the cell of commit 7dd5b87, before the scan mode, whose
full-gain figures are within 0.05 dB, 0.2 GHz and 1 mV of those above.

Zero input
----------

With zero high the outputs sit at zero differential at their normal common
mode, so that each slicer's own offset can be trimmed at small signal. Two
PMOS switches do this. ``Nshort_out`` (216 fins) shorts out_p to out_n, and
``Nshort_x`` (108 fins) shorts the stage 1 outputs x_p and x_n. Their gates
are driven from zero_b, which a 4-fin inverter makes from zero. A switch
across a differential pair carries only differential current, so neither
moves the common mode.

The short has a finite resistance, so a fraction of any offset ahead of it
is left between the outputs (the leak). The offset of CTLE stage 2, of the
amplifier's input pair and of the feedback pair reaches x_p and x_n, where the
first short leaves about 1/14 of the differential that they carry with zero
low. That short also opens the feedback loop, which raises stage 2's gain by
about 2.8, so the output short must take both that rest and stage 2's own
offset. With only the output short, 256 fins
still left 12 % of an input offset. With only the stage 1 short, the offset
of stage 2 came out at 2.3 times its value with zero low.

The switches are PMOS alone because the common mode of both nodes is 0.45 to
0.49 V. There an ``nmos_slvt`` fin with its gate at vdd passes 0.17 to 0.38
of the current of a ``pmos_slvt`` fin with its gate at 0 V, so for the same
off-state load a transmission gate leaves 13 to 20 % more input leak. The sizes
trade the leak against the off-state load. Short decks with the sizes as
parameters, not part of the testbench (``/work/runs/zero/explore``), gave at
ss_hot for transmission gates of the PMOS fins below (output / stage 1) with
one NMOS fin for every eight:

===============  =========  ===========  ================  ============
Fins             Bandwidth  Input leak   Stage 2 leak      Leak σ (mV)
===============  =========  ===========  ================  ============
96 / 48          21.0 GHz   6.1 %        34 %              2.7
128 / 64         20.1 GHz   3.8 %        27 %              1.8
192 / 96         18.6 GHz   1.9 %        19 %              1.0
256 / 128        17.3 GHz   1.1 %        15 %              0.7
===============  =========  ===========  ================  ============

The leak σ in this table takes a path offset of 39 mV σ at the slicer input
and a stage 2 pair offset of 3.9 mV σ at the output. The third row, made PMOS
alone with the same load (216 / 108 fins), was chosen. It holds the leak
under 1 mV σ and keeps the bandwidth at least 4.5 GHz above the 14 GHz
budget at every corner.

Every run below used the netlist of the cell at commit 5d0cb9a and was made
on 2026-12-21. The runs of commit 9375d8c above give every figure of the
next table within 0.5 mV, 0.001 of leak and 2 ps.

The testbench holds the input at +50 and -50 mV and reads the output with
zero low and high. It also sets a delvtrand of 10 mV on one stage 2 device
(``N2p``) at zero input, an offset that the stage 1 short does not remove.
Settling is timed on a transient at +50 mV in, with zero rising at 700 ps and
falling at 1.7 ns over 10 ps, from the middle of each edge to the last time
the output is more than 0.5 mV from its operating point at the new level.
The figures below come from the same runs as the table above.

==============================================  =======  =======  =======  =======
Figure                                          tt       ss_hot   ss_cold  ff_cold
==============================================  =======  =======  =======  =======
Output at +50 mV in, zero low (mV)              135.0    113.1    132.0    145.4
Same, zero high (mV)                            1.71     1.85     1.75     1.64
Input leak, zero high over low                  0.0126   0.0164   0.0133   0.0112
Output for 10 mV delvtrand on N2p, low (mV)     12.89    13.20    13.02    12.48
Same, zero high (mV)                            2.28     2.38     2.31     2.23
Stage 2 leak, zero high over low                0.177    0.180    0.178    0.179
Output common mode, zero high (V)               0.474    0.453    0.466    0.490
Common-mode shift, zero input (mV)              < 0.001  < 0.001  < 0.001  < 0.001
Common-mode shift at +-50 mV in (mV)            0.009    0.012    0.050    0.001
Differential settling, zero rising (ps)         73       89       80       64
Each output settling, zero rising (ps)          163      181      171      154
Differential settling, zero falling (ps)        99       89       109      85
Each output settling, zero falling (ps)         141      169      154      123
==============================================  =======  =======  =======  =======

The bench prints these as ``zero_off_50mv_mv``, ``zero_leak_50mv_mv``,
``zero_leak``, ``zero_stage2_off_mv``, ``zero_stage2_leak_mv``,
``zero_stage2_leak``, ``zero_cm_v``, ``zero_cm_shift_mv``,
``zero_cm_shift_50mv_mv``, ``zero_on_settle_ps``, ``zero_on_settle_out_ps``,
``zero_off_settle_ps`` and ``zero_off_settle_out_ps``. Its levels pass between
analyses as six-digit strings, so the common-mode shift at zero input reads 0
below 1 µV. The common mode of the outputs moves by 10 to 12 mV as zero
rises and by 10 to 15 mV the other way as it falls, which is the switches'
gate charge, so each output settles later than the differential. Every figure is at least 40 times shorter than the 8 cycles of 1 ns
that the logic waits after each change of zero.

An offset of CTLE stage 2 reaches the amplifier as an input offset behind the
stage's 330 ohm loads, which the bench's sources stand for. A short deck of
termination, CTLE at code 8 and amplifier, not part of the testbench, checked
this at every corner (``/work/runs/zero/path_leak/run_CORNER.sp``): a 10 mV
delvtrand on one input device of CTLE stage 2 gave 21.5, 16.8, 20.4 and
24.0 mV at the slicer input with zero low and 0.27 mV at every corner with
zero high, a leak of 0.011 to 0.016, as the bench's input leak. For a path
offset of 24 to 39 mV σ at the slicer input, the leak is 0.3 to 0.6 mV σ.
With a delvtrand of 30 mV over the root of the fin count, the stage 2 pair
adds about 0.7 mV σ and the feedback pair about 0.1 mV σ (10 mV on ``Nfp``
moves the output 5.3 to 6.8 mV with zero low and 0.08 to 0.09 mV with zero
high, in the short decks above). Both slicers see the same leak.

The same deck with a delvtrand drawn from a Gaussian of 30 mV over the root
of the fin count on every device of both CTLE stages and of the amplifier,
stage 1 running and 32 fixed seeds (0 to 31) a corner, checks these
estimates (``python3 /work/runs/zero/mc/mc.py CORNER``, results in
``/work/runs/zero/mc/CORNER.txt``):

=============================================  =======  =======  =======  =======
Figure, 32 seeds                               tt       ss_hot   ss_cold  ff_cold
=============================================  =======  =======  =======  =======
Offset at the slicer input, zero low, σ (mV)   37.6     24.3     34.3     47.5
Largest of the 32, zero low (mV)               79.9     50.3     71.7     101.8
Leak at the slicer input, zero high, σ (mV)    0.79     0.77     0.79     0.81
Largest of the 32, zero high (mV)              2.07     1.92     2.06     2.15
Largest common-mode shift (mV)                 0.025    0.020    0.028    0.035
=============================================  =======  =======  =======  =======

The shorts also quieten the outputs. The differential output noise from 0.1
to 100 GHz, with the bench's 330 ohm sources and 20 fF loads, is 0.28, 0.36,
0.29 and 0.24 mV rms with zero high at tt, ss_hot, ss_cold and ff_cold,
against 2.26, 2.13, 2.11 and 2.35 mV rms with zero low (short decks in
``/work/runs/zero/noise``, not part of the testbench).

The off-state shorts leave the CTLE testbench, which loads the CTLE with this
amplifier, as it was. At tt, ss_hot, ss_cold and ff_cold its best peaking is
14.47, 13.11, 15.02 and 14.52 dB, every code settles, and the least net
capacitance is 8.34, 6.85, 5.43 and 8.86 fF, within 0.003 dB and 0.01 fF of
commit f220bd0 (``signoff sim signoff/angus.toml ctle --corner CORNER --out
/work/runs/zero/ctle_CORNER``, and ``base_ctle_CORNER`` for f220bd0). The
return-loss testbench gives -14.42, -13.41, -13.40 and -14.30 dB, the same as
before (``/work/runs/zero/rl_CORNER``).

At the six crossed corners of ``python3 -m angus.crossed`` (run one by one
with the configuration that it generates, in ``/work/runs/zero/crossed``),
the 3-dB bandwidth is 20.1 GHz or more (ss_hot_low_passives), the input leak
0.009 to 0.021, the stage 2 leak 0.17 to 0.19 and each output settles within
187 ps of either edge.

The lane sees the slower outputs through the model's characterisation.
``python3 -m angus.characterise --corner CORNER`` was run on this cell and on
that of commit f220bd0 (``/work/runs/zero/char_new_CORNER`` and
``char_base_CORNER``), and the model's ``evaluate`` was applied to both at
the trained codes 13, 11, 11 and 14, with the trim tables left out because
the eye does not use them (``/work/runs/zero/eye_compare.py``):

=========================================  =======  =======  =======  =======
Figure                                     tt       ss_hot   ss_cold  ff_cold
=========================================  =======  =======  =======  =======
Noiseless slicer-input eye, f220bd0 (mV)   480.3    334.2    468.7    518.6
Same, with the shorts (mV)                 479.9    330.8    467.9    518.5
Slicer aperture, f220bd0 (ps)              5.5      10.0     8.0      3.5
Same, with the shorts (ps)                 5.5      10.0     8.5      3.5
Model eye width at 1e-12, f220bd0 (UI)     0.3363   0.2688   0.2764   0.4110
Same, with the shorts (UI)                 0.3363   0.2687   0.2683   0.4111
=========================================  =======  =======  =======  =======

The characterisation measures the aperture with a step through the
amplifier in 0.5 ps steps, so the slower outputs add one step at ss_cold and
take 0.008 UI off the model's eye width there. The sampling phase moves 1.5
to 3 ps later. The model and lane testbenches themselves were not run,
because the model does not yet take the 7-bit trim code.

Scan mode
---------

The code search scores each CTLE code on a linear eye, so with scan high the
amplifier runs at a gain of about 1.46 and stays within 5 % of linear over
every output that the coarse trim range can reach. Three things change.

* ``Nshort_s`` (256 fins) opens, so the 600 ohm ``Rdeg`` degenerates stage 1
  between its split tails.
* ``Nt3s`` (26 of the feedback tail's 80 fins) turns off and ``Nt1sp`` and
  ``Nt1sn`` (13 fins each) take its current into stage 1. The stage 1 loads
  carry the same current in both modes, so neither the stage 1 nor the output
  common mode moves.
* The feedback pair keeps the other 54 fins. Its expansion with signal, which
  the full-gain design avoids, here cancels the compression of both stages.

The scan-select switches are 4-fin NMOS devices that connect each mirror gate
to bias or to ground, driven from scan and from scan_b. The source short is
sized between two costs. Its resistance degenerates stage 1 at full gain (a
256-fin short alone took 0.38 dB), which the 70-fin input pair makes up, and
its junction area loads the sources in scan mode, where it acts as capacitive
degeneration. A 1024-fin short lost only 0.1 dB at full gain but lifted the
scan response by 1.4 dB at 9 GHz. The wider input pair adds about 0.15 fF per
side to the CTLE's load. The CTLE testbench at tt still gives a best peaking
of 13.84 dB and a least net capacitance of 8.30 fF, with every code settling
(``signoff sim signoff/angus.toml ctle --corner tt --out
/work/runs/scan/ctle_tt``). It was not run at the other corners.

The testbench switches scan to vdd after the full-gain figures and prints
the scan mode's figures. Each is from the schematic, in the same runs of
commit 9375d8c as the table above.

==============================================  =======  =======  =======  =======
Figure                                          tt       ss_hot   ss_cold  ff_cold
==============================================  =======  =======  =======  =======
Scan gain, DC slope at zero (V/V)               1.459    1.349    1.459    1.482
Scan gain (dB)                                  3.28     2.60     3.28     3.42
Input window for +-200 mV out (mV)              135      153      133      130
Linearity over +-200 mV out (%)                 1.16     4.10     1.71     2.97
Input window for +-233 mV out (mV)              155      185      155      150
Linearity over +-233 mV out (%)                 1.57     6.81     2.60     4.45
Output common mode, scan less full gain (mV)    0.97     1.44     0.86     0.80
Scan 3-dB bandwidth (GHz)                       28.7     20.2     24.5     37.4
Scan peaking (dB)                               0.05     0        0.03     0.23
Supply current in scan mode (mA)                2.20     1.80     1.70     2.81
Differential settling, scan rising (ps)         94       125      111      74
Same, scan falling (ps)                         167      193      178      152
Common-mode settling, scan rising (ps)          185      204      201      167
Same, scan falling (ps)                         161      175      179      144
==============================================  =======  =======  =======  =======

The bench prints these as ``scan_gain``, ``scan_gain_db``,
``scan_window_mv``, ``scan_linearity_pct``, ``scan_window_233_mv``,
``scan_linearity_233_pct``, ``scan_cm_shift_mv``, ``scan_bw_ghz``,
``scan_peaking_db``, ``scan_idd_ma``, ``scan_on_settle_ps``,
``scan_off_settle_ps``, ``scan_on_settle_cm_ps`` and
``scan_off_settle_cm_ps``. The linearity is the largest
|f(x) - G x| / (G |x|) on a 2.5 mV grid over the inputs whose output lies
within the stated range, with G the DC slope at zero. The project rows
``la_scan_linearity`` (at most 5 % over +-200 mV of output) and
``la_scan_gain`` (1.3 to 1.6) hold them at every corner.

The window of +-200 mV is the coarse trim range at the slow corners, and it
is the row's window at every corner. At ff_cold the coarse range reaches
+-233 mV, and there the mode stays within 4.45 %. At ss_hot it stays within
5 % only to about +-210 mV, which is past that corner's range. The error is
compression at ss_hot and expansion at the other corners, because stage 2
compresses more at 100 C, so a different share of the feedback tail only
moves the error from one end to the other. With 52 fins kept (and a 68-fin
input pair) the figures at +-200 mV were -3.8 % at ss_hot and +3.4 % at ff_cold (+5.2 % at +-233 mV).

Each settling figure runs from the middle of a scan edge, with +50 mV in, to
the last time the output is more than 0.5 mV from its operating point in the
new mode. All are under 0.21 ns against the 32 ns that SEARCH waits after
each code change, and the mode changes only at the start and end of SEARCH.

The scan gain trades resolution against the codes that fit. A code's outer
edges lie at its peak level times the scan gain, and every edge must stay
inside the coarse trim range for the code to rank unclipped. The codes near
the widest eye peak at about 98 to 135 mV at the amplifier input at tt (codes
5 to 9), which is 144 to 197 mV at a gain of 1.46, so they fit the +-200 mV
range at the slow corners. A gain of 1.6 would clip code 9 there, and a gain
of 1.3 would leave one coarse LSB (about 3.3 mV at the slicer) at 1.2 % of
code 6's span rather than 1.1 %.

The characterisation sweeps the scan mode's DC curve after the full-gain one
in its amplifier deck, and stores it as ``la.scan_dc_in_v``,
``la.scan_dc_out_v`` and ``la.scan_gain``. It runs one AC deck in scan mode at
code 8, and ``pulse.slicer_scan`` holds each code's full-gain CTLE pulse
carried through the ratio of that run's slicer input to the full-gain CTLE
output at code 8, on the time axis and scaling of ``pulse.slicer``. At tt the
two additions cost 1.5 and 0.7 CPU s against about 80 in all
(``/work/runs/scan/char3_tt``, beside ``/work/runs/scan/charbase_tt`` for
commit e194627, on a loaded machine). The characterisation (``python3 -m
angus.characterise --corner tt --folder /work/runs/scan/char3_tt --json
/work/runs/scan/char3_tt.json``) gives a scan gain of 1.461 from its own
sweep. Over the 127 levels of PRBS7 at each code's
sampling phase, referred to the amplifier input, the scan curve departs from
its gain by at most the figures below for the levels whose output lies within
+-200 mV (``python3 /work/runs/scan/levels/scan_levels.py``). Codes 10 to 15
have levels beyond that range, past the coarse trim range of the slow corners.

====================================  ====  ====  ====  ====  ====  ====  ====  ====
Code                                  0     4     6     8     9     11    13    15
====================================  ====  ====  ====  ====  ====  ====  ====  ====
Peak level at the input (mV)          96.1  97.6  108   125   135   156   177   196
Levels within +-200 mV out, of 127    127   127   127   127   127   82    63    62
Worst departure from linear (%)       0.53  0.55  0.70  0.99  1.19  1.18  1.00  1.18
====================================  ====  ====  ====  ====  ====  ====  ====  ====

The other codes fall in between. The worst of all 16 is 1.19 % (codes 9 and
12).

Operating range
---------------

These runs are not part of the testbench. The first two used its deck with one
value changed, and the others used short decks of their own with the same
source resistance and load. Apart from the doubled wire loads, they were made
on the cell before the zero-input shorts were added. The shorts do not move
the operating point, so the DC figures hold, while the delays are now 2 to
3 ps longer (see the pulse delay above).

* Input common mode from 0.42 to 0.52 V moves the gain by 0.25 dB or less and
  the output common mode by 2 mV or less at every corner.
* Doubled wire loads at ss_hot leave the gain unchanged and the bandwidth at
  18.5 GHz (``signoff sim signoff/angus.toml limiting_amp --corner ss_hot --at
  wire_scale=2``, ``/work/runs/zero/final_wire2_ss_hot``).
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
input, two poles at 40 GHz, a gain of 2.77 with a knee that limits at 356 mV,
and an output common mode 0.226 V below vdd. With zero above vdd/2 it keeps
1.26 % of the differential, the tt input leak, at the same common mode. It
follows the tt DC curve within 4 mV and the tt bandwidth within 0.2 GHz
(25.6 GHz, checked with a short AC deck in ``/work/runs/zero/twin``), and it
does not change over corners. With scan above vdd/2 the gain is 1.46 with a
sharper knee at 420 mV, which follows the tt scan curve within 10 mV from 0
to 400 mV in (``/work/runs/scan/explore/twin.sp``). The twin keeps the same
poles and common mode in scan mode, so it misses the transistor scan
bandwidth (28.7 GHz at tt) and its 1 mV common-mode shift.
