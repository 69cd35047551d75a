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
                               tail_i -- Nsink_i (lvt, 96 x 2^i fins) -- 160k / 2^i -- vss
                                          gate nbias, i = 0..7

   out_p <-- Nsteer_half_p (gate vcas) -- tail_half -- Nsink_half (96 fins) -- 160k -- vss
   out_p, out_n <-- Npsource_p/n (slvt, 64 fins, 100 uA each) from vdd, gate pbias

   reference: Nptat_a (256 fins), Nptat_b (2048 fins), Rptat 10k, PMOS mirror 1:1 with
              23k source resistors, start-up Rstart / Nstart_off / Nstart
   sink bias: PMOS copy --> Nref (768 fins) over 20k --> nbias
   vcas:      Rcas 30k --> Ncas (lvt, 1 fin) over a copy of Nref
   CM return: Nreturn (3072 fins) over 5k --> Npref (16 fins) --> pbias

Operation
---------

Each bit has a binary-weighted sink and a steering pair. A set bit steers its
current to ``out_n``, which raises ``out_p - out_n``. The sign bit ``p7``
steers the other way, so the code is two's complement. The half-step sink, one
unit held on ``out_p``, takes out the half step that offset binary would
otherwise leave, so code 0 gives zero differential current and the codes run
from -256 to +254 units of differential current. The total sink current is
256 units (about 200 µA) at every code. Two PMOS sources return half of it to
each output, so the amplifier's input common mode stays within 1.7 mV of
where the CTLE sets it and moves by at most 0.23 mV over the codes.

Every sink copies the reference by resistor ratio. A sink and its source
resistor carry the same 0.125 V as the reference diode ``Nref`` at tt, so the
unit current is about 0.78 µA and a threshold step moves a sink's current by
about 6.6 % per 10 mV instead of the 37 % of a bare weak-inversion device.

The reference is a weak-inversion beta multiplier, so its current rises in
proportion to absolute temperature. The amplifier's gain falls about as 1/T
(8.84 dB at tt, 7.32 dB at ss_hot), and a PTAT current keeps the range at the
slicer input within 19 % over the four corners. A reference from vdd through
a resistor left 33 %, which cannot hold both the 160 mV range and the 1.5 mV
step (see the design notes). A start-up device pulls the PMOS gate down while
the loop sits at zero current and turns off once it runs.

The switch gates swing between 0 V and ``vcas`` (about 0.55 V), not vdd. The
on switch then stays saturated and cascodes its sink, so the large sink drains
stay off the CTLE outputs. ``vcas`` is one lvt gate drop above a copy of the
reference diode, which leaves the largest sink 0.13 V of drain at tt.

Mismatch
--------

Each unit is 96 fins. Under the offset bench's delvtrand of 30 mV over the
root of the fin count, a unit has 3.1 mV sigma of threshold, or 2.0 % of its
current, and every bit is built from the same density. The major carry
(code -1 to 0) then has a DNL sigma of 16 × 2.0 % = 0.32 LSB, so the DAC
stays monotonic at 3 sigma. The reference pair (256 and 2048 fins) and its
PMOS mirror set the DAC's gain, with an estimated sigma of about 4 % from
their fin counts. The offset of the DAC at code 0 under mismatch adds to the
path's offset, and calibration removes it with the rest.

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
zero_offset_mv     Slicer input at code 0 less the bare front end's
=================  ==================================================================

The characterisation (``python3 -m angus.characterise``) reads the same ends
from three operating points and gives the model ``path_lsb_v`` (the mean step
at the slicer input) and ``path_range_v`` (the nearer end).

Results
-------

Every figure below is from the schematic, in runs of the tree of commit
c784d90 on 2026-12-21, made with
``signoff sim signoff/angus.toml BENCH --corner C --out /work/runs/path15/final_dac_C``
(``final_ctle_C`` for the ``ctle`` testbench, ``final_rl_tt`` for
``return_loss``).

========================  =======  =======  =======  =======
Figure                    tt       ss_hot   ss_cold  ff_cold
========================  =======  =======  =======  =======
range_neg_mv              -187.1   -178.9   -162.9   -193.0
range_pos_mv              186.0    178.4    161.8    191.7
lsb_mv                    1.463    1.401    1.273    1.509
dnl_min_lsb               -0.16    -0.52    -0.14    -0.13
dnl_max_lsb               0.07     0.15     0.06     0.05
dnl_carry_lsb             -0.03    -0.28    -0.03    -0.03
monotonic                 1        1        1        1
cm_shift_mv               0.49     1.49     -0.22    0.81
cm_shift_max_mv           0.72     1.70     0.22     1.02
zero_offset_mv            -0.07    -0.30    -0.06    -0.06
compose_error_mv          0.05     0.36     0.05     0.08
========================  =======  =======  =======  =======

The steps shrink toward both ends because the amplifier compresses, which
sets ``dnl_min_lsb`` at tt, ss_cold and ff_cold. At ss_hot the largest sinks
lose drain headroom at full code, so the steps near the major carry are
smaller too, and the composition there is good to 0.36 mV over the 357 mV
span.

The DAC at code 0 costs the CTLE some peaking, because the switches and the
PMOS sources load each output with about 6.6 kohm and 5 fF at 8 GHz (an AC
run of the DAC alone at tt).

===============================  =======  =======  =======  =======
Figure                           tt       ss_hot   ss_cold  ff_cold
===============================  =======  =======  =======  =======
CTLE peaking without DAC (dB)    14.47    13.11    15.02    14.52
CTLE peaking with DAC (dB)       14.05    12.62    14.59    14.13
Peaking, NC array off (dB)       12.84    10.85    12.72    13.40
CTLE codes that do not settle    0        0        0        0
Least CTLE net capacitance (fF)  8.32     6.81     5.40     8.83
===============================  =======  =======  =======  =======

The figures without the DAC are those of the continuous-integration sign-off
of commit 594e628. The worst return loss over the codes is -14.42 dB at tt
with and without the DAC. The DAC costs 0.42 to 0.49 dB of peaking, and the
12 dB row keeps 0.62 dB at ss_hot.
