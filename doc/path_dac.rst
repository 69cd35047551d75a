Path offset DAC
===============

The path offset DAC cancels the offset of the path ahead of the limiting
amplifier: CTLE stage 2, the amplifier's input pair and, through calibration,
stage 1. It is an 8-bit current-steering DAC that sinks a differential current
from the CTLE stage 2 outputs (``eq_p`` and ``eq_n`` in the lane), where each
output has a 360 ohm load at about 0.46 V. The correction therefore acts
before the amplifier compresses, and both slicers share it. The cell is
``cells/path_dac.sp``.

::

   p0..p7 --> inverters on vcas --> bar0..bar7, on0..on7 (0 V or vcas)

   out_n <-- Nsteer_n (slvt) --+                    +-- Nsteer_p (slvt) --> out_p
                               tail_i -- Nsink_i (lvt, 192 x 2^i fins) -- 108k / 2^i -- vss
                                          gate nbias, i = 0..7

   out_p <-- Nsteer_half_p (gate vcas) -- tail_half -- Nsink_half (192 fins) -- 108k -- vss
   out_p, out_n <-- Npsource_p/n (slvt, 64 fins, 123 uA each at tt) from vdd, gate pbias

   reference: Nsense (lvt, 24 fins) across Rsense 28k, closed by Nfollow, PMOS mirror 1:1
              with 23k source resistors, Cref 100 fF on its gate, start-up Rstart /
              Nstart_off / Nstart
   sink bias: PMOS copy --> Nref (1536 fins) over 13.5k --> nbias
   vcas:      Rcas 60k --> Ncas (rvt, 1 fin) over a copy of Nref that takes its own PMOS copy
   CM return: Nreturn (6144 fins) over 3.375k --> Npref (16 fins) --> pbias

Operation
---------

Each bit has a binary-weighted sink and a steering pair. A set bit steers its
current to ``out_n``, which raises ``out_p - out_n``. The sign bit ``p7``
steers the other way, so the code is two's complement. The half-step sink, one
unit held on ``out_p``, takes out the half step that offset binary would
otherwise leave, so code 0 gives zero differential current and the codes run
from -256 to +254 units of differential current. The total sink current is
256 units (about 250 µA at tt) at every code. Two PMOS sources return half of
it to each output, so the amplifier's input common mode stays within 1.8 mV of
where the CTLE sets it and moves by at most 0.2 mV over the codes.

Every sink copies the reference by resistor ratio. A sink and its source
resistor carry the same 0.10 V as the reference diode ``Nref`` at tt, so the
unit current is about 0.96 µA and a threshold step moves a sink's current by
about 7.6 % per 10 mV instead of the 37 % of a bare weak-inversion device.

The reference sets the gate drop of ``Nsense``, an lvt device near threshold,
across ``Rsense``, so its current (7.7 µA at tt) falls with temperature. That
is what holds a calibrated code over temperature. The largest offsets of the
path are the current mismatches of the CTLE's tails, and they reach the
slicer input through the tails' transconductance, which falls with
temperature at a fixed current, and then through the amplifier's gain, which
falls too. At ss the step at the slicer input falls from 1.828 mV at 0 C to
1.404 mV at 100 C, to 0.77 of its cold value, while the tails' offsets fall to
about 0.65 to 0.69 and the amplifier's own to about 0.86. A path code that CAL
sets at one end of 0 to 100 C therefore still cancels the path's offset at
the other within a few millivolts (``doc/offset.rst``, codes held across
temperature). The range at ss_hot sets the current, so the range is wider at
the cold corners. A start-up device pulls the PMOS gate down while the loop
sits at zero current and turns off once it runs, and 100 fF on that gate
slows the loop, so that it starts smoothly while the supply ramps.

