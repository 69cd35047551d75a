"""Front-end noise"""

import argparse
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

from angus import characterise, model, ngspice
from angus.lanesim import bits_of

# The band spans whole decades. ngspice's noise analysis steps by a fixed ratio
# from the bottom and stops short of a top that lies off that grid, while its
# AC analysis spreads the points to land on the top, so the two share their
# frequencies only when the band is whole decades.
LOW_FREQUENCY = 1.6e6
HIGH_FREQUENCY = 16e9
POINTS_PER_DECADE = 20
CODES = 16

# The per-device spectra must add up to ngspice's own total, and the power-law
# integration must agree with ngspice's integrated total.
SUM_TOLERANCE = 1e-3
TOTAL_TOLERANCE = 0.01

# blocks by top-level instance
SOURCE = "source"
BLOCKS = {
    "rtx_p": SOURCE,
    "rtx_n": SOURCE,
    "xchannel": SOURCE,
    "xterm": "termination",
    "xctle": "ctle",
    "xpath": "path_dac",
    "xla": "limiting_amp",
    "xeven": "slicers",
    "xodd": "slicers",
    "xbuf_i_p": "slicers",
    "xbuf_i_n": "slicers",
    "rsrc_ck_i_p": "slicers",
    "rsrc_ck_i_n": "slicers",
}

SPECTRA = "noise.raw"
TRANSFER = "transfer.txt"
MARKER = "noise_complete"
TRANSFER_NAMES = characterise.AC_NAMES


class NoiseError(RuntimeError):
    """A noise run that failed or whose output cannot be used."""


# Decks

def analysis_lines(output=("sl_p", "sl_n"), source="Vin"):
    """Control block: the noise spectra of every device, ngspice's own total, and the AC transfer."""
    grid = f"dec {POINTS_PER_DECADE} {LOW_FREQUENCY:g} {HIGH_FREQUENCY:g}"
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=binary",
        f"noise v({output[0]}, {output[1]}) {source} {grid} 1",
        "setplot noise1",
        f"write {SPECTRA}",
        "setplot noise2",
        "print onoise_total",
        f"ac {grid}",
        "let pad = v(pad_p) - v(pad_n)",
        "let ctle = v(eq_p) - v(eq_n)",
        "let slicer = v(sl_p) - v(sl_n)",
        f"wrdata {TRANSFER} {' '.join(TRANSFER_NAMES[1:])}",
        f"echo {MARKER}",
        ".endc",
        ".end",
    ]


def noise_deck(header, netlist, code):
    """The characterisation's front end at one CTLE code, driven by a noiseless 1 V differential source.

    The transmitter's 2 x 50 ohm, the DC blocks, the pads and the channel stay
    in the deck, so that the termination sees the impedance it sees in the
    lane. The matrix solver is left at ngspice's default, because KLU breaks
    the noise analysis.
    """
    lines = [
        "* Angus front-end noise",
        *characterise.includes(header, netlist, channel=True),
        "",
        "* noiseless differential drive, 1 V open circuit",
        "Vin in 0 dc 0 ac 1",
        "Etx_p tx_p 0 in 0 0.5",
        "Etx_n tx_n 0 in 0 -0.5",
        *characterise.front_end([f"Vcode{bit} code{bit} 0 {'{vdd}' if value else 0}"
                                 for bit, value in enumerate(bits_of(code, 4))]),
        *characterise.OPERATING_POINT,
        *analysis_lines(),
    ]
    return "\n".join(lines) + "\n"


def run(text, folder, name="noise"):
    """Run a noise deck in folder and check that it used the sparse solver."""
    try:
        result = ngspice.run_text(text, folder, name, marker=MARKER)
    except ngspice.NgspiceError as error:
        raise NoiseError(f"noise: {error}") from None
    check_solver(result.log)
    return result


