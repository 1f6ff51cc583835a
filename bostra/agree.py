"""Agreement of the model with a 128-cycle transistor conversion at 37 C, at one corner."""

import argparse
import json
import os
import sys

import numpy as np

from bostra import blocks, measure, model

LENGTH = 128
TEMPERATURE = 37.0
DECK = os.path.join("benches", "agree.sp")
# the integrator's reset closes in phase 1 of cycle 0 and leaves Cint at zero
RESET_STATE_V = 1e-3
STATE_NODES = ("v(xdut.sump)", "v(xdut.sumn)", "v(xdut.vop)", "v(xdut.von)")


def expand(root, path):
    """A deck with its $ROOT includes written out, since the cosimulation path must be literal."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
                lines += expand(root, words[1].replace("$ROOT", root, 1))
            else:
                lines.append(line.replace("$ROOT", root))
    return lines


def transistor_deck(root, header, netlist):
    title, *body = expand(root, os.path.join(root, DECK))
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.path.join(root, 'spice', 'bostra_top.spice')}"]
    return "\n".join(lines + body) + "\n"


def integrator_state(columns, at):
    """Differential voltage on the two Cint, in the sign of the model's state."""
    sump, sumn, vop, von = (measure.sample(columns["time"], columns[name], at) for name in STATE_NODES)
    return (sump - von) - (sumn - vop)


def fine_figures(columns, length, code):
    """Fine mu' of a transistor conversion from its code and the integrator state after its last transfer.

    Each cycle's step is the change of the state between the ends of two phase 2, the first from the
    end of the reset in phase 1 of cycle 0. Bit 0 steps are positive, and cycle 0 is a bit 0 that
    the code does not count, so the steps must hold exactly CODE bit 1 steps, none of them in cycle 0.
    """
    time = columns["time"]
    start = measure.conversion_start(time, columns["v(rst)"], 0.5 * columns["v(vdda)"][-1])
    reset = integrator_state(columns, start + measure.PHASE_1_SAMPLE)[0]
    if abs(reset) > RESET_STATE_V:
        raise measure.MeasureError(f"the integrator holds {reset:.3g} V at the end of its reset, not zero")
    states = integrator_state(columns, start + measure.PHASE_2_SAMPLE + measure.PERIOD * np.arange(length))
    steps = np.diff(np.concatenate([[reset], states]))
    ones = steps < 0.5 * (steps.max() + steps.min())
    if ones[0] or ones.sum() != code:
        raise measure.MeasureError(f"the integrator took {ones.sum()} bit 1 steps (cycle 0 "
                                   f"{'among them' if ones[0] else 'a bit 0'}) against code {code}")
    # the offset shifts both steps alike within a chop state, so each half gives its own difference
    halves = np.arange(length) < length // 2
    if any(not np.any(ones & half) or not np.any(~ones & half) for half in (halves, ~halves)):
        raise measure.MeasureError("a half of the conversion holds steps of one bit value only")
    spread = np.mean([steps[~ones & half].mean() - steps[ones & half].mean() for half in (halves, ~halves)])
    step_zero = steps[~ones].mean()
    step_one = step_zero - spread
    try:
        fine = model.fine_balance(code, states[-1] - reset, length, step_zero, step_one)
    except model.ModelError as error:
        raise measure.MeasureError(str(error)) from None
    return {"mu_prime_fine": fine, "final_state_mv": 1e3 * (states[-1] - reset),
            "step_zero_mv": 1e3 * step_zero, "step_one_mv": 1e3 * step_one}


def transistor_figures(folder):
    names = ["time", "v(vdda)", "v(rst)", "v(xdut.line_l)", "v(xdut.line_h)", *STATE_NODES]
    names += [f"v(code{bit})" for bit in range(measure.CODE_BITS)]
    columns = measure.read_table(os.path.join(folder, "samples.txt"), names)
    figures = measure.conversion_figures(columns, LENGTH)
    figures.update(fine_figures(columns, LENGTH, figures["code"]))
    return figures


def convert_transistors(folder, root, header, netlist):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(blocks.spiceinit())
    blocks.run(folder, "agree", transistor_deck(root, header, netlist))
    return transistor_figures(folder)


def figures(folder, transistors, block_parameters):
    loop = model.Loop(block_parameters)
    conversion = loop.convert(TEMPERATURE, length=LENGTH)
    balance = loop.balance(TEMPERATURE)
    model_fine = model.fine_balance(conversion.code, conversion.state, LENGTH, *loop.mean_steps(TEMPERATURE))
    vbe, delta = block_parameters.lines(0, 0, TEMPERATURE)
    values = {
        "mu_prime_diff": abs(model.mu_prime(transistors["code"], LENGTH) - model.mu_prime(conversion.code, LENGTH)),
        "mu_prime_fine_diff": abs(transistors["mu_prime_fine"] - balance),
        "code_transistor": transistors["code"],
        "code_model": conversion.code,
        "mu_prime_fine_transistor": transistors["mu_prime_fine"],
        "model_balance": balance,
        "mu_prime_fine_model": model_fine,
        "final_state_transistor_mv": transistors["final_state_mv"],
        "final_state_model_mv": 1e3 * conversion.state,
        "step_zero_mv": transistors["step_zero_mv"],
        "step_one_mv": transistors["step_one_mv"],
        "mu_prime_lines": transistors["mu_prime_pred"],
        "line_vbe_mv": transistors["vbe_mv"],
        "line_dvbe_mv": transistors["dvbe_mv"],
        "model_vbe_mv": 1e3 * vbe,
        "model_dvbe_mv": 1e3 * delta,
    }
    with open(os.path.join(folder, "agree.json"), "w") as handle:
        json.dump({"code_transistor": transistors["code"], "code_model": conversion.code, "length": LENGTH,
                   "temperature_c": TEMPERATURE, "mu_prime_fine_transistor": transistors["mu_prime_fine"],
                   "model_balance": balance}, handle, indent=1)
    return values


def bench():
    folder, header, netlist, supply, _ = model.corner_environment()
    root = os.getcwd()
    transistors = convert_transistors(folder, root, header, netlist)
    values = blocks.simulate(folder, header, netlist, supply, [supply], (25.0, 45.0, 10.0))
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    return figures(folder, transistors, model.Blocks(values))


def replay(folder):
    """Figures again from the samples and block parameters that a run of the bench left in its folder."""
    return figures(folder, transistor_figures(folder), model.Blocks.load(os.path.join(folder, "blocks.json")))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("replay", nargs="?", metavar="FOLDER", help="figures again from a run folder")
    arguments = parser.parse_args(argv)
    try:
        values = replay(arguments.replay) if arguments.replay else bench()
    except (model.ModelError, blocks.SimulationError, measure.MeasureError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
