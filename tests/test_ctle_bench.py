"""CTLE testbench on stand-in blocks"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from standin import run_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle.sp"
SERIES = 1000.0
SHUNT = 400.0
CAP = 40e-15

# Each stand-in stage is a shelf: a series R parallel C into a shunt R, so its
# boost is (series + shunt) / shunt. Only the series R and C take the corner's
# scales, and the series R can follow res_scale or its inverse.
STAND_INS = """
.param vdd=0.7 res_scale={res} cap_scale={res} wire_scale=1

.subckt termination pad_p pad_n vdd vss
Rleg_p pad_p tap 50
Rleg_n pad_n tap 50
Vtap tap vss 0.45
.ends termination

.subckt ctle_stage in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss
Ein x vss in_p in_n 1
Rseries x y {{{series}*{follow}}}
Cseries x y {{{cap}*cap_scale}}
Rshunt y vss {shunt}
Rslow y z 1k
Cslow z vss {slow}
Ep drive_p cm z vss 0.5
En drive_n cm z vss -0.5
Vcm cm vss 0.45
Rout_p drive_p out_p 100
Rout_n drive_n out_n 100
Vspare spare vss 0
Cneg0_p spare vss 1f
Cneg0_n spare vss 1f
Cneg1_p spare vss 1f
Cneg1_n spare vss 1f
Cneg2_p spare vss 1f
Cneg2_n spare vss 1f
Cneg3_p spare vss 1f
Cneg3_n spare vss 1f
.ends ctle_stage

.subckt ctle in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss
Xstage1 in_p in_n mid_p mid_n code0 code1 code2 code3 mute vdd vss ctle_stage
Xstage2 mid_p mid_n out_p out_n code0 code1 code2 code3 vss vdd vss ctle_stage
.ends ctle

.subckt path_dac p0 p1 p2 p3 p4 p5 p6 p7 out_p out_n vdd vss
Rp out_p vss 1g
Rn out_n vss 1g
.ends path_dac

.subckt limiting_amp in_p in_n zero scan out_p out_n vdd vss
Rin_p in_p vss 1g
Rin_n in_n vss 1g
Ep out_p vss in_p in_n 1
En out_n vss in_n in_p 1
.ends limiting_amp
"""


def peaking(scale, follow="res_scale"):
    """Two stand-in stages' gain at 8 GHz over 1 MHz, in dB, with the passives at scale."""
    series = SERIES * (scale if follow == "res_scale" else 1 / scale)
    cap = CAP * scale

    def gain(frequency):
        parallel = series / (1 + 2j * math.pi * frequency * series * cap)
        return abs(SHUNT / (SHUNT + parallel)) ** 2

    return 20 * math.log10(gain(8e9) / gain(1e6))


def run_bench(tmp_path, res, follow="res_scale", slow="1e-18", patch=None):
    """The testbench's own analyses, on the stand-in blocks at one res_scale."""
    blocks = STAND_INS.format(res=res, series=SERIES, shunt=SHUNT, cap=CAP, follow=follow, slow=slow)
    return run_on_stand_ins(BENCH, blocks, tmp_path, patch)


@pytest.mark.parametrize("res, ends", [
    (1.15, [0.85]),
    (0.85, [1.15]),
], ids=["slow corner's passives", "fast corner's passives"])
def test_crossed_peaking_at_the_other_end(tmp_path, res, ends):
    print(f"stand-in shelves at res_scale {res}, run again at {ends}")
    run, figures = run_bench(tmp_path, res)
    assert "peaking_crossed_db" in figures, run.stdout[-2000:] + run.stderr[-2000:]
    own, other = peaking(res), peaking(ends[0])
    print(f"peaking_db: bench {figures['peaking_db']:.3f}, expected {own:.3f}")
    print(f"peaking_crossed_db: bench {figures['peaking_crossed_db']:.3f}, expected {other:.3f}")
    assert abs(own - other) > 1.0
    assert figures["peaking_db"] == pytest.approx(own, abs=0.02)
    assert figures["peaking_crossed_db"] == pytest.approx(other, abs=0.02)
    printed = {name for name in ("peaking_low_passives_db", "peaking_high_passives_db") if name in figures}
    assert printed == {"peaking_low_passives_db" if ends[0] < 1 else "peaking_high_passives_db"}


@pytest.mark.parametrize("follow, lower", [
    ("res_scale", 0.85),
    ("1/res_scale", 1.15),
], ids=["low end lower", "high end lower"])
def test_crossed_peaking_keeps_the_lower_end_at_a_middle_corner(tmp_path, follow, lower):
    print(f"stand-in shelves at res_scale 1 whose series resistor follows {follow}, so the end at {lower} peaks less")
    run, figures = run_bench(tmp_path, 1.0, follow=follow)
    assert "peaking_crossed_db" in figures, run.stdout[-2000:] + run.stderr[-2000:]
    low, high = peaking(0.85, follow), peaking(1.15, follow)
    print(f"ends: bench {figures['peaking_low_passives_db']:.3f} and {figures['peaking_high_passives_db']:.3f}, "
          f"expected {low:.3f} and {high:.3f}")
    assert figures["peaking_low_passives_db"] == pytest.approx(low, abs=0.02)
    assert figures["peaking_high_passives_db"] == pytest.approx(high, abs=0.02)
    assert figures["peaking_crossed_db"] == pytest.approx(peaking(lower, follow), abs=0.02)
    assert abs(low - high) > 0.5


