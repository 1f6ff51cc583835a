"""Error-and-noise model of Bostra: charge balance per cycle, the bit-true loop, and the reading.

Each cycle moves a charge into Cint, written here in volts on Cint (the integrator state s):

    step = gD * dVBE - gV * VBE + r(bit, T) + (1 - 2 chop) o

gD and gV are the D and V block capacitances of the cycle over Cint, VBE and dVBE are the core lines
of the cycle's DEM state at the temperature T, r(bit, T) is what the transistor transient moved beyond
those terms (top-switch charge, finite gain, and the disturbance of the lines by the array, which the
core deck does not hold), and o is the charge of the OTA offset at the summing nodes, which the chopper
reverses. The comparator gives bit 1 while s lies above its offset. The reading is
T = a0 + a1 mu' + a2 mu'^2 + trim with mu' = (CODE - 0.5) / (len - 1).
"""

import argparse
import json
import math
import os
import random
import sys
from dataclasses import dataclass

import numpy as np

from bostra import blocks
from bostra.schedule import LENGTHS, Controller

EQUATION = os.path.join(os.path.dirname(__file__), "equation.json")
TRIM_TEMPERATURE = 37.0
TRIM_CONVERSIONS = 8
TRIM_DRAWS = 20
RESOLUTION_CONVERSIONS = 100
LENGTH = 256
SPAN = (25.0, 45.0)
SPAN_STEP = 1.0
SEED = 20261222


class ModelError(Exception):
    pass


def mu_prime(code, length):
    return (code - 0.5) / (length - 1)


