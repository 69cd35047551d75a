Device tables
=============

Failures met while building ``python3 -m angus.devtables`` and the tables in
``tables/``.

gm/ID reading stopped on the subthreshold plateau
-------------------------------------------------

Symptom: the first tt run failed at ``pmos_rvt`` because gm/ID did not fall
monotonically above its peak.

Cause: below threshold gm/ID sits flat near 38 /V at 25 C, and its last digits
ripple, so the largest value can lie anywhere on the plateau.

Fix: the reading at a given gm/ID takes the crossing nearest the top of the
sweep, which lies in the monotonic strong-inversion branch.

gm check failed at picoampere currents
--------------------------------------

Symptom: with every sweep point checked, ``nmos_rvt`` at ff failed the check
of gm against dID/dVGS by 8 % at VGS = 0 to 20 mV.

Cause: at about 10 pA the drain terminal current contains gate tunnelling and
junction leakage, whose slope the model's gm leaves out.

Fix: the check skips points below 1e-5 of the largest current of the sweep.
Above that the worst gap is 3.0 %, the truncation error of the 10 mV step.

Operating-point values with ``m``
---------------------------------

Symptom: a 3-fin device with ``m=4`` reported the same ``@name[gm]`` and
``@name[cgg]`` as one copy, while its drain current was four times larger.

Cause: the OSDI operating-point values are those of one copy.

Fix: the sweeps use ``m = 1`` and divide by the fin count. The FO4 chain uses
``m`` only for its stage sizes and reads nothing but node voltages.
