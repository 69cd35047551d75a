# Angus

Angus is a 16 Gb/s NRZ receive lane for accelerator-to-accelerator links over a
board trace or short cable, on the predictive ASAP7 FinFET models at 0.7 V. It
takes the pad signal through a 100 Ω termination, a two-stage CTLE with
capacitive degeneration and a switched negative-capacitance array, a limiting
amplifier, and two StrongARM slicers with trim DACs, and delivers eight bits
every 500 ps on a 2 GHz clock from two 1:4 latch demuxes. It runs at half
rate: the UI is 62.5 ps and the slicers are clocked by 8 GHz quadrature clocks
from the bench. The data path is hand-written SPICE, sized from device tables
that the project derives from the kit's models.

```
 bench TX ─ DC block ─ channel (RLGC, 14 dB @ 8 GHz, 150 fF pads) ─┐
                                                                   pad_p/pad_n
 ┌──────────────────────────── analog lane (SPICE) ─────────────────┴──────────────┐
 │ termination ─ ctle_stage (mute) ─ ctle_stage ─ limiting_amp ─┬─ slicer even ─┐  │
 │  (100 Ω, vcm)   (Cs array + NC array, ctle_code)             └─ slicer odd ──┤  │
 │ ck_i_p/n ─ clock_buffer ─ slicers      ck_q_p/n ─ clock_buffer ─ demux (1:4) ─┴──┼─ dout[7:0], clk_2g
 └──────────────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from the whole sign-off run `signoff run