class Blocks:
    """Block parameters of one corner and sample, as the model decks measured them."""

    REQUIRED = ("supply", "temperatures", "block_capacitance", "cint", "comparator_offset",
                "noise_phase1", "noise_phase2", "core", "charge")

    def __init__(self, values):
        missing = [name for name in self.REQUIRED if name not in values]
        if missing:
            raise ModelError(f"the block parameters lack {', '.join(missing)}")
        try:
            self.supply = float(values["supply"])
            self.temperatures = np.array(values["temperatures"], dtype=float)
            self.capacitance = np.array(values["block_capacitance"], dtype=float)
            self.cint = float(values["cint"])
            self.comparator_offset = float(values["comparator_offset"])
            self.noise = (float(values["noise_phase1"]), float(values["noise_phase2"]))
        except (TypeError, ValueError) as error:
            raise ModelError(f"garbled block parameter ({error})") from None
        if self.capacitance.shape != (blocks.BLOCKS,) or not np.all(self.capacitance > 0) or not self.cint > 0:
            raise ModelError("the array needs 24 positive block capacitances and a positive Cint")
        if len(self.temperatures) < 3:
            raise ModelError("the core lines need at least three temperatures")

        # core lines as cubic fits over temperature
        self.core = {}
        order = min(3, len(self.temperatures) - 1)
        for source, swap in blocks.states():
            key = f"{source} {swap}"
            if key not in values["core"]:
                raise ModelError(f"no core lines for source {source}, swap {swap}")
            vbe = np.array(values["core"][key]["vbe"], dtype=float)
            delta = np.array(values["core"][key]["delta_vbe"], dtype=float)
            if vbe.shape != self.temperatures.shape or delta.shape != self.temperatures.shape:
                raise ModelError(f"core lines of state {key} do not match the temperatures")
            self.core[(source, swap)] = (np.polyfit(self.temperatures, vbe, order),
                                         np.polyfit(self.temperatures, delta, order))

        self.gain = self.capacitance / self.cint
        self.top_gain = self.gain.sum()
        self.charge = {}
        for label, transfers in values["charge"].items():
            self.charge[(round(float(label), 2), blocks.TRANSIENT_TEMP)] = self.checked(transfers, f"{label} V")
        if (round(self.supply, 2), blocks.TRANSIENT_TEMP) not in self.charge:
            raise ModelError(f"no charge transient at the corner supply {self.supply} V")
        # the nominal run adds transients at other temperatures, at the corner supply only
        for label, transfers in values.get("charge_temperatures", {}).items():
            self.charge[(round(self.supply, 2), float(label))] = self.checked(transfers, f"{label} C")
        # and at both ends of the supply range with CHOP high
        self.chopped = {round(float(label), 2): self.checked(transfers, f"{label} V with CHOP high")
                        for label, transfers in values.get("charge_chopped", {}).items()}

        # noise of each group in volts on Cint, which the nominal run adds
        self.noise_budget = None
        if "noise_budget" in values:
            try:
                self.noise_budget = {phase: {str(group): float(value)
                                             for group, value in values["noise_budget"][phase].items()}
                                     for phase in ("phase1", "phase2")}
            except (KeyError, TypeError, ValueError, AttributeError) as error:
                raise ModelError(f"garbled noise budget ({error})") from None
            contributions = [value for phase in self.noise_budget.values() for value in phase.values()]
            if (self.noise_budget["phase1"].keys() != self.noise_budget["phase2"].keys()
                    or not all(math.isfinite(value) and value >= 0 for value in contributions)):
                raise ModelError("garbled noise budget")
            total = math.sqrt(sum(value ** 2 for value in contributions))
            if not math.isclose(total, self.noise_sigma(), rel_tol=1e-3):
                raise ModelError("the noise budget does not add up to the noise estimate")

    @staticmethod
    def checked(transfers, label):
        names = ("line_low", "line_high", "step", "sum_difference")
        if not isinstance(transfers, list) or len(transfers) != len(blocks.TRANSIENT_BITS):
            raise ModelError(f"the charge transient at {label} needs {len(blocks.TRANSIENT_BITS)} transfers")
        try:
            checked = [{name: float(transfer[name]) for name in names} for transfer in transfers]
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"garbled transfer in the charge transient at {label} ({error})") from None
        if not all(math.isfinite(value) for transfer in checked for value in transfer.values()):
            raise ModelError(f"a transfer of the charge transient at {label} is not finite")
        return checked

    @classmethod
    def load(cls, path):
        if not os.path.isfile(path):
            raise ModelError(f"no block parameters {path}")
        try:
            with open(path) as handle:
                values = json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls(values)

    def lines(self, source, swap, temperature):
        """VBE and dVBE of one DEM state at a temperature."""
        vbe, delta = self.core[(source, swap)]
        return np.polyval(vbe, temperature), np.polyval(delta, temperature)

    def gains(self, d, v):
        chosen_d = [block for block in range(blocks.BLOCKS) if d >> block & 1]
        chosen_v = [block for block in range(blocks.BLOCKS) if v >> block & 1]
        return self.gain[chosen_d].sum(), self.gain[chosen_v].sum()

    def transfers(self, supply, temperature=blocks.TRANSIENT_TEMP):
        key = (round(supply, 2), float(temperature))
        if key not in self.charge:
            raise ModelError(f"no charge transient at {supply} V and {temperature} C")
        return self.charge[key]

    def transient_temperatures(self, supply):
        """Temperatures of the charge transients at a supply, rising."""
        return sorted(temperature for level, temperature in self.charge if level == round(supply, 2))

    def offset_step(self, supply, temperature=blocks.TRANSIENT_TEMP):
        """Charge of the summing-node offset in each transfer of the transient, chop low."""
        transfers = self.transfers(supply, temperature)
        return -self.top_gain * np.mean([transfers[index]["sum_difference"] for index in blocks.MEASURED.values()])

    def residue(self, bit, supply, temperature=blocks.TRANSIENT_TEMP, chopped=False):
        """What the transient moved beyond the line terms and the offset, for one bit value.

        The line terms are those of the core deck, which has no array, so what the array does to the
        lines in the transient stays in the residue. With chopped the offset leaves as the mean of the
        37 C transients in both chop states, and otherwise as the estimate of offset_step.
        """
        index = blocks.MEASURED[bit]
        transfer = self.transfers(supply, temperature)[index]
        cycle = blocks.transient_cycles()[index]
        gain_d, gain_v = self.gains(cycle.d, cycle.v)
        vbe, delta = self.lines(cycle.source, cycle.swap, temperature)
        lines = gain_d * delta - gain_v * vbe
        if not chopped:
            return transfer["step"] - lines - self.offset_step(supply, temperature)
        if temperature != blocks.TRANSIENT_TEMP or round(supply, 2) not in self.chopped:
            raise ModelError(f"no charge transient with CHOP high at {supply} V and {temperature} C")
        return 0.5 * (transfer["step"] + self.chopped[round(supply, 2)][index]["step"]) - lines

    def chopped_offset_step(self, supply):
        """Half the change of the step between the chop states, mean of both bit values."""
        if round(supply, 2) not in self.chopped:
            raise ModelError(f"no charge transient with CHOP high at {supply} V")
        low, high = self.transfers(supply), self.chopped[round(supply, 2)]
        return float(np.mean([0.5 * (low[index]["step"] - high[index]["step"]) for index in blocks.MEASURED.values()]))

    def noise_sigma(self):
        """Estimated noise per cycle in volts on Cint, from the two .noise solves (an estimate)."""
        return self.top_gain * math.hypot(*self.noise)


