# Angus

Angus is a 16 Gb/s NRZ receive lane for accelerator-to-accelerator links over a
board trace or short cable, on the predictive ASAP7 FinFET models at 0.7 V. It
takes the pad signal through a 100 Ω termination, a two-stage CTLE with
capacitive degeneration and a switched negative-capacitance array, a limiting
amplifier, and two StrongARM slicers with trim DACs, and delivers eight bits
every 500 ps on a 2 GHz clock from two 1:4 latch demuxes. SystemVerilog logic
on a 1 GHz word clock builds the 16-bit word, calibrates the slicers and
searches the CTLE code. It runs at half rate: the UI is 62.5 ps and the
slicers are clocked by 8 GHz quadrature clocks from the bench. The data path
is hand-written SPICE, sized from device tables that the project derives from
the kit's models, and a peak-distortion model in Python, built on pulse
responses of the transistor blocks, trains the logic.

```
 bench TX ─ DC block ─ channel (RLGC, 14 dB @ 8 GHz, 150 fF pads) ─┐
                                                                   pad_p/pad_n
 ┌──────────────────────────── analog lane (SPICE) ─────────────────┴──────────────┐
 │ termination ─ ctle_stage (mute) ─ ctle_stage ─ limiting_amp ─┬─ slicer even ─┐  │
 │  (100 Ω, vcm)   (Cs array + NC array, ctle_code)    (zero)   └─ slicer odd ──┤  │
 │                        path_dac ┘ (path_code, on the stage-2 outputs)         │  │
 │ ck_i_p/n ─ clock_buffer ─ slicers      ck_q_p/n ─ clock_buffer ─ demux (1:4) ─┴──┼─ dout[7:0], clk_2g
 └──────────────────────────────────────────────────────────────────────────────────┘
 ┌──────────────────────────── logic (SystemVerilog, clk_1g) ──────────────────────┐
 │ deserialiser 1:2 (clk_2g) ─ PRBS7 checker ─ offset_cal ─ ctle_search ─ sequencer │
 │ register block; drives ctle_code, trim_even[6:0], trim_odd[6:0], trim_range,     │
 │ mute, zero, path_code[7:0], idle_req                                             │
 └──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from the whole sign-off of commit 594e628 (`bash
