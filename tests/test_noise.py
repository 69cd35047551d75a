"""Front-end noise tests"""

import math
import shutil

import numpy as np
import pytest

from angus import characterise, noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = noise.HIGH_FREQUENCY - noise.LOW_FREQUENCY

# Resistor front end with ideal gains of 2 and 3: a 2 kohm differential source
# and a 3 kohm termination, so the pads see 4kT x 720 ohm from the source and
# 4kT x 480 ohm from the termination.
RESISTOR_DECK = "\n".join([
    "* resistor front end",
    ".temp 27",
    "Vin in 0 dc 0 ac 1",
    "Etx_p tx_p 0 in 0 0.5",
    "Etx_n tx_n 0 in 0 -0.5",
    "Rsrc_p tx_p pad_p 1k",
    "Rsrc_n tx_n pad_n 1k",
    "Rterm pad_p pad_n 3k",
    "Ectle_p eq_p 0 pad_p 0 2",
    "Ectle_n eq_n 0 pad_n 0 2",
    "Ela_p sl_p 0 eq_p 0 3",
    "Ela_n sl_n 0 eq_n 0 3",
    *noise.analysis_lines(),
]) + "\n"
RESISTOR_BLOCKS = {"rsrc_p": noise.SOURCE, "rsrc_n": noise.SOURCE, "rterm": "termination"}
CURSOR_GAIN = 2.0


def thermal_rms(ohms):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms * BAND)


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    result = noise.run(RESISTOR_DECK, folder)
    return folder, result.log


@pytest.fixture
def copied_run(resistor_run, tmp_path):
    folder, log = resistor_run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    return copy, log


# Known answer

def test_resistor_front_end_gives_4ktr(resistor_run):
    print("a resistor front end must give 4kTR over the band, split between source and termination")
    folder, log = resistor_run
    found = noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)
    print(f"pad {found['pad_v_rms'] * 1e6:.3f} uV against {thermal_rms(480) * 1e6:.3f} uV")
    assert found["la_gain"] == pytest.approx(3.0, rel=1e-6)
    assert found["output_v_rms"] == pytest.approx(6 * thermal_rms(480), rel=0.01)
    assert found["pad_v_rms"] == pytest.approx(thermal_rms(480), rel=0.01)
    assert found["pad_density_v_rms"] == pytest.approx(thermal_rms(480), rel=0.01)
    assert found["source_pad_v_rms"] == pytest.approx(thermal_rms(720), rel=0.01)
    assert found["total_pad_v_rms"] == pytest.approx(thermal_rms(1200), rel=0.01)
    assert found["blocks_output_v_rms"]["termination"] == pytest.approx(6 * thermal_rms(480), rel=0.01)
    assert found["largest_block"] == "termination"
    assert found["band_hz"] == pytest.approx([noise.LOW_FREQUENCY, noise.HIGH_FREQUENCY])


def test_given_gains_refer_the_output(resistor_run):
    print("a given amplifier gain and main-cursor gain must divide the output noise")
    folder, log = resistor_run
    found = noise.figures(folder, log, 4.0, la_gain=1.5, blocks=RESISTOR_BLOCKS)
    assert found["la_gain"] == 1.5
    assert found["measured_la_gain"] == pytest.approx(3.0, rel=1e-6)
    assert found["pad_v_rms"] == pytest.approx(6 * thermal_rms(480) / 6.0, rel=0.01)
    assert found["pad_density_v_rms"] == pytest.approx(thermal_rms(480), rel=0.01)


@pytest.mark.parametrize("gain", [0.0, -1.7, float("nan"), None, "1.7", True])
def test_bad_cursor_gain_fails(resistor_run, gain):
    print(f"a main-cursor gain of {gain!r} must fail")
    folder, log = resistor_run
    with pytest.raises(noise.NoiseError, match="main-cursor gain"):
        noise.figures(folder, log, gain, blocks=RESISTOR_BLOCKS)


# Garbled and missing output

def test_missing_spectra_fail(copied_run):
    print("a run without its raw file must fail")
    folder, log = copied_run
    (folder / noise.SPECTRA).unlink()
    with pytest.raises(noise.NoiseError, match="cannot be read"):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


