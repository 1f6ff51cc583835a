"""Seeded transient check of the .noise estimate at the largest contributors, outside CI.

The check takes the folder of a nominal model run, sizes a white trrandom current across each chosen
device from the run's noise solves, and repeats the model's charge transient at the corner supply with
fixed seeds and once with the sources at zero. The spread of the integrator step over the seeds is set
against the estimate of the same devices, over the whole band of the solves and within the band that
the sources cover.
"""

import argparse
import concurrent.futures
import json
import math
import os
import sys

import numpy as np

from bostra import blocks

SEEDS = 20
WORKERS = 3
NOISY = len(blocks.TRANSIENT_BITS) - 1
PHASE_ONE_END_US = blocks.FIRST_RISE_US + NOISY * blocks.PERIOD_US
TRANSFER_END_US = PHASE_ONE_END_US + blocks.PERIOD_US / 2 - 0.5
# trrandom breaks the transient at every one of its steps from its delay on, so the sources start late in
# the last transfer, and only that transfer carries their noise. the top switches of phase 2 need the finer
# step and act only at its end, so they start 10 us before it. (step in ns, start in us)
WINDOWS = {"transfer": (20.0, PHASE_ONE_END_US - 1.0), "end": (5.0, TRANSFER_END_US - 10.0)}
TRANSFER_POINTS = "dec 20 30 1g"

# the top switches and the OTA, the two largest groups at every corner, the OTA by its input pair. each
# device is a drain-source current, gated by its phase for the switches, and sized from the solve of the
# phase where it is on
CONTRIBUTORS = (
    ("xmt1", "n.xsc.xmt1.nsg13_lv_nmos", "top", "vcm", "ph1e", 1, "transfer"),
    ("xmd1", "n.xsc.xmd1.nsg13_lv_nmos", "xsc.dtop", "vcm", "ph1e", 1, "transfer"),
    ("xmt2", "n.xsc.xmt2.nsg13_lv_nmos", "top", "sump", "ph2e", 2, "end"),
    ("xmd2", "n.xsc.xmd2.nsg13_lv_nmos", "xsc.dtop", "sumn", "ph2e", 2, "end"),
    ("xm1", "n.xota.xm1.nsg13_lv_pmos", "xota.a1", "xota.tail", None, 2, "transfer"),
    ("xm2", "n.xota.xm2.nsg13_lv_pmos", "xota.a2", "xota.tail", None, 2, "transfer"),
)
OUTPUTS = {1: "v(top) - v(xsc.dtop)", 2: "v(sump) - v(sumn)"}
RESULT = "noise_check.json"


class CheckError(Exception):
    pass


def phases(gate):
    """Phases in which a contributor's source acts."""
    return {"ph1e": (1,), "ph2e": (2,), None: (1, 2)}[gate]


def insert_after(text, anchor, added):
    lines = text.split("\n")
    if lines.count(anchor) != 1:
        raise CheckError(f"the deck holds {lines.count(anchor)} lines {anchor!r}, not one")
    index = lines.index(anchor) + 1
    return "\n".join(lines[:index] + added + lines[index:])


def density_deck(header, netlist, nodesets):
    """The model's noise deck with a probe current across each contributor and its transfer after each solve."""
    text = blocks.noise_deck(header, netlist, nodesets)
    probes = ["* probes for the transfer of each contributor"]
    probes += [f"Iprobe_{name} {drain} {source} dc 0 ac 0" for name, _, drain, source, *_ in CONTRIBUTORS]
    text = insert_after(text, "Rnoise noise_in 0 1k", probes)
    for phase, output in OUTPUTS.items():
        transfers = []
        for name, *_ in CONTRIBUTORS:
            transfers += [
                f"alter iprobe_{name} acmag=1",
                f"ac {TRANSFER_POINTS}",
                f"let transfer = mag({output})",
                f"wrdata transfer_{phase}_{name}.txt transfer",
                f"alter iprobe_{name} acmag=0",
            ]
        text = insert_after(text, f"print all > {blocks.noise_file(phase)}", transfers)
    return text