def interpolate(points, values, at):
    """Piecewise linear through the points, continued along the end segments."""
    if len(points) == 1:
        return values[0]
    index = min(max(int(np.searchsorted(points, at)) - 1, 0), len(points) - 2)
    fraction = (at - points[index]) / (points[index + 1] - points[index])
    return values[index] + fraction * (values[index + 1] - values[index])


@dataclass(frozen=True)
class Conversion:
    code: int
    bits: list
    state: float


class Loop:
    """The bit-true loop of one corner and sample at one supply.

    With carried set the residue follows the charge transients at every temperature that the block
    parameters hold at this supply; without it the residue of the 37 C transient serves every temperature.
    With chopped the residue is that of the 37 C transients in both chop states.
    """

    def __init__(self, block_parameters, supply=None, noise=False, offsets=True, carried=True, chopped=False):
        self.blocks = block_parameters
        self.supply = block_parameters.supply if supply is None else supply
        if carried and not chopped:
            temperatures = block_parameters.transient_temperatures(self.supply)
        else:
            temperatures = [blocks.TRANSIENT_TEMP]
        self.residue_temperatures = np.array(temperatures, dtype=float)
        self.residues = [np.array([block_parameters.residue(bit, self.supply, temperature, chopped)
                                   for temperature in temperatures]) for bit in (0, 1)]
        self.offset = block_parameters.offset_step(self.supply) if offsets else 0.0
        self.threshold = block_parameters.comparator_offset if offsets else 0.0
        self.sigma = block_parameters.noise_sigma() if noise else 0.0

    def residue(self, bit, temperature):
        return interpolate(self.residue_temperatures, self.residues[bit], temperature)

    def charge(self, cycle, temperature):
        """Step of one cycle without the offset, which the chop reverses at the middle of a conversion."""
        vbe, delta = self.blocks.lines(cycle.source, cycle.swap, temperature)
        gain_d, gain_v = self.blocks.gains(cycle.d, cycle.v)
        return gain_d * delta - gain_v * vbe + self.residue(cycle.bit, temperature)

    def step(self, cycle, temperature):
        return self.charge(cycle, temperature) + (1 - 2 * cycle.chop) * self.offset

    def convert(self, temperature, length=LENGTH, rng=None):
        """One conversion: CODE, the bit of each cycle and the integrator state after the last transfer."""
        controller = Controller(length)
        state = 0.0
        bit = 0
        bits = []
        for _ in range(length):
            cycle = controller.cycle(bit)
            bits.append(cycle.bit)
            state += self.step(cycle, temperature)
            if self.sigma and rng is not None:
                state += rng.gauss(0.0, self.sigma)
            bit = 1 if state > self.threshold else 0
        return Conversion(controller.code, bits, state)

    def mean_steps(self, temperature):
        """Mean charge of each bit value over the BDWA rotation and every DEM state, without the offset."""
        steps = {0: [], 1: []}
        for bit in (0, 1):
            controller = Controller(LENGTH)
            controller.cycle(0)
            for _ in range(blocks.COLUMNS * blocks.SOURCES * 2):
                steps[bit].append(self.charge(controller.cycle(bit), temperature))
        return float(np.mean(steps[0])), float(np.mean(steps[1]))

    def balance(self, temperature):
        """mu' of the charges averaged over the BDWA rotation and every DEM state of each bit value.

        The offset is left out, because the chop cancels it over every conversion, so the balance does
        not depend on the conversion length.
        """
        zero, one = self.mean_steps(temperature)
        return zero / (zero - one)


