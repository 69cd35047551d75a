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
                               tail_i -- Nsink_i (lvt, 192 x 2^i fins) -- 160k / 2^i -- vss
                                          gate nbias, i = 0..7

   out_p <-- Nsteer_half_p (gate vcas) -- tail_half -- Nsink_half (192 fins) -- 160k -- vss
   out_p, out_n <-- Npsource_p/n (slvt, 64 fins, 100 uA each) from vdd, gate pbias

   reference: Nptat_a (256 fins), Nptat_b (2048 fins), Rptat 10.1k, PMOS mirror 1:1 with
              23k source resistors, start-up Rstart / Nstart_off / Nstart
   sink bias: PMOS copy --> Nref (1536 fins) over 20k --> nbias
   vcas:      Rcas 60k --> Ncas (rvt, 1 fin) over a copy of Nref that takes its own PMOS copy
   CM return: Nreturn (6144 fins) over 5k --> Npref (16 fins) --> pbias

Operation
---------

Each bit has a binary-weighted sink and a steering pair. A set bit steers its
current to ``out_n``, which raises ``out_p - out_n``. The sign bit ``p7``
steers the other way, so the code is two's complement. The half-step sink, one
unit held on ``out_p``, takes out the half step that offset binary would
otherwise leave, so code 0 gives zero differential current and the codes run
from -256 to +254 units of differential current. The total sink current is
256 units (about 200 µA) at every code. Two PMOS sources return half of it to
each output, so the amplifier's input common mode stays within 0.9 mV of
where the CTLE sets it and moves by at most 0.25 mV over the codes.

Every sink copies the reference by resistor ratio. A sink and its source
resistor carry the same 0.125 V as the reference diode ``Nref`` at tt, so the
unit current is about 0.8 µA and a threshold step moves a sink's current by
about 6.6 % per 10 mV instead of the 37 % of a bare weak-inversion device.

The reference is a weak-inversion beta multiplier, so its current rises in
proportion to absolute temperature. The amplifier's gain falls about as 1/T
(8.84 dB at tt, 7.32 dB at ss_hot), and a PTAT current keeps the range at the
slicer input within 19 % over the four corners (162.7 to 192.8 mV). A reference from vdd through
a resistor left 33 %, which cannot hold both the 160 mV range and the 1.5 mV
step (design notes, Path offset DAC). A start-up device pulls the PMOS gate down while
the loop sits at zero current and turns off once it runs.

The switch gates swing between 0 V and ``vcas`` (about 0.6 V), not vdd. The
on switch then stays saturated and cascodes its sink, so the large sink drains
stay off the CTLE outputs. ``vcas`` is one rvt gate drop above a replica of
the reference diode, which takes its own PTAT copy of the reference, so the
tails follow the sinks' source voltage over the corners. The largest sink
keeps 0.18 V of drain at tt and 0.09 V at ss_hot, where the PTAT current puts
0.16 V on the source resistors and the supply is 0.665 V.

Mismatch
--------

Each unit is 192 fins. Under the offset bench's delvtrand of 30 mV over the
root of the fin count, a unit has 2.2 mV sigma of threshold, or 1.4 % of its
current, and every bit is built from the same density. The switches add about
as much again, because a switch's threshold sets its sink's drain voltage, and
the sinks at 20 nm keep a finite output resistance. The reference pair (256
and 2048 fins) and its PMOS mirror set the DAC's gain. The PMOS sources'
mismatch gives the DAC an offset at code 0, which adds to the path's offset
and which calibration removes with the rest.

A check of the cell alone, not one of the project's testbenches, drew these
delvtrand values for every device of the cell over 200 fixed seeds, held both
outputs at 0.46 V and composed every code from its operating points at code
0, each bit alone, -128, 127 and -1 (scratch script
``/work/runs/path15/mc/mc.py``, logs ``fin_mc_tt.log`` and
``fin_mc_ss_hot.log`` there, commit 91cd18a, 2026-12-21, schematic).

