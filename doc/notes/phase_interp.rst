Phase interpolator
==================

Failures met while sizing the phase interpolator and building its bench, with
the runs that showed them. Every run is a schematic run at the corner named,
in ``/work/runs/interp`` on 2026-12-21.

A floating stack node made the operating point singular
--------------------------------------------------------

Symptom: the first bench run stopped its operating point with ``singular
matrix: check node xedge.column0_up_b`` and finished it by gmin stepping.

Cause: at edge code 32 every weight bit is high, so the three PMOS devices
in series of the column decoder's NOR3 are off and the nodes between them
touch no conducting channel. The kit's model gives such a node almost no
conductance.

Fix: the bench sets a guess on every decoder net from a switch-level reading
of the cell at the starting code (``angus.interp.decoder_nodesets``). A node
inside a stack that no channel drives is guessed at the rail of its stack,
because leakage holds it within 30 mV of that rail (26 mV at tt for the NMOS
stacks at code 0). Guesses halfway between the neighbours of such a node
still needed gmin stepping.

The outputs started at mid-rail
-------------------------------

Symptom: with the decoder guessed, the bench still needed gmin stepping at tt
and ff_cold and source stepping at both slow corners, while one instance
without loads converged directly.

Cause: the input stages are AC coupled and biased at their own threshold, so
at any DC input every stage of the chain sits near mid-rail. A StrongARM or a
latch with its clock at mid-rail starts far from the guesses in its own cell.

Fix: the cross-coupled pairs hold a latched solution as well as the balanced
one, and the cell now guesses out_p low and out_n high, as the bench clocks
leave the lane's clock pins. The latches in the bench take low data, so an
open latch starts where its own guesses put it. The StrongARM on out_n
evaluates at the operating point, and its balanced evaluation (both outputs
at 0.473 vdd, the inner nodes at 0.05 vdd and the tail at 0.03 vdd, within a
few per cent at every corner) is guessed in the bench. The operating point
then converged directly in 14 to 18 iterations at all four corners.

A crossing fell just outside its window
---------------------------------------

Symptom: the first whole run at tt stopped with ``data_p crosses mid-rail 0
times between 5.8750 and 6.0000 ns``.

Cause: the falling crossings of data_p lay 0.3 ps before the window and
0.9 ps after it, because the phase moved by a step while the window was
open.

Fix: each crossing is now the one nearest the middle of its window, and a
second crossing of the same kind within 3/4 of a period of it fails the run.

The phase rang for four periods after a code step
-------------------------------------------------

Symptom: at ss_hot the whole run gave a DNL of 3.1 steps and 16 monotonic
errors, with the largest errors at codes 8, 64 and 112. Holding each code for
eight periods showed that after a step of one code the output phase overshot
by 0.3 to 0.4 ps at the first edge, undershot by 0.4 to 0.5 ps at the second
and settled only after the fourth. The differential mixing node settled after
one period. The filter node took three, and the input stages of the CML to
CMOS converter doubled the error.

Cause: the 5 fF coupling capacitor was about as large as the 8 fF of the
second pole, so the self-biased input node, which restores itself over about
100 ps, pulled the filter node with it. Each single-ended input stage then
turned the shift of its own mean into a crossing shift of its own sign.

Attempts, each with the same eight-period holds at ss_hot:

- The input stages biased from a replica inverter through 25 or 50 kohm, with
  no feedback loop, overshot by 1.5 to 2.2 ps at the first edge.
- 10 fF and 500 kohm settled the steps more slowly still, and after the lead-in
  the phase drifted by 20 ps over 9 ns.
- The second pole at 1.5 kohm and 16 fF, a stiffer node for the same time
  constant, changed nothing.
- A 2 fF coupling capacitor left 0.03 ps or less at the first edge after each
  step, 0.2 ps at the second and 0.01 ps at the third, and the lead-in settled
  within one period. This is the cell as built.

The bench measures the first edge after one period of settling, where the
residue is smallest. It relaxes within three periods.

A 3 ps step limit moved the phase steps
---------------------------------------

Symptom: against Gear's method with a 0.5 ps limit, the steps of codes 0 to
11 at tt moved by up to 0.05 ps under Gear with 2 ps and 0.07 ps under the
trapezoidal rule with 3 ps.

Fix: the bench integrates with the trapezoidal rule and a 2 ps limit, which
moved no step by more than 0.02 ps, as little as Gear with 1 ps, for two
thirds of its CPU time.
