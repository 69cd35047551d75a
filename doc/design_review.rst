Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through it and reported faults they
could show. The plan was then fixed. A second reading of the plan found four
more cases (S1 to S4). Each row below gives the failing case, its severity, the
fix, and the test or run that covers it. Where that test belongs to a part that
is not built yet, the row says so and names the part, and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Peak distortion on pulses taken after the limiting amplifier reads a
       closed code as a 33 mVppd open eye, because long runs sit on the flat
       of its transfer curve.
     - serious
     - The model works at the limiting amplifier's input on CTLE-output pulses
       checked against a half-swing pulse, and maps levels through the
       amplifier's measured DC curve. The amplifier has 8 dB of gain and the
       CTLE stays within 5 % of linear for ±250 mV.
     - The model bench's ``pulse_error_pct`` and ``linearity_pct`` figures
       (a transient full-swing pulse from the zero level at the trained code
       against the AC pulse, and against twice a half-swing pulse) and the
       ``model_agreement`` row of the lane bench, at every corner (finding L6
       below).
   * - R2
     - A short across the amplifier inputs lets the data leak into the
       calibration majority, and the CTLE pairs' offset (37 mV σ at the
       slicer) is never trimmed.
     - serious
     - Calibration mutes CTLE stage 1 by steering its tails into a dummy
       pair. APPLY centres each slicer between its error-free edges, which
       also cancels stage 1.
     - The mute is built into ``ctle_stage`` and exercised by the ctle bench.
       Logic bench case g (a 40 mV stage-1 offset that calibration cannot
       see, centred by APPLY). The offset bench is not built yet.
   * - R3
     - One ±93 mV trim range both cancels offset and probes the eye, so every
       eye above 126 mVppd reads the same edge and the least-equalised code
       wins ties.
     - serious
     - The trim DAC has a coarse range (12 mV LSB) for the search, edges at a
       rail are marked clipped, and ties go to the middle of the run.
     - Both ranges are built into ``trim_dac`` and measured by the slicer
       bench. Logic bench cases d (an eye taller than the coarse range, edges
       marked clipped) and e (equal openings on codes 6 to 10 end on code 8),
       and the planted fault ``logic_tie_first``.
   * - R4
     - Code 0 never locks the checker, so SEARCH waits for its time-out and
       FAIL is entered while codes 8 to 15 are open. READY's time-out would
       drop a working lane.
     - serious
     - Each code's lock is bounded at 64 words and a closed code scores zero.
       FAIL comes only from a calibration failure, a time-out or an all-zero
       search. READY and FAIL have no time-out.
     - Logic bench cases c (codes 0 to 5 closed, each left after 97 cycles)
       and f (every code closed ends in FAIL with cause 7), and the
       ``logic_failures`` row.
   * - R5
     - A 150 mVppd inner eye that spends 100 mV on noise, offset and
       sensitivity leaves only 0.04 to 0.17 UI at 1e-12.
     - serious
     - The timing budget is taken on the 1e-12 contour, with a zero-crossing
       width of at least 41 ps and a 120 mVppd inner eye at the CTLE output.
     - The ``model_eye_width`` row, taken on the 1e-12 contour at every
       corner by the model bench.
   * - R6
     - Fast decisions reach the SR output at 140 to 152 ps, so a latch as the
       first demux rank holds the next bit, and a divider on ck_i_n leaves the
       odd stream 6 to 16 ps of setup.
     - serious
     - The first rank is a flip-flop at the middle of the SR window (ck_q_n
       for even, ck_q_p for odd), the streams are retimed on ck_q_n, and the
       shared dividers run from ck_q_n.
     - The demux bench's setup and hold margins at every rank (project rows
       ``demux_setup`` and ``demux_hold``), and the PRBS rows of the lane
       bench.
   * - R7
     - At ff_cold with passives at 0.85 an NC array larger than the load puts
       a pole in the right half plane, while AC still shows a finite peak.
     - major
     - Every code must be stable at every corner with net load capacitance
       positive, and the ctle bench adds a step transient per code.
     - The ctle bench's ``unstable_codes`` figure and the ``ctle_stable`` row,
       and its ``net_cap_ff_min`` figure with the project row ``ctle_net_cap``.
   * - R8
     - With 10 µs DC blocks and an 11.9 ns run, a PWL that starts on a one
       puts every one on the threshold.
     - major
     - The source holds zero differential through the operating point and
       starts its pattern after it, in the lane and pulse runs alike.
     - The lane bench, which prints the mean differential level at the pads
       (``lane.pad_mean_mv``, project row ``pad_mean``).
   * - R9
     - The stretch row, the model fault and repeated block benches add to
       about 195 CPU minutes, close to the CI limit on two cores.
     - minor
     - The stretch row runs at the two slow corners only, the budget is 180
       CPU minutes, and the first whole run measures it.
     - The CI time of each bench and of the whole run, recorded in the README.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The vcm divider's 3.8 kΩ source charges both 100 nF DC blocks in
       common mode, a time constant near 0.76 ms. A lane released 100 µs after
       power-up sees its pads near ground, stage 1 off, and every search code
       closed.
     - serious
     - rst_n must be held low until the pad common mode has settled, which the
       README states with the settling time that the start-up bench measures.
       SETTLE's count alone cannot cover milliseconds at 1 GHz without a wide
       counter.
     - The termination start-up bench (``termination_startup.settle_us``,
       project row ``startup_settle``).
       The logic keeps the documented hold of rst_n, and its SETTLE count
       is a register (``doc/logic.rst``).
   * - S2
     - The offset row judges the fine-range SAR code, while the lane runs on
       APPLY's midpoint of coarse edges, which can leave 12.5 mV before any
       DAC mismatch between ranges.
     - serious
     - The offset bench must derive the final trim as APPLY does (coarse
       edges, midpoint, fine code) with DAC mismatch included, and hold that
       residual to 12 mV.
     - The offset bench, not built yet.
   * - S3
     - Retiming only the odd stream on ck_q_n pairs odd bit k with even bit
       k+1, so the word is scrambled and PRBS7 never locks.
     - serious
     - The even stream is retimed on ck_q_n too, and the lane bench rebuilds
       one serial stream in the stated order with one common latency.
     - The demux bench's order check (``demux.order_errors``) and the lane
       bench's comparison, which aligns the whole serial stream at once
       (project row ``demux_order``).
   * - S4
     - The timing of dout against clk_2g is undefined, so the logic can sample
       dout while it changes and the flow still reports positive slack.
     - serious
     - dout changes on the falling edge of clk_2g. The demux bench measures
       the minimum and maximum delay at every corner.
     - The demux bench (``demux.dout_delay_min_ps``,
       ``demux.dout_delay_max_ps``, project rows ``dout_delay_min`` and
       ``dout_delay_max``). Their use as the flow's input delays
       belongs to the flow, not built yet.