def check_solver(log):
    solvers = re.findall(r"^\s*Using (.+?) as Direct Linear Solver", log, re.MULTILINE)
    if not solvers:
        raise NoiseError("noise: the log does not name the linear solver")
    if any("KLU" in solver.upper() for solver in solvers):
        raise NoiseError("noise: the run used KLU, which breaks the noise analysis")


# Reading the output

def read_raw(path):
    """Names and values of a binary ngspice raw file of real vectors, as (names, points x names)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"noise: {path} cannot be read: {error}") from None
    split = data.find(b"Binary:\n")
    if split < 0:
        raise NoiseError(f"noise: {path} is not a binary raw file")
    header = data[:split].decode(errors="replace")
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", header, re.MULTILINE))
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"noise: {path} does not hold real vectors")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"noise: {path} gives no count of vectors or points") from None
    names = re.findall(r"^\t(\d+)\t(\S+)\t", header.split("Variables:", 1)[-1], re.MULTILINE)
    if [int(index) for index, _ in names] != list(range(count)):
        raise NoiseError(f"noise: {path} lists {len(names)} vectors, expected {count}")
    body = data[split + len(b"Binary:\n"):]
    if count < 2 or points < 2 or len(body) != 8 * count * points:
        raise NoiseError(f"noise: {path} holds {len(body)} bytes, not {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"noise: {path} holds a NaN")
    return [name for _, name in names], values


def device_spectra(names, values, band=None):
    """Frequency, each device's output noise power density (V^2/Hz) and the total's, from the noise plot.

    A device's own vector is the one whose name is the stem of its
    components' (onoise_r1 beside onoise_r1_thermal).
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError("noise: the noise plot has no frequency or onoise_spectrum vector")
    band = (LOW_FREQUENCY, HIGH_FREQUENCY) if band is None else band
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("noise: the noise plot's frequencies do not rise from above zero")
    if abs(frequency[-1] / band[1] - 1) > 1e-6 or abs(frequency[0] / band[0] - 1) > 1e-6:
        raise NoiseError(f"noise: the noise plot spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {band[0]:g} to {band[1]:g} Hz")
    total = values[:, names.index("onoise_spectrum")] ** 2
    stems = [name[len("onoise_"):] for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    heads = {stem[:index] for stem in stems for index, letter in enumerate(stem) if letter == "_"}
    column = {name: index for index, name in enumerate(names)}
    devices = {stem: values[:, column["onoise_" + stem]] ** 2 for stem in stems if stem in heads}
    if not devices:
        raise NoiseError("noise: the noise plot lists no device, so it was run without pts_per_summary")
    summed = np.sum(list(devices.values()), axis=0)
    error = np.max(np.abs(summed - total) / total)
    if error > SUM_TOLERANCE:
        raise NoiseError(f"noise: the devices' spectra add up to the total only within {error:.2%}")
    return frequency, devices, total


def instance(device):
    """Top-level instance of a device: the first x name in its path, else the device itself."""
    parts = device.split(".")
    for part in parts:
        if part.startswith("x"):
            return part
    return parts[-1]


def block_spectra(devices, blocks=None):
    """Output noise power density of each block, summed over its devices."""
    blocks = BLOCKS if blocks is None else blocks
    spectra = {}
    for device, power in devices.items():
        top = instance(device)
        if top not in blocks:
            raise NoiseError(f"noise: device {device} belongs to no known block")
        spectra[blocks[top]] = spectra.get(blocks[top], 0.0) + power
    return spectra


def integrate(frequency, power):
    """Integral of a power density over frequency, power law between points as ngspice takes it.

    Returns V^2. Either order of the points gives the same result.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("noise: a spectrum needs at least two points, one density at each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise NoiseError("noise: a spectrum holds a NaN")
    if np.any(power < 0) or np.any(frequency <= 0):
        raise NoiseError("noise: a spectrum holds a negative density or frequency")
    order = np.argsort(frequency)
    frequency, power = frequency[order], power[order]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise: a spectrum repeats a frequency")

    # integrate each step as a power law, or as a trapezoid where a density is zero
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        ratio = f1 / f0
        exponent = math.log(s1 / s0) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def rms(frequency, power):
    return math.sqrt(integrate(frequency, power))


def largest(values):
    """Name of the largest of a dict of values."""
    if not values:
        raise NoiseError("noise: no block to rank")
    return max(values, key=lambda name: values[name])


def ngspice_total(log):
    match = re.search(r"^onoise_total = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise NoiseError("noise: the log holds no onoise_total")
    try:
        return float(match.group(1))
    except ValueError:
        raise NoiseError(f"noise: onoise_total = {match.group(1)} is not a number") from None


def read_transfer(path, frequency):
    """Pad, CTLE-output and amplifier-output responses on the noise plot's frequencies."""
    try:
        table = characterise.read_table(path, TRANSFER_NAMES)
    except characterise.CharacterisationError as error:
        raise NoiseError(f"noise: {error}") from None
    if table["frequency"].shape != frequency.shape or \
            np.max(np.abs(table["frequency"] / frequency - 1)) > 1e-6:
        raise NoiseError(f"noise: {path} is not on the noise plot's frequencies")
    return {signal: table[f"real({signal})"] + 1j * table[f"imag({signal})"] for signal in characterise.SIGNALS}


# Figures

def positive(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
            and value > 0)


def figures(folder, log, main_cursor_gain, la_gain=None, blocks=None):
    """Noise figures of a finished run in folder, volts rms over the analysis band.

    The receiver's figures leave out the source block. The pad-referred
    figures divide the output noise by the amplifier's gain times the
    main-cursor gain, as the model carries pad noise forward. The density
    figure instead refers the output density to the pads at each frequency.
    """
    if not positive(main_cursor_gain):
        raise NoiseError(f"noise: the main-cursor gain {main_cursor_gain!r} is not a positive number")
    folder = Path(folder)
    frequency, devices, total = device_spectra(*read_raw(folder / SPECTRA))
    spectra = block_spectra(devices, blocks)

    # compare the integration with ngspice's own
    integrated = rms(frequency, total)
    reported = ngspice_total(log)
    if not math.isfinite(reported) or abs(integrated - reported) > TOTAL_TOLERANCE * reported:
        raise NoiseError(f"noise: the output noise integrates to {integrated:.4g} V here and to "
                         f"{reported:.4g} V in ngspice")

    # find the amplifier's gain at the lowest frequency
    transfer = read_transfer(folder / TRANSFER, frequency)
    try:
        measured = characterise.dc_limit(transfer["slicer"][0] / transfer["ctle"][0], frequency[0])
    except characterise.CharacterisationError as error:
        raise NoiseError(f"noise: amplifier gain, {error}") from None
    if la_gain is None:
        la_gain = measured
    if not positive(la_gain):
        raise NoiseError(f"noise: the amplifier's gain {la_gain!r} is not a positive number")

    # split the receiver from the source
    receiver = sum((power for block, power in spectra.items() if block != SOURCE), np.zeros_like(total))
    source = spectra.get(SOURCE, np.zeros_like(total))
    path_gain = la_gain * main_cursor_gain
    output = rms(frequency, receiver)
    referred = receiver / np.abs(transfer["slicer"] / transfer["pad"]) ** 2
    block_rms = {block: rms(frequency, power) for block, power in sorted(spectra.items())}
    receiver_blocks = {block: value for block, value in block_rms.items() if block != SOURCE}
    return {
        "band_hz": [float(frequency[0]), float(frequency[-1])],
        "main_cursor_gain": float(main_cursor_gain),
        "la_gain": float(la_gain),
        "measured_la_gain": float(measured),
        "output_v_rms": output,
        "pad_v_rms": output / path_gain,
        "pad_density_v_rms": rms(frequency, referred),
        "source_output_v_rms": rms(frequency, source),
        "source_pad_v_rms": rms(frequency, source) / path_gain,
        "total_output_v_rms": integrated,
        "total_pad_v_rms": integrated / path_gain,
        "blocks_output_v_rms": block_rms,
        "largest_block": largest(receiver_blocks),
    }


def pad_noise(corner, header, netlist, folder, code, main_cursor_gain, la_gain=None):
    """Receiver noise at one CTLE code from one noise run in folder, as a dict of figures in volts rms.

    la_gain defaults to the amplifier's gain in the same run, at the lowest
    frequency of the band.
    """
    if not (isinstance(code, numbers.Integral) and not isinstance(code, bool) and 0 <= code < CODES):
        raise NoiseError(f"noise: CTLE code {code!r} is not 0 to {CODES - 1}")
    folder = Path(folder).resolve()
    print(f"noise: {corner.name}, CTLE code {code}, in {folder}", flush=True)
    result = run(noise_deck(header, netlist, code), folder)
    found = figures(folder, result.log, main_cursor_gain, la_gain)
    return {"corner": corner.name, "code": int(code), **found, "cpu_s": result.cpu_s}


def cursor_gain(header, netlist, folder, code):
    """Main-cursor gain at one code from its AC pulses, as the model takes it from a characterisation."""
    codes = sorted({*characterise.DC_CODES, code})
    deck = characterise.ac_deck(header, netlist, codes)
    try:
        runs = characterise.run_decks(folder, [("ac_op", characterise.operating_point_deck(deck, "ac_op"))])
        runs.update(characterise.run_decks(folder, [("ac", characterise.seeded_deck(deck, runs["ac_op"].log))]))
        pulse, _, _ = characterise.pulses(Path(folder) / "ac", codes=[code])
        gain = model.main_cursor_gain(pulse["time"], pulse["pad"][0], pulse["ctle"][0],
                                      model.best_phase(pulse["time"], pulse["ctle"][0]))
    except (characterise.CharacterisationError, model.ModelError) as error:
        raise NoiseError(f"noise: {error}") from None
    return gain, sum(result.cpu_s for result in runs.values())


# Command line

def report_lines(found, prefix="noise_"):
    """'name = number' lines of the figures, in mV."""
    lines = [f"{prefix}code = {found['code']}",
             f"{prefix}main_cursor_gain = {found['main_cursor_gain']:.4f}",
             f"{prefix}la_gain = {found['la_gain']:.4f}"]
    for key in ("output", "pad", "pad_density", "source_pad", "total_pad"):
        lines.append(f"{prefix}{key}_mv = {found[key + '_v_rms'] * 1e3:.4f}")
    for block, value in found["blocks_output_v_rms"].items():
        lines.append(f"{prefix}{block}_output_mv = {value * 1e3:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of the Angus front end at one code")
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand (tt)")
    parser.add_argument("--code", type=int, required=True, help="CTLE code")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--gain", type=float,
                        help="main-cursor gain; taken from the code's AC pulses when left out")
    options = parser.parse_args(argv)
    corner, folder, header, netlist = characterise.bench_setting("noise", options.corner, options.folder)
    try:
        gain = options.gain
        if gain is None:
            print(f"noise: AC pulses at code {options.code} for the main-cursor gain", flush=True)
            gain, cpu = cursor_gain(header, netlist, folder / "gain", options.code)
            print(f"noise: main-cursor gain {gain:.4f} in {cpu:.1f} CPU s", flush=True)
        found = pad_noise(corner, header, netlist, folder / f"code_{options.code:02d}", options.code, gain)
    except NoiseError as error:
        print(str(error), flush=True)
        return 1
    print(f"noise: {corner.name} at {characterise.header_temperature(header):g} C, "
          f"{found['band_hz'][0]:g} to {found['band_hz'][1]:g} Hz, largest share from {found['largest_block']}, "
          f"{found['cpu_s']:.1f} CPU s", flush=True)
    for line in report_lines(found):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
