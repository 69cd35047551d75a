"""Model and lane benches"""

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from angus import characterise, lanesim, logicbench, model, ngspice, noise

ROOT = Path(__file__).resolve().parents[1]
TRAINING_TEMP = 25.0
WORD_CLOCK_HZ = 1e9
CHECK_WINDOW = (-3, 40)
HALF_SWING = 0.5
OP_STEPS = {"direct": 0, "gmin stepping": 1, "source stepping": 2}


class BenchError(RuntimeError):
    """A step of the model or lane bench that could not give its figure."""


def setting(options):
    """Corner, run folder, header and cells, from signoff or by hand."""
    return characterise.bench_setting(options.bench, options.corner, options.folder)


def characterise_both(corner, header, netlist, folder):
    """Block figures at the training temperature and at the corner's own."""
    print(f"characterising the blocks at {corner.name}, {corner.temp:g} C", flush=True)
    at_corner = characterise.characterise(corner, header, netlist, folder / "char_corner")
    if corner.temp == TRAINING_TEMP:
        print(f"the corner is at {TRAINING_TEMP:g} C, so one characterisation serves training too", flush=True)
        return at_corner, at_corner
    print(f"characterising the blocks at {corner.name}, {TRAINING_TEMP:g} C for training", flush=True)
    moved = ngspice.retemper(header, folder, TRAINING_TEMP)
    trained_corner = ngspice.Corner(**{**corner.__dict__, "temp": TRAINING_TEMP})
    at_training = characterise.characterise(trained_corner, moved, netlist, folder / "char_25C")
    return at_training, at_corner


def train(char, folder, case_copy=None):
    """Write the case file of the training characterisation and bring the logic up on it."""
    case = folder / "case_25C.json"
    generator = (f"python3 -m angus.lane model --case-file PATH (bench model, corner {char['corner']}, "
                 f"{char['temp']:g} C)")
    model.case_file(char, case, generator)
    if case_copy:
        shutil.copyfile(case, case_copy)
        print(f"case file written to {case_copy}", flush=True)
    print("bringing the logic up in Icarus on the model", flush=True)
    result = logicbench.bring_up(case, folder / "logic", seed=1)
    print(f"logic: {logicbench.summary(result)}", flush=True)
    if result.get("state") != "READY":
        raise BenchError(f"training ended in {result.get('state')} (cause {result.get('cause')}), "
                         "so the lane has no codes")
    return result


def pulse_check(corner, header, netlist, folder, char, code):
    """Transient full- and half-swing pulses at the trained code, against the AC pulse.

    Returns the check figures, the contour of the full-swing transient pulse,
    and the CPU seconds of the runs.
    """
    amplitude = char["pulse"]["amplitude_v"]
    time, full, half, cpu = characterise.zero_level_pulses(corner, header, netlist, folder / "pulses", code,
                                                            amplitude)
    ac_time = np.asarray(char["pulse"]["time"])
    ac_ctle = np.asarray(char["pulse"]["ctle"][code])
    check = pulse_errors(ac_time, ac_ctle, time, full, time, half)
    return check, model.transient_contour(char, code, time, full, amplitude), cpu


def pulse_errors(ac_time, ac_pulse, full_time, full_pulse, half_time, half_pulse, ui=lanesim.UI):
    """Largest cursor error of the transient pulse against the AC one, and the half-swing linearity.

    Cursors are read at the phase of the AC pulse's largest magnitude from three UIs before to 40
    after, wherever both runs cover them. Both figures are percent of the AC
    main cursor.
    """
    for name, values in (("AC", ac_pulse), ("full-swing", full_pulse), ("half-swing", half_pulse)):
        if not np.all(np.isfinite(values)) or np.ptp(values) == 0:
            raise BenchError(f"the {name} pulse is empty or holds a NaN")
    peak = ac_time[np.argmax(np.abs(ac_pulse))]
    main = float(np.interp(peak, ac_time, ac_pulse))
    if main <= 0:
        raise BenchError("the AC pulse has no positive main cursor")
    instants = peak + ui * np.arange(*CHECK_WINDOW)
    instants = instants[(instants >= max(full_time[0], half_time[0], ac_time[0]))
                        & (instants <= min(full_time[-1], half_time[-1], ac_time[-1]))]
    if instants.size < 10:
        raise BenchError("the transient pulses cover fewer than ten cursors")
    ac = np.interp(instants, ac_time, ac_pulse)
    full = np.interp(instants, full_time, full_pulse)
    half = np.interp(instants, half_time, half_pulse)
    return {
        "error_pct": float(100 * np.max(np.abs(full - ac)) / main),
        "linearity_pct": float(100 * np.max(np.abs(2 * half - full)) / main),
        "cursors": int(instants.size),
    }


