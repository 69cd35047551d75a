Wire loads
==========

Failures met while running the benches with every wire load doubled
(``wire_scale = 2``).

CTLE step response aborted at code 4
------------------------------------

Symptom: the ``ctle`` testbench at tt with doubled wire loads printed no
``settle_ps_code4`` and counted code 4 as unstable, so ``ctle.unstable_codes``
was 1 and signoff measured none of the bench's rows. The transient stopped at
0.32 ps with "Timestep too small" on the ``vmute`` branch. The same bench at 1x
settles code 4 in 78.5 ps. The run was ``python3 -m angus.wireloads --benches
ctle return_loss demux termination_startup slicer --corners tt --jobs 1 --out
/work/runs/wire_loads/quick`` (schematic, 2026-12-20).

Cause: the abort happens 50 ps before the input step, so it comes from the
trapezoidal integration at the start of the transient and not from the
circuit's response. A copy of the 2x deck restricted to codes 3 to 5 fails the
same way with a 0.5 ps step limit (then on the ``vcode2`` branch), and with
``method=gear`` it settles code 4 in 111.5 ps and codes 3 and 5 with the same
figures as the trapezoidal run (70.5 and 139.5 ps). Those runs are in
/work/runs/wire_loads/ctle_code4.

Fix: the ``ctle`` testbench integrates with Gear's method
(``doc/notes/ctle.rst``). Every code then settles at 2x at every corner in the
full wire-load run (``doc/wire_loads.rst``).
