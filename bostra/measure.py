"""Figures of the whole-circuit and array benches, computed from what the decks write."""

import argparse
import os
import sys

import numpy as np

PERIOD = 125e-6
PHASE_1_SAMPLE = 62.2e-6
PHASE_2_SAMPLE = 124.7e-6
CODE_SETTLE = 10e-6
CODE_BITS = 11
# 1 ohm meters in the VDDA branch of each block, in the metered top of the power_blocks bench
BLOCK_METERS = ("bias", "core", "array", "sc", "ota", "cmp", "clk")

# saturation of the clip bench, read early in phase 2 of the last wait cycle and just before cycle 0:
# a saturated integrator has an output within RAIL_MARGIN of a rail and has lost its virtual ground,
# so its summing nodes lie more than SUMMING_SPLIT apart
PHASE_OPEN = 2e-6
SATURATED_BEFORE = 1e-6
IDLE_OUTPUT = 0.1
RAIL_MARGIN = 0.05
SUMMING_SPLIT = 0.1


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


def falling_edges(time, signal, level):
    """Times of every fall of signal through level, linearly interpolated."""
    above = signal > level
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    fractions = (signal[indices] - level) / (signal[indices] - signal[indices + 1])
    return time[indices] + fractions * (time[indices + 1] - time[indices])


def falling_edge(time, signal, level):
    """Time of the first fall of signal through level."""
    edges = falling_edges(time, signal, level)
    if edges.size == 0:
        raise MeasureError("the reset never falls")
    return edges[0]


def conversion_start(time, reset, level):
    """Cycle 0 begins at the clock fall before the reset window closes."""
    return np.floor(falling_edge(time, reset, level) / PERIOD) * PERIOD


def conversion_starts(time, reset, level, count):
    """Starts of the first count conversions, from the falls of the reset."""
    edges = falling_edges(time, reset, level)
    if edges.size < count:
        raise MeasureError(f"the reset falls {edges.size} times, not once in each of {count} conversions")
    return np.floor(edges[:count] / PERIOD) * PERIOD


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


def conversion_figures(columns, length, start=None):
    time = columns["time"]
    supply = columns["v(vdda)"]
    level = 0.5 * supply[-1]
    if start is None:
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
        current = -mean_current(time, columns["i(vdda)"], start, length)
        figures["analog_current_na"] = current * 1e9
        figures["analog_power_uw"] = current * supply[-1] * 1e6
    for block in BLOCK_METERS:
        name = meter(block)
        if name in columns:
            figures[f"{block}_current_na"] = mean_current(time, columns[name], start, length) * 1e9
    return figures


def meter(block):
    return f"@r.xdut.r{block}[i]"


def mean_current(time, current, start, length):
    window = (time >= start) & (time <= start + length * PERIOD)
    if window.sum() < 2:
        raise MeasureError("no supply current samples in the conversion")
    return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def integrator_nodes(columns, at):
    """VOP, VON, SUMP and SUMN at one instant."""
    names = ("v(xdut.vop)", "v(xdut.von)", "v(xdut.sump)", "v(xdut.sumn)")
    return [sample(columns["time"], columns[name], at)[0] for name in names]


def clip_figures(columns, length):
    """Two back-to-back conversions after the integrator was driven to a rail in phase 2 of the last
    wait cycle; the figure is the worse of the two code errors."""
    time = columns["time"]
    supply = columns["v(vdda)"][-1]
    first, second = conversion_starts(time, columns["v(rst)"], 0.5 * supply, 2)
    if not np.isclose(second - first, length * PERIOD):
        raise MeasureError(f"the second conversion starts {(second - first) / PERIOD:g} cycles after the first, "
                           f"not {length}")

    # reset early in phase 2 of the last wait cycle, saturated at its end
    positive, negative, _, _ = integrator_nodes(columns, first - PERIOD / 2 + PHASE_OPEN)
    before = positive - negative
    if abs(before) > IDLE_OUTPUT:
        raise MeasureError(f"the integrator reads {before:.3f} V early in phase 2 of the last wait cycle, not reset")
    positive, negative, summing_p, summing_n = integrator_nodes(columns, first - SATURATED_BEFORE)
    rail = min(min(positive, negative), supply - max(positive, negative))
    split = summing_p - summing_n
    if rail > RAIL_MARGIN or abs(split) < SUMMING_SPLIT:
        raise MeasureError(f"at the end of the last wait cycle the outputs read {positive:.3f} and {negative:.3f} V "
                           f"and the summing nodes lie {split:.3f} V apart, not saturated")
    positive_end, negative_end, _, _ = integrator_nodes(columns, second - SATURATED_BEFORE)

    figures = {"kick_before_v": before, "kick_output_v": positive - negative, "kick_rail_v": rail,
               "kick_summing_v": split, "second_start_output_v": positive_end - negative_end}
    errors = []
    for name, start in (("first", first), ("second", second)):
        conversion = conversion_figures(columns, length, start)
        for key in ("code", "code_pred", "code_error_signed", "code_error_lsb", "vbe_mv", "dvbe_mv"):
            figures[f"{name}_{key}"] = conversion[key]
        errors.append(conversion["code_error_lsb"])
    figures["code_error_lsb"] = max(errors)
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
    parser.add_argument("kind", choices=["conversion", "blocks", "clip", "array"])
    parser.add_argument("--length", type=int, default=256)
    parser.add_argument("--file", help="default: samples.txt or gains.txt in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if arguments.kind in ("conversion", "blocks", "clip"):
            path = arguments.file or os.path.join(folder, "samples.txt")
            names = ["time", "v(vdda)", "v(rst)", "v(xdut.line_l)", "v(xdut.line_h)"]
            names += [f"v(code{bit})" for bit in range(CODE_BITS)]
            if arguments.kind == "conversion":
                figures = conversion_figures(read_table(path, names), arguments.length)
            elif arguments.kind == "blocks":
                names += ["i(vdda)"] + [meter(block) for block in BLOCK_METERS]
                figures = conversion_figures(read_table(path, names), arguments.length)
                metered = sum(figures[f"{block}_current_na"] for block in BLOCK_METERS)
                figures["unmetered_current_na"] = figures["analog_current_na"] - metered
            else:
                columns = read_table(path, names + ["v(xdut.vop)", "v(xdut.von)", "v(xdut.sump)", "v(xdut.sumn)"])
                figures = clip_figures(columns, arguments.length)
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