@pytest.mark.parametrize("cut", [1, 8, 800])
def test_truncated_spectra_fail(copied_run, cut):
    print(f"a raw file short by {cut} bytes must fail")
    folder, log = copied_run
    path = folder / noise.SPECTRA
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(noise.NoiseError, match="bytes"):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_wrong_point_count_fails(copied_run):
    print("a raw header whose point count disagrees with its body must fail")
    folder, log = copied_run
    path = folder / noise.SPECTRA
    data = path.read_bytes()
    path.write_bytes(data.replace(b"No. Points: 81", b"No. Points: 80", 1))
    assert path.read_bytes() != data
    with pytest.raises(noise.NoiseError):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_text_raw_file_fails(copied_run):
    print("a raw file in ASCII must fail rather than be read as numbers")
    folder, log = copied_run
    path = folder / noise.SPECTRA
    data = path.read_bytes()
    path.write_bytes(data[:data.find(b"Binary:\n")] + b"Values:\n 0 1.6e6\n")
    with pytest.raises(noise.NoiseError, match="not a binary raw file"):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_missing_transfer_fails(copied_run):
    print("a run without its AC transfer must fail")
    folder, log = copied_run
    (folder / noise.TRANSFER).unlink()
    with pytest.raises(noise.NoiseError):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_garbled_transfer_fails(copied_run):
    print("an AC transfer with a word among its numbers must fail")
    folder, log = copied_run
    path = folder / noise.TRANSFER
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_transfer_off_the_noise_grid_fails(copied_run):
    print("an AC transfer on other frequencies than the noise plot must fail")
    folder, log = copied_run
    path = folder / noise.TRANSFER
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(noise.NoiseError, match="frequencies"):
        noise.figures(folder, log, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


@pytest.mark.parametrize("edit", ["drop", "double", "word"])
def test_log_total_must_agree(copied_run, edit):
    print(f"ngspice's integrated total must be present and agree ({edit})")
    folder, log = copied_run
    value = float(log.split("onoise_total = ")[1].split()[0])
    replacement = {"drop": "", "double": f"onoise_total = {2 * value:e}", "word": "onoise_total = nan?"}[edit]
    changed = log.replace(f"onoise_total = {log.split('onoise_total = ')[1].split()[0]}", replacement)
    assert changed != log
    with pytest.raises(noise.NoiseError, match="onoise_total|integrates"):
        noise.figures(folder, changed, CURSOR_GAIN, blocks=RESISTOR_BLOCKS)


def test_klu_run_fails():
    print("a log that names KLU, or no solver, must fail")
    with pytest.raises(noise.NoiseError, match="KLU"):
        noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n")
    with pytest.raises(noise.NoiseError, match="solver"):
        noise.check_solver("No. of Data Rows : 81\n")
    noise.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")


def test_unknown_device_fails(resistor_run):
    print("a device of no known block must fail rather than drop out of the sum")
    folder, log = resistor_run
    blocks = {"rsrc_p": noise.SOURCE, "rsrc_n": noise.SOURCE}
    with pytest.raises(noise.NoiseError, match="rterm"):
        noise.figures(folder, log, CURSOR_GAIN, blocks=blocks)


def test_devices_must_add_to_the_total():
    print("device spectra that do not add up to the total must fail")
    names = ["frequency", "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"]
    frequency = np.logspace(math.log10(noise.LOW_FREQUENCY), math.log10(noise.HIGH_FREQUENCY), 5)
    values = np.column_stack([frequency, np.full(5, 3e-9), np.full(5, 3e-9), np.full(5, 3e-9)])
    _, devices, total = noise.device_spectra(names, values)
    assert list(devices) == ["r1"]
    assert devices["r1"] == pytest.approx(total)
    values[2, 3] = 4e-9
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_spectra(names, values)
    with pytest.raises(noise.NoiseError, match="no device"):
        noise.device_spectra(["frequency", "onoise_spectrum"], values[:, [0, 3]])


def test_band_short_of_16_ghz_fails():
    print("a noise plot that stops below 16 GHz must fail")
    frequency = np.logspace(6, math.log10(1.58e10), 5)
    values = np.column_stack([frequency, np.full(5, 3e-9), np.full(5, 3e-9), np.full(5, 3e-9)])
    with pytest.raises(noise.NoiseError, match="spans"):
        noise.device_spectra(["frequency", "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"], values)


# Integration and the largest share

def test_white_and_flicker_integrals():
    print("white, 1/f and f^2 densities must integrate exactly, in either order of the points")
    frequency = np.logspace(6, 10, 41)
    for density, exact in [(np.full(41, 2e-18), 2e-18 * (1e10 - 1e6)),
                           (1e-12 / frequency, 1e-12 * math.log(1e4)),
                           (1e-36 * frequency ** 2, 1e-36 * (1e30 - 1e18) / 3)]:
        forward = noise.integrate(frequency, density)
        backward = noise.integrate(frequency[::-1], density[::-1])
        assert forward == pytest.approx(exact, rel=1e-9)
        assert backward == pytest.approx(exact, rel=1e-9)


def test_unequal_spectra_in_both_orders():
    print("two unequal spectra must integrate to their own values and rank the same in either order")
    frequency = np.array([1e6, 1e8, 1e10])
    low = np.array([1e-18, 1e-18, 1e-18])
    high = np.array([1e-18, 4e-18, 9e-18])
    low_v2, high_v2 = noise.integrate(frequency, low), noise.integrate(frequency, high)
    assert high_v2 > 2 * low_v2
    assert noise.integrate(frequency, low + high) == pytest.approx(low_v2 + high_v2, rel=0.05)
    for order in (["ctle", "limiting_amp"], ["limiting_amp", "ctle"]):
        spectra = {"ctle": high, "limiting_amp": low}
        ranked = {name: noise.rms(frequency, spectra[name]) for name in order}
        assert noise.largest(ranked) == "ctle"
    devices = {"n.xla.n1p": low, "n.xctle.xstage1.nin_p": high}
    for order in (list(devices), list(devices)[::-1]):
        blocks = noise.block_spectra({name: devices[name] for name in order})
        assert np.array_equal(blocks["ctle"], high) and np.array_equal(blocks["limiting_amp"], low)


@pytest.mark.parametrize("frequency, density", [
    ([1e6], [1e-18]),
    ([1e6, 1e7], [1e-18]),
    ([1e6, 1e6], [1e-18, 1e-18]),
    ([1e6, 1e7], [1e-18, -1e-18]),
    ([0.0, 1e7], [1e-18, 1e-18]),
    ([1e6, 1e7], [1e-18, float("nan")]),
], ids=["one point", "short density", "repeated", "negative", "zero frequency", "nan"])
def test_bad_spectra_fail(frequency, density):
    print("a spectrum that cannot be integrated must fail")
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequency, density)


