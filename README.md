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
 │  (100 Ω, vcm)   (Cs array + NC array, ctle_code) (zero, scan) └─ slicer odd ─┤  │
 │                        path_dac ┘ (path_code, on the stage-2 outputs)         │  │
 │ ck_i_p/n ─ clock_buffer ─ slicers      ck_q_p/n ─ clock_buffer ─ demux (1:4) ─┴──┼─ dout[7:0], clk_2g
 └──────────────────────────────────────────────────────────────────────────────────┘
 ┌──────────────────────────── logic (SystemVerilog, clk_1g) ──────────────────────┐
 │ deserialiser 1:2 (clk_2g) ─ PRBS7 checker ─ offset_cal ─ ctle_search ─ sequencer │
 │ register block; drives ctle_code, trim_even[6:0], trim_odd[6:0], trim_range,     │
 │ mute, zero, scan, path_code[7:0], idle_req                                       │
 └──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from the whole sign-off of commit 3aec6c5 (`bash
.ci/run` on a fresh clone with an empty HOME, 2026-12-22), whose last line
was `SIGNOFF OPEN`: the one failing row, the trim common-mode gap under
mismatch, stands in `signoff/pending` after three recorded attempts. The source
column says where each figure comes from: the schematic (transistors with
ideal resistors and capacitors, junction areas and estimated wire loads),
the peak-distortion model on schematic block characterisation, or Icarus.
Nothing in the analog lane has been drawn, so no figure of the lane comes
from an extracted layout. Limits marked "project" are this project's own
rows, kept from the design reviews; the others are the specification's.
`doc/datasheet_figures.rst` holds every row at every corner from the same
run.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, on the codes the logic found on the model | 0 | 0 | 0 | 0 | 0 | schematic | lane |
| Bits compared | ≥ 127 | 128 | 128 | 128 | 128 | schematic | lane |
| Eye height at the slicer input (mVppd) | ≥ 60 | 358.8 | 257.4 | 351.0 | 384.4 | schematic | lane |
| Eye width at the slicer input (UI) | ≥ 0.40 | 0.876 | 0.883 | 0.877 | 0.877 | schematic | lane |
| Energy per bit, clock buffers included (pJ) | ≤ 1.0 at tt | 0.2470 | 0.1899 | 0.1825 | 0.3304 | schematic | lane |
| Eye height, model against lane (%) | ≤ 20 | 4.37 | 3.79 | 4.22 | 3.67 | model and schematic | lane |
| Mean differential level at the pads (mV) | ±20, project | 1.48 | 1.59 | 1.59 | 1.35 | schematic | lane |
| Operating-point stepping methods needed | 0, project | 0 | 0 | 0 | 0 | schematic | lane |
| Model eye width at an estimated 1e-12 (UI) | ≥ 0.25 | 0.462 | 0.421 | 0.433 | 0.474 | model | model |
| Model eye height at an estimated 1e-12, amplifier input (mVppd) | | 76.2 | 65.3 | 79.0 | 70.5 | model | model |
| Same, from the AC pulse of the trained code: width (UI) / height (mVppd) | | 0.435 / 77.4 | 0.386 / 62.6 | 0.408 / 79.7 | 0.442 / 69.4 | model | model |
| Width given up against the widest code, AC pulses (UI) | ≤ 0.03, project | 0.0024 | 0.0138 | 0.0081 | 0 | model | model |
| Training time from reset release (µs) | < 20, stretch | 10.002 | 10.002 | 10.002 | 10.002 | model and Icarus | model |
| Receiver noise at the trained code, referred to the pads (mV rms) | | 1.22 | 1.78 | 1.36 | 0.98 | schematic and model | model |
| Logic bench failed checks / cases (listed misses) | 0 / ≥ 4 | 0 / 16 (1 check of case k) | | | | Icarus and model | logic |
| Output bits unknown after reset | 0 | 0 | | | | Icarus | reset |
| CTLE peaking at 8 GHz over DC, best code (dB) | ≥ 12 | 17.44 | 16.46 | 18.30 | 16.55 | schematic | ctle |
| Same, with the passives at the other end of their spread (dB) | ≥ 12, project | 14.93 | 12.36 | 13.81 | 21.40 | schematic | ctle |
| CTLE codes whose step does not settle | 0 | 0 | 0 | 0 | 0 | schematic | ctle |
| Least net CTLE output capacitance (fF) | > 0, project | 8.81 | 8.14 | 6.34 | 10.23 | schematic | ctle |
| Worst Sdd11 to 8 GHz over every code (dB) | ≤ −10 | −14.32 | −13.33 | −13.31 | −14.24 | schematic | return_loss |
| Amplifier scan-mode gain (V/V) | 1.3 to 1.6, project | 1.459 | 1.349 | 1.459 | 1.482 | schematic | limiting_amp |
| Scan mode's departure from linear over ±200 mV out (%) | ≤ 5, project | 1.16 | 4.10 | 1.71 | 2.97 | schematic | limiting_amp |
| Slicer residual offset against the eye's centre, worst of 64 (mV) | ≤ 12 | 4.99 | 3.83 | 6.45 | 10.35 | schematic | offset |
| Same, with the codes of CAL at the other end of 0 to 100 C held (mV) | ≤ 12 | | 9.75 | 7.59 | | schematic | offset |
| Slicer's own flip at its calibrated trim, worst of 64 (mV) | ≤ 4, project | 2.01 | 1.67 | 1.94 | 2.65 | schematic | offset |
| Fine trim range over the σ of the slicers' own offsets | ≥ 3.5, project | 4.43 | 4.02 | 4.27 | 4.63 | schematic | offset |
| Path DAC range over the σ of the path offset at a quiet input | ≥ 3.5, project | 5.78 | 6.69 | 6.32 | 5.18 | schematic | offset |
| Path offset at a quiet input, σ of 32 seeds (mV) | | 40.0 | 26.7 | 36.8 | 49.5 | schematic | offset |
| Seeds whose calibration fails, of 32 | 0, project | 0 | 0 | 0 | 0 | schematic | offset |
| Trim common mode against the amplifier's under mismatch, worst of 64 (mV) | ≤ 3, project, unmet | 20.4 | 19.9 | 20.8 | 20.1 | schematic | offset |
| Path DAC range, nearer end at the slicer input (mV) | ≥ 160, project | 231.3 | 178.5 | 232.5 | 256.5 | schematic | path_dac |
| Path DAC step at the slicer input (mV) | | 1.819 | 1.404 | 1.828 | 2.017 | schematic | path_dac |
| Trim common mode against the amplifier's, no mismatch (mV) | ≤ 3, project | 0.37 | 0.27 | 0.71 | 0.35 | schematic | slicer |
| Phase interpolator steps that do not move later, both instances | 0, project | 0 | 0 | 0 | 0 | schematic | phase_interp |
| Phase interpolator DNL, worse instance (step) | ≤ 0.5, project | 0.273 | 0.366 | 0.255 | 0.358 | schematic | phase_interp |
| Phase interpolator INL, worse instance (ps) | ≤ 3, project | 0.79 | 0.82 | 0.84 | 1.25 | schematic | phase_interp |
| Phase interpolator duty-cycle error, worse output (%) | ≤ 1.5, project | 0.10 | 0.53 | 0.14 | 0.35 | schematic | phase_interp |
| Edge clock against data clock plus 31.25 ps, worst code (ps) | ≤ 2, project | 0.17 | 0.35 | 0.26 | 0.15 | schematic | phase_interp |
| Phase interpolator current, one instance (mA) | | 0.89 | 0.73 | 0.68 | 1.15 | schematic | phase_interp |