============================================  =======  =======
Figure over 200 seeds                         tt       ss_hot
============================================  =======  =======
Sigma of the major carry's DNL (LSB)          0.27     0.41
Worst DNL (LSB)                               -0.87    -1.17
Seeds not monotonic                           0        3
Sigma of the mean step, over its mean (%)     3.5      2.9
Sigma of the offset at code 0 (LSB)           4.3      3.1
============================================  =======  =======

The DAC stays monotonic at 3 sigma at tt, but not at ss_hot, where the largest
sinks keep only 0.09 V of drain and the switches' thresholds move their
currents most. The offset at code 0 comes mostly from the PMOS sources, and
about 6 mV sigma at the slicer input adds to the path's offset.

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

Every figure below is from the schematic, in runs of the tree of commit
91cd18a on 2026-12-21, made with
``signoff sim signoff/angus.toml BENCH --corner C --out /work/runs/path15/FOLDER``.
The ``path_dac`` figures are in ``fin_dac_C``, the ``ctle`` figures in
``fin_ctle_C`` and the return loss in ``fin_rl_tt``.

========================  =======  =======  =======  =======
Figure                    tt       ss_hot   ss_cold  ff_cold
========================  =======  =======  =======  =======
range_neg_mv              -188.5   -186.6   -163.8   -194.1
range_pos_mv              187.3    185.6    162.7    192.8
lsb_mv                    1.474    1.460    1.280    1.517
dnl_min_lsb               -0.16    -0.31    -0.14    -0.13
dnl_max_lsb               0.07     0.12     0.06     0.05
dnl_carry_lsb             -0.02    -0.05    -0.02    -0.02
monotonic                 1        1        1        1
cm_v (V)                  0.464    0.452    0.458    0.475
cm_shift_mv               0.21     -0.12    -0.46    0.60
cm_shift_max_mv           0.45     0.12     0.46     0.82
cm_spread_mv              0.25     0.20     0.17     0.23
zero_offset_mv            -0.06    -0.12    -0.05    -0.06
compose_error_mv          0.03     0.43     0.04     0.06
========================  =======  =======  =======  =======

The steps shrink toward both ends because the amplifier compresses, which
sets ``dnl_min_lsb`` at every corner. At ss_hot the largest sinks have the
least drain voltage and their current falls a little at full code. The
composition there is good to 0.43 mV over the 372 mV span.

The DAC at code 0 costs the CTLE some peaking, because the switches and the
PMOS sources load each output with about 4.2 kohm and 5 fF at 8 GHz (an AC
run of the DAC alone at tt).

===============================  =======  =======  =======  =======
Figure                           tt       ss_hot   ss_cold  ff_cold
===============================  =======  =======  =======  =======
CTLE peaking without DAC (dB)    14.47    13.11    15.02    14.52
CTLE peaking with DAC (dB)       13.84    12.41    14.44    13.90
Peaking, NC array off (dB)       12.66    10.67    12.59    13.18
CTLE codes that do not settle    0        0        0        0
Least CTLE net capacitance (fF)  8.30     6.80     5.39     8.81
===============================  =======  =======  =======  =======

The figures without the DAC are those of the continuous-integration sign-off
of commit 594e628. The worst return loss over the codes is -14.42 dB at tt
with and without the DAC. The DAC costs 0.58 to 0.70 dB of peaking, and the
12 dB row keeps 0.41 dB at ss_hot. About 0.15 dB of that cost buys the
sinks' drain voltage at ss_hot (design notes, Path offset DAC). The CTLE's 3-dB bandwidth
at tt falls from 71.2 to 67.2 GHz at code 0 and from 35.3 to 32.7 GHz at code
15 (``ctle`` testbench on the tree of commit c09d87c, run folder
``/work/runs/path15/base_ctle_tt``, against ``fin_ctle_tt``). The limiting
amplifier's own bandwidth does not change, because the DAC does not load its
outputs.