def test_crossed_peaking_counts_only_codes_that_settle(tmp_path):
    print("a slow pole of 2 ns at the low end of the spread keeps every code from settling there")
    run, figures = run_bench(tmp_path, 1.15, slow="{res_scale < 1 ? 2p : 1e-18}")
    assert figures["peaking_db"] == pytest.approx(peaking(1.15), abs=0.05), run.stdout[-2000:]
    assert figures.get("peaking_crossed_db", 0) < 0


def test_no_figure_when_the_passives_stay(tmp_path):
    print("deliberate test bug: the bench never moves res_scale, which the read-back must catch")
    run, figures = run_bench(tmp_path, 1.15, patch=("  alterparam res_scale = $end\n", ""))
    assert "peaking_db" in figures, run.stdout[-2000:] + run.stderr[-2000:]
    assert "peaking_crossed_db" not in figures
    assert "passives did not move" in run.stdout


def shelf_free_bench(tmp_path, stage_input="Ein x vss in_p in_n 1", slow="40f"):
    """The testbench on stand-in stages without a shelf, each a gain into one slow pole."""
    blocks = STAND_INS.format(res=1.0, series=SERIES, shunt=SHUNT, cap=1e-18, follow="res_scale", slow=slow)
    blocks = blocks.replace("Ein x vss in_p in_n 1", stage_input)
    return run_on_stand_ins(BENCH, blocks, tmp_path)


def settling_ps(slow_farads):
    """2 % settling after the edge starts: the 15 ps ramp through the DC block and pads, then two stage poles."""
    block, pad, leg = 100e-9, 150.15e-15, 50.0
    stage_tau = (SERIES * SHUNT / (SERIES + SHUNT) + 1000.0) * slow_farads

    # states: block voltage, pad voltage, first and second stage pole
    a = np.array([
        [-1 / (leg * block), -1 / (leg * block), 0, 0],
        [-1 / (leg * pad), -2 / (leg * pad), 0, 0],
        [0, 1 / stage_tau, -1 / stage_tau, 0],
        [0, 0, 1 / stage_tau, -1 / stage_tau],
    ])
    b = np.array([[1 / (leg * block)], [1 / (leg * pad)], [0], [0]])
    system = signal.StateSpace(a, b, np.array([[0, 0, 0, 1]]), np.array([[0]]))
    time = np.arange(0.0, 1.5e-9, 1e-14)
    ramp = np.clip((time - 50e-12) / 15e-12, 0.0, 1.0)
    _, output, _ = signal.lsim(system, ramp, time)

    # band about the mean of the last 100 ps, as the bench takes it
    final = output[time >= 1.4e-9].mean()
    excess = np.abs(output - final) - 0.02 * final
    last = np.flatnonzero(excess > 0)[-1]
    exit_time = time[last] + (time[last + 1] - time[last]) * excess[last] / (excess[last] - excess[last + 1])
    return (exit_time - 50e-12) * 1e12


def test_settling_time_of_known_poles(tmp_path):
    print("stand-in stages with one 51 ps pole each behind the pads' 3.8 ps pole")
    run, figures = shelf_free_bench(tmp_path)
    expected = settling_ps(40e-15)
    print(f"settle_ps_code0: bench {figures.get('settle_ps_code0')}, expected {expected:.2f}")
    assert 200 < expected < 500
    assert figures["settle_ps_code0"] == pytest.approx(expected, abs=0.5), run.stdout[-2000:]
    assert figures["settle_ps_code15"] == pytest.approx(expected, abs=0.5)
    assert figures["unstable_codes"] == 0


def test_slow_poles_do_not_settle(tmp_path):
    print("stand-in stages with 2.6 ns poles, still moving at the end of the step")
    run, figures = shelf_free_bench(tmp_path, slow="2p")
    assert figures["settle_ps_code0"] > 1000, run.stdout[-2000:]
    assert figures["unstable_codes"] == 16


def test_stage_one_linearity_of_a_known_curve(tmp_path):
    print("stand-in stage inputs bend as 0.5 V tanh(v / 0.5 V)")
    run, figures = shelf_free_bench(tmp_path, stage_input="Bin x vss V = 0.5*tanh(v(in_p, in_n)/0.5)")
    drive = np.arange(-0.25, 0.25 + 1e-9, 0.005)
    output = 0.5 * np.tanh(drive / 0.5)
    slope = (output[51] - output[49]) / 0.01
    expected = 100 * np.max(np.abs(output - slope * drive)) / abs(slope * 0.25)
    print(f"linearity_error_pct: bench {figures.get('linearity_error_pct')}, expected {expected:.4f}")
    assert figures["linearity_error_pct"] == pytest.approx(expected, abs=0.05), run.stdout[-2000:]