The demux keeps at least 45.2 ps of setup and 6.2 ps of hold margin, dout
changes 17.6 to 40.0 ps after clk_2g falls, and the pad common mode is 0.451
to 0.499 V and settles in 3.0 to 4.0 ms. The stretch row at doubled wire
loads gave 260.0 mVppd at ss_hot and 351.9 mVppd at ss_cold.

The logic's OpenROAD flow times the routed block at the kit's slow and fast
Liberty corners, not at the lane's corners, and runs once (`flow` bench,
routed layout with the flow's extracted parasitics, same sign-off):

| Figure | Limit | Slow corner | Fast corner |
|---|---|---|---|
| Worst setup slack with a 5 % derate (ps) | ≥ 0 | 111.5 | 179.1 |
| Worst hold slack with a 5 % derate (ps) | ≥ 0 | 35.7 | 9.5 |
| Detailed router violations | 0 | 0 | |
| Derate, early and late (%) | ≥ 5 | 5 | 5 |

SEARCH now scores every CTLE code with the limiting amplifier in its scan
mode by the eye opening ratio, and the logic trains codes 6, 4, 4 and 9,
within 0.014 UI of the widest eye at every corner (`doc/design_review.rst`,
M4 and E1). The CTLE keeps 12.36 dB of peaking or more with the passives at
the other end of their spread, and at every crossing of `make crossed`
(`doc/crossed_corners.rst`). Calibration sets every threshold at small signal
where its offset arises, and the residual against the eye's centre is at most
10.35 mV over 64 slicers. The lane calibrates once, so the path offset DAC's
reference falls with temperature as the path's largest offsets do, and codes
that CAL found at one end of 0 to 100 C leave at most 9.75 mV at the other
(`doc/path_dac.rst`). The trim DAC's servo leaves 19 to 21 mV between the
trim pair's common mode and the amplifier's under mismatch, against the
project's 3 mV; calibration sets the trims at the gap that data sees, so the
residual is met.

