"""Agreement of the model with a 128-cycle transistor conversion at 37 C, at one corner."""

import json
import os
import subprocess
import sys

from bostra import blocks, measure, model

LENGTH = 128
TEMPERATURE = 37.0
DECK = os.path.join("benches", "agree.sp")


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


def convert_transistors(folder, root, header, netlist):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(blocks.spiceinit())
    blocks.run(folder, "agree", transistor_deck(root, header, netlist))
    names = ["time", "v(vdda)", "v(rst)", "v(xdut.line_l)", "v(xdut.line_h)"]
    names += [f"v(code{bit})" for bit in range(measure.CODE_BITS)]
    columns = measure.read_table(os.path.join(folder, "samples.txt"), names)
    return measure.conversion_figures(columns, LENGTH)


def main():
    try:
        folder, header, netlist, supply, _ = model.corner_environment()
        root = os.getcwd()
        transistors = convert_transistors(folder, root, header, netlist)
        values = blocks.simulate(folder, header, netlist, supply, [supply], (25.0, 45.0, 10.0))
        block_parameters = model.Blocks(values)
        code, _ = model.Loop(block_parameters).convert(TEMPERATURE, length=LENGTH)
    except (model.ModelError, blocks.SimulationError, measure.MeasureError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    vbe, delta = block_parameters.lines(0, 0, TEMPERATURE)
    figures = {
        "mu_prime_diff": abs(model.mu_prime(transistors["code"], LENGTH) - model.mu_prime(code, LENGTH)),
        "code_transistor": transistors["code"],
        "code_model": code,
        "mu_prime_lines": transistors["mu_prime_pred"],
        "line_vbe_mv": transistors["vbe_mv"],
        "line_dvbe_mv": transistors["dvbe_mv"],
        "model_vbe_mv": 1e3 * vbe,
        "model_dvbe_mv": 1e3 * delta,
        "model_balance": model.Loop(block_parameters).balance(TEMPERATURE),
    }
    with open(os.path.join(folder, "agree.json"), "w") as handle:
        json.dump({"code_transistor": transistors["code"], "code_model": code, "length": LENGTH,
                   "temperature_c": TEMPERATURE}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