def test_largest_of_nothing_fails():
    print("ranking no block must fail")
    with pytest.raises(noise.NoiseError):
        noise.largest({})


def test_instances():
    print("every device must map to its top-level instance")
    assert noise.instance("n.xctle.xstage1.nin_p") == "xctle"
    assert noise.instance("r.xchannel.r7") == "xchannel"
    assert noise.instance("rtx_p") == "rtx_p"
    assert noise.instance("n.xla.n1p") == "xla"


# Deck

def test_deck_sets_the_code_bits_and_no_klu(tmp_path):
    print("code 13 must set bits 0, 2 and 3, and the deck must leave the solver at its default")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = noise.noise_deck(header, netlist, 13)
    assert "Vcode0 code0 0 {vdd}" in text and "Vcode1 code1 0 0" in text
    assert "Vcode2 code2 0 {vdd}" in text and "Vcode3 code3 0 {vdd}" in text
    assert "klu" not in text.lower()
    assert f"noise v(sl_p, sl_n) Vin dec {noise.POINTS_PER_DECADE} 1.6e+06 1.6e+10 1" in text
    assert "Xpath 0 0 0 0 0 0 0 0 eq_p eq_n vdd 0 path_dac" in text
    assert "Xla eq_p eq_n 0 0 sl_p sl_n vdd 0 limiting_amp" in text


@pytest.mark.parametrize("code", [-1, 16, 3.0, True])
def test_bad_code_fails(tmp_path, code):
    print(f"CTLE code {code!r} must fail before any run")
    corner = characterise.named_corner("tt")
    with pytest.raises(noise.NoiseError, match="CTLE code"):
        noise.pad_noise(corner, tmp_path / "h", tmp_path / "n", tmp_path, code, 1.7)


def test_front_end_runs_at_tt(tmp_path):
    print("the front end at tt, code 13, must run and give a receiver noise between 0.1 and 10 mV at the pads")
    corner, folder, header, netlist = characterise.bench_setting("noise", "tt", tmp_path)
    found = noise.pad_noise(corner, header, netlist, folder / "run", 13, 1.7)
    print(f"pad {found['pad_v_rms'] * 1e3:.3f} mV, {found['cpu_s']:.1f} CPU s")
    assert 1e-4 < found["pad_v_rms"] < 1e-2
    assert set(found["blocks_output_v_rms"]) == {noise.SOURCE, "termination", "ctle", "path_dac",
                                                 "limiting_amp", "slicers"}
    assert found["la_gain"] == pytest.approx(found["measured_la_gain"])
    summed = math.sqrt(sum(value ** 2 for value in found["blocks_output_v_rms"].values()))
    assert summed == pytest.approx(found["total_output_v_rms"], rel=0.01)