def fine_balance(code, state, length, step_zero, step_one):
    """Fraction of ones that a conversion resolves from its code and the integrator state after its last transfer.

    The N transfers add up to the final state, s = (N - CODE) q0 + CODE q1, since cycle 0 is a bit 0
    that the code counts as zero, so q0 / (q0 - q1) = CODE / N + s / (N (q0 - q1)).
    """
    if length < 2 or not 0 <= code <= length:
        raise ModelError(f"code {code} of a {length}-cycle conversion is out of range")
    if not step_zero > 0 > step_one:
        raise ModelError(f"the bit 0 step {step_zero:.4g} V and the bit 1 step {step_one:.4g} V do not have "
                         "opposite signs, bit 0 positive")
    return code / length + state / (length * (step_zero - step_one))


class Equation:
    """The code-to-temperature equation of the datasheet, T = a0 + a1 mu' + a2 mu'^2."""

    def __init__(self, coefficients):
        if len(coefficients) != 3 or not all(math.isfinite(value) for value in coefficients):
            raise ModelError("the equation needs three finite coefficients")
        self.coefficients = [float(value) for value in coefficients]

    @classmethod
    def load(cls, path=EQUATION):
        if not os.path.isfile(path):
            raise ModelError(f"no equation {path}")
        try:
            with open(path) as handle:
                values = json.load(handle)
            return cls(values["coefficients"])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ModelError(f"{path}: garbled equation ({error})") from None

    @classmethod
    def fit(cls, loop, temperatures):
        balances = [loop.balance(temperature) for temperature in temperatures]
        return cls(list(np.polyfit(balances, temperatures, 2)[::-1]))

    def temperature(self, balance):
        a0, a1, a2 = self.coefficients
        return a0 + a1 * balance + a2 * balance ** 2

    def slope(self, balance):
        _, a1, a2 = self.coefficients
        return a1 + 2 * a2 * balance


def reading(equation, code, length=LENGTH):
    return equation.temperature(mu_prime(code, length))


def span():
    return np.arange(SPAN[0], SPAN[1] + SPAN_STEP / 2, SPAN_STEP)


def systematic_error(loop, equation, temperatures):
    """Error of the noise-free balance through the equation, after a trim at 37 C from the same balance."""
    trim = TRIM_TEMPERATURE - equation.temperature(loop.balance(TRIM_TEMPERATURE))
    errors = [equation.temperature(loop.balance(temperature)) + trim - temperature for temperature in temperatures]
    return trim, np.array(errors)


def noisy_trim(loop, equation, rng):
    readings = [reading(equation, loop.convert(TRIM_TEMPERATURE, rng=rng).code) for _ in range(TRIM_CONVERSIONS)]
    return TRIM_TEMPERATURE - float(np.mean(readings))


def reading_error(block_parameters, equation, seed=SEED):
    """Error of single readings over the span: one conversion with noise at each temperature, after a trim
    from 8 conversions with noise at 37 C."""
    loop = Loop(block_parameters, noise=True)
    rng = random.Random(seed)
    trim = noisy_trim(loop, equation, rng)
    temperatures = span()
    errors = [reading(equation, loop.convert(temperature, rng=rng).code) + trim - temperature
              for temperature in temperatures]
    return trim, temperatures, np.array(errors)