Review of the first lane
------------------------

The first transistor lane was read as netlists, benches and eyes after it
landed. L6 to L8 were found while the model and lane benches were built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trim DAC centres at a fixed 0.677 vdd while the limiting
       amplifier's output common mode moves, so the fine range is about
       ±77 mV at ss_cold against ±96 mV planned.
     - major
     - A servo in the trim DAC senses the amplifier's output common mode on
       the slicer's own inputs and lifts the DAC's output network until its
       common mode matches, so the gap is within 1.9 mV at every corner and
       the fine range at ss_cold is ±88 mV (``doc/slicer.rst``). The fine
       range still covers too few σ of the offsets that calibration sees
       (finding O1 below).
     - The project rows ``trim_cm_gap`` (slicer bench) and
       ``offset_range_cover`` (offset bench), at every corner.
   * - L2
     - A lane run cost about 4 CPU s a bit, so the planned model and lane
       benches would take CI past 120 minutes on two cores.
     - serious
     - Pulses come from AC analyses checked by one transient at the trained
       code. The lane simulates 187.5 bits to count 128 (16-bit lead-in, the
       shortest tail), holds its clocks in reset while the data crosses the
       channel, and limits its step to 2 ps. A lane run now takes 114 to
       156 CPU s against 435 CPU s (``doc/lane_profile.rst``).
     - The CPU time of every bench, recorded in the README.
   * - L3
     - The NC array adds about 1.2 dB of the peaking, and no figure shows
       what it adds.
     - minor
     - The ctle bench prints, for every code, the peaking at 8 GHz and the
       3-dB bandwidth with the array as coded and with it off
       (``peak_nc_off_db_codeN``, ``bw_nc_off_ghz_codeN``), and the share
       of the best peaking that the array adds (``nc_peaking_db``: 1.18 dB
       at tt, 1.78 at ss_hot, 1.84 at ss_cold, 0.71 at ff_cold). Without the
       array the best peaking at ss_hot is 11.33 dB, under the 12 dB row.
     - The ctle bench at every corner, and the NC table of
       ``doc/wire_loads.rst`` at 1x and 2x wire load.
   * - L4
     - Three ngspice runners with different failure patterns, and a fixed
       kit path used when PDK_ROOT is unset.
     - minor
     - One runner (``angus/ngspice.py``) with one error class and the union
       of the failure patterns. A missing PDK_ROOT stops the run.
     - ``tests/test_ngspice.py``, which every script's runs go through.
   * - L5
     - The lane's operating point converged only by source stepping after
       both gmin methods failed, at every corner, and a lane run stopped
       with 'timestep too small' as its first data arrived.
     - serious
     - Every transistor node of the regenerative and biased cells carries a
       ``.nodeset`` guess (StrongARM in reset, SR latch and latch with q low,
       dividers as held by rst_n, CTLE stage and NC pair, limiting
       amplifier), the lane deck guesses the clock buffers and DAC inverters,
       and the clocks start in their reset phase. The operating point now
       converges directly at every corner (``doc/notes/lanesim.rst``).
     - The lane bench's ``op_steps`` figure (0 for a direct operating point)
       and the project row ``lane_op_direct``, at every corner.
   * - L6
     - The transient check of the AC pulses sent a lone pulse from a quiet
       line, which drives the CTLE to twice the data level. At the trained
       code it came out 14 to 17 % below the AC pulse, twice a half-swing
       pulse differed from it by 11 to 13 %, and the check could not confirm
       the pulses the model rests on.
     - major
     - The check sends the full-swing pulse from the zero level, where the
       line sits during data (three transients, each pulse less the
       zero-level run). It then agrees with the AC pulse within about 6 %,
       and the model's eye on the 1e-12 contour for the trained code is
       taken from that transient pulse, so the CTLE's compression of its
       largest excursions is in the binding figure. The AC pulses serve the
       code search.
     - The model bench's ``pulse_error_pct`` and ``linearity_pct`` at every
       corner, the ``model_eye_width`` row, and the ``model_agreement`` row.
   * - L7
     - The slicer's aperture, read as the 10 to 90 % span of a 20 mV input
       step's effect on the decision, is 8 to 10 ps at the slow corners
       against 5 ps in the timing budget.
     - minor
     - The model takes the measured aperture of each corner in its timing
       budget, so the model eye width carries it.
     - The ``model_eye_width`` row at every corner.
   * - L8
     - The first lane bench wrote its clock delays to five digits, which put
       one clock's rising edge 3 fs after another's falling edge, so ngspice
       took femtosecond steps four times a period.
     - minor
     - The clock sources are written from one period and four exact phase
       offsets (``angus.lanesim.clock_sources``).
     - ``tests/test_lanesim.py`` and the lane's CPU time.

