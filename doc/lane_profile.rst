Lane run profile
================

A transistor lane run (``angus.lanesim.run_lane``) simulates 187.5 bits to
count 128 and took between 114 and 156 CPU s at the four corners (130 s at
tt). Nearly all of it is spent evaluating the BSIM-CMG
devices of the lane at each Newton iteration. The first lane bench took 435
CPU s at tt for 249 bits.

Where the time goes
-------------------

ngspice's ``rusage all`` at the end of each run splits the analysis time.
The operating point is the analysis time less the transient time. Matrix load
is the device evaluation.

=====================================  ================  ================
Figure at tt                           First lane bench  ``lanesim``
=====================================  ================  ================
Simulated bits                         249               187.5
Operating point method                 source stepping   direct
Operating point, CPU s                 14.0              0.19
Transient, CPU s                       421.3             129.6
Matrix load, CPU s                     369.2             112.8
Matrix factor, CPU s                   36.4              8.7
Matrix solve, CPU s                    9.4               2.6
Time points                            25958             8017
Newton iterations                      80726             27071
Total CPU s                            435.3             129.8
=====================================  ================  ================

Device evaluation holds 85 to 87 % of every run, about 4.5 ms per Newton
iteration for the 2688 equations of the lane and channel. The time therefore
follows the number of iterations, which is about 3.3 per time point, and the
number of time points, which the step limit sets wherever the clocks are
quiet and the clock edges set where they run.

The split by phase comes from a separate run of the same deck in which
ngspice printed its progress lines and the process's CPU time was read at
each of them. The phases are given at the slicer input.

=============================================  =========  ======  ========
Phase, first lane bench at tt                  Span, UI   CPU s   s per UI
=============================================  =========  ======  ========
Start-up and operating point                   0          17.6
Before the data reaches the slicer             37.8       73.2    1.94
Lead-in (40 bits and 12 more to the word)      52         80.8    1.55
Counted bits                                   136        202.1   1.49
Tail                                           28         35.4    1.26
=============================================  =========  ======  ========

=============================================  =========  ======  ========
Phase, ``lanesim`` at tt                       Span, UI   CPU s   s per UI
=============================================  =========  ======  ========
Start-up and operating point                   0          0.3
Clocks held, data arriving and lead-in         44.6       20.6    0.46
Clocks running before the first counted bit    6          7.0     1.16
Counted bits                                   128        123.9   0.97
Tail to the read of the last word              10.2       7.5     0.74
=============================================  =========  ======  ========

These two profile runs took 409 and 159 CPU s against 435 and 130 CPU s in
the runs of the table above.

CPU time per run at each cut
----------------------------

Each row is one run at tt with CTLE code 15 and both trims at zero in the fine
range. The sampling instant (2062.75 ps after the start of bit 0) and the
clock delay (11.62 ps) come from the pulse method of the first lane bench. The
point and iteration counts do not depend on the load of the machine, but the
CPU time does. Two runs that differ only in the print step, with 14023 and
14022 points, took 198 and 223 CPU s, so CPU figures differ by up to about
12 % between runs.

====  =========================================================  ======  ======  ======  ======  ======  =======
Step  Change                                                     Bits    Points  Iter.   CPU s   Eye mV  Eye UI
====  =========================================================  ======  ======  ======  ======  ======  =======
0     First lane bench deck                                      249     25958   80726   435.3   473.04  0.7162
0b    Same deck, ck_q_p delay written exactly                    249     19542   66788   326.1
1     ``lanesim`` deck, direct operating point, 40-bit lead-in,  219.5   17033   55365   236.8   473.01  0.7176
      17 words, clocks running from the start
2     16-bit lead-in, 16 words, shortest tail                    187.5   14557   47356   213.9   473.01  0.7176
3     Clocks held until 3 periods before the first counted bit   187.5   14023   42700   190.8   473.01  0.7176
4     Step limit 2 ps instead of 1 ps                            187.5   8017    27071   129.8   470.51  0.7167
====  =========================================================  ======  ======  ======  ======  ======  =======

Step 0 is ``python3 -m angus.lane`` at tt, rerun from its own deck with
``rusage all`` added. Its eye figures are the bench's own. Steps 1 to 4 are
``lanesim.run_lane`` with ``lead_in_bits``, ``counted_words``,
``clock_lead_s`` and ``max_step_s`` set as the row says. Step 4 is the default.

The largest cut came from the clock edges. The first lane bench wrote the
clock delays to 5 significant digits, so ck_q_p began to rise 3 fs after
ck_q_n began to fall, and ngspice took femtosecond steps at both breakpoints
four times per period (step 0b). Holding the clocks in their reset phase
while the data crosses the channel lets the step limit, not the clock edges,
set the step for the first 2.8 ns. The lead-in, count and tail cuts removed 32
bits, and the 2 ps step limit took 43 % of the points out.

Lead-in from the pulse
----------------------