.ci/run` on a fresh clone with an empty HOME, 2026-12-21), for the benches
that it had finished when this page was written: the lane bench with the
model's figures it prints, the CTLE and return-loss benches, and the logic
bench, and the offset bench at tt and ss_hot. The slicer bench's figures come
from its runs under `signoff sim` on the same cells (`doc/slicer.rst`). The
other benches' cells did not change. The source column says where each figure
comes from: the schematic (transistors with ideal resistors and capacitors,
junction areas and estimated wire loads), the peak-distortion model on
schematic block characterisation, or Icarus. Nothing in the analog lane has
been drawn, so no figure of the lane comes from an extracted layout. Limits
marked "project" are this project's own rows, kept from the design reviews;
the others are the specification's. Rows marked unmet stand in
`signoff/pending` with their reasons.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, on the codes the logic found on the model | 0 | 0 | 0 | 0 | 0 | schematic | lane |
| Bits compared | ≥ 127 | 128 | 128 | 128 | 128 | schematic | lane |
| Eye height at the slicer input (mVppd) | ≥ 60 | 452.4 | 323.5 | 442.3 | 482.8 | schematic | lane |
| Eye width at the slicer input (UI) | ≥ 0.40 | 0.785 | 0.806 | 0.762 | 0.836 | schematic | lane |
| Energy per bit, clock buffers included (pJ) | ≤ 1.0 at tt | 0.2417 | 0.1843 | 0.1766 | 0.3252 | schematic | lane |
| Eye height, model against lane (%) | ≤ 20 | 5.27 | 2.46 | 5.24 | 5.29 | model and schematic | lane |
| Mean differential level at the pads (mV) | ±20, project | 1.48 | 1.59 | 1.59 | 1.36 | schematic | lane |
| Operating-point stepping methods needed | 0, project | 0 | 0 | 0 | 0 | schematic | lane |
| Model eye width at an estimated 1e-12 (UI) | ≥ 0.25 | 0.429 | 0.413 | 0.405 | 0.470 | model | lane (model_) |
| Model eye height at an estimated 1e-12, amplifier input (mVppd) | | 121.4 | 101.1 | 128.2 | 111.3 | model | lane (model_) |
| Same, from the AC pulse of the trained code: width (UI) / height (mVppd) | | 0.389 / 121.1 | 0.372 / 96.5 | 0.360 / 124.5 | 0.441 / 113.1 | model | lane (model_) |
| Transient full-swing pulse against the AC pulse (% of main cursor) | | 4.46 | 6.06 | 4.73 | 3.40 | schematic | lane |
| Twice the half-swing pulse against the full-swing pulse (%) | | 3.26 | 4.80 | 2.65 | 3.41 | schematic | lane |
| Training time from reset release (µs) | < 20, stretch | 5.591 | 5.591 | 5.591 | 5.599 | model and Icarus | lane (model_) |
| Logic bench failed checks / cases | 0 / ≥ 4 | 0 / 13 | | | | Icarus and model | logic |
| Output bits unknown after reset | 0 | 0 | | | | Icarus | reset |
| CTLE peaking at 8 GHz over DC, best code (dB) | ≥ 12 | 14.47 | 13.11 | 15.02 | 14.52 | schematic | ctle |
| Same with the NC array off (dB) | | 13.29 | 11.33 | 13.18 | 13.81 | schematic | ctle |
| CTLE codes whose step does not settle | 0 | 0 | 0 | 0 | 0 | schematic | ctle |
| Least net CTLE output capacitance (fF) | > 0, project | 8.34 | 6.85 | 5.43 | 8.86 | schematic | ctle |
| Worst Sdd11 to 8 GHz over every code (dB) | ≤ −10 | −14.42 | −13.41 | −13.40 | −14.30 | schematic | return_loss |
| Slicer's own flip at its calibrated trim against the zero input, worst of 64 (mV) | ≤ 4, project | 2.23 | 1.53 | | | schematic | offset |
| Fine trim range over the σ of the slicers' own offsets | ≥ 3.5, project | 4.29 | 3.94 | | | schematic | offset |
| Seeds whose first calibration step fails, of 32 | 0, project | 0 | 0 | | | schematic | offset |
| Trim common mode against the amplifier's under mismatch, worst of 64 (mV) | ≤ 3, project, unmet | 15.0 | 16.0 | | | schematic | offset |
| Zero-input leak, worst of 32 seeds (mV) | | 2.20 | 2.36 | | | schematic | offset |
| Threshold's move with the previous decision, worst of 64 (mV) | | 0.46 | 0.40 | | | schematic | offset |
| Path offset at a quiet input, σ of 32 seeds (mV) | | 37.6 | 25.3 | | | schematic | offset |
| Slicer residual offset after trim against the eye's centre (mV) | ≤ 12, unmet | not measured | not measured | not measured | not measured | | offset |
| Fine trim range at the slicer, bench without mismatch (mV) | | −107.0 / +105.0 | −99.4 / +98.7 | −99.7 / +98.4 | −112.6 / +111.4 | schematic | slicer |
| Trim common mode against the amplifier's, no mismatch (mV) | ≤ 3, project | 0.37 | 0.27 | 0.71 | 0.35 | schematic | slicer |

The termination start-up and demux benches of the same sign-off gave the
figures of the previous landing to the printed digit: the pad common mode is
0.451 to 0.499 V and settles in 3.0 to 4.0 ms, and the least demux setup and
hold margins are 45.2 and 6.2 ps. dout changes 17.6 to 40.0 ps after clk_2g
falls (previous landing, commit 7d7fe0e).

The logic's OpenROAD flow times the routed block at the kit's slow and fast
Liberty corners, not at the lane's corners, and runs once (`flow` bench,
routed layout with the flow's extracted parasitics). The figures below are
those of the flow bench under `signoff sim` on the logic with the 7-bit trims
and the zero output (2026-12-21):

| Figure | Limit | Slow corner | Fast corner |
|---|---|---|---|
| Worst setup slack with a 5 % derate (ps) | ≥ 0 | 21.8 | 175.0 |
| Worst hold slack with a 5 % derate (ps) | ≥ 0 | 39.4 | 9.7 |
| Detailed router violations | 0 | 0 | |
| Derate, early and late (%) | ≥ 5 | 5 | 5 |

Each slicer's own offset is now trimmed at small signal with the limiting
amplifier's outputs shorted, and flips within 2.3 mV of that zero input at
worst at tt and ss_hot. The residual against the eye's centre is not measured in this build:
APPLY still takes the midpoint of the coarse edges, and the smaller trim
pair's coarse range clips the widest eyes, so that figure waits for APPLY to
keep the calibrated trims. The trim DAC's servo leaves 15 to 16 mV between
the trim pair's common mode and the amplifier's under mismatch, against the
project's 3 mV. `doc/offset.rst` describes the bench and
`doc/design_review.rst` (the slicer's own offset at small signal) the cases.
At a crossed corner outside the locked ones (slow transistors with passives
at 0.85) the CTLE's peaking falls to 9.54 dB (`doc/crossed_corners.rst`);
three attempts to mend it are recorded in `doc/notes/ctle.rst`, and the one
that met it there cost the model's eye width at tt. The
transistor lane ran 1016 bits without error at tt and ss_hot in the long runs
(`doc/long_runs.rst`), and `doc/datasheet.rst` shows how every margin moves
with doubled wire loads.

The datasheet shows the slicer-input eye at every corner, the model's
bathtubs, the code search's vertical eye scan and a training trace. The stretch row at doubled wire
loads runs at the two slow corners only. The model figures are estimates: the
model assumes 0.5 ps rms random jitter and 2 mV rms noise referred to the
pads, and a transient run of 128 bits proves no low error rate, because
ngspice's devices are silent in transient. The lane figure is a count of bits
compared. The limiting amplifier bench carries no row; its figures are in
`doc/limiting_amp.rst`.

## Quick start

On a fresh machine with the tools listed below, two commands set everything up
and run:

```
make lane    # trains on the model and runs the transistor lane at typical; eye plot in build/lane/tt/eye.png
make test    # runs the tests, then signoff run signoff/angus.toml, then prints signoff/pending
```

Both install the pinned Python packages of `requirements.txt` first. `make
lane` runs the lane bench by hand at typical, with a corner header like the
one that `signoff` writes, in about six minutes (339 s on a fresh clone of 4cea89e, 2026-12-20). `make bench
BENCH=ctle CORNER=ss_hot` runs one bench at one corner through `signoff sim`,
`make model` runs the model bench alone, and `make logic`, `make reset`,
`make synth` and `make lint` run the logic's bench, reset test, synthesis and
lint.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, to
judge its figures. `signoff run signoff/angus.toml` runs every bench of
`signoff/angus.toml` at the corners of the locked limits and compares each
figure with its row. Only a last line of `SIGNOFF PASS` means that the lane is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, the list of rows not yet met and parts not yet built, each
with its reason. CI prints that list after every run.

The sign-off plants these faults, each a patch applied to a copy:

| Fault | Slip | Row that must fail |
|---|---|---|
| `tests/faults/termination_leg.patch` | each termination leg 100 Ω, the differential value | `return_loss` |
| `tests/faults/logic_tie_first.patch` | a tie between equal openings goes to the first code of the run | `logic_failures` |
| `tests/faults/apply_midpoint.patch` | APPLY sets each trim to the midpoint of its coarse edges again | `logic_failures` |
| `tests/faults/ctle_degeneration.patch` | the CTLE's degeneration resistor 1.4 kΩ, twice its value | `model_eye_width` |
| `tests/faults/flow_hold_margin.patch` | the flow's hold margin set to −100 ps to shorten timing repair | `flow_hold_slow` |

The flow's hold-margin fault runs only under `signoff run signoff/angus.toml --release`,
because it repeats the whole OpenROAD flow, and a second flow in every CI run
would take the sign-off past its budget of 200 CPU minutes.

### Release

`signoff run signoff/angus.toml --release` on a fresh clone of commit 7d7fe0e
(2026-12-20, the same commit as the results above) caught all four faults,
the flow's hold-margin slip by `flow_hold_slow` at −82.2 ps, and its last
line was:

```
SIGNOFF FAIL angus (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

A release allows nothing open, and the three slicer offset rows of
`signoff/pending` are unmet, so the lane is not signed off.

## Training

After rst_n is released the sequencer waits SETTLE cycles and then
calibrates in two steps (CAL). First it trims each slicer's own offset by a
7-bit SAR with the limiting amplifier's outputs shorted by its zero input,
and checks each result at ±k codes. Then, with CTLE stage 1 running and the
far end idle, it sets the path offset DAC ahead of the amplifier by an 8-bit
SAR from the majority of both slicers, and checks that result at ±k path
codes. It scores every CTLE code by the error-free trim range of each slicer
in the coarse range (SEARCH), and loads the best code with the trims and path
code that CAL found (APPLY). The midpoints of the edges are only reported. It
then stays in READY, or in FAIL with a cause. `doc/logic.rst` gives the
ports, registers, states and fail causes.

The model bench trains the logic in Icarus on the model characterised at
25 C at the corner's process and supply, and holds those codes at the
corner's temperature. The lane bench runs the transistor lane on the same
codes, with the sampling instant at the model's best phase at the corner.
The model has no mismatch, so its trims and path code stay near zero. The
offset bench runs both CAL steps on transistors with mismatch
(`doc/offset.rst`).

TRAINING_TABLE

## Bring-up rule

The termination's vcm divider charges both DC blocks in common mode through a
few kilohms, a time constant near a millisecond with 100 nF blocks. rst_n must
be held low until the pad common mode has settled. The termination start-up
bench measures 3.5 ms at tt and 4.0 ms at the slow corners from discharged
100 nF blocks, so hold rst_n low for at least 5 ms after power-up with such
blocks. A lab with other blocks scales the time with their capacitance. The
logic relies on this hold rather than on a counter of its own, because its
SETTLE register reaches only 65.5 µs.

The logic raises `idle_req` from reset until CAL ends. While it is high the
far end must hold its transmitter in electrical idle, with its common mode
kept and zero differential, because CAL's second step sets the path offset
on that quiet input. A far end that keeps sending data makes the check at
±k path codes fail, and the lane ends in FAIL with cause 10.

## Model and lane benches

The model and lane benches are one script, `python3 -m angus.lane model` and
`python3 -m angus.lane lane`. At each corner the script:

1. characterises the blocks on transistors from the header and cells that
   `signoff` supplies (`doc/characterise.rst`): the one-UI pulse at the pads,
   the CTLE output and the slicer input for every code, from AC analyses of
   the channel, pads, termination, CTLE and limiting amplifier into both
   slicers, shaped by the transmitter's pulse; the amplifier's DC transfer
   curve and gain; both trim ranges; the slicer's sensitivity, aperture and
   sampling instant behind its clock buffer. It does this at the corner and,
   unless the corner is at 25 C, again at 25 C;
2. writes the logic bench's case file from the 25 C characterisation and
   brings the logic up on it in Icarus, the model serving every slicer
   decision (`doc/logic_bench.rst`);
3. evaluates the trained code at the corner's temperature with the
   peak-distortion model (`doc/model.rst`) and checks the AC pulse against a
   transient full-swing pulse at that code, with a half-swing pulse for
   linearity;
4. for the lane bench only, runs the corner's whole transistor deck on the
   trained codes (`angus/lanesim.py`): the bench transmitter drives
   800 mVppd open circuit behind 2 × 50 Ω with 20 ps edges and PRBS7 through
   100 nF blocks, the channel and 150 fF per pad, and the four 8 GHz clocks
   are CMOS square waves behind 50 Ω with 15 ps edges. The serial stream
   rebuilt from dout is compared with the PRBS7 sent over every cyclic shift.

The two benches share no results and write no cache. The lane bench prints the
model's figures with a `model_` prefix beside its own.

| Figure | Bench | Meaning |
|---|---|---|
| `eye_width_ui` | model | eye width on the 1e-12 contour at the amplifier input, less random jitter, skew and aperture, from the transient pulse |
| `eye_height_mv` | model | eye height on the 1e-12 contour at the best phase, amplifier input, from the transient pulse |
| `slicer_eye_mv` | model | noiseless PRBS7 eye at the slicer input at the sampling phase |
| `training_us` | model | TRAIN_CYCLES at 1 GHz, reset release to READY |
| `pulse_error_pct` | both | largest cursor difference of the transient full-swing pulse from the zero level against the AC pulse, in % of the main cursor |
| `linearity_pct` | both | largest cursor difference of twice the half-swing pulse against the full-swing pulse, in % of the main cursor |
| `errors`, `bits` | lane | bit errors and bits compared (128, after a 16-bit lead-in) |
| `eye_height_mv`, `eye_width_ui` | lane | inner eye at the slicer input at the sampling phase |
| `height_error_pct` | lane | lane eye height against the model's noiseless slicer-input eye for the same sequence and phase |
| `energy_pj` | lane | supply energy per counted bit, clock buffers included |
| `pad_mean_mv` | lane | mean differential level at the pads over one pattern period |
| `op_steps` | lane | 0 when the operating point converged directly, 1 after gmin stepping, 2 after source stepping |

The model's eye on the 1e-12 contour for the trained code comes from a
transient full-swing pulse from the zero level at that code, which includes
the CTLE's compression of its largest excursions; the AC pulses serve the
code search (finding L6 of `doc/design_review.rst`). The figures of the AC
pulse at the trained code are printed beside it as `ac_eye_width_ui` and
`ac_eye_height_mv`.

## CPU time

The 7-bit trim DAC made every run with a slicer dearer (design review, C2).
On the shared machine of the whole sign-off of 594e628 (load 8 to 10 on
8 cores), the lane bench's runs reported 819 to 1,022 CPU s, one
characterisation 222 to 266 CPU s against 70 to 80 before, and the
offset bench 1,439 to 1,527 CPU s a corner in runs under `signoff sim` with
other runs beside it. The whole sign-off of 594e628 had not finished when
this page was written, so its CPU total is not measured here. From these
runs it is expected to pass the budget of 200 CPU minutes, and a 2-core
machine to pass CI's 120 minutes. A coarse range at twice the fine step, with
APPLY's conversion upper + lower, would drop the DAC's 60 transistors of code
doubling.

The figures below are those of the previous landing.

The whole `bash .ci/run` on a fresh clone of commit 7d7fe0e took 3577 s on an
8-core machine, and its processes used 186.5 CPU minutes (user) and 3.8
(system), within the budget of 200. The machine was not idle: a release run
of the same commit (`signoff run signoff/angus.toml --release`) and a run of
the flow by hand shared it for the whole time, so the wall times below are
longer than on an idle machine, by about two for the offset and lane runs.
The CPU minutes are this run's own. A 2-core machine should finish CI in
about 100 to 110 minutes, an estimate from these figures, not a measured
run. Every run of the sign-off is one single-threaded process except the
flow, which runs two threads. The wall time of each run folder, from
`python3 -m angus.runtimes`, was:

| Runs | Seconds at each place | Sum (s) |
|---|---|---|
| offset | tt 1981, ss_hot 1826, ss_cold 1968, ff_cold 2018 | 7793 |
| lane | tt 435, ss_hot 583, ss_cold 554, ff_cold 614, ss_hot wire ×2 992, ss_cold wire ×2 964 | 4142 |
| flow | 2205 | 2205 |
| model | tt 366, ss_hot 547, ss_cold 534, ff_cold 544 | 1990 |
| demux | tt 221, ss_hot 172, ss_cold 176, ff_cold 171 | 739 |
| slicer | tt 234, ss_hot 299, ss_cold 283, ff_cold 234 | 1050 |
| ctle | tt 83, ss_hot 81, ss_cold 92, ff_cold 85 | 341 |
| logic | 123 | 123 |
| reset, return_loss, termination_startup | 0 to 3 in all | 15 |
| fault `ctle_degeneration` (model at four corners) | tt 157, ss_hot 222, ss_cold 174, ff_cold 188 | 741 |
| fault `logic_tie_first` (logic) | 47 | 47 |
| fault `termination_leg` (return_loss at four corners) | under 1 | 2 |
| all 46 runs | | 19188 (319.8 minutes) |

The sum of wall times is larger than the CPU minutes because the runs shared
the cores with the release run. CI prints this table and the shell's CPU
times after every run.

## Long runs and studies

These runs take longer than CI's aim and are make targets. Each writes its
results, failures included, under `build/` and a generated page under `doc/`.

| Target | Runs | Page |
|---|---|---|
| `make wire-loads JOBS=4` | every bench with a row, at every corner, with wire loads as estimated and doubled (about three CPU hours) | `doc/wire_loads.rst` |
| `make long-lane` | the transistor lane over eight PRBS7 periods (1016 bits counted) at tt and ss_hot, on the logic's codes (about 20 and 30 CPU minutes) | `doc/long_runs.rst` |
| `make code-scan` | the model's eye width at 1e-12 for every CTLE code at every corner, the logic's choice marked (about 18 CPU minutes) | `doc/long_runs.rst`, `doc/code_scan.png` |
| `make long-runs-doc` | the page and plot of the two runs above, from their results | |
| `make crossed` | every block bench at six crossings of supply, temperature, process and passives that the locked corners leave out (about 25 CPU minutes) | `doc/crossed_corners.rst` |

## Routed logic

The logic goes through the stock OpenROAD flow of the ASAP7 platform by one
script, `python3 -m angus.flow` (`make flow`, and the `flow` bench of the
sign-off). It synthesises at the slow corner, repairs timing at the slow and
fast corners with a 5 % derate, routes, and then times the routed block in
one session for each corner. The input delays of dout are the demux bench's
least and largest clk_2g-falling-to-dout delays over every corner.
`doc/flow.rst` gives the settings, constraints and results, and
`doc/notes/flow.rst` what the first runs found. `make flow-image` draws
`doc/routed_logic.png`. The routed database is never committed.

## Documents

| Document | Contents |
|---|---|
| `doc/conventions.rst` | ports, device lines, junction rule, wire loads |
| `doc/channel.rst` | the channel model and its checks |
| `doc/ctle.rst` | termination and CTLE |
| `doc/limiting_amp.rst` | limiting amplifier |
| `doc/slicer.rst` | StrongARM, SR latch and trim DAC |
| `doc/demux.rst` | latches, dividers, clock buffers and demux |
| `doc/characterise.rst` | block characterisation for the model |
| `doc/model.rst` | the peak-distortion model |
| `doc/logic.rst` | the lane logic: ports, registers, training, synthesis |
| `doc/logic_bench.rst` | the logic bench and its cases |
| `doc/measurement.rst` | bit comparison, eye, energy and sampling |
| `doc/lane_profile.rst` | where a lane run spends its time, and the cuts |
| `doc/lane_swaps.rst` | what moved as each behavioural block was swapped for transistors |
| `doc/datasheet.rst` | the user guide: pins, bring-up, registers, every row at every corner, eyes, bathtub, energy by block, NC share and wire loads |
| `doc/flow.rst` | the logic through the OpenROAD flow: settings, constraints and results |
| `doc/offset.rst` | the offset bench: mismatch, the first calibration step, own flips, memory and common-mode gaps |
| `doc/wire_loads.rst` | every margin at every corner at 1x and 2x wire load (generated) |
| `doc/long_runs.rst` | the long transistor lanes and the model's code scan (generated) |
| `doc/crossed_corners.rst` | the block benches at crossed corners (generated) |
| `doc/design_review.rst` | faults found in the plan and the first lane, their fixes and the runs that cover them |
| `doc/notes/` | design failures met so far, each with its cause and fix |
| `tables/README.rst` | device tables (gm/ID, current density, fT, intrinsic gain, FO4) |

## Tools

The project uses ngspice 45 with the kit's OSDI BSIM-CMG model, the ASAP7 kit
under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, Python 3 with the
packages pinned in `requirements.txt` (cocotb among them), GNU Make and
`signoff`.