def read_transfer(path):
    if not os.path.isfile(path):
        raise CheckError(f"no file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise CheckError(f"{path}: unreadable table") from None
    if table.shape[1] != 2 or len(table) < 10 or not np.all(np.isfinite(table)) or not np.all(table[:, 1] > 0):
        raise CheckError(f"{path}: not a transfer of frequency and magnitude")
    return table[:, 0], table[:, 1]


def integral(frequency, values):
    return float(np.sum(np.diff(frequency) * (values[1:] + values[:-1]) / 2))


def held_weight(frequency, step):
    """Spectrum of a random level held for step against white noise of the same density, sinc squared."""
    return np.sinc(frequency * step) ** 2


def device_variance(folder, phase):
    """Output noise variance of every device of a solve, in square volts."""
    sources, _ = blocks.noise_sources(os.path.join(folder, blocks.noise_file(phase)))
    variance = {}
    for device, value in sources:
        variance[device] = variance.get(device, 0.0) + value ** 2
    return variance


def sizing(folder, top_gain):
    """Equivalent white density of each contributor, its trrandom level and the estimates of the same device.

    The density is the device's output variance in the solve of its own phase over the integral of the
    squared transfer from a current across it, so white noise of that density over the band of the solve
    gives the solve's variance. A level held for a step has that density up to about 1 / (2 step).
    """
    variance = {phase: device_variance(folder, phase) for phase in OUTPUTS}
    missing = [device for _, device, *_ in CONTRIBUTORS if device not in variance[1] or device not in variance[2]]
    if missing:
        raise CheckError(f"the noise solves report no {', '.join(missing)}")
    contributors = {}
    for name, device, drain, source, gate, sized, window in CONTRIBUTORS:
        step, start = WINDOWS[window][0] * 1e-9, WINDOWS[window][1] * 1e-6
        transfer = {phase: read_transfer(os.path.join(folder, f"transfer_{phase}_{name}.txt")) for phase in OUTPUTS}
        frequency, magnitude = transfer[sized]
        density = variance[sized][device] / integral(frequency, magnitude ** 2)
        band = {phase: density * integral(transfer[phase][0], held_weight(transfer[phase][0], step)
                                          * transfer[phase][1] ** 2) for phase in phases(gate)}
        contributors[name] = {
            "device": device, "drain": drain, "source": source, "gate": gate, "step_s": step, "start_s": start,
            "density_a2_hz": density,
            "sigma_a": math.sqrt(density / (2 * step)),
            "estimate_v": {f"phase{phase}": top_gain * math.sqrt(variance[phase][device]) for phase in OUTPUTS},
            "band_v": {f"phase{phase}": top_gain * math.sqrt(value) for phase, value in band.items()},
        }
    return contributors


def noise_sources(contributors, scale=1.0):
    """trrandom sources and the currents that they drive across the contributors."""
    lines = ["", "* white noise of the largest contributors, sized from the noise solves"]
    for name, values in contributors.items():
        gate = f" * v({values['gate']}) / v(vdda)" if values["gate"] else ""
        lines += [
            f"Vrandom_{name} random_{name} 0 dc 0 trrandom(2 {values['step_s']:.6g} {values['start_s']:.9g} "
            f"{scale * values['sigma_a']:.6g} 0)",
            f"Bnoise_{name} {values['drain']} {values['source']} I = v(random_{name}){gate}",
        ]
    return lines


def seeded_deck(deck, contributors, seed, scale=1.0):
    """The charge deck with the sources before its control block and the seed ahead of its transient."""
    lines = deck.split("\n")
    if lines.count(".control") != 1 or sum(line.startswith("tran ") for line in lines) != 1:
        raise CheckError("the charge deck does not hold one control block with one transient")
    control = lines.index(".control")
    lines = lines[:control] + noise_sources(contributors, scale) + [""] + lines[control:]
    transient = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    return "\n".join(lines[:transient] + [f"setseed {seed}"] + lines[transient:])


def run_folder(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(blocks.spiceinit())
    blocks.run(folder, name, text)


def steps(folder, supply):
    return [transfer["step"] for transfer in blocks.transfers(blocks.read_columns(
        os.path.join(folder, blocks.charge_file(supply))))]


def check(run, out, seeds=SEEDS, workers=WORKERS, only=None):
    unknown = sorted(set(only or ()) - {name for name, *_ in CONTRIBUTORS})
    if unknown:
        raise CheckError(f"no contributor {', '.join(unknown)}")
    header, netlist = os.path.join(run, "header.spice"), os.path.join(run, "cells.spice")
    with open(os.path.join(run, "blocks.json")) as handle:
        values = json.load(handle)
    supply = float(values["supply"])
    top_gain = sum(values["block_capacitance"]) / values["cint"]
    sigma = top_gain * math.hypot(values["noise_phase1"], values["noise_phase2"])

    # budget and densities from the run's settled circuit
    densities = os.path.join(out, "density")
    run_folder(densities, "noise_density",
               density_deck(header, netlist, blocks.settled_nodes(os.path.join(run, "settled.txt"))))
    budget = blocks.noise_budgets(densities, top_gain, (values["noise_phase1"], values["noise_phase2"]))
    contributors = sizing(densities, top_gain)
    if only:
        contributors = {name: entry for name, entry in contributors.items() if name in only}

    # the nominal run's transient at the corner supply, as the model runs it
    units, _ = blocks.array_units(netlist)
    supplies = [supply] + [level for level in blocks.SUPPLIES if level != supply]
    name, deck = blocks.charge_decks(header, netlist, supplies, units, blocks.SPAN_TEMPS, blocks.SUPPLIES)[0]
    runs = [("quiet", seeded_deck(deck, contributors, 1, scale=0.0))]
    runs += [(f"seed_{seed:02d}", seeded_deck(deck, contributors, seed)) for seed in range(1, seeds + 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_folder, os.path.join(out, label), name, text) for label, text in runs]
        for job in jobs:
            job.result()

    quiet = steps(os.path.join(out, "quiet"), supply)
    moved = np.array([np.subtract(steps(os.path.join(out, label), supply), quiet) for label, _ in runs[1:]])
    spread = moved.std(axis=0, ddof=1)
    estimate = math.sqrt(sum(value ** 2 for entry in contributors.values() for value in entry["estimate_v"].values()))
    band = math.sqrt(sum(value ** 2 for entry in contributors.values() for value in entry["band_v"].values()))
    result = {
        "run": os.path.abspath(run),
        "seeds": seeds,
        "noisy_transfer": NOISY,
        "top_gain": top_gain,
        "noise_sigma_v": sigma,
        "noise_budget": budget,
        "contributors": contributors,
        "estimate_v": estimate,
        "band_estimate_v": band,
        "quiet_steps_v": quiet,
        "moved_steps_v": moved.tolist(),
        "spread_v": spread.tolist(),
        "spread_error_v": float(spread[NOISY] / math.sqrt(2 * (seeds - 1))),
    }
    with open(os.path.join(out, RESULT), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


def summary(result):
    lines = [f"noise estimate of the run {1e6 * result['noise_sigma_v']:.1f} uV on Cint per cycle"]
    for name, entry in result["contributors"].items():
        full = math.hypot(*entry["estimate_v"].values())
        band = math.sqrt(sum(value ** 2 for value in entry["band_v"].values()))
        lines.append(f"{name}: {entry['density_a2_hz']:.3g} A2/Hz, {1e9 * entry['sigma_a']:.3g} nA every "
                     f"{1e9 * entry['step_s']:g} ns from {1e6 * entry['start_s']:g} us, "
                     f"estimate {1e6 * full:.1f} uV, within the band of the sources {1e6 * band:.1f} uV")
    lines.append(f"contributors: estimate {1e6 * result['estimate_v']:.1f} uV, within the band "
                 f"{1e6 * result['band_estimate_v']:.1f} uV")
    for index, value in enumerate(result["spread_v"]):
        label = " (noisy)" if index == result["noisy_transfer"] else ""
        lines.append(f"transfer {index}{label}: spread {1e6 * value:.1f} uV over {result['seeds']} seeds")
    lines.append(f"spread over the estimate within the band "
                 f"{result['spread_v'][result['noisy_transfer']] / result['band_estimate_v']:.3f}"
                 f" +- {result['spread_error_v'] / result['band_estimate_v']:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a nominal model run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--only", help="the contributors to drive, by name and comma-separated (xm1,xm2)")
    arguments = parser.parse_args(argv)
    if arguments.seeds < 2 or not 1 <= arguments.workers <= WORKERS:
        parser.error(f"at least two seeds and one to {WORKERS} workers")
    try:
        for name in ("header.spice", "cells.spice", "settled.txt", "blocks.json"):
            if not os.path.isfile(os.path.join(arguments.run, name)):
                raise CheckError(f"no {name} in {arguments.run}")
        os.makedirs(arguments.out, exist_ok=True)
        only = arguments.only.split(",") if arguments.only else None
        result = check(arguments.run, arguments.out, arguments.seeds, arguments.workers, only)
    except (CheckError, blocks.SimulationError, KeyError, ValueError) as error:
        print(f"noise check: {error}", file=sys.stderr)
        return 1
    text = summary(result)
    with open(os.path.join(arguments.out, "noise_check.txt"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