Offsets, crossed corners and doubled wire loads
-----------------------------------------------

The offset bench, the crossed-corner runs and the wire-load runs found the
cases below. O1 and O2 come from the offset bench on 32 mismatch seeds a
corner (``python3 -m angus.offset`` under ``signoff sim``, run by
``python3 -m angus.wireloads``, 2026-12-20), X1 to X3 from
``python3 -m angus.crossed run`` (``doc/crossed_corners.rst``), and W1 and C1
from the wire-load runs (``doc/wire_loads.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The offsets that calibration sees have a σ of 42.6, 38.3, 41.8 and
       46.6 mV at tt, ss_hot, ss_cold and ff_cold, against 25 mV in the
       budget, so the fine range (82 to 94 mV at its nearer end) covers only
       2.0 to 2.1 σ, and 1, 0, 1 and 2 slicers of 64 fail calibration. The DC
       part alone (CTLE stage 2 and the limiting
       amplifier, muted path) is 24 mV σ at ss_hot, 18 mV of it from stage 2,
       whose split tails turn their current mismatch into an offset through
       the degeneration resistor. The rest is the StrongARM and its trim
       pair.
     - serious
     - Not repaired. Either the offset-critical devices grow (CTLE stage-2
       tails and pair, amplifier input pair, StrongARM input and trim
       pairs, about three times the fins for 25 mV), or the fine range
       doubles with a fine-to-coarse ratio of 2, which makes APPLY's
       conversion exact (``upper + lower``) and needs the same change in
       ``sequencer.sv`` and the logic's model.
     - The project rows ``offset_range_cover`` and
       ``offset_cal_failures``, in ``signoff/pending``.
   * - O2
     - APPLY leaves up to 35.0, 22.7, 48.4 and 45.1 mV at tt, ss_hot,
       ss_cold and ff_cold between the slicer's threshold and the centre of
       the eye it centred on, against the specification's 12 mV. Three parts
       were read from the per-seed tables: the residual falls by 1.6 to
       2.7 mV for each coarse code of the edges' midpoint, because at the
       eye levels the edges move one coarse code for about 9 mV of offset at
       tt, against 12.7 mV a code at small signal, so APPLY's four fine steps
       a code overshoot (a larger fine step made the slope steeper); two to
       five slicers of 64 a corner
       saturate the fine range (O1); and 6 to 12 mV σ remain. Runs with
       mismatch on the StrongARMs alone left up to 22.7 mV on seeds 1 to 6
       at tt, and with mismatch on the CTLE and amplifier alone at most
       3.1 mV: at the eye levels the input pair and the trim pair are both
       nearly switched, so the coarse edges follow the threshold mismatch of
       the two conducting devices rather than the offset at zero input
       (``doc/notes/offset.rst``).
     - serious
     - Not repaired. Two more attempts at tt are recorded in
       ``doc/notes/offset.rst``: a fine step 1.2 times larger (residual up
       to 47.1 mV) and StrongARM pairs of 24 fins (62.7 mV). The next step is
       to repair O1 and either keep the StrongARM's pairs
       out of full switching at the eye levels (a trim injected as a current
       at the inner nodes, or edges searched on a smaller eye) or let APPLY
       keep the calibration code and add only the stage-1 share.
     - The row ``offset_residual``, in ``signoff/pending`` with its best
       figure.
   * - X1
     - With slow transistors and passives at 0.85 the CTLE's best peaking is
       9.54 dB at 0.665 V and 100 C and 10.99 dB at 0 C, against 12 dB. The
       resistors carry most of it (10.22 dB with resistors alone at 0.85,
       12.32 dB with capacitors alone): the tails' current follows
       1/R from the resistor-referenced bias, but gm does not, so gm·Rs and
       the peaking ceiling fall.
     - serious
     - Not repaired after three recorded attempts (``doc/notes/ctle.rst``).
       A constant-gm bias raised the tail current at this crossing and
       pushed the tails into triode (6.35 dB). A wider pair with a larger
       degeneration reached 13.80 dB here, but every code then peaked about
       4.5 dB more, the search trained code 14 and the model's eye width at
       tt fell to 0.2345 UI against 0.25. The committed stage is the one
       before the attempts. The locked corners pair slow transistors with
       passives at 1.15 only.
     - ``make crossed`` (``doc/crossed_corners.rst``). Repaired in a later
       build, see X1 under "The code search on a linear eye".
   * - X2
     - The trim DAC's servo ran out of range at ff, 0.735 V, 100 C with
       passives at 1.15 (gap 9.8 mV), and at ss, 100 C with passives at 0.85
       the slicer missed a 2 mV decision, because the DAC's output at code 0
       sat 1.3 mV off zero.
     - major
     - Stronger ladder drivers, a current sink under the lift node and a
       cascoded servo pair (``doc/notes/slicer.rst``). The gap is within
       2.5 mV and every 2 mV decision is right at every corner and crossing.
     - The project row ``trim_cm_gap`` at every corner, and ``make
       crossed``.
   * - X3
     - The ctle bench's linearity sub-bench left two nets without any
       capacitance, and eight codes' steps stopped at their first time point
       at ss, 0 C with passives at 0.85.
     - minor
     - Those nets carry the bench's wire load (``doc/notes/ctle.rst``).
       The sub-bench has since gone: the linearity sweep runs on the
       bench's own stage 1 through a source in series with its inputs.
     - ``make crossed``.
   * - W1
     - At tt with wire loads doubled, the step of CTLE code 4 stopped on
       'timestep too small' under the trapezoidal rule.
     - minor
     - The ctle bench integrates with Gear's method, as the lane does.
     - The ctle bench in ``make wire-loads``.
   * - C1
     - The 25 C characterisation at ss met a singular matrix inside a gmin
       stepping that then completed, and the runner failed the model and
       lane benches on it.
     - minor
     - The runner ignores singular-matrix warnings inside a stepping that
       completes, and still fails every other case
       (``doc/notes/characterise.rst``).
     - ``tests/test_ngspice.py``.

The logic's flow
----------------

The first runs of the logic through the stock OpenROAD flow found the cases
below (``make flow``, 2026-12-20, ``doc/notes/flow.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The analog controls and prdata were combinational from the search's
       registers and the bus address, more than 1 ns of logic at the slow
       corner, and the checker's counters rippled through the kit's
       full-adder cells.
     - serious
     - The controls and prdata leave from registers, the best code is a
       register, and adders are left to abc.
     - The flow's setup rows; the logic bench and the reset test.
   * - F2
     - clk_1g was used as data for the deserialiser's byte enables, and the
       tree builder balanced those gates with 700 ps of delay buffers.
     - serious
     - A phase register on clk_2g drives the enables.
     - The flow's setup rows.
   * - F3
     - The tree builder crashed on a generated clock at the divider's own
       output or at an inverter that the flow clones, and skipped the
       registers behind the clk_1g port's buffer.
     - serious
     - The clock is rooted at the first inverter after the divider and kept
       dont_touch. With the logic changes of F1 and F2, synthesis puts every
       clk_1g register on the root net.
     - The flow bench, which fails when the flow stops.
   * - F4
     - With both corners in one session the generated clock's latency at
       the word ports' reference pin mixes the corners.
     - minor
     - The final timing runs one session for each corner.
     - The flow's setup and hold rows.

The slicer's own offset at small signal
---------------------------------------

The review of the second landing (M1 to M5) and of the revised plan (P1 to P7)
moved every threshold to a small-signal setting made where its offset arises.
This build sets each slicer's own offset with the limiting amplifier's outputs
shorted. The findings below that it repairs or leaves open, and those that its
runs found (Z1, T1, C2, N1), come from the offset bench under ``signoff sim``
on 32 seeds a corner (run folders ``/work/runs/lead/off_CORNER``, 2026-12-21),
the slicer and limiting amplifier benches, and the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - APPLY set each trim from the midpoint of coarse edges found at about
       ±230 mV at the slicer input, where both StrongARM pairs are switched,
       and StrongARM mismatch alone moved that midpoint by up to 22.7 mV.
     - serious
     - Partly repaired. CAL's first step now trims each slicer's own offset
       by SAR with its inputs at zero, and each slicer then flips within
       1.77 mV of the zero input at tt and 1.88 mV at ss_hot at worst over 64 slicers. APPLY still takes the midpoint in this
       build, so the residual against the eye's centre stays open until APPLY
       keeps the trims that calibration finds.
     - The project row ``offset_own_residual`` at every corner. The row
       ``offset_residual`` stays in ``signoff/pending``.
   * - M3
     - The trim DAC's lift PMOS had 73 mV across it against an 88 mV Vdsat
       at ss_cold in the coarse range, and a +2 σ offset of the servo opened
       a 17.8 mV gap between the trim pair's common mode and the
       amplifier's.
     - major
     - The lift has 121 mV of headroom at ss_cold in the coarse range with
       the sensed common mode moved by 27 mV, and at least 104 mV on every
       seed of a mismatch run of the DAC, and the bias mirrors sit on source
       resistors (``doc/notes/slicer.rst``). Under mismatch the servo's own
       offset still leaves 15.0 mV at tt and 16.0 mV at ss_hot between the common
       modes at worst over 64 slicers, against 3 mV.
       A balance amplifier with 16384-fin stacks met the row (1.27 mV at
       worst of 64 draws of the DAC alone) but added 68 transistors to every
       DAC, and it was not taken because of the sign-off's CPU budget (C2).
     - The project rows ``trim_cm_gap`` (slicer bench, met) and
       ``offset_trim_cm_gap`` (offset bench, in ``signoff/pending``).
   * - M5
     - The StrongARM's trim pair was as large as its input pair, took half
       the tail current and added about 12 mV σ, and the threshold moved by
       2.8 mV with the previous decision.
     - major
     - The trim pair has 8 fins against the input pair's 12 and takes 40 % of
       the tail current. Every inner node is pulled to vdd in reset, and a
       1-fin capacitor on each SR latch input evens its load. The
       StrongARM's own offset fell from 27.9 to 22.9 mV σ at tt (its own
       Monte Carlo of 32 seeds). The slicer bench's memory is -0.27, 0.00,
       0.00 and -0.53 mV, and the offset bench's worst memory over 64
       slicers 0.61 mV at tt and 0.49 mV at ss_hot.
     - The slicer bench's ``memory_mv`` and the offset bench's
       ``memory_mv``, printed with no row.
   * - P1
     - A quiet-input check at ±2 codes fails on a quiet input with the
       model's noise.
     - serious
     - The check sits at ±k codes, k in the register CHECK_DISTANCE (8 by
       default). At a fine LSB of 1.5 to 1.8 mV, 8 codes are 12 to 14 mV,
       against three times the zero-mode noise plus one LSB, about 4.6 mV
       with the model's assumed 1 mV rms of the slicer's own noise. A
       ``.noise`` run of the amplifier with its outputs shorted gave 0.24 to
       0.36 mV rms there (``doc/limiting_amp.rst``).
     - Logic bench cases l (own noise far above the check distance) and m
       (CHECK_DISTANCE written to 0), both FAIL with cause 8, and the offset
       bench's ``check_failures``.
   * - P6
     - The offset bench's runs per seed were under-counted, and with the
       7-bit cells its earlier procedure took 4,507 CPU s at tt against
       1,000.
     - major
     - The large-signal edge search, APPLY and the residual leave the bench,
       and the ramps step 0.3 mV. The bench then took 1,527 CPU s at tt and
       1,439 s at ss_hot on a machine shared with other runs (load 5 to 11),
       and its figure in the whole sign-off is in the README.
     - The offset bench's ``cpu_s`` and the CPU table of the README.
   * - Z1
     - A switched short across the amplifier's outputs leaves part of the
       path's offset between them: a short alone left 12 % of an input
       offset even at 256 fins, because it also cuts the feedback loop.
     - minor
     - Two PMOS shorts, 108 fins across the stage-1 outputs and 216 across
       the outputs, leave 1.1 to 1.6 % of an input offset. The leak is the
       same for both slicers of a lane, so the path offset step that comes
       next takes it out. The outputs' 3-dB bandwidth falls from 24.1 to
       18.6 GHz at ss_hot, above the 14 GHz budget.
     - The limiting amplifier bench's zero-mode figures and the offset
       bench's ``zero_leak_mv`` (2.20 mV at tt and 2.36 mV at ss_hot at worst).
   * - T1
     - With a trim pair smaller than the input pair the coarse range
       saturates at ±200 to ±233 mV at the slicer input, so the edges of the
       widest eyes clip. SEARCH then scores the open codes alike and takes the
       middle of the run (codes 11, 9, 9 and 12 at tt, ss_hot, ss_cold and
       ff_cold), and under mismatch APPLY's midpoint of clipped edges left up
       to 130.7 mV at tt.
     - serious
     - Not repaired in this build. APPLY keeping the calibrated trims and
       SEARCH on the amplifier's low-gain scan mode remove both effects
       (plan, 'Logic' and 'Analog blocks').
     - The row ``offset_residual`` in ``signoff/pending``, and the model
       bench's ``eye_width_ui``.
   * - C2
     - The 7-bit trim DAC doubles the code in logic for its coarse range and
       holds 114 transistors against 54, so every run with a slicer costs
       more. One characterisation took about 240 CPU s against 75, and the
       whole sign-off's CPU time against its budget of 200 minutes is in the
       README.
     - major
     - Not repaired. A coarse range at twice the fine step, with APPLY's
       conversion upper + lower, needs no doubling logic.
     - The CPU table of the README.
   * - N1
     - At ff_cold a decision transient of the offset bench stopped on a time
       step too small at a trim code's source under every integration method,
       with the shunt resistors that its operating point uses.
     - minor
     - Runs from a solved operating point carry no shunt resistors
       (``doc/notes/offset.rst``).
     - The offset bench at ff_cold.

The path's offset and the kept trims
------------------------------------

This build corrects the path's offset before the limiting amplifier, with
stage 1 running on a quiet input, and APPLY keeps every code that CAL finds.
The cases below come from the offset bench under ``signoff sim`` on 32 seeds
a corner (run folders ``/work/runs/offset15/tt_final``, ``ss_hot``,
``ss_cold`` and ``ff_cold``, 2026-12-21, schematic), the path DAC and CTLE
benches (``/work/runs/path15/fin_dac_CORNER`` and ``fin_ctle_CORNER``), the
logic bench on the case file written at tt (``/work/runs/lead/logic_tt2``)
and the flow (``/work/runs/logic15/flow2``). The offset bench's ss_hot,
ss_cold and ff_cold runs used the path DAC cell before its last sizing and a
path check of 8 codes; the whole sign-off of this build repeats them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - APPLY set each trim from the midpoint of coarse edges where both
       StrongARM pairs are switched.
     - serious
     - Repaired. APPLY keeps CAL's trims and path code, and MIDPOINTS only
       reports upper + lower of each slicer's edges. The worst residual
       against the eye's centre over 64 slicers is 4.66 mV at tt, 3.51 mV at
       ss_hot, 4.86 mV at ss_cold and 6.53 mV at ff_cold, against 12 mV.
     - The row ``offset_residual`` at every corner, the logic bench's check
       that READY holds CAL's codes, and the planted fault
       ``apply_midpoint``.
   * - M2
     - The stage-1 mute kept stage 1's own offset out of calibration.
     - serious
     - Repaired. CAL's second step runs with stage 1 live and the far end
       idle (``idle_req`` high from reset until CAL ends), and sets the path
       DAC by SAR from the majority of both trimmed slicers. The path offset
       that this step sees is 27.2 to 50.5 mV σ at the slicer input. The
       mute stays for the first step (``doc/ctle.rst``).
     - Logic bench case g (40 mV of stage-1 offset, READY with path code
       −27) and the offset bench's ``path_sigma_mv``.
   * - P1
     - A check at 8 path codes misses the rule k × LSB ≥ 3 σ + 1 LSB at
       every corner: the quiet input's noise at the slicer is 3.06 to
       3.60 mV rms, which needs 8.3 to 9.6 codes of 1.25 mV.
     - serious
     - PATH_CHECK_DISTANCE defaults to 10 path codes.
     - Logic bench cases n (the far end keeps sending data, FAIL cause 10)
       and a, and the offset bench's ``check_failures``.
   * - P3
     - The path DAC must cover 3.5 σ of the path's offset as the bench
       measures it.
     - major
     - An 8-bit current-steering DAC on the CTLE stage-2 outputs, ±161.7 to
       ±191.7 mV at the slicer input, 3.8 to 6.5 σ of the measured path
       offset.
     - The project rows ``offset_path_range_cover`` (offset bench) and
       ``path_range`` and ``path_monotonic`` (path DAC bench).
   * - P6
     - The offset bench took 1,600 to 1,850 CPU s a corner against 1,000.
     - major
     - Partly repaired. Step 2 and the eye's centre are taken from
       operating points, one transient triangle a seed measures both
       slicers' thresholds, and the DAC node moves come from decks of each
       DAC alone. The bench took 1,075 to 1,375 CPU s a corner on a loaded
       machine, still above 1,000. Step 1's decision runs take about 600 s.
     - The offset bench's ``cpu_s`` and the CPU table of the README.
   * - P7
     - The model took neither the path DAC's LSB nor the quiet input's
       noise.
     - minor
     - The case file holds ``path_lsb_v``, ``path_range_v`` and
       ``quiet_noise_v_rms``, and both SAR steps and both checks run against
       the model in the logic bench.
     - Logic bench cases a, g, n and o.
   * - C2
     - The 7-bit trim DAC doubled the code in logic for its coarse range.
     - major
     - Repaired. The code drives both ladders directly, the coarse range is
       the resistor scale alone (two fine steps a code, ±200 to ±233 mV),
       and the DAC holds 56 transistors against 114. The slicer part of one
       characterisation fell from 234 to 56 to 83 CPU s.
     - The slicer bench's range figures and the CPU table of the README.
   * - D1
     - A path DAC referenced from vdd through a resistor spread its range by
       33 % over the corners, which cannot hold both 160 mV and a 1.5 mV
       step, because the amplifier's gain falls with temperature.
     - major
     - A weak-inversion reference whose current rises with absolute
       temperature keeps the range within 19 % (``doc/notes/path_dac.rst``).
     - The path DAC bench at every corner.
   * - D2
     - With vdd on their gates the DAC's steering switches sat in triode on
       the CTLE outputs: peaking fell to 12.38 dB and 12 codes did not
       settle.
     - serious
     - The switch gates swing to a cascode level of about 0.6 V, so the on
       switch cascodes its sink. The DAC still costs 0.58 to 0.70 dB of
       peaking, which leaves 12.41 dB at ss_hot.
     - The rows ``ctle_peaking`` and ``ctle_stable``.
   * - D3
     - Under mismatch the DAC's major carry is not monotonic on 3 of 200
       draws at ss_hot (worst DNL −1.17 LSB), from the steering switches.
     - minor
     - Not repaired. A SAR across such a step leaves at most one more path
       LSB (1.4 mV), inside the residual's margin.
     - A mismatch script of the DAC alone (``/work/runs/path15/mc``), not a
       project bench.
   * - L1
     - The path step judged each SAR bit on the cycle of its last word, so
       the sum of both slicers' counts missed the word period by 63.4 ps at
       the kit's slow corner.
     - major
     - Each step is judged one cycle later from the registered counts. The
       flow's setup slack at the slow corner is 36.7 ps.
     - The flow rows.
   * - K1
     - Neither step can take a difference between the slicers that only the
       live path shows: step 1 trims each slicer with the amplifier's
       outputs shorted, and the path DAC moves both slicers together.
       Logic bench case k (path offsets 21 mV apart) leaves 14.8 mV on one
       slicer at the quiet input.
     - minor
     - Not repaired. The offset bench bounds the live difference on its
       seeds by the residuals above. Case k stays in the logic bench as a
       listed miss, counted apart from its failures, with its row in
       ``signoff/pending``.
     - Logic bench case k and the offset bench's ``residual_mv``.
   * - O3
     - Step 2's decisions in the offset bench are derived from operating
       points and the measured thresholds. On all 32 seeds at tt, 16 of 128
       derived decisions disagreed with two-period transients, each with
       the slicer input within 0.45 mV of a threshold.
     - minor
     - Stated in ``doc/offset.rst``. The kept path code can then be one code
       off, which moves a residual by at most one path LSB.
     - A check script (``/work/runs/offset15/scripts/verify.py``), not a
       project bench.
   * - O4
     - Codes from CAL at 0 C left 28.4 mV at 100 C, because the PTAT path
       step rose 18 % while the CTLE tails' offset fell a third.
     - serious
     - Threshold-over-resistor reference, step falls 23 %. Held residual
       9.75 mV.
     - ``offset_residual_held``.

The code search on a linear eye
-------------------------------

This build gives the limiting amplifier a low-gain scan mode for SEARCH,
scores each CTLE code by its eye opening ratio, and widens the CTLE so that
its peaking holds with the passives at either end of their spread. The cases
below come from characterisations at 25 C of the tt, ss and ff processes at
their supplies (``/work/runs/lead/char_*``, 2026-12-21, schematic, rated
with the model), the model bench under ``signoff sim`` at the four corners
(``build/model/case`` for tt from ``make case``, ``/work/runs/lead/model_CORNER``
for the others), the logic bench on the case file so written
(``/work/runs/lead/logic_case2``), the limiting amplifier bench
(``/work/runs/scan/final_CORNER``), the CTLE benches and ``make crossed``
(``/work/runs/ctle/final3``), and a model bench at tt on a copy with the
planted CTLE fault applied (``/work/runs/lead/fault/model_tt``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - The search took the middle of the plateau of vertical openings after
       the limiting amplifier, codes 11 to 14, and lost 0.08 to 0.15 UI of
       model eye width against the widest code.
     - serious
     - Repaired. SEARCH runs with the amplifier in its scan mode (gain 1.35
       to 1.48, within 4.1 % of linear over ±200 mV of output) and scores
       each code by its eye opening ratio (E1). The width lost is 0.0025 UI
       at tt (code 6 against code 7) and 0 at ss_hot, ss_cold and ff_cold
       (codes 5, 5 and 9), and the model's eye widths from the transient
       pulses are 0.459, 0.422, 0.450 and 0.473 UI.
     - The row ``model_width_lost`` at every corner.
   * - E1
     - The plan's fix, the vertical opening on a linear eye, would still
       over-equalise. On a linear eye the inner opening at the best phase
       keeps growing with the code while the width peaks at a middle code:
       at tt, 25 C, the inner eye at the amplifier's input grows from
       149.4 mV at code 6 to 177.1 mV at code 15, while the width falls
       from 0.445 to 0.306 UI. The growth after code 7 is under one coarse
       step a code, so the tie rule again takes the middle of a plateau.
     - serious
     - SEARCH also bisects each slicer's outer edges, where the last sent
       zero or one is still decided correctly, and scores a code by the sum
       of both slicers' inner openings over the sum of their spans, which
       falls with the residual ISI over the main cursor. On the
       characterisations the ratio's best lies within one code of the
       widest at every process and supply, with 0.009 UI or less lost. A
       code with an edge at a rail ranks last. Training takes 10,002 cycles
       (10.0 µs) against 5,770 before, inside the 20 µs row.
     - Logic bench case p (inner opening rising to code 15, ratio peaking
       at code 7), the planted fault ``search_inner_only``, and the row
       ``model_width_lost``.
   * - E2
     - The scan mode's linearity rests on the feedback pair's expansion
       cancelling both stages' compression, which weakens when hot: 4.10 %
       over ±200 mV of output at ss_hot, and 6.81 % over the ±233 mV that
       the coarse range reaches at ff_cold.
     - minor
     - The gain (about 1.46) is chosen so that codes near the widest eye
       fit within ±200 mV, and a code whose outer edge reaches the rail is
       clipped and ranks last, so no level beyond the window scores a code.
     - The rows ``la_scan_linearity`` and ``la_scan_gain``, and the model
       bench's ``scan_linearity_pct`` over the actual levels.
   * - E3
     - The planted CTLE fault (degeneration resistor doubled) was caught
       only because the old search over-equalised. With the widest code
       the faulty stage still gave 0.411 UI at tt and 0.349 UI at ss_hot.
     - major
     - The fault is now a decade slip in the Cs array (1.04 fF differential
       per LSB), which no code can equalise round: the model's eye width
       at tt is 0 UI with the search at code 15.
     - The fault ``ctle_degeneration`` in every sign-off.
   * - X1
     - With slow transistors and passives at 0.85 the CTLE's best peaking
       was 9.54 dB at 0.665 V and 100 C against 12 dB.
     - serious
     - Repaired. The input pair is 96 fins with 800 Ω of degeneration,
       370 Ω loads, an 8 kΩ bias resistor and 10.4 fF of Cs per LSB. The
       wide pair holds the sources near 0.20 V, so the tails stay out of
       triode with the resistors 15 % low. The least peaking over every
       crossing is 12.30 dB (ss, 0.665 V, 100 C, passives at 0.85), the
       locked corners give 16.33 to 18.40 dB, and the stages draw 6.5 %
       less current. Attempts 4 to 8 are in ``doc/notes/ctle.rst``.
     - ``make crossed``, and the row ``ctle_peaking_crossed``, which the
       ctle bench holds at every locked corner with the passives at the
       other end of their spread.
   * - C3
     - The model's 40 post-cursors left out 2.2 to 2.8 % of the main
       cursor, two thirds of it the channel's echo near 61 UI, so the
       worst-case eye at tt read 181.07 mV at the CTLE output where every
       cursor gives 175.85 mV.
     - minor
     - The span follows the tail until what is left is under 0.5 % of the
       main cursor (63 to 64 post-cursors at tt), and the AC and transient
       windows follow the channel's delay, so the benches run on any
       channel the generator makes up to 20 dB at 8 GHz.
     - ``tests/test_model.py`` and ``make long-channel``
       (``doc/long_runs.rst``).
   * - E4
     - Since the scan mode, the even slicer of seed 9 at ff_cold kept its
       downward flip beyond the offset bench's ramp window after the first
       calibration step, entered as the window's bound of 4.50 mV against
       the 4 mV row, with 1.94 mV between its upward and downward flips.
     - major
     - The cells were not the cause. The bench's triangles and ramps ran
       under a 2.5 ps step limit, and the restart of the time steps at a
       triangle's apex moved the decisions next to the threshold. Under
       1 ps the flip is about 0.9 mV with 0.9 mV of memory, and the
       amplifier's output impedance in zero mode is unchanged by the scan
       mode (29.5 ohm at ff_cold). The triangles and ramps now run under a
       1 ps step limit (``doc/notes/offset.rst``).
     - The row ``offset_own_residual``, met at every corner: 2.01, 1.67,
       2.16 and 2.65 mV (offset bench under ``signoff sim`` at each corner,
       schematic).
   * - L2
     - With the ratio search the logic grew from 5,831 to 7,723 cells, and
       the routed block missed setup by 23.1 ps at the slow corner on the
       path from the checker's history to the error counts, with the
       search's brackets and the trim outputs within 1 to 25 ps.
     - major
     - The error counts add the registered per-word counts one cycle later.
       A repair to 60 ps of setup slack then closed timing but never
       converged, and cost the flow about 110 CPU minutes. The search now
       prepares its next probe a cycle ahead, splits its cross products into
       partial products and registers the best code's edges, so the logic
       holds 76 ps of slow-corner setup slack after the clock tree with no
       repair, and the flow repairs to zero margin (``doc/notes/logic.rst``,
       ``doc/notes/flow.rst``).
     - The flow rows, and the logic bench's 16 cases with results identical
       to the logic before the change.
   * - R1
     - Comments disagreed with the circuit: the NC pair's loop gain was
       said to be under 2 where the rule is under 1, and the CTLE's gm·Rs/2
       was stated as 1.9 where the tails' output resistance made it about
       1.40. The amplifier's feedback tail sits at the edge of triode at
       tt, ss_hot and ss_cold (t3 at 97, 84 and 88 mV against saturation
       voltages of 103, 118 and 99 mV), so it carries 0.255, 0.190 and
       0.195 mA, not 0.25 mA.
     - minor
     - The comments give the new stage's figures (gm·RL 0.63, gm·Rs/2 2.7,
       or 2.4 with the tails across it). The feedback tail is left as it
       is, because the full gain's linearity rests on that pair, and its
       current is stated in the cell and in ``doc/limiting_amp.rst``.
     - The limiting amplifier and CTLE benches at every corner.

Clock recovery: the phase interpolator
--------------------------------------

This build adds the phase interpolator (``doc/phase_interp.rst``) with its
bench. The edge slicers, their demux, the lane through both interpolators and
the logic's edge capture are not yet part of the sign-off. The cases below
come from the interpolator bench under ``signoff sim`` at the four corners
(``/work/runs/interp/CORNER``, 2026-12-22, schematic) and from a lane through
both interpolators on a design branch (``/work/runs/edge/lane_pi2_tt`` and
``lane_pi2_ss_hot``, 2026-12-22, schematic, on a machine shared with other
runs).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P4
     - The recovered phase had no timing budget. 3 ps of INL in each
       interpolator can misplace the edge clock by 6 ps, and a ±3 % duty
       cycle costs 3.75 ps.
     - major
     - Project rows on each interpolator at every corner: monotonic, DNL
       at most 0.5 step, INL at most 3 ps, duty cycle 50 ± 1.5 %, and the
       spacing of the edge clock from the data clock within 2 ps at the
       offset register's reset value. The worst figures are 0.37 step,
       1.25 ps, 0.53 % and 0.35 ps. The spacing error follows the edge
       instance's larger load (0.11 to 0.17 ps on average), so the offset
       register resets to 0, because one step would move it by 0.98 ps.
     - The rows ``interp_monotonic``, ``interp_dnl``, ``interp_inl``,
       ``interp_duty`` and ``interp_spacing`` at every corner.
   * - C1
     - The interpolator's static CMOS thermometer decoder holds about 85 %
       of its 478 transistors, and ngspice evaluates every one at every
       time step, though the code is static. The bench costs about 14 CPU
       minutes a corner. In the lane the characterisation measured both
       128-code curves (683 CPU s at ss_hot) and the lane with both
       interpolators and the edge path took 998 CPU s at tt and 1537 at
       ss_hot against 174 without them, which would take the whole
       sign-off past its budget of 200 CPU minutes.
     - serious
     - Not yet repaired. The lane through the interpolators is held back
       from the sign-off. The repair under way moves the thermometer
       decoding into the logic, which drives the unit cells directly, and
       has the lane's characterisation measure the curve only near the
       wanted phase.
     - The whole sign-off's CPU time, recorded in the README.
