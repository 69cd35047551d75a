"""Path DAC testbench on stand-in blocks with known answers"""

from pathlib import Path

import numpy as np
import pytest
from standin import run_on_stand_ins

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "path_dac.sp"
LOAD = 360.0
CM = 0.46
UNIT = 1e-6
GAIN = 2.5
KNEE = 0.12

STAND_INS = """
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1

.subckt termination pad_p pad_n vdd vss
Rp pad_p vss 1k
Rn pad_n vss 1k
.ends termination

.subckt ctle in_p in_n out_p out_n code0 code1 code2 code3 mute vdd vss
Vcm cm vss {cm}
Rp cm out_p {load}
Rn cm out_n {load}
.ends ctle

.subckt limiting_amp in_p in_n zero scan out_p out_n vdd vss
Bp out_p vss V = 0.47 + 0.5 * {gain} * {knee} * tanh((v(in_p) - v(in_n)) / {knee})
Bn out_n vss V = 0.47 - 0.5 * {gain} * {knee} * tanh((v(in_p) - v(in_n)) / {knee})
.ends limiting_amp

.subckt path_dac p0 p1 p2 p3 p4 p5 p6 p7 out_p out_n vdd vss
Bsink_n out_n vss I = {unit} * ({sink_n})
Bsink_p out_p vss I = {unit} * ({sink_p})
.ends path_dac
"""


def sinks(weights):
    """Stand-in sink expressions: set bits 0..6 and a clear sign bit sink from out_n, plus a half step on out_p."""
    bit = [f"(v(p{index}) / v(vdd))" for index in range(8)]
    on_n = [f"{weights[index]:g} * {bit[index]}" for index in range(7)] + [f"{weights[7]:g} * (1 - {bit[7]})"]
    on_p = [f"{weights[index]:g} * (1 - {bit[index]})" for index in range(7)] + [f"{weights[7]:g} * {bit[7]}"]
    return " + ".join(on_n), " + ".join(on_p) + " + 1"


def expected(weights):
    """Slicer-input figures of the stand-ins, computed directly at every code."""
    outputs = []
    for code in range(-128, 128):
        bits = [(code >> index) & 1 for index in range(8)]
        sink_n = sum(weights[index] * bits[index] for index in range(7)) + weights[7] * (1 - bits[7])
        sink_p = sum(weights[index] * (1 - bits[index]) for index in range(7)) + weights[7] * bits[7] + 1
        vin = LOAD * UNIT * (sink_n - sink_p)
        outputs.append(GAIN * KNEE * np.tanh(vin / KNEE))
    out = np.array(outputs)
    lsb = (out[255] - out[0]) / 255
    steps = np.diff(out)
    return {
        "range_neg_mv": (out[0] - out[128]) * 1e3,
        "range_pos_mv": (out[255] - out[128]) * 1e3,
        "range_near_mv": min(out[128] - out[0], out[255] - out[128]) * 1e3,
        "lsb_mv": lsb * 1e3,
        "dnl_min_lsb": steps.min() / lsb - 1,
        "dnl_max_lsb": steps.max() / lsb - 1,
        "monotonic": float(steps.min() > 0),
        "dnl_carry_lsb": (out[128] - out[127]) / lsb - 1,
        "cm_shift_mv": -LOAD * UNIT * (sum(weights) + 1) / 2 * 1e3,
        "zero_offset_mv": out[128] * 1e3,
    }


def run_bench(tmp_path, weights):
    """The testbench's own analyses and measures, on the stand-in blocks."""
    sink_n, sink_p = sinks(weights)
    blocks = STAND_INS.format(cm=CM, load=LOAD, gain=GAIN, knee=KNEE, unit=UNIT, sink_n=sink_n, sink_p=sink_p)
    return run_on_stand_ins(BENCH, blocks, tmp_path)


@pytest.mark.parametrize("weights, near", [
    ([1, 2, 4, 8, 16, 32, 64, 128], "pos"),
    ([1, 2, 4, 8, 16, 32, 64, 124], "neg"),
    ([1, 2, 4, 8, 16.6, 32, 64, 128], "neg"),
], ids=["exact", "short sign bit", "long bit 4"])
def test_bench_figures_on_known_weights(tmp_path, weights, near):
    print(f"stand-in DAC with weights {weights} behind a tanh amplifier of gain {GAIN}")
    run, figures = run_bench(tmp_path, weights)
    want = expected(weights)
    assert "sweep_points" in figures, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["sweep_points"] == 256
    for name in ("range_neg_mv", "range_pos_mv", "range_near_mv", "lsb_mv", "zero_offset_mv", "cm_shift_mv"):
        print(f"{name}: bench {figures[name]:.5g}, expected {want[name]:.5g}")
        assert figures[name] == pytest.approx(want[name], abs=2e-3), name
    for name in ("dnl_min_lsb", "dnl_max_lsb", "dnl_carry_lsb"):
        print(f"{name}: bench {figures[name]:.4f}, expected {want[name]:.4f}")
        assert figures[name] == pytest.approx(want[name], abs=0.01), name
    assert figures["monotonic"] == want["monotonic"]
    assert figures["compose_error_mv"] < 0.01
    assert abs(figures["range_near_mv"]) == pytest.approx(abs(want[f"range_{near}_mv"]), abs=2e-3)


def test_bench_finds_a_major_carry_that_falls(tmp_path):
    print("a sign bit two units short makes the step from code -1 to 0 fall, so the DAC is not monotonic")
    weights = [1, 2, 4, 8, 16, 32, 64, 126]
    run, figures = run_bench(tmp_path, weights)
    want = expected(weights)
    assert figures["monotonic"] == 0 and want["monotonic"] == 0
    assert figures["dnl_carry_lsb"] < -1 and figures["dnl_min_lsb"] == pytest.approx(want["dnl_min_lsb"], abs=0.01)


def test_bench_fails_on_a_dac_with_no_current(tmp_path):
    print("with every weight zero the sweep has no span, and the bench must not print a passing range")
    run, figures = run_bench(tmp_path, [0] * 8)
    assert not figures.get("monotonic") and figures.get("range_near_mv", 0) < 1
