"""Clocked sampling tests"""

import numpy as np
import pytest

from angus.compare import AlignmentError, compare
from angus.prbs import prbs7
from angus.sampling import SamplingError, crossings, sample_bits, serial_from_words

VDD = 0.7
PERIOD = 125e-12
FIRST_RISE = 100e-12
EDGE = 15e-12


def square_clock(time):
    """An 8 GHz clock with 15 ps edges, rising at 100 ps + k * 125 ps."""
    phase = np.mod(time - FIRST_RISE + EDGE / 2, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    wave = VDD * (rise - fall)
    wave[time < FIRST_RISE - EDGE / 2] = 0
    return wave


def data_wave(time, bits, first_change):
    """Bit j holds from first_change + j * PERIOD, with 10 ps ramps centred on each change."""
    changes = first_change + np.arange(len(bits)) * PERIOD
    levels = np.zeros_like(time)
    previous = 0
    for change, bit in zip(changes, bits):
        step = (int(bit) - previous) * VDD
        levels += step * np.clip((time - change + 5e-12) / 10e-12, 0, 1)
        previous = int(bit)
    return levels


def test_crossings_of_known_clock():
    time = np.arange(0, 1e-9, 0.25e-12)
    rising = crossings(time, square_clock(time), VDD / 2, "rising")
    falling = crossings(time, square_clock(time), VDD / 2, "falling")
    assert np.allclose(rising, FIRST_RISE + np.arange(rising.size) * PERIOD, atol=0.01e-12)
    assert np.allclose(falling, FIRST_RISE + PERIOD / 2 + np.arange(falling.size) * PERIOD, atol=0.01e-12)
    assert rising.size == 8
    print(f"{rising.size} rising and {falling.size} falling crossings at the expected times")


def test_rising_edge_reads_pattern_and_falling_edge_is_caught():
    bits = prbs7(40)
    time = np.arange(0, 40 * PERIOD + 200e-12, 0.25e-12)
    clock = square_clock(time)

    # data changes 82.5 ps after each rising edge, so a read 20 ps after a falling edge sits on it
    data = data_wave(time, bits, FIRST_RISE - PERIOD + 82.5e-12)
    read = sample_bits(time, clock, {"d": data}, VDD, 20e-12, "rising")["d"]
    assert read[:39].tolist() == bits[:39].tolist()
    print("rising edges read the pattern exactly")

    with pytest.raises(SamplingError, match="within"):
        sample_bits(time, clock, data, VDD, 20e-12, "falling")
    wrong = sample_bits(time, clock, data, VDD, 20e-12, "falling", guard=0)
    assert wrong[:39].tolist() != bits[:39].tolist()
    print("falling edges raise at the guard and read other bits without it")


def test_after_skips_early_edges():
    bits = prbs7(20)
    time = np.arange(0, 20 * PERIOD + 200e-12, 0.25e-12)
    data = data_wave(time, bits, FIRST_RISE - PERIOD + 82.5e-12)
    read = sample_bits(time, square_clock(time), data, VDD, 20e-12, after=FIRST_RISE + 3 * PERIOD - 1e-12)
    assert read[:10].tolist() == bits[3:13].tolist()
    print("edges before 'after' are skipped")


def test_word_order():
    words = np.array([[1, 0, 1, 0, 0, 0, 1, 1],
                      [0, 1, 1, 1, 1, 0, 0, 0]])
    assert serial_from_words(words).tolist() == [1, 0, 0, 0, 1, 1, 0, 1,
                                                 0, 1, 1, 0, 1, 0, 1, 0]
    print("dout0 dout4 dout1 dout5 dout2 dout6 dout3 dout7 per word")


def test_swapped_even_and_odd_fail_the_comparison():
    stream = prbs7(160, seed=0x2B)
    words = np.empty((20, 8), dtype=np.uint8)
    words[:, 0:4] = stream.reshape(20, 8)[:, 0::2]
    words[:, 4:8] = stream.reshape(20, 8)[:, 1::2]
    assert np.array_equal(serial_from_words(words), stream)
    assert compare(serial_from_words(words)).errors == 0
    print("even and odd nibbles rebuild the stream with no errors")

    swapped = words[:, [4, 5, 6, 7, 0, 1, 2, 3]]
    with pytest.raises(AlignmentError):
        compare(serial_from_words(swapped))
    reversed_nibbles = words[:, [3, 2, 1, 0, 7, 6, 5, 4]]
    with pytest.raises(AlignmentError):
        compare(serial_from_words(reversed_nibbles))
    print("swapped even/odd and newest-first nibbles both fail the comparison")


@pytest.mark.parametrize("words", [np.zeros((0, 8)), np.zeros((3, 7)), np.full((2, 8), 2)])
def test_bad_words_raise(words):
    with pytest.raises(SamplingError):
        serial_from_words(words)
    print(f"words of shape {words.shape} refused")


def test_missing_clock_edges_raise():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(SamplingError, match="no rising edge"):
        sample_bits(time, np.zeros_like(time), np.zeros_like(time), VDD, 20e-12)
    with pytest.raises(SamplingError):
        sample_bits(time, square_clock(time), np.zeros(5), VDD, 20e-12)
    print("a flat clock and a short data waveform raise")
