"""Generates the datasheet curves doc/ota_loop_gain.png, doc/bias_startup.png, doc/model_error.png and
doc/code_temperature.png from the run folders that signoff leaves (make curves)."""

import argparse
import functools
import glob
import json
import math
import os
import re
import sys

import numpy as np
from matplotlib.figure import Figure

from bostra.measure import MeasureError, read_table

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_TEXT = {
    "tt": "tt, 1.2 V, 27 C",
    "ss_cold": "ss_cold, 1.1 V, 0 C",
    "ff_hot": "ff_hot, 1.3 V, 70 C",
}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CONFIGURATIONS = [("b", "phase 2", "-"), ("a", "phase 1", "--"), ("r", "reset", ":")]

ERROR_LIMIT_C = 0.8
TEMPERATURE_RANGE_C = (25, 45)
CODE_LENGTH = 256
SIZE_INCHES = (6.4, 4.0)
DPI = 100

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
FOLDER_TEMPERATURE = re.compile(r"_temp_(-?\d+(?:\.\d+)?)")
SAMPLE_FOLDER = re.compile(r"^(.+?)_sample_(\d+)$")


class CurveError(Exception):
    pass


def note(text):
    print(f"curves: note: {text}", file=sys.stderr)


def corner_of(folder):
    name = os.path.basename(folder.rstrip("/"))
    match = SAMPLE_FOLDER.match(name)
    if match:
        name = match.group(1)
    return name.split("_temp_")[0]


def read_figures(path):
    """Figures printed as "name = number" in a run's log."""
    figures = {}
    if not os.path.isfile(path):
        return figures
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def run_temperature(folder):
    """Temperature of a run, from its folder name or else from the simulator's log."""
    match = FOLDER_TEMPERATURE.search(os.path.basename(folder.rstrip("/")))
    if match:
        return float(match.group(1))
    log = os.path.join(folder, "run.log")
    if os.path.isfile(log):
        with open(log, errors="replace") as handle:
            for line in handle:
                match = TEMPERATURE_LINE.search(line)
                if match:
                    return float(match.group(1))
    raise CurveError(f"{folder}: no temperature in the folder name or in run.log")


