Demux
=====

Failures met while building ``blocks/demux.sp``, its cells and
``benches/demux.sp``.

Slicer and demux phases drifted apart in the clock buffers
----------------------------------------------------------

Symptom: with a final inverter of 16 fins, the clock buffer took 21.8 ps
into the 15 fF of two StrongARM clock inputs but 12.1 ps into the demux
clock load (about 3 fF). The ck_q phases therefore ran 9.7 ps early against
ck_i, and the first rank sampled at 44 ps of setup and 56 ps of hold instead
of the middle of the slicer window.

Cause: the delay of a two-inverter chain rises with its load at about
0.63 ps/fF when the last stage has 16 fins, and the four phases do not carry
the same load.

Fix: the last stage has 32 fins and the first 8, so the slope is 0.34 ps/fF
(13.1, 16.6 and 19.8 ps into 5, 15 and 25 fF at tt). The skew between the
phases at the bench loads is now 5 ps, and the first rank sits at 48 ps of
setup and 51 ps of hold at tt. The rest can be taken out in the lane with a
dummy load on the ck_q buffers.

A string test in the measurement loop counted half of the edges
---------------------------------------------------------------

Symptom: ngspice printed "vector rise is not available" for every check, and
the ranks that sample on both clock edges were measured on the first half of
the run only.

Cause: ``if $edge eq 'cross'`` is evaluated as an expression of vectors in
the control language, not as a string comparison.

Fix: each check carries a numeric edge mode (rising 1, falling 2, both 3) in
its own list, which the loop compares as a number.

The first bench took 11 minutes a corner
----------------------------------------

Symptom: 8 ns at a 0.5 ps step took 654 CPU seconds at tt.

Cause: the output step of 0.5 ps also bounds the internal step, so the run
took 17,700 time points, and its measured window of 5 ns held more words than
the order check needs.

Fix: a 1 ps step and 6.5 ns in all, with reset still released at 2 ns and
the figures taken from 3 ns on (seven words). The run takes about 150 CPU seconds at tt. A run
at a 1 ps step over 6 ns was compared with the 0.5 ps run, and every margin
moved by less than 0.1 ps, except the 2 GHz odd capture, whose worst case
depends on which bits fall in the window.

The last odd bit was read after the end of the run
--------------------------------------------------

Symptom: every corner's log held "measure found find(AT) : out of interval"
while the order check still printed 0 errors.

Cause: the sent bits were read up to bit 50, and the middle of odd bit 50
lies at 6502.5 ps, past the stop time of 6.5 ns. A failed measure in the
control block leaves the previous value in place, so the check compared a
stale bit that the chosen latency never reached.

Fix: the bench reads 50 bits per stream, all inside the run, which still
covers the seven words at the latency found (16 bits).

Odd bits were lost at ss_hot with doubled wire loads
----------------------------------------------------

Symptom: with wire loads doubled at ss_hot, the order check found 7 errors in
56 bits, all odd bits received high where a low was sent. Every printed
margin was still positive, and the retime of the odd stream had 31 ps of
setup.

Cause: the odd stream was retimed by a full flip-flop after the first rank.
The first-rank slave and the retime master were both open while ck_q_p was
high, so a falling bit had to pass two latches in the 62.5 ps half period,
and a low arriving 31 ps before ck_q_n rose did not overwrite the master.

Fix: the first-rank slave also serves as the retime master, and the odd
retime adds only a slave open while ck_q_n is high. The retime of the odd
stream now has 70 ps of setup at ss_hot with doubled wire loads.

The divide-by-four came out of reset in either phase
----------------------------------------------------

Symptom: the testbench found a word latency of 16 bits on the transistor
cells and 18 bits on the behavioural cells, and the phase of clk_2g after
reset followed the operating point.

Cause: the divider reset only forced its feedback, which reaches the slave
on a clock edge. The divide-by-four is clocked by the divide-by-two, which
stops during reset, so its slave kept whatever state the operating point
gave it.

Fix: the divider builds its two latches itself, each with a NAND on rst_n as
its output stage, so reset holds both high without a clock. The behavioural
divider holds both of its latches the same way. Both now give 16 bits of
latency.

The bench spent 1.5 ns in reset for nothing
-------------------------------------------

Symptom: the bench took 100 to 123 CPU seconds a corner (``signoff sim``,
2026-12-21, run folders ``/work/runs/benchcpu/before/demux/C``), and 2 ns of
its 6.5 ns passed with rst_n low.

Cause: the clock buffers and the latches reach their periodic state within
two clock periods of the start, and the dividers are held by rst_n, so the
first 1.5 ns only moved data through the first ranks, where nothing is
measured until 3 ns.

Fix: every source starts 1.5 ns later in its waveform, which is 12 periods of
ck_i and ck_q and three of clk_2g, so the clocks, the reset release and the
patterns keep their phases against each other. rst_n is released at 0.5 ns,
the figures are taken from 1.5 ns to 5 ns and the run ends at 5 ns. The
patterns start at bit 11 of each stream, so the latency search starts there
and still finds 16 bits. The clock buffer delays are read at the 8th edge,
the same edge in the pattern as the 20th before. Every one of the 52 printed
figures is the same to its last printed digit at the four corners. Holding
the step to 2 ps instead cut about a third of the run, but moved the supply
currents by up to 0.75 uA (1.2 %) and some margins by up to 0.17 ps at
ff_cold, where 1 ps is within 0.22 uA and 0.03 ps of a 0.5 ps run, so the
step stays at 1 ps.

User CPU seconds of ``signoff sim signoff/angus.toml demux --corner C``, with
the bench of commit 9f5985b and the new bench run side by side at each corner
on the shared machine (run folders
``/work/runs/benchcpu/paired_before/demux/C`` and ``paired_after``,
2026-12-21):

=======  =======  =======  =======  =======  =======
CPU (s)  tt       ss_hot   ss_cold  ff_cold  Sum
=======  =======  =======  =======  =======  =======
Before   54.7     52.4     62.5     62.9     232.5
After    43.0     41.2     46.3     48.8     179.3
=======  =======  =======  =======  =======  =======

Earlier runs of the same decks under a heavier load took up to twice as long,
so only runs made side by side are compared.