def code_widths(char):
    """Eye width and height on the 1e-12 contour of every code, from the AC pulses."""
    contours = [model.code_contour(char, code) for code in range(model.CODES)]
    return [contour.width_ui for contour in contours], [contour.height_v for contour in contours]


def scan_linearity(char):
    """Scan-mode linearity over the levels of every code at its own sampling phase, in percent."""
    parsed = model.characterisation(char)
    phases = [model.best_phase(parsed.time, pulse, parsed.ui) for pulse in parsed.pulses["slicer"]]
    return model.scan_linearity_pct(parsed, phases)


def height_error_pct(lane_height, model_height):
    """Eye height of the transistor lane against the model's, in percent of the model's."""
    if not (np.isfinite(lane_height) and np.isfinite(model_height)) or model_height <= 0:
        raise BenchError(f"no height error against a model eye of {model_height * 1e3:.1f} mV")
    return float(100 * abs(lane_height - model_height) / model_height)


def report(figures, name, value, digits=3):
    """Print a figure as signoff reads it, and keep it."""
    figures[name] = value
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


FAILURES = (BenchError, characterise.CharacterisationError, model.ModelError, ngspice.NgspiceError, noise.NoiseError,
            lanesim.LaneError, logicbench.LogicBenchError)


def run(bench, corner, header, netlist, folder, case_copy=None, figures=None, pulses=None):
    """The model bench, or the model bench and then the transistor lane; returns the figures printed.

    A step that cannot give its figure raises one of FAILURES. The figures go
    into the dictionary given, if any, as they are printed. The transient pulses
    run in the model bench, and in the lane bench only when pulses is true.
    """
    figures = {} if figures is None else figures
    pulses = bench == "model" if pulses is None else pulses
    cpu = 0.0

    # characterise, train at 25 C, evaluate at the corner
    char_training, char_corner = characterise_both(corner, header, netlist, folder)
    cpu += char_corner["cpu_s"] + (char_training["cpu_s"] if char_training is not char_corner else 0.0)
    trained = train(char_training, folder, case_copy)
    cpu += trained["cpu_s"]
    code = int(trained["ctle_code"])
    rating = model.evaluate(char_corner, code)

    # rate every code at the corner for the width that the trained code gives up
    widths, heights = code_widths(char_corner)
    widest = model.widest_code(widths, heights)
    lost = model.width_lost(widths, code)
    linearity, reached = scan_linearity(char_corner)
    print(f"AC widths at the corner (UI): {' '.join(f'{width:.3f}' for width in widths)}", flush=True)
    print(f"scan linearity over the levels of codes {', '.join(map(str, reached))}", flush=True)

    # Take the contour of the trained code from its transient full-swing pulse, which
    # carries the CTLE's compression; the AC pulses, which train the logic, cannot.
    # The lane bench leaves them to the model bench, which holds their rows.
    if pulses:
        print(f"transient pulses at code {code}, full and half swing", flush=True)
        check, transient, pulse_cpu = pulse_check(corner, header, netlist, folder, char_corner, code)
        cpu += pulse_cpu

    # model figures
    (folder / "model.json").write_text(json.dumps({"figures": rating, "training": {
        key: trained[key] for key in ("ctle_code", "trim_even", "trim_odd", "path_code", "train_cycles")},
        "widths_ui": widths, "heights_v": heights, "scan_codes": reached}, indent=1))
    prefix = "" if bench == "model" else "model_"
    report(figures, f"{prefix}ctle_code", code)
    report(figures, f"{prefix}trim_even", int(trained["trim_even"]))
    report(figures, f"{prefix}trim_odd", int(trained["trim_odd"]))
    report(figures, f"{prefix}phase_ps", rating["phase_s"] * 1e12, 2)
    if pulses:
        report(figures, f"{prefix}eye_width_ui", transient.width_ui, 4)
        report(figures, f"{prefix}eye_height_mv", transient.height_v * 1e3, 2)
        report(figures, f"{prefix}inner_eye_mv", transient.inner_eye_v * 1e3, 2)
    report(figures, f"{prefix}ac_eye_width_ui", rating["contour_width_ui"], 4)
    report(figures, f"{prefix}ac_eye_height_mv", rating["contour_height_v"] * 1e3, 2)
    report(figures, f"{prefix}slicer_eye_mv", rating["slicer_eye_v"] * 1e3, 2)
    report(figures, f"{prefix}widest_code", widest)
    report(figures, f"{prefix}widest_width_ui", widths[widest], 4)
    report(figures, f"{prefix}width_lost_ui", lost, 4)
    report(figures, f"{prefix}scan_linearity_pct", linearity, 2)
    report(figures, f"{prefix}training_us", trained["train_cycles"] / WORD_CLOCK_HZ * 1e6, 3)
    if pulses:
        report(figures, "pulse_error_pct", check["error_pct"], 2)
        report(figures, "linearity_pct", check["linearity_pct"], 2)

    # Refer the receiver's own noise at the trained code to the pads, against the model's
    # assumed 2 mV. The lane bench leaves it to the model bench.
    if bench == "model":
        found = noise.pad_noise(corner, header, netlist, folder / "noise", code, rating["main_cursor_gain"],
                                la_gain=char_corner["la"]["gain"])
        cpu += found["cpu_s"]
        for line in noise.report_lines(found):
            print(line, flush=True)

    # run the corner's whole transistor lane on the trained codes
    if bench == "lane":
        codes = {"ctle_code": code, "trim_even": int(trained["trim_even"]),
                 "trim_odd": int(trained["trim_odd"]), "trim_range": 0, "path_code": int(trained["path_code"])}
        print(f"transistor lane on code {code}, trims {codes['trim_even']}/{codes['trim_odd']}, "
              f"path code {codes['path_code']}, "
              f"sampling {rating['phase_s'] * 1e12:.2f} ps after the bit starts", flush=True)
        lane = lanesim.run_lane(corner, header, netlist, folder / "lane", codes, rating["phase_s"],
                                char_corner["clock"]["sample_delay_s"], eye_plot=folder / "eye.png")
        cpu += lane["cpu_s"]
        report(figures, "errors", int(lane["errors"]))
        report(figures, "bits", int(lane["bits"]))
        report(figures, "eye_height_mv", lane["eye_height_v"] * 1e3, 2)
        report(figures, "eye_width_ui", lane["eye_width_ui"], 4)
        if lane.get("energy_pj") is not None:
            report(figures, "energy_pj", lane["energy_pj"], 4)
        report(figures, "pad_mean_mv", lane["pad_mean_v"] * 1e3, 2)
        report(figures, "height_error_pct", height_error_pct(lane["eye_height_v"], rating["slicer_eye_v"]), 2)
        print(f"operating point found by {lane['op_method']}", flush=True)
        report(figures, "op_steps", OP_STEPS[lane["op_method"]])
        report(figures, "simulated_bits", float(lane["simulated_bits"]), 1)
    report(figures, "cpu_s", cpu, 1)
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="Angus model bench and transistor lane bench")
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--corner", help="corner of the limits file, for a run by hand")
    parser.add_argument("--folder", help="run folder for a run by hand")
    parser.add_argument("--case-file", help="model: also copy the training case file here")
    parser.add_argument("--channel", help="channel netlist in place of bench/channel.sp, for a run by hand")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    begun = time.time()
    corner, folder, header, netlist = setting(options)
    print(f"{options.bench} bench: corner {corner.name}, {corner.vdd} V, {corner.temp:g} C, "
          f"wire scale {corner.wire_scale:g}, run folder {folder}", flush=True)
    try:
        if options.channel:
            delay = lanesim.use_channel(options.channel)
            print(f"channel {lanesim.channel_path()}, bulk delay {delay * 1e12:.1f} ps", flush=True)
        run(options.bench, corner, header, netlist, folder, options.case_file)
    except FAILURES as error:
        print(f"{options.bench} bench failed: {error}", flush=True)
        return 1
    print(f"{options.bench} bench: done in {time.time() - begun:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