The phase interpolator of clock recovery's first part is built and meets its
rows at every corner (`doc/phase_interp.rst`), but the lane does not use it
yet: the bench still places the sampling clock. A lane through both
interpolators with the edge slicers ran without error at tt and ss_hot on a
design branch, at five to nine times the lane's CPU time, so it waits for the
interpolator's decoder to move into the logic (`doc/design_review.rst`, C1).

The datasheet shows the slicer-input eye at every corner, the model's
bathtubs, the code search's vertical eye scan and a training trace. The
model figures are estimates: the model assumes 0.5 ps rms random jitter and
2 mV rms noise referred to the pads, and a transient run of 128 bits proves
no low error rate, because ngspice's devices are silent in transient. The
lane figure is a count of bits compared. The limiting amplifier bench
carries no row; its figures are in `doc/limiting_amp.rst`.

## Quick start

On a fresh machine with the tools listed below, two commands set everything up
and run:

```
make lane    # trains on the model and runs the transistor lane at typical; eye plot in build/lane/tt/eye.png
make test    # runs the tests, then signoff run signoff/angus.toml, then prints signoff/pending
```

Both install the pinned Python packages of `requirements.txt` first. `make
lane` runs the lane bench by hand at typical, with a corner header like the
one that `signoff` writes, in about three minutes (165 s on a fresh clone of 5ffe23c with an empty HOME, 2026-12-21). `make bench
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
| `tests/faults/search_inner_only.patch` | the code search ranks codes by their inner opening alone, without the spans | `logic_failures` |
| `tests/faults/apply_midpoint.patch` | APPLY sets each trim to the midpoint of its coarse edges again | `logic_failures` |
| `tests/faults/ctle_degeneration.patch` | the CTLE's Cs array a decade low, 1.04 fF differential per LSB | `model_eye_width` |
| `tests/faults/flow_hold_margin.patch` | the flow's hold margin set to −100 ps to shorten timing repair | `flow_hold_slow` |

The flow's hold-margin fault runs only under `signoff run signoff/angus.toml --release`,
because it repeats the whole OpenROAD flow, about 16 minutes of wall time on
two threads and 28 CPU minutes, which would add half again to the 30 minutes
that CI aims at.

### Release

`signoff run signoff/angus.toml --release` was last run on a fresh clone of
commit 7d7fe0e (2026-12-20, an earlier build than the results above). It
caught all four faults of that build, the flow's hold-margin slip by
`flow_hold_slow` at −82.2 ps, and its last line was:

```
SIGNOFF FAIL angus (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

A release allows nothing open, and `signoff/pending` still holds the trim
common-mode gap under mismatch, so the lane is not signed off. The release
run was not repeated on this build, because it repeats the whole flow.

## Training

After rst_n is released the sequencer waits SETTLE cycles and then
calibrates in two steps (CAL). First it trims each slicer's own offset by a
7-bit SAR with the limiting amplifier's outputs shorted by its zero input,
and checks each result at ±k codes. Then, with CTLE stage 1 running and the
far end idle, it sets the path offset DAC ahead of the amplifier by an 8-bit
SAR from the majority of both slicers, and checks that result at ±k path
codes. Then it scores every CTLE code with the limiting amplifier in its
low-gain scan mode, where the eye stays linear (SEARCH). Each slicer's inner
edges (the error-free trims) and outer edges (the last trims at which a sent
zero or one is still decided correctly) are bisected in the coarse range, and
a code scores the sum of both slicers' inner openings over the sum of their
spans, the eye opening ratio, which falls as residual ISI grows against the
main cursor. A code with an edge at a rail ranks last. The inner opening
alone keeps growing with the code after the widest eye, so it would
over-equalise (`doc/design_review.rst`, E1). The logic then loads the best
code with the trims and path code that CAL found, at full gain (APPLY). The midpoints of the edges are only reported. It
then stays in READY, or in FAIL with a cause. `doc/logic.rst` gives the
ports, registers, states and fail causes.

The model bench trains the logic in Icarus on the model characterised at
25 C at the corner's process and supply, and holds those codes at the
corner's temperature. The lane bench runs the transistor lane on the same
codes, with the sampling instant at the model's best phase at the corner.
The model has no mismatch, so its trims and path code stay near zero. The
offset bench runs both CAL steps on transistors with mismatch
(`doc/offset.rst`).

| Corner | CTLE code | Fine trims, even / odd | Path code | Sampling instant after the bit leaves the transmitter (ps) | Training (µs) |
|---|---|---|---|---|---|
| tt | 6 | -1 / 0 | 0 | 2055.0 | 10.002 |
| ss_hot | 4 | -1 / 0 | 0 | 2071.25 | 10.002 |
| ss_cold | 4 | -1 / 0 | 0 | 2062.5 | 10.002 |
| ff_cold | 9 | -1 / 0 | 0 | 2046.75 | 10.002 |

These come from the lane benches of the whole sign-off of 3aec6c5. Training
takes 10,002 clk_1g cycles on the model, of which SEARCH takes 9,297: a code
that locks takes 613 cycles for its 28 probes, and code 0, which stays
closed, 99.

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
model's figures from the AC pulses with a `model_` prefix beside its own. It
leaves the transient pulses and the noise run to the model bench, which holds
their rows.

| Figure | Bench | Meaning |
|---|---|---|
| `eye_width_ui` | model | eye width on the 1e-12 contour at the amplifier input, less random jitter, skew and aperture, from the transient pulse |
| `eye_height_mv` | model | eye height on the 1e-12 contour at the best phase, amplifier input, from the transient pulse |
| `slicer_eye_mv` | model | noiseless PRBS7 eye at the slicer input at the sampling phase |
| `training_us` | model | TRAIN_CYCLES at 1 GHz, reset release to READY |
| `widest_code`, `widest_width_ui` | model | the code of the widest AC eye on the 1e-12 contour at the corner, and its width |
| `width_lost_ui` | model | the widest width less the AC width of the code that the logic trained at 25 C |
| `scan_linearity_pct` | model | largest departure of the scan mode's DC curve from its gain line over the levels of the codes within the scan range |
| `noise_pad_mv` | model | the receiver's own noise at the trained code, referred to the pads by the main-cursor gain (`angus/noise.py`) |
| `pulse_error_pct` | model | largest cursor difference of the transient full-swing pulse from the zero level against the AC pulse, in % of the main cursor |
| `linearity_pct` | model | largest cursor difference of twice the half-swing pulse against the full-swing pulse, in % of the main cursor |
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

The whole `bash .ci/run` on a fresh clone of commit 3aec6c5 took 2181 s
(36 minutes) on an 8-core machine with nothing else running and used 189.0
CPU minutes of user time and 4.2 of system time against the budget of 200.
The same run of commit afe4458, an hour earlier on the same machine with the
same benches, used 207.1 and 4.6, so the figure moves by about a tenth from
run to run, and the budget has little margin left. Eight single-threaded
benches side by side on this machine each took up to 22 % more CPU time than
one alone (the `ctle` bench at tt, 23.2 s alone and 23.2 to 28.2 s with
eight). The phase interpolator's bench is the largest cost, about 14 CPU
minutes a corner, because ngspice evaluates every device of the
interpolator's static decoder at every time step. The offset bench
calibrates a second time at ss_hot and ss_cold, at the other end of 0 to
100 C, which costs about 450 CPU s at each of those corners. The wall time
of each run folder of 3aec6c5, from `python3 -m angus.runtimes`, was:

| Runs | Seconds at each place | Sum (s) |
|---|---|---|
| phase_interp | tt 872, ss_hot 851, ss_cold 866, ff_cold 886 | 3475 |
| offset | tt 448, ss_hot 855, ss_cold 863, ff_cold 557 | 2723 |
| lane | tt 169, ss_hot 196, ss_cold 199, ff_cold 205, ss_hot wire ×2 225, ss_cold wire ×2 222 | 1217 |
| flow | 1066 | 1066 |
| model | tt 123, ss_hot 165, ss_cold 175, ff_cold 182 | 645 |
| demux | tt 59, ss_hot 49, ss_cold 62, ff_cold 69 | 239 |
| slicer | tt 42, ss_hot 33, ss_cold 39, ff_cold 49 | 163 |
| ctle | tt 28, ss_hot 25, ss_cold 29, ff_cold 53 | 135 |
| logic | 94 | 94 |
| limiting_amp, path_dac, reset, return_loss, termination_startup | 1 to 13 each | 68 |
| fault `ctle_degeneration` (model at four corners) | tt 263, ss_hot 143, ss_cold 288, ff_cold 311 | 1005 |
| faults `apply_midpoint`, `logic_tie_first` and `search_inner_only` (logic) | 75, 77 and 76 | 228 |
| fault `termination_leg` (return_loss at four corners) | 1 to 4 each | 8 |
| all 60 runs | | 11067 (184.4 minutes) |

Every run of the sign-off is one process except the flow, which runs two
threads, and the characterisation inside the model and lane benches, which
runs up to four single-threaded ngspice decks side by side. CI prints this
table and the shell's CPU times after every run, failing or not.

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
| `doc/phase_interp.rst` | the phase interpolator for clock recovery: design, ports, bench and results |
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