def trim_noise(block_parameters, equation, seed=SEED, draws=TRIM_DRAWS):
    """Standard deviation of the 8-conversion trim over draws of the noise."""
    loop = Loop(block_parameters, noise=True)
    trims = [noisy_trim(loop, equation, random.Random(f"{seed} trim {draw}")) for draw in range(draws)]
    return float(np.std(trims, ddof=1))


def resolution(block_parameters, equation, length, seed=SEED, conversions=RESOLUTION_CONVERSIONS):
    """Standard deviation of single readings at 37 C over conversions with noise, in degrees.

    It holds the noise and the quantization of one conversion of the given length, and no mismatch.
    """
    loop = Loop(block_parameters, noise=True)
    rng = random.Random(f"{seed} resolution {length}")
    readings = [reading(equation, loop.convert(TRIM_TEMPERATURE, length, rng).code, length)
                for _ in range(conversions)]
    return float(np.std(readings, ddof=1))


def supply_shift(block_parameters, equation, chopped=True):
    """Shift of the balance between 1.1 and 1.3 V at 37 C, in degrees.

    Each balance is that of Loop.balance at the supply, over the BDWA rotation, the seven sources and the
    swap of each bit value, with the residue of the charge transients at that supply and without the
    offset's charge, which the chop cancels in every conversion. With chopped the offset leaves through
    the transients in both chop states, and otherwise through its estimate from the summing nodes.
    """
    balances = [Loop(block_parameters, supply=supply, chopped=chopped).balance(TRIM_TEMPERATURE)
                for supply in blocks.SUPPLIES]
    return abs(balances[1] - balances[0]) * abs(equation.slope(np.mean(balances))), balances


def corner_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: no {', '.join(missing)}")
    try:
        sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    except ValueError:
        raise ModelError(f"unreadable SIGNOFF_SEED {os.environ['SIGNOFF_SEED']!r}") from None
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), sample)


def temperature_list(text):
    first, last, step = (float(value) for value in text.split(":"))
    if step <= 0 or last <= first:
        raise ModelError(f"temperatures {text} are not first:last:step")
    return first, last, step


def simulate_corner(temperatures):
    folder, header, netlist, supply, sample = corner_environment()
    # a mismatch sample needs only its own supply at 37 C; the nominal run adds both ends of the supply
    # range and of the temperature span
    supplies = [supply] if sample else [supply] + [level for level in blocks.SUPPLIES if level != supply]
    span_temperatures = () if sample else blocks.SPAN_TEMPS
    chopped = () if sample else blocks.SUPPLIES
    values = blocks.simulate(folder, header, netlist, supply, supplies, temperatures, span_temperatures, chopped)
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    return folder, Blocks(values), sample