The switch gates swing between 0 V and ``vcas`` (about 0.6 V), not vdd. The
on switch then stays saturated and cascodes its sink, so the large sink drains
stay off the CTLE outputs. ``vcas`` is one rvt gate drop above a replica of
the reference diode, which takes its own copy of the reference, so the
tails follow the sinks' source voltage over the corners. Every sink keeps at
least 0.15 V of drain at tt and 0.10 V at ss_hot, where the supply is
0.665 V. The switches keep about 0.2 V of drain at tt. With less, their
output conductance, which each output sees once a large sink's drain node is
held above its pole, loads the CTLE and leaves a slow tail in its step
(design notes, Path offset DAC).

Mismatch
--------

Each unit is 192 fins. Under the offset bench's delvtrand of 30 mV over the
root of the fin count, a unit has 2.2 mV sigma of threshold, or 1.7 % of its
current, and every bit is built from the same density. The switches add about
as much again, because a switch's threshold sets its sink's drain voltage, and
the sinks at 20 nm keep a finite output resistance. The reference device (24
fins, 6.1 mV sigma), ``Rsense`` and the PMOS mirror set the DAC's gain. The PMOS sources'
mismatch gives the DAC an offset at code 0, which adds to the path's offset
and which calibration removes with the rest.

A check of the cell alone, not one of the project's testbenches, drew these
delvtrand values for every device of the cell over 200 fixed seeds, held both
outputs at 0.46 V and composed every code from its operating points at code
0, each bit alone, -128, 127 and -1 (scratch script
``/work/runs/held/mc/mc.py``, logs ``new_tt.log`` and ``new_ss_hot.log``
there, 2026-12-22, schematic).

============================================  =======  =======
Figure over 200 seeds                         tt       ss_hot
============================================  =======  =======
Sigma of the major carry's DNL (LSB)          0.31     0.43
Worst DNL (LSB)                               -1.03    -1.32
Seeds not monotonic                           1        5
Sigma of the mean step, over its mean (%)     3.3      3.6
Sigma of the offset at code 0 (LSB)           3.3      2.9
============================================  =======  =======

Three sigma of the major carry's DNL stays under one LSB at tt, but not at
ss_hot, where the largest sinks keep the least drain voltage and the
switches' thresholds move their currents most. A step that goes the wrong way
can leave the SAR one code from the best code, which the offset bench's
residuals include, because its seeds draw the DAC's mismatch too. The offset
at code 0 comes mostly from the PMOS sources, and about 6 mV sigma at the
slicer input adds to the path's offset.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Description
===========  =========  ==================================================================
p0 to p6     input      Code bits, CMOS levels, p0 least significant
p7           input      Sign bit. The code is two's complement, -128 to 127.
out_p        output     Current into the CTLE stage 2 output ``eq_p``. A higher code raises
                        ``out_p - out_n``.
out_n        output     Current into ``eq_n``
vdd          supply     0.70 V at tt
vss          supply     Ground
===========  =========  ==================================================================

In the lane, ``path0`` to ``path7`` drive ``p0`` to ``p7``, and the logic's
``path_code`` sets them. Every deck that holds the CTLE also holds the DAC
at code 0 on ``eq_p`` and ``eq_n``: the lane, the ``ctle``, ``return_loss``
and ``termination_startup`` testbenches, and the CTLE pulse decks of the
characterisation.

Testbench
---------

The ``path_dac`` testbench (``benches/path_dac.sp``) places the DAC on the
lane's front end at rest (termination, both CTLE stages at code 0 with stage 1
running, and the limiting amplifier with 20 fF of slicers on each output), and
a second front end without the DAC for the common-mode shift. Run it with::

   signoff sim signoff/angus.toml path_dac --corner tt

It finds the operating points at codes 0, -1, 127, -128 and at each bit set
alone, so the ends and the major carry are simulated directly. The amplifier's
input (``eq_p - eq_n``) is linear in the bits, so each code's input follows
from the single-bit points. A DC sweep of a test current across ``eq_p`` and
``eq_n`` at code 0 then gives the amplifier's transfer, and each code's output
is read from it at that code's input, which keeps the amplifier's compression
at the ends. ``compose_error_mv`` is the gap between the composed ends and the
simulated ones. A whole corner takes about 6 CPU s.

