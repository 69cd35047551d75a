"""Channel model tests"""

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from angus import channel, ngspice

CHANNEL = channel.ROOT / "bench" / "channel.sp"

# tolerances
SDD21_DB = 0.1          # ladder against equations, DC to 16 GHz
SCC21_DB = 0.3
LOSS_WINDOW_DB = 0.3    # around 14 dB at 8 GHz
LOSS_AGREEMENT_DB = 0.05
PEAK_RELATIVE = 0.01
PEAK_TIME = 1e-12
EQUATION_PEAK_TIME = 2e-12


@pytest.fixture(scope="module")
def trace():
    return replace(channel.TRACE, length=round(channel.fit_length(), 5))


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    print("\nrunning ngspice AC on bench/channel.sp", flush=True)
    return channel.simulate_ac(CHANNEL, tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    print("\nrunning ngspice transient of a one-UI pulse", flush=True)
    return channel.simulate_pulse(CHANNEL, tmp_path_factory.mktemp("pulse"))


def header_number(label):
    text = CHANNEL.read_text()
    match = re.search(rf"^\* {label}: (-?[0-9.]+)", text, re.MULTILINE)
    if not match:
        raise AssertionError(f"bench/channel.sp states no {label}")
    return float(match.group(1))


def peak(time, volts):
    index = int(np.argmax(np.abs(volts)))
    return volts[index], time[index]


# Equations and inverse FFT on known answers

def test_lossless_matched_line_is_a_pure_delay():
    line = replace(channel.TRACE, length=0.1, resistivity=1e-20, loss_tangent=1e-12, z_even=50.0)
    frequency = np.array([1e9, 5e9])
    response = channel.s21(channel.line_abcd(channel.series_impedance(frequency, line, "odd"),
                                             channel.shunt_admittance(frequency, line, "odd"), 0.1))
    delay = 0.1 * math.sqrt(4.2) / channel.LIGHT_SPEED
    print(f"lossless line: |S21| {np.abs(response)}", flush=True)
    assert np.allclose(np.abs(response), 1.0, atol=2e-3)
    assert np.allclose(np.angle(response * np.exp(2j * math.pi * frequency * delay)), 0.0, atol=0.05)


def test_dc_transmission_from_resistance(trace):
    resistance = sum(channel.dc_resistance(line) * line.length for line in (trace, channel.CONNECTOR))
    expected = 2 * channel.Z_REF / (2 * channel.Z_REF + resistance)
    assert channel.equation_s21([0.0], "odd", trace)[0].real == pytest.approx(expected, rel=1e-9)


def test_inverse_fft_of_flat_s21_is_half_the_pulse():
    frequency = np.arange(3201) * channel.AC_STEP
    time = np.arange(0, 1e-9, 0.5e-12)
    delay = 200e-12
    output = channel.pulse_from_s21(frequency, np.exp(-2j * math.pi * frequency * delay), time)
    value, at = peak(time, output)
    middle = channel.PULSE_START + delay + (channel.UI + channel.PULSE_EDGE) / 2
    print(f"flat S21: peak {value:.4f} V at {at * 1e12:.1f} ps", flush=True)
    # the 80 GHz band edge leaves a Gibbs overshoot of about 2 %
    assert value == pytest.approx(channel.PULSE_AMPLITUDE / 2, rel=0.03)
    assert np.interp(middle, time, output) == pytest.approx(channel.PULSE_AMPLITUDE / 2, rel=0.01)
    assert abs(np.interp(channel.PULSE_START + delay - 20e-12, time, output)) < 0.01
    assert abs(np.interp(middle + channel.UI, time, output)) < 0.01


def test_inverse_fft_rejects_a_grid_without_dc():
    frequency = (np.arange(100) + 1) * channel.AC_STEP
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(frequency, np.ones(100), np.arange(10) * 1e-12)


# ngspice ladder against the equations

def test_sdd21_follows_equations(ac, trace):
    frequency, sdd21, _ = ac
    band = frequency <= channel.BAND_TOP
    error = channel.db(sdd21[band]) - channel.db(channel.equation_s21(frequency[band], "odd", trace))
    worst = int(np.argmax(np.abs(error)))
    print(f"Sdd21: worst error {error[worst]:+.3f} dB at {frequency[band][worst] / 1e9:.3f} GHz", flush=True)
    assert np.max(np.abs(error)) <= SDD21_DB


def test_loss_at_8ghz(ac, trace):
    frequency, sdd21, _ = ac
    index = int(np.argmin(np.abs(frequency - channel.TARGET_FREQUENCY)))
    assert frequency[index] == channel.TARGET_FREQUENCY
    simulated = -channel.db(sdd21[index])
    equations = -channel.db(channel.equation_s21([channel.TARGET_FREQUENCY], "odd", trace))[0]
    print(f"loss at 8 GHz: equations {equations:.3f} dB, ngspice {simulated:.3f} dB", flush=True)
    assert abs(equations - channel.TARGET_LOSS_DB) <= LOSS_WINDOW_DB
    assert abs(simulated - channel.TARGET_LOSS_DB) <= LOSS_WINDOW_DB
    assert abs(simulated - equations) <= LOSS_AGREEMENT_DB


def test_scc21_follows_equations(ac, trace):
    frequency, _, scc21 = ac
    band = frequency <= channel.BAND_TOP
    error = channel.db(scc21[band]) - channel.db(channel.equation_s21(frequency[band], "even", trace))
    print(f"Scc21: worst error {np.max(np.abs(error)):.3f} dB", flush=True)
    assert np.max(np.abs(error)) <= SCC21_DB


def test_stated_dc_resistance(ac, trace):
    _, sdd21, _ = ac
    simulated = 2 * (2 * channel.Z_REF / sdd21[0].real - 2 * channel.Z_REF)
    physical = 2 * sum(channel.dc_resistance(line) * line.length for line in (trace, channel.CONNECTOR))
    stated = header_number("differential DC resistance")
    print(f"differential DC resistance: ngspice {simulated:.3f}, wires {physical:.3f}, "
          f"stated {stated:.2f} ohm", flush=True)
    assert simulated == pytest.approx(physical, rel=0.002)
    assert stated == pytest.approx(physical, abs=0.006)


# Pulse response against the inverse FFT of S21

def test_pulse_matches_inverse_fft(ac, pulse):
    frequency, sdd21, _ = ac
    time, simulated = pulse
    value, at = peak(time, simulated)
    expected, expected_at = peak(time, channel.pulse_from_s21(frequency, sdd21, time))
    print(f"pulse peak: transient {value * 1e3:.2f} mV at {at * 1e12:.1f} ps, "
          f"inverse FFT {expected * 1e3:.2f} mV at {expected_at * 1e12:.1f} ps", flush=True)
    assert value == pytest.approx(expected, rel=PEAK_RELATIVE)
    assert abs(at - expected_at) <= PEAK_TIME


def test_pulse_matches_equations(pulse, trace):
    time, simulated = pulse
    frequency = np.arange(int(round(channel.AC_TOP / channel.AC_STEP)) + 1) * channel.AC_STEP
    value, at = peak(time, simulated)
    expected, expected_at = peak(time, channel.pulse_from_s21(frequency, channel.equation_s21(frequency, "odd", trace),
                                                             time))
    print(f"pulse peak: transient {value * 1e3:.2f} mV at {at * 1e12:.1f} ps, "
          f"equations {expected * 1e3:.2f} mV at {expected_at * 1e12:.1f} ps", flush=True)
    assert value == pytest.approx(expected, rel=PEAK_RELATIVE)
    assert abs(at - expected_at) <= EQUATION_PEAK_TIME


# Missing or garbled ngspice output

def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_table(tmp_path / "ac.txt", 8)


def test_garbled_output_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("0 1 0 1 0 1 0 1\n2.5e7 0.9 -0.1 nan-ish 0 1 0 1\n")
    with pytest.raises(channel.ChannelError):
        channel.read_table(path, 8)
    path.write_text("0 1 0 1 0 1 0 1\n2.5e7 0.9 -0.1 0.8\n")
    with pytest.raises(channel.ChannelError):
        channel.read_table(path, 8)


def test_broken_deck_raises(tmp_path):
    deck = "broken channel deck\nV1 a 0 dc 1\nR1 a 0 {missing}\n.control\nop\necho \"op finished\"\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        channel.run_ngspice(deck, tmp_path, "op")
