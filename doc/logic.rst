Lane logic
==========

The lane logic trains the analog lane and then watches it. It takes the
demux's eight bits at 2 GHz, builds a 16-bit word on a 1 GHz clock, checks
the word against PRBS7, and drives the CTLE code, the two slicer trims, the
trim range, the path DAC's code, the stage-1 mute and the limiting
amplifier's zero-input and low-gain (scan) modes as static levels. It also asks the link partner
for electrical idle (idle_req) while it calibrates. A small register port
gives you the state, the trained codes and every figure that training
measured.
The top is ``rtl/lane_logic.sv`` (module ``lane_logic``), and each block is
one module in its own file under ``rtl/``:

===============  ===================================================================
Module           Function
===============  ===================================================================
rx_deser         Captures dout on clk_2g, divides clk_2g by two into clk_1g, and
                 builds the word. It also releases the reset of every later flop.
prbs7_gen        Free-running PRBS7 word for a loopback transmitter.
prbs7_check      Self-seeding PRBS7 checker with an error count for each slicer.
offset_cal       Two SAR calibrations, each followed by its check: both fine trims
                 with the slicer inputs at zero, then the path DAC's code on the
                 quiet input with stage 1 running.
ctle_search      Scores every CTLE code by the ratio of each slicer's error-free trim
                 range to the range over which it still decides some bits right.
sequencer        States, time-outs, fail causes, the APPLY step and the analog controls.
regs             Register port.
===============  ===================================================================

``rtl/lane_pkg.sv`` holds the widths, state and cause codes, register
addresses and reset values that the modules share. Every counter that a
register sets is as wide as the register (16 bits).

Ports
-----

===========  =========  =====  =============================================================
Port         Direction  Width  Description
===========  =========  =====  =============================================================
clk_2g       input      1      2 GHz clock from the demux. dout changes on its falling edge.
rst_n        input      1      Asynchronous reset, active low.
dout         input      8      dout[3:0] even bits, dout[7:4] odd bits, oldest first.
clk_1g       output     1      Word clock, clk_2g divided by two.
word         output     16     Received word, bit 0 oldest. Even bits are 0, 2, ... 14.
prbs_word    output     16     PRBS7 for a loopback transmitter, bit 0 first.
ctle_code    output     4      CTLE code.
trim_even    output     7      Even slicer trim, two's complement (-64 to 63).
trim_odd     output     7      Odd slicer trim, two's complement (-64 to 63).
trim_range   output     1      High selects the coarse trim range.
path_code    output     8      Path DAC code, two's complement (-128 to 127). A higher code
                               raises the slicer input.
mute         output     1      High mutes CTLE stage 1.
zero         output     1      High holds the limiting amplifier's outputs at zero
                               differential (zero-input mode).
idle_req     output     1      High asks the link partner to hold its transmitter in
                               electrical idle. High from reset until CAL ends.
scan         output     1      High puts the limiting amplifier in its low-gain scan
                               mode. High exactly while SEARCH runs.
ready        output     1      The sequencer is in READY.
fail         output     1      The sequencer is in FAIL.
psel         input      1      Register port select.
penable      input      1      Register port access phase.
pwrite       input      1      High for a write.
paddr        input      8      Register address.
pwdata       input      16     Write data.
prdata       output     16     Read data.
pready       output     1      Always high.
===========  =========  =====  =============================================================

Clocks and reset
----------------

rx_deser samples dout on the rising edge of clk_2g, half a period after the
demux changes it. The serial order of one byte is e0 o0 e1 o1 e2 o2 e3 o3,
and two bytes make a word, the older in word[7:0] and the newer in
word[15:8]. The byte pair closes as clk_1g falls and is retimed into the
clk_1g domain as it rises, so the pair is steady for half a word before it is
sampled. Everything apart from the capture and the divider runs on the rising
edge of clk_1g.

Every flip-flop resets asynchronously. rst_n clears a two-stage synchroniser
on clk_2g at once, and its output clears all the other flip-flops at once as
well, so every output is known as soon as rst_n is low. Release is taken up on
the second rising edge of clk_2g, and clk_1g rises one clk_2g period later.
In the lane, clk_2g stops while rst_n is low, because rst_n also resets the
demux dividers.

All controls leave the logic as levels from their own registers, so they
change just after the clk_1g edge that follows the sequencer's or the
override's change and hold until the next one. Reset mutes stage 1, clears
the codes, trims and path code, leaves zero and scan low and raises idle_req.

