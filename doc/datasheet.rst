Angus datasheet
===============

Angus is a 16 Gb/s NRZ receive lane for accelerator-to-accelerator links over
a board trace or a short cable, on the ASAP7 predictive FinFET models at
0.7 V. It takes the pad signal to a 16-bit word on a 1 GHz clock. The analog
lane (subcircuit ``lane`` in ``blocks/lane.sp``) terminates the pads in
100 Ω, equalises with a two-stage CTLE whose peaking comes from capacitive
degeneration and a switched negative-capacitance (NC) array, limits, slices
at half rate with two StrongARM slicers that carry offset trim DACs, and
demultiplexes each slicer 1:4 to a 2 GHz clock. The lane logic (module
``lane_logic`` under ``rtl/``) builds the word on clk_1g, checks it against
PRBS7, calibrates the slicers, searches the CTLE code and holds the trained
codes on static control lines. The lane has no CDR, so your clocking must
place the slicer clocks on the eye.

Every figure on this page comes from the schematic (transistor cells with
ideal resistors and capacitors, junction areas and estimated wire loads),
from the peak-distortion model built on schematic block characterisation, or
from Icarus, as each table and caption says. Nothing in the analog lane has
been drawn, so no figure of the lane comes from an extracted layout. The
logic's figures under Routed logic come from its routed layout with the
parasitics that the OpenROAD flow extracts. Unless a caption says otherwise,
a figure comes from the whole sign-off of commit afe4458 on 2026-12-22
(``bash .ci/run`` on a fresh clone, ``signoff run signoff/angus.toml``).
The table of every row comes from the whole sign-off of commit 3aec6c5 on
the same day, which gave the same figures but for the start-up settling,
which the path DAC reference's gate capacitor moved by up to 4 µs.
The wire-load table below comes from an earlier build, as its caption
says.

Operating conditions
--------------------

==========================  ==========================================================
Condition                   Value
==========================  ==========================================================
Supply vdd                  0.665 to 0.735 V, 0.70 V typical
Temperature                 0 to 100 C
Data                        16 Gb/s NRZ (UI 62.5 ps), PRBS7 during training
Far end                     400 mVppd into a matched load (800 mVppd open circuit
                            behind 2 × 50 Ω), 20 ps edges, through 100 nF DC blocks
Channel                     the project's coupled RLGC model, 14 dB at 8 GHz, with
                            150 fF of pad and ESD capacitance on each side
Clocks                      four 8 GHz CMOS phases: ck_i_p, ck_q_p, ck_i_n, ck_q_n,
                            each 31.25 ps after the one before
==========================  ==========================================================

The sign-off holds every row at four corners. Resistors and capacitors scale
by the passives factor of the corner.

=========  =======  =========  ===========  ========
Corner     Process  vdd (V)    Temp (C)     Passives
=========  =======  =========  ===========  ========
tt         tt       0.700      25           1.00
ss_hot     ss       0.665      100          1.15
ss_cold    ss       0.665      0            1.15
ff_cold    ff       0.735      0            0.85
=========  =======  =========  ===========  ========

Pins
----

The analog lane and the logic connect through dout, clk_2g and the control
lines. rst_n goes to both.

=========================  =========  ==============================================================
Lane pin                   Direction  Function
=========================  =========  ==============================================================
``pad_p``, ``pad_n``       input      Data from the pads, AC-coupled. The termination holds their
                                      common mode at 0.45 to 0.50 V.
``ck_i_p``, ``ck_i_n``     input      8 GHz clocks of the even and odd slicer, which decide on the
                                      rising edge of their own clock.
``ck_q_p``, ``ck_q_n``     input      8 GHz quadrature clocks of the demux.
``rst_n``                  input      Resets the demux dividers, active low. clk_2g stops while
                                      it is low.
``code0`` to ``code3``     input      CTLE code, ``code3`` most significant.
``mute``                   input      High mutes CTLE stage 1 for the slicers' own calibration.
``zero``                   input      High shorts the limiting amplifier's outputs (zero-input
                                      mode) for the slicers' own calibration.
