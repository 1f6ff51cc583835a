"""Figures of the whole-circuit and array benches, computed from what the decks write."""

import argparse
import os
import sys

import numpy as np

PERIOD = 125e-6
PHASE_1_SAMPLE = 62.2e-6
PHASE_2_SAMPLE = 124.7e-6
CODE_SETTLE = 10e-6
CODE_BITS = 8


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values for {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns


def falling_edge(time, signal, level):
    """Time of the first fall of signal through level, linearly interpolated."""
    above = signal > level
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("the reset never falls")
    index = crossings[0]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversion_start(time, reset, level):
    """Cycle 0 begins at the clock fall before the reset window closes."""
    return np.floor(falling_edge(time, reset, level) / PERIOD) * PERIOD


def sample(time, signal, at):
    at = np.atleast_1d(at)
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("a sample instant lies outside the simulated time")
    return np.interp(at, time, signal)


def read_code(levels, level):
    """levels[i] is the voltage of code bit i, bit 0 the least significant."""
    return sum(1 << bit for bit, value in enumerate(levels) if value > level)


def mu_prime(vbe, delta_vbe):
    """Balance of Q0 = 9 VBE - 108 dVBE against Q1 = 10 VBE - 90 dVBE."""
    return (108 * delta_vbe - 9 * vbe) / (vbe + 18 * delta_vbe)


def ideal_code(balance, length):
    """Centre of the code interval of an ideal incremental loop, clipped to 0 .. length - 1."""
    return float(np.clip((length - 1) * balance + 0.5, 0, length - 1))


def conversion_figures(columns, length):
    time = columns["time"]
    supply = columns["v(vdda)"]
    level = 0.5 * supply[-1]
    start = conversion_start(time, columns["v(rst)"], level)
    cycles = start + PERIOD * np.arange(length)

    code_time = start + (length - 1) * PERIOD + CODE_SETTLE
    levels = [sample(time, columns[f"v(code{bit})"], code_time)[0] for bit in range(CODE_BITS)]
    code = read_code(levels, level)

    line_low = sample(time, columns["v(xdut.line_l)"], cycles + PHASE_1_SAMPLE)
    line_high = sample(time, columns["v(xdut.line_h)"], cycles + PHASE_2_SAMPLE)
    vbe = line_low.mean()
    delta_vbe = (line_high - line_low).mean()
    balance = mu_prime(vbe, delta_vbe)
    predicted = ideal_code(balance, length)

    figures = {
        "code": code,
        "mu_prime": (code - 0.5) / (length - 1),
        "mu_prime_pred": balance,
        "code_pred": predicted,
        "code_error_signed": code - predicted,
        "code_error_lsb": abs(code - predicted),
        "vbe_mv": vbe * 1e3,
        "dvbe_mv": delta_vbe * 1e3,
    }
    if "i(vdda)" in columns:
        window = (time >= start) & (time <= start + length * PERIOD)
        if window.sum() < 2:
            raise MeasureError("no supply current samples in the conversion")
        charge = np.trapezoid(columns["i(vdda)"][window], time[window])
        current = -charge / (time[window][-1] - time[window][0])
        figures["analog_current_na"] = current * 1e9
        figures["analog_power_uw"] = current * supply[-1] * 1e6
    return figures


def array_figures(columns):
    """Charge gains of LINE_H and LINE_Z at every pointer position of both bit values."""
    bit = columns["bit"]
    figures = {}
    errors = {}
    for value, units in ((0, 12.0), (1, 9.0)):
        chosen = bit == value
        if chosen.sum() != 12:
            raise MeasureError(f"bit {value} has {chosen.sum()} pointer positions, not 12")
        ratio = columns["delta"][chosen].sum() / columns["vbe"][chosen].sum()
        figures[f"ratio_bit{value}"] = ratio
        errors[value] = 100 * (ratio / units - 1)
        figures[f"error_bit{value}_pct"] = errors[value]
    figures["alpha_error_pct"] = max(abs(error) for error in errors.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["conversion", "array"])
    parser.add_argument("--length", type=int, default=256)
    parser.add_argument("--file", help="default: samples.txt or gains.txt in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.kind == "conversion":
            path = arguments.file or os.path.join(folder, "samples.txt")
            names = ["time", "v(vdda)", "v(rst)", "v(xdut.line_l)", "v(xdut.line_h)"]
            names += [f"v(code{bit})" for bit in range(CODE_BITS)]
            figures = conversion_figures(read_table(path, names), arguments.length)
        else:
            path = arguments.file or os.path.join(folder, "gains.txt")
            figures = array_figures(read_table(path, ["bit", "delta", "vbe"]))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