Register port
-------------

The port follows the APB protocol without wait states. Drive psel with paddr,
pwrite and pwdata for one cycle, then raise penable for one more. A write
takes effect on the rising edge of clk_1g that ends the access phase. A read
loads prdata from its register on the rising edge that ends the setup phase,
and prdata holds that value through the access phase and after, so you can
sample it anywhere in the access phase. Unused addresses read zero.

=======  ===============  ======  ===========================================================  =========
Address  Name             Access  Fields                                                       Reset
=======  ===============  ======  ===========================================================  =========
0x00     CONTROL          rw      [0] restart, reads 0; [1] hold: stay in RESET while set;      0
                                  [2] override: drive the OVERRIDE codes
0x01     STATUS           ro      [2:0] state; [7:4] cause; [8] checker locked; [9] chosen      0
                                  code clipped
0x02     CODES            ro      [3:0] ctle_code; [4] trim_range; [5] mute; [6] zero;         0xA0
                                  [7] idle_req; [8] scan, as driven on the ports
0x03     CAL_RESULT       ro      [6:0] even fine SAR code; [13:7] odd fine SAR code            0
0x04     OVERRIDE         rw      [3:0] ctle_code                                               0
0x05     OVERRIDE_MODE    rw      [0] trim_range; [1] mute; [2] zero                            0
0x06     SETTLE           rw      Settle count in clk_1g cycles                                 256
0x07     TIMEOUT_CAL      rw      Longest CAL, in cycles                                        2048
0x08     TIMEOUT_SEARCH   rw      Longest SEARCH, in cycles                                     16384
0x09     TIMEOUT_APPLY    rw      Longest APPLY, in cycles                                      1024
0x0A     ERRORS_EVEN      ro      Even-bit errors since the checker locked, saturating.         0
                                  A write to 0x0A or 0x0B clears both counts.
0x0B     ERRORS_ODD       ro      Odd-bit errors, as ERRORS_EVEN                                0
0x0C     TRAIN_CYCLES     ro      clk_1g cycles from reset release or restart to READY or       0
                                  FAIL, saturating
0x0D     CHECK_DISTANCE   rw      k, the distance of CAL's check from each result, in fine      8
                                  codes
0x0E     TRIMS            ro      [6:0] trim_even; [13:7] trim_odd, as driven on the ports      0
0x0F     OVERRIDE_TRIMS   rw      [6:0] trim_even; [13:7] trim_odd                              0
0x10+c   OPENING[c]       ro      Code c = 0 to 15, in coarse codes: [6:0] even slicer's        0
                                  inner opening; [13:7] odd slicer's; [14] clipped; [15]
                                  locked. All 0 if the code did not lock
0x20     EDGES_EVEN       ro      At the chosen code: [6:0] lower edge; [13:7] upper edge;      0
                                  [14] lower clipped; [15] upper clipped
0x21     EDGES_ODD        ro      As EDGES_EVEN, for the odd slicer                             0
0x22     PATH             ro      [7:0] path code that CAL found; [15:8] path_code as driven    0
                                  on the port
0x23     OVERRIDE_PATH    rw      [7:0] path_code                                               0
0x24     PATH_CHECK_      rw      k of the path step, the distance of its check from the        10
         DISTANCE                 result, in path codes
0x25     MIDPOINTS        ro      Midpoints of the chosen code's edges in fine codes, 2 ×       0
                                  (upper + lower) saturated: [6:0] even; [13:7] odd
0x30+c   SPAN[c]          ro      Code c = 0 to 15, in coarse codes: [6:0] even slicer's span   0
                                  between its outer edges; [13:7] odd slicer's. 0 if the code
                                  did not lock
=======  ===============  ======  ===========================================================  =========

Writing 1 to CONTROL[0] restarts training from RESET on the same edge, and
the other CONTROL bits take the written values at the same time. Hold only
keeps the sequencer from leaving RESET, so to park it you write restart and
hold together. Override replaces the seven driven controls with OVERRIDE,
OVERRIDE_TRIMS, OVERRIDE_PATH and OVERRIDE_MODE but leaves the sequencer
running, so set hold as well if the sequencer must stay idle. idle_req is
never overridden and always follows the sequencer. CODES, TRIMS and
PATH[15:8] always show what the ports drive. Trims, edges and midpoints are
7-bit and path codes 8-bit two's complement fields. scan, like idle_req, is
never overridden.

States and fail causes
----------------------

