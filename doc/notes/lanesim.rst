Lane run
========

Failures met while moving the transistor lane's deck into ``angus/lanesim.py``
and giving its operating point a defined state.

Every operating point needed gmin or source stepping
----------------------------------------------------

Symptom: the lane deck found its operating point only by source stepping
after both gmin methods failed, at every corner. Nodesets on the regenerative
nodes alone (SR latches, latches, dividers) moved it only to dynamic gmin
stepping. A lone clock buffer with its input at 0 V, and each leaf cell on its
own, also needed gmin stepping.

Cause: the kit's BSIM-CMG model, compiled for OSDI, takes unlimited Newton
steps, so a Newton iteration that starts from 0 V on every node diverges.
Neither ``itl1=1000``, ``pivrel``, ``rshunt`` nor KLU changed that in the lane.
A guess near the answer at every transistor node let the same deck converge
directly, and a guess rounded to 0.1 V was close enough.

Fix: each leaf cell with transistors carries ``.nodeset`` guesses for its
bias point or starting state (CTLE stage, limiting amplifier, StrongARM in
reset, SR latch and latch with q low, divider as held by rst_n). ngspice 45
expands a ``.nodeset`` inside a ``.subckt`` to every instance by hierarchical
name. Nodes whose state depends on the bench (the clock buffers and the trim
DAC's inverters, which follow the clock levels and codes) are guessed by
``lanesim.start_nodesets`` in the lane deck. The operating point now converges
directly at tt, ss_hot, ss_cold and ff_cold, with CTLE code 15 and with three
other code sets, in about 0.3 CPU s instead of 13 s.

Gmin stepping lost the starting state
-------------------------------------

Symptom: with nodesets on the SR latches and the demux latches but gmin
stepping still needed, both SR latches sat at 0.37 V on q and qb at the
operating point, and every demux output at vdd.

Cause: the stepping methods solve from scratch with a large shunt on every
node, and the symmetric, metastable solution is the one they reach.

Fix: the direct operating point above, which keeps the nodeset state.
``lanesim.op_method`` reads the log and the lane reports which method found
the operating point, so a fall-back is seen.

Stack nodes guessed high fell back to gmin stepping at ss_hot
-------------------------------------------------------------

Symptom: with the inner stack nodes of the latch (nin, nkeep) guessed at
vdd/2 or at vdd, the lane converged directly at tt, ss_cold and ff_cold but
needed gmin stepping at ss_hot. Without a guess on them, the first iteration
stopped on a singular matrix.

Cause: with data low, each of these nodes either follows x through an open
clocked device (about vdd less a threshold) or floats between two devices
that are off, where leakage holds it near 30 mV. Half of the latches are in
each case, and the floating ones are the sensitive ones.

Fix: both are guessed at 0 V, which converges directly at every corner.

Latches with both clock inputs low at the operating point
---------------------------------------------------------

Symptom: in the deck of the first lane bench all four clock sources started
low, so every demux latch and the 4 GHz divider had ck and ckb low at the
operating point, and a node of the divider's slave floated.

Cause: each clock source was a pulse from 0 V with its own delay.

Fix: ``lanesim.clock_sources`` holds ck_i_p and ck_i_n low, so both
StrongARMs are in reset, and starts ck_q_n high as the complement of ck_q_p,
until the clocks start.

Clock edges a few femtoseconds apart
------------------------------------

Symptom: the first lane bench's run at tt took 25958 time points, against
19542 for the same deck with one clock delay corrected, and its steps fell to
1 fs four times per clock period.

Cause: the clock delays were written to 5 significant digits. The ck_q_p
source began to rise at 124.88 ps while ck_q_n began to fall at 124.877 ps,
and ngspice stops at every breakpoint.

Fix: ``lanesim`` writes every clock edge and the reset edge to 13
significant digits, and ck_q_n takes the same delay as ck_q_p.

Stop and resume could not split the profile
-------------------------------------------

Symptom: a deck that used ``stop when time > 100p`` and ``resume`` to print
``rusage`` at each phase stopped again at every later time point, and its log
held "simulation interrupted", which the runner treats as a failure.

Cause: the stop condition stays true after the resume in batch mode.

Fix: the profile in ``doc/lane_profile.rst`` reads ngspice's own progress
lines (left on by a start-up file without ``norefvalue``) and the process's
CPU time at each of them, in a separate run of the same deck.

Pad mean changed sign with its window
-------------------------------------

Symptom: the first lane run of ``lanesim`` gave a pad mean of -5.7 mV at tt,
against +2.9 mV in the first lane bench, on the same circuit.

Cause: both averaged from the first counted bit to the end of the run, over a
span that is not a whole pattern period, so the excess of ones or zeros in the
span sets the figure.

Fix: the pad mean is taken over exactly one PRBS7 period (127 UI) from the
first counted bit, where the pattern contributes its own mean of one bit in
127. It is +1.5 mV at tt.