def figures(folder, block_parameters, sample):
    """Figures of the inaccuracy, reading and supply rows from the block parameters, and the record in model.json.

    sample is the mismatch sample's number, 0 for the nominal run, and seeds the noise of its conversions.
    """
    equation = Equation.load()
    loop = Loop(block_parameters)
    temperatures = span()
    trim, errors = systematic_error(loop, equation, temperatures)
    reading_trim, _, reading_errors = reading_error(block_parameters, equation, SEED + sample)
    values = {
        "error_max_c": errors.max(),
        "error_min_c": errors.min(),
        "trim_c": trim,
        "reading_error_max_c": reading_errors.max(),
        "reading_error_min_c": reading_errors.min(),
        "reading_trim_c": reading_trim,
        "trim_noise_c": trim_noise(block_parameters, equation, SEED + sample),
        "balance_37": loop.balance(TRIM_TEMPERATURE),
        "comparator_offset_mv": 1e3 * block_parameters.comparator_offset,
        "ota_offset_step_mv": 1e3 * block_parameters.offset_step(block_parameters.supply),
        "noise_estimate_uv": 1e6 * block_parameters.noise_sigma(),
    }
    if len(loop.residue_temperatures) > 1:
        # what carrying the residue over temperature changes against the 37 C residue alone
        _, held = systematic_error(Loop(block_parameters, carried=False), equation, temperatures)
        values["residue_over_temperature_c"] = float(np.abs(errors - held).max())
    if not sample:
        budget = block_parameters.noise_budget
        if budget is None:
            raise ModelError("the block parameters of the nominal run hold no noise budget")
        for group in budget["phase1"]:
            values[f"noise_{group}_uv"] = 1e6 * math.hypot(budget["phase1"][group], budget["phase2"][group])
        shift, balances = supply_shift(block_parameters, equation)
        values["supply_shift_c"] = shift
        values["balance_1v1"] = balances[0]
        values["balance_1v3"] = balances[1]
        values["supply_shift_estimated_offset_c"] = supply_shift(block_parameters, equation, chopped=False)[0]
        for length in sorted(LENGTHS.values()):
            values[f"resolution_{length}_c"] = resolution(block_parameters, equation, length, SEED + sample)
        for supply in blocks.SUPPLIES:
            label = f"{supply:.1f}".replace(".", "v")
            values[f"ota_offset_step_{label}_mv"] = 1e3 * block_parameters.offset_step(supply)
            values[f"ota_offset_step_chopped_{label}_mv"] = 1e3 * block_parameters.chopped_offset_step(supply)
    record = {"trim_c": trim, "temperatures": list(temperatures), "errors_c": list(errors),
              "reading_trim_c": reading_trim, "reading_errors_c": list(reading_errors),
              "codes": [loop.convert(temperature).code for temperature in temperatures]}
    first, last = block_parameters.temperatures[0], block_parameters.temperatures[-1]
    if first < SPAN[0] or last > SPAN[1]:
        sweep = np.arange(first, last + 0.5, 1.0)
        codes = [loop.convert(temperature).code for temperature in sweep]
        record["sweep"] = {"temperatures": list(sweep), "codes": codes,
                           "errors_c": [reading(equation, code) + trim - temperature
                                        for code, temperature in zip(codes, sweep)]}
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return values


def bench(arguments):
    """The model command bench: block simulations, then the figures of the inaccuracy and supply rows."""
    folder, block_parameters, sample = simulate_corner(temperature_list(arguments.temperatures))
    for name, value in figures(folder, block_parameters, sample).items():
        print(f"{name} = {value:.6g}")


def replay(arguments):
    """Figures again from the block parameters that a run of the bench left in its folder."""
    block_parameters = Blocks.load(os.path.join(arguments.folder, "blocks.json"))
    name = os.path.basename(os.path.normpath(arguments.folder))
    sample = int(name.rpartition("_sample_")[2]) if "_sample_" in name else 0
    for name, value in figures(arguments.folder, block_parameters, sample).items():
        print(f"{name} = {value:.6g}")


def fit(arguments):
    """Fit the datasheet equation to the balance of a nominal typical-corner run and write it."""
    block_parameters = Blocks.load(arguments.blocks)
    temperatures = np.arange(SPAN[0], SPAN[1] + 0.5, 1.0)
    equation = Equation.fit(Loop(block_parameters, offsets=False), temperatures)
    record = {
        "about": "written by python3 -m bostra.model fit from the block parameters of the nominal typical-corner model run",
        "source": arguments.source,
        "coefficients": equation.coefficients,
    }
    with open(arguments.out, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")
    print(" ".join(f"{value:.6g}" for value in equation.coefficients))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="the model command bench, run by signoff")
    command.add_argument("--temperatures", default=os.environ.get("BOSTRA_TEMPERATURES", "25:45:10"))
    command.set_defaults(action=bench)
    command = commands.add_parser("replay", help="figures again from a run folder's block parameters")
    command.add_argument("folder")
    command.set_defaults(action=replay)
    command = commands.add_parser("fit", help="fit the code-to-temperature equation")
    command.add_argument("blocks")
    command.add_argument("--source", required=True, help="the run that made the block parameters")
    command.add_argument("--out", default=EQUATION)
    command.set_defaults(action=fit)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (ModelError, blocks.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