=====  ======  ===========================================================================
Value  State   Controls driven
=====  ======  ===========================================================================
0      RESET   Code 0, trims 0, path code 0, fine range, muted, zero low, idle_req high
1      SETTLE  As RESET, for SETTLE cycles
2      CAL     Code 0, fine range, idle_req high. Step 1: muted, zero high, path code
               0, trims from the SAR and its check. Step 2: unmuted, zero low,
               CAL's trims, path code from the SAR and its check. Then 8 cycles on
               the results
3      SEARCH  Each code in turn, coarse range, unmuted, zero low, scan high, CAL's
               path code, trims from the search
4      APPLY   Chosen code, fine range, unmuted, zero and scan low, CAL's trims and
               path code
5      READY   As APPLY
6      FAIL    Code 0, trims 0, path code 0, fine range, muted, zero low, idle_req low
=====  ======  ===========================================================================

=====  ==============================================================
Cause  Meaning
=====  ==============================================================
0      None
1      Calibration of the even slicer failed
2      Calibration of the odd slicer failed
3      Calibration of both slicers failed
4      CAL time-out
5      SEARCH time-out
6      APPLY time-out
7      Every code scored zero (none locked with an opening)
8      Input not quiet: the check of the trims at ±k codes failed
9      Path offset beyond the path DAC's range
10     Path input not quiet: the check of the path code at ±k codes
       failed
=====  ==============================================================

The cause is four bits wide (STATUS[7:4]).

READY and FAIL have no time-out, and only a restart or a reset leaves them.
The cause is cleared in RESET.

Bring-up
--------

Hold rst_n low for 5 ms after power-up whenever the link has discharged
100 nF DC blocks. The pad common mode charges through the termination's vcm
divider and settles in 3.5 ms at tt and 4.0 ms at ss (termination start-up
bench), and training that starts before then finds the input pair off and
ends in FAIL on a good link. The logic itself cannot wait that long, because
the registers are reset with the rest and the SETTLE count reaches at most
65,535 cycles (65.5 µs). SETTLE covers the settling of the analog blocks
after reset is released, 256 cycles by default. If your board has larger
blocks, lengthen the reset hold in proportion.

After release the sequencer leaves RESET on the first clk_1g edge, waits
SETTLE cycles, and trains without further help. Poll STATUS, or watch ready
and fail.

idle_req is high from reset until CAL ends. While it is high the link
partner must hold its transmitter in electrical idle, with its common mode
kept and zero differential, because CAL's second step measures the path's
offset on that quiet input. The partner has the RESET and SETTLE cycles
(257 by default) to go idle before the step starts. idle_req falls when the
sequencer leaves CAL, for SEARCH or for FAIL, and rises again only after a
reset or a restart. A partner that keeps sending data ends training in FAIL
with cause 10.

Training
--------

CAL mutes CTLE stage 1, selects the fine range and code 0, and raises zero,
so that each slicer sees only its own offset and its trim. It then runs a
7-step SAR on both fine trims in parallel. Each step sets its trial code,
waits 8 cycles, counts the ones among 64 decisions of each slicer (8 words of
8 bits), and judges the counts in one more cycle. More than 32 ones means
that the trim is too high, so the trial bit is cleared. A result at the top
rail (+63) fails, because the majority there is still zero. A result at the
bottom rail (−64) is measured once more, and fails if the majority there is
still one. Either failure ends CAL at once with cause 1, 2 or 3.

The check follows with zero still high. Both trims are set to their result
plus k (CHECK_DISTANCE, saturated at +63), and then to their result less k
(saturated at −64), each for 8 cycles of wait and 64 counted decisions. At +k
each slicer must give at least 56 ones, and at −k at most 8. Otherwise CAL
ends in FAIL with cause 8, because an input that is not quiet (a leaking
zero-input switch, or noise at the slicer near k codes) splits the decisions
there. The default k of 8 codes must stay at least three times the noise
sigma at the slicer plus one LSB.

The second step sets the path DAC, which injects a current between CTLE stage
2 and the limiting amplifier and so moves both slicers together. Zero and
mute fall, so that the slicers see the offsets of both CTLE stages and the
amplifier on the quiet input, and the trims stay at their results. An 8-step
SAR runs on the path code in offset binary (code + 128) from its top bit,
with the same 8 cycles of wait, 8 counted words and cycle of judgement a
step. The step decides high when the ones of both slicers together exceed 64
of 128 (a tie is low), and a high decision clears the trial bit. The rails
are handled as in the first step: a result at +127 fails at once, and a
result at −128 is measured once more and fails if the majority there is still
high. Either ends CAL with cause 9. The check then sets the path code to its
result plus and less k (PATH_CHECK_DISTANCE, saturated at the rails) and asks
each slicer for at least 56 ones above and at most 8 below, or CAL ends with
cause 10. Data from a partner that does not go idle splits the decisions near
half at that distance.

