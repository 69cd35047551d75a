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
  within one period. The cell kept it.

The phase curve sagged at the end of every quadrant
----------------------------------------------------

Symptom: with codes held for six periods, the steps at ss_hot fell from about
1.2 ps in the middle of each quadrant to 0.3 ps at its end, and the step
across the boundary was 1.4 ps, a DNL near 0.65. At tt the end steps were
0.58 ps.

Cause: the crossings were measured stage by stage on codes 0, 4, 8 and so on
to 32 at ss_hot. The differential crossing of the filter moved by 3.47 to
4.15 ps for every four codes (3.91 ps ideal), but after the AC coupling and
the single-ended inverters the same steps ran from 2.53 to 4.95 ps. The 2 fF
coupling put a high-pass near 5 GHz into the signal, and each inverter's delay
followed the slope of a signal of only about 30 mV.

Attempts, on the same codes at ss_hot unless stated:

- One pair for each unit cell, so that every tail carries one unit at every
  code, left the end steps at 0.31 to 0.79 ps. The tail voltages were not the
  cause.
- A third more swing in the loads left the four-code steps between 2.38 and
  4.98 ps, and inverters of twice the size in the first two stages on top of
  it between 2.52 and 4.94 ps.
- Capacitors of 0.5 fF from each pair gate to the opposite mixing node, to
  cancel the gate-drain coupling, cut the boundary step from 1.44 to 0.46 ps
  but left the sag.
- A 5 fF coupling with a replica bias, whose high-pass lies near 0.6 GHz, sagged
  more (0.59 ps a step at the end).
- Two resistor-loaded pairs between the filter and the coupling capacitor
  brought the four-code steps to 3.05 to 4.62 ps, and three of them, with 4 kohm
  loads and 100 uA each, to 3.45 to 4.50 ps at ss_hot and 3.41 to 4.24 ps at tt.
  The cell keeps the three, and with the signal limited before the coupling the
  self-bias could drop from 100 to 25 kohm. After a step of one code that left
  0.065 ps at the first edge, 0.047 ps at the second and 0.006 ps at the third.

The operating point needed gmin stepping again with the amplifier
-----------------------------------------------------------------

Symptom: with the amplifier in the cell, the bench's operating point needed
gmin stepping at tt and ff_cold.

Cause: the cell guesses its mixing nodes and amplifier balanced, but with
static clocks the amplifier switches fully to one side, and which side depends
on the code and the clock levels.

Fix: ``angus.interp.decoder_nodesets`` also guesses the mixing nodes, filters
and amplifier stages from the code and the clock levels. The operating point
then converged directly in 14 to 18 iterations at every corner, and at tt and
ff_cold also from codes 16, 48, 80 and 112, where the two pairs nearly cancel.

The measurement caught edges too soon after a code step
--------------------------------------------------------

Symptom: with one code every two periods, the DNL at tt was 1.5 steps with
four monotonic errors, all at codes 82 to 127.

Cause: the window opened one period after the code step, and for those codes
the measured rising edge of out_p came 125 to 150 ps after the step, where the
phase had not yet settled.

Fix: one code every two and a half periods, with the window in the last period
before the next step, cut the DNL at tt to 0.26 step. At ss_hot it left an
alternation of about 0.1 step between even and odd codes, because a slot of
two and a half periods measures alternate codes at the first and the second
edge after their step. The bench now holds each code for three periods and
measures the last, so every crossing lies two to three periods after its step.

A 3 ps step limit moved the phase steps
---------------------------------------

Symptom: against Gear's method with a 0.5 ps limit, the steps of codes 0 to
11 at tt moved by up to 0.05 ps under Gear with 2 ps and 0.07 ps under the
trapezoidal rule with 3 ps.

Fix: the bench integrates with the trapezoidal rule and a 2 ps limit, which
moved no step by more than 0.02 ps, as little as Gear with 1 ps, for two
thirds of its CPU time.