=================  ==================================================================
Figure             Meaning
=================  ==================================================================
range_neg_mv       Slicer input at code -128 less that at code 0
range_pos_mv       Slicer input at code 127 less that at code 0
range_near_mv      The nearer of the two ends, as a magnitude
lsb_mv             Mean step at the slicer input, (code 127 - code -128) / 255
dnl_min_lsb        Smallest step over the mean step, less one, over all 255 steps
monotonic          1 when every step rises
dnl_carry_lsb      The step from code -1 to 0, from its own two operating points
cm_shift_mv        Common mode at the amplifier's input at code 0, less the bare front end's
cm_shift_max_mv    Largest such shift over the codes simulated
cm_spread_mv       Largest less smallest of those shifts
zero_offset_mv     Slicer input at code 0 less the bare front end's
=================  ==================================================================

The characterisation (``python3 -m angus.characterise``) reads the same ends
from three operating points and gives the model ``path_lsb_v`` (the mean step
at the slicer input) and ``path_range_v`` (the nearer end).

Results
-------

Every figure below is from the schematic, in runs of the cells of this build
on 2026-12-22, made with
``signoff sim signoff/angus.toml path_dac ctle return_loss --corner C --out /work/runs/held/blocks_C``.

========================  =======  =======  =======  =======
Figure                    tt       ss_hot   ss_cold  ff_cold
========================  =======  =======  =======  =======
range_neg_mv              -232.6   -179.4   -233.6   -257.9
range_pos_mv              231.3    178.5    232.5    256.5
lsb_mv                    1.819    1.404    1.828    2.017
dnl_min_lsb               -0.24    -0.29    -0.27    -0.23
dnl_max_lsb               0.12     0.12     0.14     0.10
dnl_carry_lsb             0.00     -0.07    0.03     0.00
monotonic                 1        1        1        1
cm_v (V)                  0.472    0.457    0.464    0.484
cm_shift_mv               -0.19    0.34     -1.72    0.16
cm_shift_max_mv           0.19     0.35     1.78     0.37
cm_spread_mv              0.14     0.01     0.06     0.21
zero_offset_mv            -0.11    -0.13    -0.10    -0.10
compose_error_mv          0.23     0.36     0.56     0.13
========================  =======  =======  =======  =======

The steps shrink toward both ends because the amplifier compresses, which
sets ``dnl_min_lsb`` at every corner. The range is narrowest at ss_hot, where
the reference's current is least, and widest at ff_cold. At ss_cold the PMOS
sources return 1.7 mV less than the sinks take at code 0, which lowers the
amplifier's input common mode by that much.

The DAC at code 0 loads each CTLE output. An AC run of the DAC alone at tt,
its outputs held at 0.471 V, gives 56 µS at 1 MHz and 201 µS at 8 GHz at each
output, against the 2.7 mS of the CTLE's 370 ohm load. The rise comes from the
switches' own output conductance, which each output sees once a large sink's
drain node is held above its pole.

===============================  =======  =======  =======  =======
Figure                           tt       ss_hot   ss_cold  ff_cold
===============================  =======  =======  =======  =======
CTLE peaking with the DAC (dB)   17.44    16.46    18.30    16.55
Peaking, NC array off (dB)       16.07    14.49    16.25    15.70
Peaking, passives at the other   14.93    12.36    13.81    21.40
end of their spread (dB)
CTLE codes that do not settle    0        0        0        0
Step at code 0 settles in (ps)   333      71       357      406
Least CTLE net capacitance (fF)  8.81     8.14     6.34     10.23
Worst Sdd11 over the codes (dB)  -14.32   -13.33   -13.31   -14.24
===============================  =======  =======  =======  =======

The ``ctle`` testbench counts a code as settled when its step stays within
2 % from 750 ps after the edge. The limiting amplifier's own bandwidth does
not depend on the DAC, because the DAC does not load its outputs.