``scan``                   input      High puts the limiting amplifier in its low-gain scan mode
                                      (gain about 1.46, linear within 5 % over ±200 mV out) for
                                      the code search.
``te0`` to ``te6``         input      Even slicer trim, two's complement, ``te6`` the sign.
``to0`` to ``to6``         input      Odd slicer trim, as the even one.
``trim_range``             input      High selects the coarse trim range.
``path0`` to ``path7``     input      Path DAC code, two's complement, ``path7`` the sign. A higher
                                      code raises the input of both slicers.
``dout0`` to ``dout7``     output     dout[3:0] even bits, dout[7:4] odd bits, oldest first. They
                                      change after the falling edge of clk_2g.
``clk_2g``                 output     2 GHz word clock of the demux.
``vdd``, ``vss``           supply
=========================  =========  ==============================================================

Every digital input of the lane is a CMOS level. The serial order of one
byte on dout is e0 o0 e1 o1 e2 o2 e3 o3. The slicer samples 14.5 ps (tt),
17.3 ps (ss_hot), 16.7 ps (ss_cold) and 12.3 ps (ff_cold) after the rising
vdd/2 crossing of its clock pin (characterisation of the slicer behind its
clock buffer, ``python3 -m angus.characterise --corner C`` on the tree of
commit d9bd289, schematic, run folders ``/work/runs/datasheet/bathtub/C/char``,
2026-12-20).

===============  =========  =====  ====================================================
Logic port       Direction  Width  Function
===============  =========  =====  ====================================================
``clk_2g``       input      1      From the lane.
``rst_n``        input      1      Asynchronous reset, active low.
``dout``         input      8      From the lane, captured on the rising edge of clk_2g.
``clk_1g``       output     1      Word clock, clk_2g divided by two.
``word``         output     16     Received word, bit 0 oldest.
``prbs_word``    output     16     PRBS7 for a loopback transmitter, bit 0 first.
``ctle_code``    output     4      To ``code0`` to ``code3``.
``trim_even``    output     7      To ``te0`` to ``te6``.
``trim_odd``     output     7      To ``to0`` to ``to6``.
``trim_range``   output     1      To ``trim_range``.
``path_code``    output     8      To ``path0`` to ``path7``.
``mute``         output     1      To ``mute``.
``zero``         output     1      To ``zero``.
``idle_req``     output     1      To the link partner: hold the transmitter in electrical
                                   idle (common mode kept, zero differential). High from
                                   reset until CAL ends.
``ready``        output     1      Training ended in READY.
``fail``         output     1      Training ended in FAIL.
``psel``         input      1      Register port select (APB, no wait states).
``penable``      input      1      Register port access phase.
``pwrite``       input      1      High for a write.
``paddr``        input      8      Register address.
``pwdata``       input      16     Write data.
``prdata``       output     16     Read data. It follows paddr at all times.
``pready``       output     1      Always high.
===============  =========  =====  ====================================================

dout changes 17.6 to 40.0 ps after the falling edge of clk_2g over the four
corners (demux bench), so the logic's capture on the rising edge has more
than 200 ps of setup and hold. ``doc/logic.rst`` describes the logic's
clocks, reset and training in full.

Bring-up
--------

Bring the lane up in this order:

1. Apply vdd and start the four clocks.
2. Hold rst_n low for at least 5 ms after power-up when the link has
   discharged 100 nF DC blocks. The termination charges the blocks in
   common mode through its vcm divider, and the pad common mode settles to
   within 5 mV in 3.52 ms (tt), 4.00 ms (ss_hot), 3.99 ms (ss_cold) and
   3.02 ms (ff_cold) in the termination start-up bench. With other blocks,
   scale the hold with their capacitance. The logic cannot time this itself,
   because its SETTLE register reaches only 65.5 µs.
