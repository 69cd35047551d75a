# Device table generator

import math

import numpy as np
import pytest

from angus import devtables
from angus.devtables import TableError

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.25
VGS = np.round(np.arange(0, 0.71, 0.01), 6)


def exponential_device(vgs):
    current = 1e-9 * np.exp(vgs / (SLOPE_FACTOR * THERMAL_VOLTAGE))
    return current, current / (SLOPE_FACTOR * THERMAL_VOLTAGE)


def square_law_device(vgs, threshold=0.25, gain_factor=4e-4):
    overdrive = vgs - threshold
    return gain_factor / 2 * overdrive ** 2, gain_factor * overdrive


def wrdata_text(names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# Derived quantities

def test_exponential_gm_id_is_inverse_slope():
    print("exponential device: gm/ID must be 1/(n UT)")
    current, gm = exponential_device(VGS)
    derived = devtables.derive(VGS, current, gm, gm / 30, np.full_like(VGS, 1e-16), nfin=4)
    assert derived["gm_id_per_v"] == pytest.approx(1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rel=1e-9)
    assert derived["id_per_fin_ua"] == pytest.approx(current / 4 * 1e6, rel=1e-9)
    assert derived["gain"] == pytest.approx(30, rel=1e-9)


def test_transit_frequency_uses_two_pi():
    print("gm 100 uS on 100/(2 pi) aF: fT must be 1000 GHz")
    derived = devtables.derive(np.array([0.4]), np.array([1e-5]), np.array([1e-4]),
                               np.array([1e-6]), np.array([1e-16 / (2 * math.pi)]), nfin=1)
    assert derived["ft_ghz"][0] == pytest.approx(1000, rel=1e-9)
    assert derived["cgg_per_fin_af"][0] == pytest.approx(100 / (2 * math.pi), rel=1e-9)


def test_square_law_reading_at_gm_id():
    print("square law: gm/ID 8 must sit at 0.25 V overdrive")
    vgs = VGS[VGS > 0.26]
    current, gm = square_law_device(vgs)
    gm_id = gm / current
    assert devtables.at_gm_id(gm_id, vgs, 8.0) == pytest.approx(0.5, abs=2e-3)
    assert devtables.at_gm_id(gm_id, current * 1e6, 8.0) == pytest.approx(12.5, rel=0.02)
    assert devtables.at_gm_id(gm_id, vgs, 16.0) == pytest.approx(0.375, abs=2e-3)


def test_gm_id_reading_ignores_flat_subthreshold_ripple():
    print("noisy plateau below threshold: the strong-inversion crossing is taken")
    gm_id = np.array([38.35, 38.32, 38.35, 38.30, 30.0, 20.0, 10.0, 5.0])
    vgs = np.arange(len(gm_id)) * 0.1
    assert devtables.at_gm_id(gm_id, vgs, 15.0) == pytest.approx(0.55, abs=1e-9)


def test_gm_id_out_of_range_raises():
    print("gm/ID outside the sweep must raise")
    gm_id = np.array([30.0, 20.0, 10.0])
    with pytest.raises(TableError):
        devtables.at_gm_id(gm_id, gm_id, 40.0)
    with pytest.raises(TableError):
        devtables.at_gm_id(gm_id, gm_id, 5.0)


def test_non_positive_current_raises():
    print("a negative drain current must raise")
    current, gm = exponential_device(VGS)
    current[3] = -current[3]
    with pytest.raises(TableError):
        devtables.derive(VGS, current, gm, gm, gm, nfin=1)


def test_gm_cross_check_catches_factor_of_two():
    print("gm against dID/dVGS: agreement, then a doubled gm")
    current, gm = exponential_device(VGS)
    assert devtables.gm_deviation(VGS, current, gm) < 0.02
    square_current, square_gm = square_law_device(VGS[30:])
    assert devtables.gm_deviation(VGS[30:], square_current, square_gm) < 0.02
    assert devtables.gm_deviation(VGS, current, 2 * gm) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("position", [50, 65])
def test_gm_cross_check_reports_worst_point(position):
    print(f"one bad gm point at index {position} must set the deviation")
    current, gm = exponential_device(VGS)
    gm = gm.copy()
    gm[position] *= 1.3
    assert devtables.gm_deviation(VGS, current, gm) == pytest.approx(0.3 / 1.3, abs=0.02)


# Parsing

NAMES = ["v(g)", "i(vd20)"]


def test_wrdata_parses_columns():
    print("wrdata text with two vectors")
    text = wrdata_text(NAMES, [(0.0, 0.0, -1e-9), (0.01, 0.01, -2e-9), (0.02, 0.02, -4e-9)])
    data = devtables.parse_wrdata(text, NAMES, rows=3)
    assert data["i(vd20)"] == pytest.approx([-1e-9, -2e-9, -4e-9])
    assert data["v(g)"] == pytest.approx([0.0, 0.01, 0.02])


@pytest.mark.parametrize("text", [
    "",
    wrdata_text(NAMES, [(0.0, 0.0, -1e-9), (0.01, 0.01, -2e-9)]),
    wrdata_text(["v(g)", "i(vd40)"], [(0.0, 0.0, 1.0), (0.01, 0.01, 1.0), (0.02, 0.02, 1.0)]),
    wrdata_text(NAMES, [(0.0, 0.0, -1e-9), (0.01, 0.01, -2e-9), (0.02, 0.02, -4e-9)]).replace("-4.00000000e-09", "-4.0e-0x"),
    wrdata_text(NAMES, [(0.0, 0.0, -1e-9), (0.01, 0.01, -2e-9), (0.02, 0.02, -4e-9)]).replace("-4.00000000e-09", "nan"),
    wrdata_text(NAMES, [(0.0, 0.0, -1e-9), (0.01, 0.01, -2e-9)]) + " 2.0e-02 2.0e-02\n",
], ids=["empty", "short sweep", "wrong vector", "garbled number", "nan", "short row"])
def test_wrdata_garbled_raises(text):
    print("a damaged sweep file must raise")
    with pytest.raises(TableError):
        devtables.parse_wrdata(text, NAMES, rows=3)


def test_printed_values_parse_and_missing_raise():
    print("printed check values, then a missing and a garbled one")
    log = "check_cgg_ac = 1.369140e-16\nfo4_rise            =  7.0655e-12 targ=  4.1e-11 trig=  3.4e-11\n"
    values = devtables.parse_prints(log, ["check_cgg_ac", "fo4_rise"])
    assert values == {"check_cgg_ac": pytest.approx(1.36914e-16), "fo4_rise": pytest.approx(7.0655e-12)}
    with pytest.raises(TableError):
        devtables.parse_prints(log, ["fo4_fall"])
    with pytest.raises(TableError):
        devtables.parse_prints("fo4_fall = failed\n", ["fo4_fall"])


def test_missing_sweep_file_raises(tmp_path, monkeypatch):
    print("ngspice log without sweep files must raise")
    monkeypatch.setattr(devtables, "RUN_DIR", tmp_path)
    monkeypatch.setattr(devtables, "run_ngspice", lambda *arguments: devtables.END_MARKER)
    with pytest.raises(TableError):
        devtables.sweep_device(devtables.CORNERS[0], "nmos_lvt")


def test_short_transient_raises(tmp_path, monkeypatch):
    print("a transient that stops early must raise")
    log = "fo4_rise = 7e-12\nfo4_fall = 6e-12\ntime_end = 1.5e-10\n"
    monkeypatch.setattr(devtables, "RUN_DIR", tmp_path)
    monkeypatch.setattr(devtables, "run_ngspice", lambda *arguments: log)
    with pytest.raises(TableError):
        devtables.fo4_delays(devtables.CORNERS[0], "lvt")


# Decks

def test_junction_rule_matches_conventions():
    print("eight fins: the device line of the circuit conventions")
    assert devtables.junctions(8) == "asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07"


def test_every_device_carries_junctions():
    print("every device line in the decks carries the junction areas")
    decks = [devtables.sweep_deck(devtables.CORNERS[1], "pmos_slvt"),
             devtables.fo4_deck(devtables.CORNERS[2], "rvt")]
    devices = [line for deck in decks for line in deck.splitlines() if line.startswith("N")]
    assert len(devices) == 5
    for line in devices:
        assert all(f"{name}=" in line for name in ("asej", "adej", "psej", "pdej"))


def test_pmos_sweep_runs_negative():
    print("pmos deck sweeps the gate below its source")
    deck = devtables.sweep_deck(devtables.CORNERS[0], "pmos_lvt")
    assert "dc vg 0 -0.7 -0.01" in deck
    assert "alter vd20 dc = -0.35" in deck