def read_json(path, keys):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise CurveError(f"no file {path}") from None
    except (OSError, ValueError) as error:
        raise CurveError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise CurveError(f"{path}: not an object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise CurveError(f"{path}: no key {', '.join(missing)}")
    return data


def numbers(path, data, key, length=None):
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError):
        raise CurveError(f"{path}: {key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise CurveError(f"{path}: {key} is not a list of finite numbers")
    if length is not None and values.size != length:
        raise CurveError(f"{path}: {key} has {values.size} values, not {length}")
    return values


def corner_folders(runs, bench):
    """Run folder of each locked corner that exists, with a note for every one that does not."""
    folders = {}
    for corner in CORNERS:
        folder = os.path.join(runs, bench, corner)
        if os.path.isdir(folder):
            folders[corner] = folder
        else:
            note(f"no run folder {folder}, {corner} left out of the {bench} curve")
    return folders


def new_figure(rows=1):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


# ota loop gain

def read_loop_gain(folder):
    path = os.path.join(folder, "loop_gain.txt")
    names = ["frequency"]
    for configuration, _, _ in CONFIGURATIONS:
        names += [f"gdm_{configuration}", f"pdm_{configuration}"]
    try:
        columns = read_table(path, names)
    except MeasureError as error:
        raise CurveError(str(error)) from None
    if not np.all(np.isfinite(np.column_stack([columns[name] for name in names]))):
        raise CurveError(f"{path}: a value is not finite")
    return columns


def plot_loop_gain(runs, path):
    folders = corner_folders(runs, "ota_loop")
    if not folders:
        raise CurveError(f"no ota_loop run folder under {runs}")
    figure, (gain_axes, phase_axes) = new_figure(2)

    for corner, folder in folders.items():
        columns = read_loop_gain(folder)
        frequency = columns["frequency"]
        for configuration, label, style in CONFIGURATIONS:
            width = 1.4 if configuration == "b" else 0.9
            gain_axes.semilogx(frequency, columns[f"gdm_{configuration}"], style, color=COLOURS[corner],
                               linewidth=width)
            # the deck keeps 180 deg + phase, which reads the phase margin at the crossover
            phase_axes.semilogx(frequency, columns[f"pdm_{configuration}"] - 180, style, color=COLOURS[corner],
                                linewidth=width)

    gain_axes.axhline(0, color="black", linewidth=0.6)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_yticks([0, -90, -180, -270, -360])
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    for corner in folders:
        gain_axes.plot([], [], color=COLOURS[corner], linewidth=1.4, label=CORNER_TEXT[corner])
    for _, label, style in CONFIGURATIONS:
        gain_axes.plot([], [], style, color="grey", linewidth=1.0, label=label)
    gain_axes.legend(fontsize=7, ncol=2, loc="lower left")
    gain_axes.set_title("OTA differential loop gain in the integrator configurations", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# bias start-up

def plot_bias_startup(runs, path):
    folders = corner_folders(runs, "startup")
    if not folders:
        raise CurveError(f"no startup run folder under {runs}")
    figure, (current_axes,) = new_figure()
    supply_axes = current_axes.twinx()
    end = 0.0

    for corner, folder in folders.items():
        table = os.path.join(folder, "startup.txt")
        try:
            columns = read_table(table, ["time", "v(vdda)", "iu"])
        except MeasureError as error:
            raise CurveError(str(error)) from None
        time_us = columns["time"] * 1e6
        colour = COLOURS[corner]
        current_axes.plot(time_us, columns["iu"] * 1e9, color=colour, linewidth=1.4, label=CORNER_TEXT[corner])
        supply_axes.plot(time_us, columns["v(vdda)"], "--", color=colour, linewidth=0.8)
        settle_ms = read_figures(os.path.join(folder, "run.log")).get("settle_ms")
        if settle_ms is None or settle_ms >= 99:
            note(f"{folder}: no settling time in run.log (settle_ms missing or 99), no mark at {corner}")
        else:
            current_axes.axvline(settle_ms * 1e3, color=colour, linewidth=0.6, linestyle=":")
            end = max(end, settle_ms * 1e3)

    # the whole 2 ms run is flat after the ramp, so the plot stops at three times the slowest settling
    if end > 0:
        current_axes.set_xlim(0, 3 * end)
    current_axes.set_xlabel("time (us)")
    current_axes.set_ylabel("unit current (nA)")
    supply_axes.set_ylabel("VDDA (V)")
    current_axes.set_ylim(bottom=0)
    supply_axes.set_ylim(bottom=0)
    current_axes.grid(True, linewidth=0.4, alpha=0.6)
    current_axes.plot([], [], "--", color="grey", linewidth=0.8, label="VDDA")
    current_axes.plot([], [], ":", color="grey", linewidth=0.8, label="within 1% from here on")
    current_axes.legend(fontsize=7, loc="lower right")
    current_axes.set_title("Bias start-up, unit current from a 100 us supply ramp", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# model error

@functools.lru_cache(maxsize=None)
def model_runs(runs):
    """Nominal and mismatch sample model.json of each locked corner."""
    folder = os.path.join(runs, "model")
    if not os.path.isdir(folder):
        note(f"no run folder {folder}, no model curve")
        return {}
    found = {}
    for corner in CORNERS:
        nominal = os.path.join(folder, corner)
        samples = sorted(glob.glob(os.path.join(folder, f"{corner}_sample_*")))
        if not os.path.isdir(nominal) and not samples:
            note(f"no run folder {nominal} or its samples, {corner} left out of the model curves")
            continue
        found[corner] = {
            "nominal": read_model(os.path.join(nominal, "model.json")) if os.path.isdir(nominal) else None,
            "samples": [read_model(os.path.join(sample, "model.json")) for sample in samples],
        }
        if found[corner]["nominal"] is None:
            note(f"no run folder {nominal}, no nominal model at {corner}")
    return found


def read_model(path):
    data = read_json(path, ["trim_c", "temperatures", "errors_c", "reading_errors_c", "codes"])
    temperatures = numbers(path, data, "temperatures")
    if np.any(np.diff(temperatures) <= 0):
        raise CurveError(f"{path}: temperatures do not rise")
    try:
        trim = float(data["trim_c"])
    except (TypeError, ValueError):
        raise CurveError(f"{path}: trim_c is not a number") from None
    return {
        "path": path,
        "trim_c": trim,
        "temperatures": temperatures,
        "errors_c": numbers(path, data, "errors_c", temperatures.size),
        "reading_errors_c": numbers(path, data, "reading_errors_c", temperatures.size),
        "codes": numbers(path, data, "codes", temperatures.size),
    }


def sample_statistics(samples, key):
    """Mean and 3 sigma of one error over the samples at each temperature."""
    temperatures = samples[0]["temperatures"]
    for sample in samples[1:]:
        if not np.array_equal(sample["temperatures"], temperatures):
            raise CurveError(f"{sample['path']}: temperatures differ from {samples[0]['path']}")
    errors = np.array([sample[key] for sample in samples])
    return temperatures, errors.mean(axis=0), 3 * errors.std(axis=0, ddof=1)


def plot_model_error(runs, path):
    models = model_runs(runs)
    figure, (axes,) = new_figure()
    plotted = False

    for corner, model in models.items():
        samples = model["samples"]
        colour = COLOURS[corner]
        if len(samples) < 2:
            note(f"{corner}: {len(samples)} mismatch samples, too few for a 3-sigma band")
        else:
            # systematic error as a band, single readings as their envelope
            temperatures, mean, spread = sample_statistics(samples, "errors_c")
            axes.fill_between(temperatures, mean - spread, mean + spread, color=colour, alpha=0.18, linewidth=0)
            axes.plot(temperatures, mean, color=colour, linewidth=1.4,
                      label=f"{corner}, {len(samples)} samples")
            temperatures, mean, spread = sample_statistics(samples, "reading_errors_c")
            for edge in (mean - spread, mean + spread):
                axes.plot(temperatures, edge, ":", color=colour, linewidth=1.0)
            plotted = True
        if model["nominal"] is not None:
            nominal = model["nominal"]
            axes.plot(nominal["temperatures"], nominal["errors_c"], "--", color=colour, linewidth=0.8)
            plotted = True

    if not plotted:
        raise CurveError(f"no model.json under {os.path.join(runs, 'model')}")
    for limit in (-ERROR_LIMIT_C, ERROR_LIMIT_C):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="-.")
    axes.fill_between([], [], [], color="grey", alpha=0.18, linewidth=0, label="systematic, mean +-3 sigma")
    axes.plot([], [], ":", color="grey", linewidth=1.0, label="single reading, mean +-3 sigma")
    axes.plot([], [], "--", color="grey", linewidth=0.8, label="systematic, no mismatch")
    axes.plot([], [], color="black", linewidth=0.8, linestyle="-.", label=f"limit +-{ERROR_LIMIT_C} C")
    # the legend sits below the lower limit line, clear of the bands
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, -1.8 * ERROR_LIMIT_C), max(top, 1.25 * ERROR_LIMIT_C))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after one-point trim (C)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="lower center", ncol=3)
    axes.set_title("Temperature error of the model, 256-cycle conversion", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# code against temperature

def conversion_code(folder):
    """Code of a whole-circuit conversion run, from its post figures or else from samples.txt."""
    for log in ("post.log", "run.log"):
        figures = read_figures(os.path.join(folder, log))
        if "code" in figures:
            return figures["code"]
    from bostra import measure
    table = os.path.join(folder, "samples.txt")
    names = ["time", "v(vdda)", "v(rst)", "v(xdut.line_l)", "v(xdut.line_h)"]
    names += [f"v(code{bit})" for bit in range(measure.CODE_BITS)]
    try:
        return measure.conversion_figures(read_table(table, names), CODE_LENGTH)["code"]
    except MeasureError as error:
        raise CurveError(f"{folder}: no code figure and {error}") from None


def rescale_code(code, length):
    """Code of a shorter conversion on the scale of a 256-cycle one, through mu'."""
    balance = (code - 0.5) / (length - 1)
    return (CODE_LENGTH - 1) * balance + 0.5


def run_folders(runs, bench, missing):
    """The run folders of one bench; none, with a note, when the bench has no folder."""
    folder = os.path.join(runs, bench)
    if not os.path.isdir(folder):
        note(f"no run folder {folder}, {missing}")
        return []
    found = [run for run in sorted(glob.glob(os.path.join(folder, "*"))) if os.path.isdir(run)]
    if not found:
        raise CurveError(f"{folder}: no run folder inside")
    return found


def agreement_points(runs):
    points = []
    for run in run_folders(runs, "agree", "no agreement points"):
        path = os.path.join(run, "agree.json")
        data = read_json(path, ["code_transistor", "code_model", "length"])
        try:
            length = int(data["length"])
            transistor = float(data["code_transistor"])
            model = float(data["code_model"])
        except (TypeError, ValueError):
            raise CurveError(f"{path}: code_transistor, code_model or length is not a number") from None
        if length < 2 or not math.isfinite(transistor) or not math.isfinite(model):
            raise CurveError(f"{path}: length {length} or a code is out of range")
        temperature = data.get("temperature_c", data.get("temperature"))
        temperature = float(temperature) if temperature is not None else run_temperature(run)
        points.append({
            "corner": corner_of(run),
            "temperature": temperature,
            "transistor": rescale_code(transistor, length),
            "model": rescale_code(model, length),
            "length": length,
        })
    return points


def conversion_points(runs):
    return [{"corner": corner_of(run), "temperature": run_temperature(run), "code": conversion_code(run)}
            for run in run_folders(runs, "conv", "no 256-cycle conversion point")]


def plot_code_temperature(runs, path):
    models = model_runs(runs)
    conversions = conversion_points(runs)
    agreements = agreement_points(runs)
    nominals = {corner: model["nominal"] for corner, model in models.items() if model["nominal"] is not None}
    if not nominals and not conversions and not agreements:
        raise CurveError(f"no model, conv or agree run under {runs}")
    figure, (axes,) = new_figure()
    temperatures = [TEMPERATURE_RANGE_C[0], TEMPERATURE_RANGE_C[1]]

    for corner, nominal in nominals.items():
        axes.plot(nominal["temperatures"], nominal["codes"], color=COLOURS[corner], linewidth=1.2)
        temperatures += [nominal["temperatures"][0], nominal["temperatures"][-1]]

    for point in conversions:
        axes.plot(point["temperature"], point["code"], "o", color=COLOURS.get(point["corner"], "black"),
                  markeredgecolor="black", markersize=7)
        temperatures.append(point["temperature"])

    for point in agreements:
        colour = COLOURS.get(point["corner"], "black")
        axes.plot(point["temperature"], point["transistor"], "s", color=colour, markeredgecolor="black",
                  markersize=5)
        axes.plot(point["temperature"], point["model"], "x", color=colour, markersize=7)
        temperatures.append(point["temperature"])

    # colours name the corners and markers the sources
    shown = set(nominals) | {point["corner"] for point in conversions + agreements}
    for corner in CORNERS:
        if corner in shown:
            axes.plot([], [], "s", color=COLOURS[corner], markersize=6, label=corner)
    if nominals:
        axes.plot([], [], color="grey", linewidth=1.2, label="model, noise-free code")
    if conversions:
        axes.plot([], [], "o", color="white", markeredgecolor="black", label="transistors, 256 cycles")
    for length in sorted({point["length"] for point in agreements}):
        axes.plot([], [], "s", color="white", markeredgecolor="black", label=f"transistors, {length} cycles, rescaled")
        axes.plot([], [], "x", color="black", label=f"model, {length} cycles, rescaled")

    axes.set_xlim(min(temperatures) - 1, max(temperatures) + 1)
    axes.set_ylim(-5, CODE_LENGTH + 4)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("code (256-cycle scale)")
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Code against temperature, model and transistor-level runs", fontsize=10)
    figure.tight_layout()
    save(figure, path)


CURVES = {
    "ota_loop_gain": plot_loop_gain,
    "bias_startup": plot_bias_startup,
    "model_error": plot_model_error,
    "code_temperature": plot_code_temperature,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bostra.curves", description=__doc__)
    parser.add_argument("curves", nargs="*", metavar="CURVE", help=f"some of {', '.join(CURVES)}; default all")
    parser.add_argument("--runs", default="build/signoff/bostra/spec", help="folder of the bench run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.curves if name not in CURVES]
    if unknown:
        parser.error(f"no curve {', '.join(unknown)}")

    failed = []
    for name in arguments.curves or list(CURVES):
        path = os.path.join(arguments.out, f"{name}.png")
        try:
            CURVES[name](arguments.runs, path)
        except CurveError as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"curves: wrote {path}")
    if failed:
        print(f"curves: no curve written for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