3. Have the far end hold its transmitter in electrical idle while idle_req
   is high and send PRBS7 (x^7 + x^6 + 1) once it falls, and release rst_n.
   The sequencer then runs by itself. It waits SETTLE cycles (256 by
   default), trims each slicer's own offset with the limiting amplifier's
   outputs shorted by its zero input, sets the path DAC on the quiet input
   with CTLE stage 1 running, and checks each result at ±k codes (CAL). It
   then scores every CTLE code with the limiting amplifier in its scan mode
   by the sum of both slicers' inner openings over the sum of their outer
   spans in the coarse range (SEARCH), and drives the best code with the
   trims and the path code that CAL found, at full gain (APPLY).
4. Wait for ready or fail, or poll STATUS. In READY the codes stay on the
   control lines and ERRORS_EVEN and ERRORS_ODD count bit errors of each
   slicer. In FAIL, STATUS gives the cause.

On the model, training took 10,002 clk_1g cycles (10.002 µs) at every
corner, against the specification's stretch row of 20 µs. The trained codes
were (path code 0 at every corner):

=========  =========  ===================  ====================================
Corner     CTLE code  Trims, even / odd    Sampling instant after the bit
                                           leaves the transmitter (ps)
=========  =========  ===================  ====================================
tt         6          −1 / 0               2055.0
ss_hot     5          −1 / 0               2067.25
ss_cold    5          −1 / 0               2057.75
ff_cold    9          −1 / 0               2046.75
=========  =========  ===================  ====================================

The codes come from the logic in Icarus on the model characterised at 25 C
at the corner's process and supply, and the lane runs on them at the
corner's temperature. The model has no mismatch, so the trims and the path
code here come from the model's own small offsets and its noise. The sampling instant is where the bench places the
slicers' decisions, at the model's best phase. It includes the channel's
delay of about 1.9 ns.

.. figure:: training_trace.png

   Sequencer state, CTLE code and trims against time in the logic bench's
   normal bring-up (case a, ``tests/cases/logic_tt.json``, Icarus with the
   model in the loop). Data from ``spec/logic/tt/a_normal`` of the sign-off,
   drawn by ``python3 -m angus.plots trace``. The trims swing during SEARCH
   because each code bisects its upper and lower error-free edge.

.. figure:: eye_scan.png

   The score of every CTLE code in SEARCH, taken with the limiting amplifier
   in its low-gain scan mode. A code scores the sum of both slicers' inner
   openings over the sum of their outer spans, as the OPENING and SPAN
   registers hold them after training. A hollow marker is a clipped code,
   which ranks below every unclipped code, and a cross is a code that did not
   lock and scores zero. The square marks the chosen code. The lower panel
   gives the model's eye width on the 1e-12 contour at the corner for each
   code, and the diamond marks the widest code in both panels. The data are
   the bring-ups (``spec/lane/CORNER/logic/bring_up``, model and Icarus) and
   the model figures (``spec/lane/CORNER/model.json``) of the lane bench in
   the sign-off that the plot's title names. ss_hot and ss_cold train on the
   same 25 C characterisation and can give the same scan, in which case
   ss_cold is drawn as a dashed line. Drawn by ``python3 -m angus.plots scan``.

Registers
---------

Access the registers over the APB port on clk_1g. A write takes effect on
the rising edge of clk_1g that ends its access phase, and unused addresses
read zero.


=======  ===============  ======  ===========================================================  =========
Address  Name             Access  Fields                                                       Reset
=======  ===============  ======  ===========================================================  =========
0x00     CONTROL          rw      [0] restart, reads 0; [1] hold: stay in RESET while set;      0
                                  [2] override: drive the OVERRIDE codes
0x01     STATUS           ro      [2:0] state; [7:4] cause; [8] checker locked; [9] best        0
                                  code has a clipped edge
0x02     CODES            ro      [3:0] ctle_code; [4] trim_range; [5] mute; [6] zero;         0xA0
                                  [7] idle_req, as driven on the ports
0x03     CAL_RESULT       ro      [6:0] even fine SAR code; [13:7] odd fine SAR code            0
0x04     OVERRIDE         rw      [3:0] ctle_code                                               0
0x05     OVERRIDE_MODE    rw      [0] trim_range; [1] mute; [2] zero                            0
0x06     SETTLE           rw      Settle count in clk_1g cycles                                 256
0x07     TIMEOUT_CAL      rw      Longest CAL, in cycles                                        2048
0x08     TIMEOUT_SEARCH   rw      Longest SEARCH, in cycles                                     16384
0x09     TIMEOUT_APPLY    rw      Longest APPLY, in cycles                                      1024
0x0A     ERRORS_EVEN      ro      Even-bit errors since the checker locked, saturating.         0
                                  A write to 0x0A or 0x0B clears both counts.