signoff/angus.toml` (benches `lane`, `ctle`, `return_loss`,
`termination_startup` and `demux`) on the committed cells. Every one is from
the schematic. Limits marked "project" are this project's own rows, kept from
the design reviews; the others are the specification's.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 | 0 | 0 | 0 | 0 | lane |
| Bits compared | ≥ 127 | 136 | 136 | 136 | 136 | lane |
| Eye height at the slicer input (mVppd) | ≥ 60 | 473.0 | 319.5 | 455.6 | 512.4 | lane |
| Eye width at the slicer input (UI) | ≥ 0.40 | 0.716 | 0.701 | 0.648 | 0.789 | lane |
| Energy per bit, clock buffers included (pJ) | ≤ 1.0 at tt | 0.2415 | 0.184 | 0.177 | 0.325 | lane |
| Mean differential level at the pads (mV) | ±20, project | 2.9 | 3.2 | 3.2 | 2.6 | lane |
| Eye height with wire loads doubled (mVppd) | ≥ 50, stretch | | 320.2 | 456.7 | | lane |
| CTLE peaking at 8 GHz over DC, best code (dB) | ≥ 12 | 14.47 | 13.11 | 15.02 | 14.52 | ctle |
| CTLE codes whose step does not settle | 0 | 0 | 0 | 0 | 0 | ctle |
| Least net CTLE output capacitance (fF) | > 0, project | 8.34 | 6.85 | 5.42 | 8.86 | ctle |
| CTLE supply current, both stages (mA) | | 2.74 | 2.13 | 2.06 | 3.58 | ctle |
| Worst Sdd11 to 8 GHz over every code (dB) | ≤ −10 | −14.42 | −13.41 | −13.40 | −14.30 | return_loss |
| Pad common mode (V) | 0.45 to 0.50, project | 0.475 | 0.451 | 0.451 | 0.499 | termination_startup |
| Pad common mode settled after power-up (µs) | ≤ 5000, project | 3514 | 3996 | 3994 | 3020 | termination_startup |
| Least demux setup margin (ps) | > 0, project | 47.9 | 45.2 | 46.2 | 49.3 | demux |
| Least demux hold margin (ps) | > 0, project | 8.0 | 10.9 | 10.4 | 6.2 | demux |
| dout bits out of order | 0, project | 0 | 0 | 0 | 0 | demux |
| clk_2g falling to dout, min / max (ps) | ≥ 0 / ≤ 200, project | 22.9 / 29.9 | 31.4 / 40.0 | 29.2 / 37.3 | 17.6 / 23.5 | demux |

The stretch row at doubled wire loads runs at the two slow corners only. The
block benches `limiting_amp` and `slicer` carry no row; their figures are in
`doc/limiting_amp.rst` and `doc/slicer.rst`, made with `signoff sim
signoff/angus.toml BENCH --corner CORNER`. A fuller table of every row at every
corner is `doc/datasheet_figures.rst`, generated from the same run by
`python3 -m angus.datasheet`. The slicer-input eyes of that run at tt and
ss_hot are `doc/eye_tt.png` and `doc/eye_ss_hot.png`, written by the lane bench
in its run folder and copied.

Every figure above comes from the schematic (transistors with ideal resistors
and capacitors, junction areas and estimated wire loads), not from an extracted
layout, and nothing in the lane has been drawn. The peak-distortion model, the
logic and the offset bench are not built yet, so no figure here comes from a
model. A short transient run proves no low error rate: the lane figure is a
count of bits compared, and ngspice's devices are silent in transient.

## Quick start

On a fresh machine with the tools listed below, two commands set everything up
and run:

```
make lane    # runs the transistor lane at typical and writes build/lane/eye_tt.png
make test    # runs the tests, then signoff run signoff/angus.toml, then prints signoff/pending
```

Both install the pinned Python packages of `requirements.txt` first. `make
lane` runs the lane bench by hand at typical, with the same corner header that
`signoff` writes, and takes about 17 minutes on one core for the lane and two
for its pulse runs. `make bench BENCH=ctle CORNER=ss_hot` runs one bench at one
corner through `signoff sim`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, to
judge its figures. `signoff run signoff/angus.toml` runs every bench of
`signoff/angus.toml` at the corners of the locked limits and compares each
figure with its row. Only a last line of `SIGNOFF PASS` means that the lane is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, the list of rows not yet met and parts not yet built, each
with its reason. CI prints that list after every run.

One fault is planted by the sign-off: `tests/faults/termination_leg.patch`
makes each termination leg 100 Ω, the differential value, and the
`return_loss` row must then fail.

## Lane bench

The lane bench (`python3 -m angus.lane`, bench `lane`) builds the corner's whole
transistor deck from the header and cell netlist that `signoff` supplies. The
bench transmitter drives 800 mVppd open circuit behind 2 × 50 Ω with 20 ps
(20 to 80 %) edges and a PRBS7 pattern, through 100 nF DC blocks, the channel
and 150 fF per pad. The source holds zero differential through the operating
point and starts its pattern after it. The four 8 GHz clock phases are CMOS
square waves behind 50 Ω with 15 ps edges.

The sampling phase comes from the lane's own slicer-input pulse response,
simulated at the start of the same bench at the same corner: a lone one-UI pulse
and a quiet run, both with the clocks running, are subtracted, and the clock is
placed at the middle of the phase span whose peak-distortion opening is within
10 % of the best. The peak-distortion model will set this phase once it exists.

Until the logic exists, the codes of the lane are fixed values in
`angus/lane.py`: CTLE code 15, whose 14.5 dB of peaking at 8 GHz in the ctle bench at tt
best matches the channel's 14.4 dB of loss with the pads, and both trims at zero in the fine range.

The bench compares the serial stream rebuilt from dout (even bits on
dout[3:0], odd bits on dout[7:4], oldest first, serial order e0 o0 e1 o1) with
the PRBS7 sent, over every cyclic shift. A comparison that finds no convincing
alignment fails the bench. It prints:

| Figure | Meaning |
|---|---|
| `lane.errors` | bit errors in the compared stream |
| `lane.bits` | bits compared (136, after a 40-bit lead-in) |
| `lane.eye_height_mv` | inner eye height at the slicer input at the sampling phase, differential |
| `lane.eye_width_ui` | phase span around the sampling phase over which the inner eye stays open |
| `lane.energy_pj` | supply energy per bit over the counted span, clock buffers included |
| `lane.pad_mean_mv` | mean differential level at the pads over the counted span |

## From behavioural blocks to transistors

The lane was first closed on behavioural twins of every leaf cell
(`behavioural/`), then each cell was swapped for its transistor schematic one
at a time, at typical, with `make swaps`. `doc/lane_swaps.rst` holds the
figures of each step. That study ran before the lane bench moved to Gear's
method, so its last row differs from the sign-off run in the fourth digit.
What moved:

- The termination changed nothing, because its twin is the same resistors.
- The transistor CTLE moved the best sampling delay 21 ps later, raised the
  slicer-input eye from 441 to 476 mV, and narrowed it from 0.89 to 0.72 UI.
  Its peaking and group delay differ from the twin's single zero.
- The transistor limiting amplifier left the eye where it was. With the
  slicers still behavioural, that step's operating point needed gmin stepping,
  and the pads drifted by 26 mV of common mode and 25 mV of differential in the
  first 0.3 ns (`lane.pad_mean_mv` of 28.3). The drift was gone at the next
  step and in every later run. It was not traced further.
- The clock buffers added 4 ps of clock delay (6.98 to 10.92 ps), and the
  StrongARM's clock pin 0.6 ps more. The bench moves its clock with them.
- The trim DAC at code zero, the SR latch, the latch and the divider moved
  no analog figure, and every step compared 136 bits with no error. The
  energy, 0.2415 pJ per bit, is known only once every cell is on transistors.

## Bring-up rule

The termination's vcm divider charges both DC blocks in common mode through a
few kilohms, a time constant near a millisecond with 100 nF blocks. rst_n must
be held low until the pad common mode has settled. The termination start-up bench measures 3.5 ms at tt and 4.0 ms at
the slow corners from discharged 100 nF blocks, so hold rst_n low for at least
5 ms after power-up with such blocks. A lab with other blocks scales the time
with their capacitance.

## Not built yet

The peak-distortion model, the SystemVerilog logic with its bench and reset
test, the offset bench and the logic's OpenROAD flow are not built yet, and
stand in `signoff/pending` with every row that waits for them. Three rules
found by reading the plan are recorded here for them:

- The sequencer must hold training until the pad common mode has settled
  (the bring-up rule above).
- The offset bench must derive the final trim as APPLY does (edges found in
  the coarse range, their midpoint, then the fine code), with the mismatch
  between the ranges of the trim DAC included, and hold that residual to the
  specification's 12 mV. A fine-range SAR code alone can leave more.
- dout changes on the falling edge of clk_2g, so rx_deser captures on its
  rising edge. The flow's input delays for dout must be the demux bench's
  `dout_delay_min_ps` and `dout_delay_max_ps` at every corner.

## CI time

The whole run of `signoff run signoff/angus.toml` took 1358 s (22.6 minutes)
on an 8-core machine, with every bench and corner running side by side, and
ended `SIGNOFF OPEN`. The wall time of each run within it:

| Bench | tt | ss_hot | ss_cold | ff_cold | Doubled wire, ss_hot / ss_cold |
|---|---|---|---|---|---|
| lane (s) | 1135 | 1236 | 1174 | 1147 | 1203 / 1088 |
| ctle (s) | 164 | 137 | 174 | 178 | |
| demux (s) | 289 | 271 | 166 | 161 | |
| return_loss (s) | 3 | 1 | 2 | 4 | |
| termination_startup (s) | 4 | 3 | 3 | 4 | |

The six lane runs hold about 120 of the run's CPU minutes, so a 2-core
machine needs about an hour for the sign-off. The tests take under a minute.
Every lane run integrates with Gear's method, because the trapezoidal rule
stalled at ss_hot (`doc/notes/lane.rst`).

## Documents

| Document | Contents |
|---|---|
| `doc/conventions.rst` | ports, device lines, junction rule, wire loads |
| `doc/channel.rst` | the channel model and its checks |
| `doc/ctle.rst` | termination and CTLE |
| `doc/limiting_amp.rst` | limiting amplifier |
| `doc/slicer.rst` | StrongARM, SR latch and trim DAC |
| `doc/demux.rst` | latches, dividers, clock buffers and demux |
| `doc/measurement.rst` | bit comparison, eye, energy and sampling |
| `doc/lane_swaps.rst` | what moved as each behavioural block was swapped for transistors |
| `doc/design_review.rst` | faults found in the plan, their fixes and the runs that cover them |
| `doc/notes/` | design failures met so far, each with its cause and fix |
| `tables/README.rst` | device tables (gm/ID, current density, fT, intrinsic gain, FO4) |

## Tools

The project uses ngspice 45 with the kit's OSDI BSIM-CMG model, the ASAP7 kit
under `$PDK_ROOT`, Python 3 with the packages pinned in `requirements.txt`,
GNU Make and `signoff`.