The default k of the path step is 10 path codes. k × LSB must be at least
three times the noise sigma at the slicer on the quiet input plus one LSB.
The model carries its 2 mV rms at the pads to the slicer by the main-cursor
gain of code 0, at which CAL runs, and the amplifier's gain. From the
characterisations of the last sign-off at 25 C this gives 3.38 mV rms at tt,
3.06 mV at ss_hot and ss_cold and 3.60 mV at ff_cold, so with a path LSB of
1.25 mV at the slicer input k must be at least 10 at tt and ff_cold (9.1 and
9.6 LSB) and 9 at ss (8.3 LSB). 8 codes would not meet the rule at any
corner. These figures come from ``/work/runs/logic15/noise/quiet_noise.py``
on the AC and amplifier results of ``/work/runs/lead`` (model and lane
benches of commit c09d87c), with no new simulation. Check k again against the
path LSB that characterisation measures.

Finally CAL holds the trims and the path code at their results for 8 cycles,
so that the path has settled before SEARCH starts. Calibration takes 334
cycles, or 17 more for each SAR that ends at its bottom rail.

SEARCH keeps stage 1 running and CAL's path code, raises scan, selects the
coarse range and visits codes 0 to 15. In the scan mode the amplifier stays
close to linear over the eye of every code, so the slicers see the residual
ISI that the full gain compresses. At each code both trims start at the
calibrated centre, the fine code divided by 2 and rounded half up. After 32
cycles the checker is given at most 64 words to lock, and a code that does
not lock scores zero. Otherwise four edges of each slicer's trim are
bisected in turn with 7 probes each, both slicers probing at once. A probe
waits 4 cycles and counts 16 words.

==============  ============================================  ================================
Edge            A probe passes when                           Bisected
==============  ============================================  ================================
Inner upper     no bit of its slicer is wrong                 from the centre up past +63
Inner lower     no bit of its slicer is wrong                 from the centre down past −64
Outer upper     some sent zero of its slicer is decided zero  from the inner upper edge up
Outer lower     some sent one of its slicer is decided one    from the inner lower edge down
==============  ============================================  ================================

Above the outer upper edge every zero reads one, and below the outer lower
edge every one reads zero, so the outer edges bound the peak-to-peak span of
the slicer's input. The checker stays locked through the probes and runs on
its own prediction, so it knows the sent bit of every decision. An
error-free probe also passes for the outer edge on its side, so each outer
bracket starts at its inner edge. The opening of a slicer is its inner upper
edge less its inner lower edge, and its span the same of its outer edges,
both in coarse codes. A code is clipped when any of its edges lies at a rail
(+63 or −64), which an outer edge always reaches first.

The score of a code is the ratio of the two slicers' openings to their spans,
(opening_even + opening_odd) / (span_even + span_odd). It falls as the
residual ISI S grows against the main cursor h0, as (h0 − S) / (h0 + S),
whereas the inner opening alone goes on growing past the best code. Codes
rank as follows:

1. A code that scores zero (no lock, or both openings zero) is never chosen.
2. An unclipped code ranks above every clipped one, because a span cut at a
   rail inflates the ratio.
3. Otherwise the higher ratio wins. The logic compares two ratios by
   cross-multiplying the sums, so it needs no divider.

Of equal best scores, the middle code of the longest run of consecutive codes
at that score wins. For a run of even length the lower middle code is taken,
and of two runs of equal length the first. Equal ratios with different sums
(10/40 and 12/48, for example) count as equal. If every code scores zero,
FAIL is entered with cause 7.

APPLY drives the chosen code in the fine range and keeps the trims and the
path code that CAL found. They were set at small signal, where each offset
arises, while SEARCH's edges lie where both pairs of each StrongARM are
switched and would move the centre by the slicer's large-signal mismatch.
The midpoint of each slicer's edges, upper + lower in fine codes, is
only reported in MIDPOINTS. After 32 cycles the checker relocks, and 64
error-free words in a row enter READY.