0x0B     ERRORS_ODD       ro      Odd-bit errors, as ERRORS_EVEN                                0
0x0C     TRAIN_CYCLES     ro      clk_1g cycles from reset release or restart to READY or       0
                                  FAIL, saturating
0x0D     CHECK_DISTANCE   rw      k, the distance of CAL's check from each result, in fine      8
                                  codes
0x0E     TRIMS            ro      [6:0] trim_even; [13:7] trim_odd, as driven on the ports      0
0x0F     OVERRIDE_TRIMS   rw      [6:0] trim_even; [13:7] trim_odd                              0
0x10+c   OPENING[c]       ro      Code c = 0 to 15, in coarse codes: [6:0] even slicer's        0
                                  inner opening; [13:7] odd slicer's; [14] clipped; [15]
                                  locked. All 0 if the code did not lock
0x20     EDGES_EVEN       ro      At the chosen code: [6:0] lower edge; [13:7] upper edge;      0
                                  [14] lower clipped; [15] upper clipped
0x21     EDGES_ODD        ro      As EDGES_EVEN, for the odd slicer                             0
0x22     PATH             ro      [7:0] path code that CAL found; [15:8] path_code as driven    0
                                  on the port
0x23     OVERRIDE_PATH    rw      [7:0] path_code                                               0
0x24     PATH_CHECK_      rw      k of the path step, the distance of its check from the        10
         DISTANCE                 result, in path codes
0x25     MIDPOINTS        ro      Midpoints of the chosen code's edges in fine codes, 2 ×       0
                                  (upper + lower) saturated: [6:0] even; [13:7] odd
0x30+c   SPAN[c]          ro      Code c = 0 to 15, in coarse codes: [6:0] even slicer's span   0
                                  between its outer edges; [13:7] odd slicer's. 0 if the code
                                  did not lock
=======  ===============  ======  ===========================================================  =========

=====  =========================  ==================================================
Value  State (STATUS[2:0])        Cause of FAIL (STATUS[7:4])
=====  =========================  ==================================================
0      RESET                      None
1      SETTLE                     Calibration of the even slicer failed
2      CAL                        Calibration of the odd slicer failed
3      SEARCH                     Calibration of both slicers failed
4      APPLY                      CAL time-out
5      READY                      SEARCH time-out
6      FAIL                       APPLY time-out
7                                 Every code scored zero
8                                 Input not quiet: the check of the trims at ±k
                                  codes failed
9                                 Path offset beyond the path DAC's range
10                                Path input not quiet: the check of the path code
                                  at ±k codes failed
=====  =========================  ==================================================

To restart training, write 1 to CONTROL[0]. To park the lane on codes of
your own, write OVERRIDE, OVERRIDE_TRIMS, OVERRIDE_PATH and OVERRIDE_MODE,
then write restart, hold and override together. The ports then drive your
codes and the sequencer stays in RESET, with idle_req high. CODES, TRIMS and
PATH always show what the ports drive.

Performance
-----------

The table below holds every row of the specification and of the project at
every corner. ``python3 -m angus.datasheet`` writes it into
``doc/datasheet_figures.rst`` from a whole sign-off's folder, and this page
includes that file.

.. include:: datasheet_figures.rst

Unmet rows and open items
-------------------------

One row of the sign-off is unmet. Under mismatch the trim DAC's servo leaves
its own offset between the trim pair's common mode and the limiting
amplifier's, 19.4 to 20.7 mV over 32 seeds at the four corners against the
project's 3 mV (offset bench, ``offset_trim_cm_gap``). Without mismatch the
gap is under 1 mV. The gap only scales the trim step by a few per cent,
because calibration sets each trim at the gap that data later sees, and the
residual offset against the eye's centre is met at every corner, also with
the codes of a calibration at the other end of 0 to 100 C held at ss_hot and
ss_cold. This row
has had three recorded attempts (``doc/notes/slicer.rst``).

