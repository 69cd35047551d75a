Board channel
=============

Failures met while building ``python3 -m angus.channel`` and
``bench/channel.sp``.

A short low-loss trace did not reach 14 dB
------------------------------------------

Symptom: a 100 ohm stripline of 10 to 15 cm on a low-loss laminate (Dk 3.5,
Df 0.004) gave only 1.9 to 2.8 dB of Sdd21 loss at 8 GHz from the equations.

Cause: with smooth copper, skin and dielectric loss of such a line are about
0.2 dB/cm at 8 GHz.

Fix: the trace is an FR-4 class stripline (Dk 4.2, Df 0.022) with 76 um
copper, whose length is solved for 14 dB, which gives 28.63 cm.

Dielectric branches missed G(f) by 13 to 21 %
---------------------------------------------

Symptom: R-C branches fitted to the whole complex admittance left the
conductance up to 21 % off.

Cause: the conductance is about 2 % of the admittance, so a fit in complex
relative error hardly sees it.

Fix: the branches are fitted to the conductance alone, from 100 MHz to 50 GHz,
with six corners from 30 MHz to 200 GHz. The worst error is 1.6 %.

Ladder 1.6 dB low at 16 GHz
---------------------------

Symptom: a trace ladder of 400 sections at the full delay was 0.55 dB below
its equations at 16 GHz, and the channel was 1.6 dB below with the connector
in 6 sections of 12 ps.

Cause: a lumped section's loss is too high by about ``(w ts)^2 / 8`` of itself,
which is 2.9 % at 16 GHz for the 4.8 ps sections of that trace ladder.

Fix: every section holds 3.5 ps, the T lines carry the rest of the delay, and
the trace branches are fitted on Sdd21 itself so that they absorb the
remaining excess. The worst difference is now 0.052 dB up to 16 GHz.

Free L and C collapsed in the fit
---------------------------------

Symptom: with the trace's external L and C free, the fit drove them to 0.7 pH
and 0.4 pF, and Scc21 was 0.9 dB off.

Cause: Sdd21 alone cannot tell skin loss from dielectric loss, nor external
from internal reactance.

Fix: the trace ladder is held at 50.7 ohm and 91 ps at 8 GHz, and Scc21 is
fitted together with Sdd21 at a fifth of its weight. Scc21 is now within
0.17 dB up to 16 GHz.

Singular matrix with a floating delay line
------------------------------------------

Symptom: ngspice stopped the AC analysis with "matrix is singular".

Cause: two ground-referenced T lines and a third between the lines, meant to
give the even mode its own impedance, form a loop of lines that are shorts at
DC.

Fix: only the two ground-referenced T lines remain, at the odd-mode impedance.

Netlist digits changed from run to run
--------------------------------------

Symptom: two runs of ``python3 -m angus.channel`` wrote element values that
differed in the fifth digit.

Cause: the least-squares fit stopped at its default tolerances, where the
multithreaded linear algebra's rounding moved the end point.

Fix: the fit runs to tolerances of 1e-12, and three runs now write the same
file.