The checker seeds its seven-bit history from a received word and compares
the next words with the prediction. A mismatch reseeds it, and 16 clean words
in a row after the seed lock it. A zero history never counts as clean, because
an all-zero stream also obeys the recurrence. Once locked it runs on its own
prediction, so each wrong bit is counted once, against the slicer that
decided it. ERRORS_EVEN and ERRORS_ODD restart from zero at each lock and go
on counting in READY. They add each word's count one cycle after the word,
from the registered per-word counts that SEARCH also reads.

========================  ====================================
Step                      clk_1g cycles
========================  ====================================
RESET                     1
SETTLE                    SETTLE (256)
CAL                       334
SEARCH, code that locks   613, on a clean input
SEARCH, closed code       99
SEARCH, entry and exit    3
APPLY                     114, on a clean input
========================  ====================================

A code that locks spends 32 cycles of wait, about 18 to lock, 28 probes of
20 cycles and 3 cycles to score and store it. With every code locking on a
clean input TRAIN_CYCLES reads 10,516 (10.5 µs, case e of the logic bench),
and each closed code takes 514 cycles off that. On the committed case at tt,
where code 0 is closed, the logic bench trains in 10,002 cycles (case a), of
which SEARCH takes 9,297, well inside its time-out of 16,384. The code is
ranked against the best so far in the cycle after its store, which is the
first cycle of the next code's wait, or the cycle in which SEARCH ends.

Synthesis
---------

``make synth`` reads ``rtl/`` with read_slang, runs ``synth -top
lane_logic``, maps the flip-flops and the logic to the ASAP7 RVT standard
cells at TT (Liberty of the flow platform under
``$FLOW_HOME/platforms/asap7/lib/NLDM``) and writes
``build/synth/lane_logic.v`` and ``build/synth/stat.txt``. It fails if a latch
is inferred, if the design has a combinational loop (the form that an
incomplete ``always_comb`` takes in read_slang), or if a latch cell reaches
the netlist. ``make lint`` runs ``verilator --lint-only -Wall`` on the top and
fails on any warning.

=====================================  ==============
Figure (``make synth``)                Value
=====================================  ==============
Cells                                  7,914
Area                                   1,285.82 µm²
Flip-flops (DFFASRHQNx1)               1,550
Flip-flop area                         587.57 µm²
Latches                                0
=====================================  ==============

The figures come from ``make synth SYNTH_DIR=/work/runs/timing/synth`` on the
RTL of commit 7ad7368 on 2026-12-21. About half of the flip-flops hold the
search results: the lower inner edges, the openings, the two spans and the
locked and clipped flags of each code, which the OPENING, SPAN, EDGES and
MIDPOINTS registers report. The openings are stored in place of the upper
edges, so that an OPENING read takes no subtraction behind paddr, and EDGES
adds them back to the lower edges. The registers that keep every path well
inside the word period at the slow corner (the next probe, the partial
products and the best code's edges among them) add 171 flip-flops and 73 µm²
against commit 9f5985b (7,723 cells, 1,213.01 µm², 1,379 flip-flops in
``/work/runs/timing/synth_base``). Against the search on the inner opening
alone (commit e194627, 5,831 cells, 933.40 µm² and 1,135 flip-flops in ``make
synth`` of that commit in ``/work/runs/logic/base/synth``), the outer edges,
the spans and the ratio comparison add 243 flip-flops and 277 µm². No timing
figure comes from this step, which is the place and route flow's job.

Tests
-----

=======================================  ======================================================
Command                                  What it checks
=======================================  ======================================================
``python3 -m angus.resettest``           Every output bit of lane_logic (83 bits) for x or z
                                         at 13 points after reset is asserted and released,
                                         with paddr stepped over all 256 addresses; prints
                                         ``unknown_outputs``
``pytest tests/test_resettest.py``       That the reset test counts unknown bits of a stand-in
                                         with known faults, and fails on a missing iverilog,
                                         a failed compile or simulation, or a garbled report
``pytest tests/test_rtl.py``             prbs7_gen against ``angus.prbs.prbs7``, lock after
                                         16 clean words, one count per flipped bit on its own
                                         slicer, each slicer's flags of a zero and a one
                                         decided right with its bits forced high or low, no
                                         lock on constant streams, and ``make synth`` and
                                         ``make lint`` with their failures
=======================================  ======================================================

The reset test works in ``$SIGNOFF_DIR`` when it is set, and in
``build/reset`` otherwise. On the present RTL it reports
``unknown_outputs = 0``.