The logic bench's case k gives the two slicers path offsets 21 mV apart that
only the live path shows. Neither calibration step can take such a
difference, so the case reaches READY with 14.8 mV left on one slicer at the
quiet input and is kept as a listed miss. Both
items stand in ``signoff/pending``.

Eye at the slicer input
-----------------------

Each eye is the differential slicer input of the transistor lane over its
128 counted bits of PRBS7, folded on two UIs around the sampling instant. The
title gives the inner eye height and width that the lane bench measured at
that instant. The waveforms are those of the sign-off's lane runs
(``spec/lane/CORNER/lane/lane.txt``, schematic), and ``python3 -m
angus.plots eyes`` draws them after measuring each eye again against the
figures that the bench printed.

.. figure:: eye_tt.png

   tt, CTLE code 6.

.. figure:: eye_ss_hot.png

   ss_hot, CTLE code 4.

.. figure:: eye_ss_cold.png

   ss_cold, CTLE code 4.

.. figure:: eye_ff_cold.png

   ff_cold, CTLE code 9.

A run of 128 bits proves no low error rate, because ngspice's devices are
silent in transient. The long runs counted 1016 bits without error at tt and
ss_hot (``doc/long_runs.rst``).

Model bathtub
-------------

The model's error ratio is an estimate. It assumes 0.5 ps rms random jitter
and 2 mV rms noise referred to the pads, carried to the amplifier input by
the path's gain for the main cursor, and it takes off a 12 mV residual
offset and the slicer's sensitivity, skew and aperture. The bathtub below
is that of the trained code at each corner, on the transient full-swing
pulse at that code, as the model bench takes its eye width.

.. figure:: bathtub.png

   Estimated BER against phase from the best, at the limiting amplifier's
   input, for the trained code at each corner, with the eye width at 1e-12
   in the legend. The jitter enters each wall at its 1e-12 value, so the
   curves are exact at 1e-12 and approximate elsewhere. Made by
   ``python3 -m angus.plots bathtub-run SIGNOFF --corner C --folder F`` at
   each corner, which characterises the blocks and runs the transient pulses
   again on the codes of the whole sign-off of commit afe4458 (model on
   schematic block characterisation, run folder ``/work/runs/held/datasheet/bathtub``,
   2026-12-22). Each rerun gave the eye width that the
   sign-off's model bench printed (0.4620, 0.4207, 0.4333 and 0.4741 UI).

Energy per bit
--------------

The lane draws 0.2470 pJ/bit at tt, clock buffers included, against the
specification's 1.0 pJ/bit. The other corners give 0.1899 (ss_hot), 0.1825
(ss_cold) and 0.3304 pJ/bit (ff_cold). The supply energy is integrated over
the 128 counted bits of the sign-off's lane runs (schematic).

The lane's supply is split by block in a rerun of the sign-off's own lane
deck at tt, in which each block group draws from vdd through its own 0 V
source. The rerun gives the same 0 errors, 358.76 mV of eye height and
0.2470 pJ/bit as the sign-off's lane run, and its groups add up to the whole
supply current.

==================================  ===================  =======  ============
Block                               Energy per bit (fJ)  Share    Current (mA)
==================================  ===================  =======  ============
CTLE, two stages                    111.7                45.2 %   2.55
Limiting amplifier                  95.8                 38.8 %   2.19
Path offset DAC                     13.9                  5.6 %   0.32
Clock buffers, four                 9.9                   4.0 %   0.23
Slicers with trim DACs, two         8.4                   3.4 %   0.19
Demux and dividers                  5.5                   2.2 %   0.13
Termination                         1.8                   0.7 %   0.04
Whole lane                          247.0                         5.65
==================================  ===================  =======  ============

The two analog amplifiers draw 84 % of the energy, because their
tails run whether data toggle or not. The CMOS parts (clock buffers,
slicers and demux) draw under a tenth at 16 Gb/s.

