Circuit conventions
===================

These rules hold for every leaf cell in ``cells/``, every parent in ``blocks/``
and every bench in ``benches/``. Tests in ``tests/test_cells.py`` check the
mechanical ones.

Files
-----

Each leaf cell is one subcircuit in ``cells/NAME.sp``, with the subcircuit named
after the file. A file begins with a title line of a few words. Parents
(``ctle``, ``slicer``, ``demux``, ``lane``) live in ``blocks/`` and hold only
instances of leaf cells, wire loads and nothing else. Behavioural twins of the
leaf cells, with the same ports, live in ``behavioural/`` and are used only to
close the lane before the transistor cells exist. They are never part of the IP.

Devices
-------

The IP contains transistors, resistors and capacitors only. No voltage, current
or controlled source, no S or W switch, no inductor and no XSPICE part may sit
inside a cell or between cells.

Transistors are the kit's BSIM-CMG cards (``nmos_lvt``, ``nmos_rvt``,
``nmos_slvt``, ``pmos_lvt``, ``pmos_rvt``, ``pmos_slvt``). Device names start
with ``N`` because the models are OSDI devices. The body terminal goes to the
rail of the device's type (``vss`` for NMOS, ``vdd`` for PMOS).

Because the cards use ``bulkmod = 1``, every device carries junction areas from
one rule, taken as one fin pitch (27 nm) by one source or drain length (34 nm,
the contacted poly pitch of 54 nm less the 20 nm gate) for each fin:

=====================  ====================================
Instance parameter     Value
=====================  ====================================
``asej``, ``adej``     ``nfin`` × 9.18e-16 m²
``psej``, ``pdej``     ``nfin`` × 68e-9 m
=====================  ====================================

A device line therefore reads, for eight fins::

    Nm1 out in tail vss nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07

Use ``m`` for parallel copies. The junction values stay per copy, because
``m`` multiplies them.

Passives and wires
------------------

Resistors and capacitors are ideal and scale with the corner::

    R1 a b {250*res_scale}
    C1 a b {40f*cap_scale}

Every net that a cell or parent makes inside itself carries one wire load to
``vss`` of ``{0.15f*wire_scale}``, named ``Cw_NET``. Supply nets carry none.
Ports are loaded by the parent that joins them, so each net is loaded once. The
lane loads its own top-level nets the same way.

Parameters
----------

The corner header defines ``vdd``, ``res_scale``, ``cap_scale`` and
``wire_scale``. Cells use them and define no global parameter of their own.
Inside a ``.control`` block ngspice does not expand ``{vdd}``, so measures that
need a supply-relative level are written as ``.meas`` lines.

Ports
-----

================  ==================================================================
Cell              Ports, in order
================  ==================================================================
termination       pad_p pad_n vdd vss
ctle_stage        in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss
limiting_amp      in_p in_n zero out_p out_n vdd vss
trim_dac          t0 t1 t2 t3 t4 t5 t6 range sense_p sense_n trim_p trim_n vdd vss
strongarm         in_p in_n trim_p trim_n clk out_p out_n vdd vss
sr_latch          s r q qb vdd vss
latch             d ck ckb q vdd vss
divider           ck ckb rst_n q qb vdd vss
clock_buffer      in out vdd vss
ctle              in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss
slicer            in_p in_n clk t0 t1 t2 t3 t4 t5 t6 range q qb vdd vss
demux             d_even d_odd ck_q_p ck_q_n rst_n dout0 .. dout7 clk_2g vdd vss
================  ==================================================================

Digital controls (``code0`` to ``code3``, ``mute``, ``zero``, ``t0`` to
``t6``, ``range``, ``rst_n``) are CMOS levels. ``code3`` and ``t6`` are the most
significant bits. ``range`` high selects the coarse trim range, and ``zero``
high shorts the limiting amplifier's outputs for the slicers' own calibration. The slicer's
``q`` is high when ``in_p`` is above ``in_n`` at the clock's rising edge.

Simulation
----------

Every ngspice run uses one thread (``set num_threads=1``), has a fixed seed, and
is bounded by a step count or a stop time, never by wall-clock time. ASAP7 can
need a time step of 1 ps or less, and an aborted run can still exit with code 0,
so scripts look for the end of the analysis in the log.