The lead-in must cover the memory of the slicer-input pulse response, so that
the first counted bit sees the same intersymbol interference as it would in a
pattern that had run for ever. At tt and the sampling phase the main cursor is
309.7 mV, the first pre-cursor 14.3 mV, and the first four post-cursors -1.1,
-85.0, -38.0 and -10.7 mV. From the fifth on, every post-cursor is below 2.1
mV, a slow tail of the channel's dielectric loss that falls to about 0.1 mV
at 50 UI.

========  ====================================  ===========================
Lead-in   Sum of post-cursors beyond it, mV     Largest level error of a
bits      (share of the main cursor)            counted bit, PRBS7, mV
========  ====================================  ===========================
8         15.7 (5.1 %)                          1.35
16        9.0 (2.9 %)                           1.10
24        4.0 (1.3 %)                           0.82
32        2.1 (0.7 %)                           0.49
40        0.9 (0.3 %)                           0.38
========  ====================================  ===========================

The sum is the bound for any pattern. The last column is the largest
difference, over the first 160 counted bits, between each bit's level with the
pattern started from zero and its level with a periodic history, for the
PRBS7 that the lane sends, from the same cursors taken as linear. A 16-bit
lead-in covers the main memory three times, leaves at most 1.1 mV on any
counted bit (0.2 % of the eye height), and gave the same eye height and width
as a 40-bit lead-in to within 0.1 µV (steps 1 and 2). The pulse comes from the
lone-pulse and quiet runs of the first lane bench's method at tt.

The tail is what the demux needs to deliver the last counted word. The read
latency, from the sampling instant of a word's oldest bit to the rising clk_2g
edge that reads it, is 1096.6 ps at tt, 1119.4 ps at ss_hot, 1111.8 ps at
ss_cold and 1083.3 ps at ff_cold. The run stops 1158.4 ps after the oldest
bit of the last word, which leaves 39 ps after the read at ss_hot.

Integration settings
--------------------

Gear's method stays. Each setting was run at tt on the plan of step 3 and
judged against its 1 ps run, which must not move by more than 1 % in eye
height or width.

==================================  ======  ======  ======  ========  ========  =========
Setting                             Points  Iter.   CPU s   Eye mV    Eye UI    Kept
==================================  ======  ======  ======  ========  ========  =========
Step limit 1 ps, print step 0.5 ps  14023   42699   198.4   473.010   0.71757   reference
Step limit 1 ps, print step 1 ps    14022   42697   223.3   473.010   0.71757   no change
Step limit 2 ps, print step 0.5 ps  8019    27075   153.2   470.511   0.71669   yes
Step limit 2 ps, print step 2 ps    8017    27071   151.8   470.511   0.71669   yes
Step limit 2 ps with KLU            8019    27075   156.0   470.511   0.71669   no gain
Step limit 4 ps                     5287    19424   98.7    464.423   0.71392   no
==================================  ======  ======  ======  ========  ========  =========

The 2 ps limit moves the eye height by -0.53 % and the width by -0.12 %. The
4 ps limit moves the height by -1.8 %. The print step changes nothing, because
ngspice writes every accepted point and the step only sets the first one. KLU
halved the factor and solve time, but those are 8 % of the run, and the run
took no less CPU time. Tolerances (reltol, trtol) were left at their defaults.

Four corners
------------

Each corner ran with CTLE code 15 and both trims at zero in the fine range,
with the sampling instant and clock delay from the first lane bench's pulse
method at that corner, and with the default settings (16-bit lead-in, 16
words, 2 ps step limit).

================================  ========  ========  ========  ========
Figure                            tt        ss_hot    ss_cold   ff_cold
================================  ========  ========  ========  ========
Errors                            0         0         0         0
Bits compared                     128       128       128       128
Eye height, mV                    470.5     317.5     453.1     509.3
Eye width, UI                     0.717     0.700     0.647     0.786
Energy per bit, pJ                0.2415    0.1841    0.1765    0.3253
Pad mean, mV                      1.48      1.59      1.59      1.36
Operating point                   direct    direct    direct    direct
Simulated bits                    187.5     187.7     187.6     187.4
CPU s                             129.8     155.6     139.7     114.3
Sampling instant, ps              2062.75   2074.62   2068.50   2054.50
Clock delay, ps                   11.62     13.96     13.50     10.06
================================  ========  ========  ========  ========

The eye heights are 2 to 3 mV below those of the first lane bench at the
same codes (473.0, 319.5, 455.6 and 512.4 mV), mostly from the 2 ps step
limit, and the energies agree to 0.001 pJ. Every figure is from the
schematic, and 128 bits without an error prove no low error rate.

The sampling instant and clock delay of each corner came from a lone-pulse
and a quiet run of the lane deck with the clocks running, through the first
lane bench's ``best_phase`` and clock-delay method, in a development script
that is not part of the repository. The lane model will supply both once it
exists. The same script called ``lanesim.run_lane`` for every run above. Only
two simulations ran at once, and other simulations shared the machine.