.. figure:: energy.png

   Energy per bit by block at tt over the 128 counted bits. Made by
   ``python3 -m angus.plots energy-run SIGNOFF --corner tt --folder F``
   on the whole sign-off of commit afe4458 (schematic, run folder
   ``/work/runs/held/datasheet/energy/tt``, 2026-12-22) and drawn
   by ``python3 -m angus.plots energy``.

Channel
-------

.. figure:: channel_loss.png

   Sdd21 of the project's channel from its RLGC equations and from the
   ngspice ladder in ``bench/channel.sp``. Drawn by ``python3 -m angus.plots
   channel``, which checks that ``bench/channel.sp`` is the ladder that
   ``python3 -m angus.channel`` fits and runs its AC analysis again
   (schematic of the channel model, run folder
   ``/work/runs/lead/datasheet/channel``, 2026-12-21).

NC array and capacitive degeneration
------------------------------------

The CTLE code switches the degeneration capacitors and the NC array together.
The ctle bench also runs every code with the NC array switched off, so you can
see what the array adds to the capacitive degeneration alone, and with the
passives at the other end of their spread. The figures are the best peaking
at 8 GHz over DC across the 16 codes, with the path offset DAC at code 0 on
the stage-2 outputs, from the ctle bench of the whole sign-off of afe4458
(schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Best peaking, array as coded (dB)
     - Best peaking, array off (dB)
     - Added by the array (dB)
     - Passives at the other end (dB)
   * - tt
     - 17.44
     - 16.07
     - 1.37
     - 14.93
   * - ss_hot
     - 16.46
     - 14.49
     - 1.97
     - 12.36
   * - ss_cold
     - 18.30
     - 16.25
     - 2.05
     - 13.81
   * - ff_cold
     - 16.55
     - 15.70
     - 0.85
     - 21.40

The wide input pair with 800 Ω of degeneration meets 12 dB without the
array at every locked corner, and the array adds most at the slow corners.
At the other end of the passive spread the least peaking is 12.36 dB, at
ss_hot with the passives at 0.85, and ``make crossed`` finds 12.36 dB or
more at every crossing. The array's size is capped by the rule that every
code keeps a positive net capacitance at the CTLE outputs (``ctle_net_cap``).

Path offset DAC
---------------

The path offset DAC (``cells/path_dac.sp``, ``doc/path_dac.rst``) sinks a
differential current from the CTLE outputs ahead of the limiting amplifier.
Its code comes in on ``path0`` to ``path7``. Its reference current falls
with temperature, as the CTLE tails' offsets at the slicer input do, so a path
code that CAL set at one end of 0 to 100 C still cancels the path's offset at
the other. The figures are at the slicer input, from ``signoff sim
signoff/angus.toml path_dac ctle return_loss --corner C --out
/work/runs/held/blocks_C`` on the cells of this build (schematic,
2026-12-22).

==================================  =======  =======  =======  =======
Figure                              tt       ss_hot   ss_cold  ff_cold
==================================  =======  =======  =======  =======
Range at code -128 (mV)             -232.6   -179.4   -233.6   -257.9
Range at code 127 (mV)              231.3    178.5    232.5    256.5
Mean step (mV)                      1.819    1.404    1.828    2.017
Least DNL (LSB)                     -0.24    -0.29    -0.27    -0.23
Monotonic                           yes      yes      yes      yes
Common-mode shift at code 0 (mV)    -0.19    0.34     -1.72    0.16
==================================  =======  =======  =======  =======

Wire loads
----------

Because no analog block is drawn, the layout step is taken by doubling the
estimated wire load of every local net, from 0.15 fF to 0.3 fF, and rerunning
every bench that carries a row at every corner (``make wire-loads``). The
whole table, with every margin at every corner at both loads and the run that
made each figure, is in ``doc/wire_loads.rst``. The figures below are taken
from it. That run was made on an earlier build, before the path offset DAC
and the 2:1 coarse trim range, so its offset row is the residual of that
build's calibration, and before the scan mode and the wide-pair CTLE. In the
whole sign-off of commit afe4458 the stretch row at doubled wire loads gave
260.0 mVppd at ss_hot and 351.9 mVppd at ss_cold.

The margins that move most are the timing margins at the slow corners. At
ss_hot and ss_cold the logic's code search moves from code 11 to code 13 when
the wire loads double, because the added load slows the CTLE outputs and a
stronger code then gives a taller vertical opening. A stronger code leaves a
narrower eye in time (``doc/long_runs.rst``), so the model's eye width at
1e-12 loses most of its margin there. The NC array does not buy the load back
at the trained code: the CTLE's 3-dB bandwidth at that code falls by about
4 % at the slow corners and 1 % at tt and ff_cold. The lane's eye on
transistors keeps a wide margin in height and width. The offset rows are
unmet at both loads, and the load moves them by a few millivolts. The demux
gains hold margin at 2x, because the doubled load slows the data more than the
clocks.

.. list-table::
   :header-rows: 1

   * - Row
     - Source
     - Limit
     - Worst corner
     - Margin at 1x
     - Margin at 2x
     - Left at 2x
   * - Model eye width at 1e-12 (UI)
     - model
     - ≥ 0.25
     - ss_hot
     - 0.066
     - 0.012
     - 19 %
   * - Same at ss_cold (UI)
     - model
     - ≥ 0.25
     - ss_cold
     - 0.076
     - 0.027
     - 35 %
   * - Lane eye width at the slicer input (UI)
     - schematic
     - ≥ 0.40
     - ss_cold
     - 0.321
     - 0.281
     - 87 %
   * - Lane eye height at the slicer input (mVppd)
     - schematic
     - ≥ 60
     - ss_hot
     - 266.7
     - 262.4
     - 98 %
   * - CTLE peaking, best code (dB)
     - schematic
     - ≥ 12
     - ss_hot
     - 1.11
     - 1.13
     - 102 %
   * - Model against lane eye height (%)
     - model and schematic
     - ≤ 20
     - ff_cold
     - 14.76
     - 14.75
     - 100 %
   * - Worst Sdd11 to 8 GHz (dB)
     - schematic
     - ≤ −10
     - ss_cold
     - 3.40
     - 3.39
     - 100 %
   * - Least demux hold margin (ps)
     - schematic
     - ≥ 0
     - ff_cold
     - 6.2
     - 8.5
     - 137 %
   * - clk_2g falling to dout, largest (ps)
     - schematic
     - ≤ 200
     - ss_hot
     - 40.0
     - 45.4
     - 86 %
   * - Energy per bit at tt (pJ)
     - schematic
     - ≤ 1.0
     - tt
     - 0.760
     - 0.758
     - 100 %
   * - Residual offset after trim (mV)
     - schematic
     - ≤ 12
     - ss_cold
     - −36.4
     - −35.9
     - unmet

The stretch row for the eye height with doubled wire loads holds at both slow
corners: 322.4 mVppd at ss_hot and 443.8 mVppd at ss_cold against 50 mVppd
(``make wire-loads``; CI also prints it at those two corners). A margin is
the figure less its minimum, or its maximum less the figure. "Left at 2x" is
the margin at 2x over the margin at 1x.

Routed logic
------------

The logic is placed and routed by the kit's stock OpenROAD flow and timed at
the kit's slow and fast corners with a 5 % derate. The figures below are of
the routed layout with its extracted parasitics, from the flow bench in the
whole sign-off of commit ab89692 (2026-12-21). ``doc/flow.rst`` gives the
settings and constraints.

=====================================  ======  =====
Figure                                 Value   Unit
=====================================  ======  =====
Worst setup slack, slow corner         111.5   ps
Worst hold slack, slow corner          35.7    ps
Worst setup slack, fast corner         179.1   ps
Worst hold slack, fast corner          9.5     ps
Detailed router violations             0
Design area at 49 % utilisation        1627    µm²
=====================================  ======  =====

.. figure:: routed_logic.png
   :width: 60%

   The routed lane logic, metal 2 to metal 7, drawn by ``make flow-image``
   from the GDS of the flow bench in the whole sign-off of commit ab89692.
