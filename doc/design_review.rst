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
     - The model bench's linearity figure and the ``model_agreement`` row.
       Both belong to the model, which is not built yet.
   * - R2
     - A short across the amplifier inputs lets the data leak into the
       calibration majority, and the CTLE pairs' offset (37 mV σ at the
       slicer) is never trimmed.
     - serious
     - Calibration mutes CTLE stage 1 by steering its tails into a dummy
       pair. APPLY centres each slicer between its error-free edges, which
       also cancels stage 1.
     - The mute is built into ``ctle_stage`` and exercised by the ctle bench.
       The offset bench and the logic bench case with a stage-1 offset belong
       to the offset bench and the logic, which are not built yet.
   * - R3
     - One ±93 mV trim range both cancels offset and probes the eye, so every
       eye above 126 mVppd reads the same edge and the least-equalised code
       wins ties.
     - serious
     - The trim DAC has a coarse range (12 mV LSB) for the search, edges at a
       rail are marked clipped, and ties go to the middle of the run.
     - Both ranges are built into ``trim_dac`` and measured by the slicer
       bench. The search cases belong to the logic bench, not built yet.
   * - R4
     - Code 0 never locks the checker, so SEARCH waits for its time-out and
       FAIL is entered while codes 8 to 15 are open. READY's time-out would
       drop a working lane.
     - serious
     - Each code's lock is bounded at 64 words and a closed code scores zero.
       FAIL comes only from a calibration failure, a time-out or an all-zero
       search. READY and FAIL have no time-out.
     - The logic bench cases with closed low codes and with every code
       closed. They belong to the logic, not built yet.
   * - R5
     - A 150 mVppd inner eye that spends 100 mV on noise, offset and
       sensitivity leaves only 0.04 to 0.17 UI at 1e-12.
     - serious
     - The timing budget is taken on the 1e-12 contour, with a zero-crossing
       width of at least 41 ps and a 120 mVppd inner eye at the CTLE output.
     - The ``model_eye_width`` row, which belongs to the model, not built yet.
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
       The sequencer's hold rule belongs to the logic, not built yet.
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
