"""Supply shift against the estimated wire load of the dummy top plate, outside CI.

The sweep takes the folder of a nominal model run, repeats its charge transient with each wire load on
DTOP, and forms the supply shift from the block parameters of that run with the new charges.
"""

import argparse
import json
import os
import re
import shutil
import sys

from bostra import blocks, model

LOADS_FF = (40, 60, 80, 100, 120)
DUMMY_LOAD = re.compile(r"^(XCWT\s+DTOP\s+VSSA\s+cparasitic\s+c=)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


class SweepError(Exception):
    pass


def with_dummy_load(netlist, femtofarads):
    """The netlist text with the wire load of DTOP set to femtofarads."""
    found = DUMMY_LOAD.findall(netlist)
    if len(found) != 1:
        raise SweepError(f"the netlist holds {len(found)} wire loads on DTOP, not one")
    return DUMMY_LOAD.sub(lambda match: f"{match.group(1)}{femtofarads:g}f{match.group(3)}", netlist)


def shift_with_charges(values, charges, equation=None):
    """Supply shift of the block parameters values with the charge transients replaced by charges."""
    replaced = dict(values)
    replaced["charge"] = dict(values["charge"])
    for label, transfers in charges.items():
        if label not in values["charge"]:
            raise SweepError(f"the run has no charge transient at {label} V")
        replaced["charge"][label] = transfers
    shift, _ = model.supply_shift(model.Blocks(replaced), equation or model.Equation.load())
    return shift


def charges_at(folder, run_folder, femtofarads, values):
    """Charge transients at every supply of the run, with the wire load of DTOP set."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(run_folder, "header.spice")
    if not os.path.isfile(header):
        raise SweepError(f"no {header}")
    shutil.copy(header, os.path.join(folder, "header.spice"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(blocks.spiceinit())
    with open(os.path.join(run_folder, "cells.spice")) as handle:
        netlist = with_dummy_load(handle.read(), femtofarads)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist)

    # the deck runs the header's supply first, which is the corner supply of the run
    supply = float(values["supply"])
    supplies = [supply] + [level for level in blocks.SUPPLIES if round(level, 2) != round(supply, 2)]
    units, _ = blocks.array_units(os.path.join(folder, "cells.spice"))
    deck = blocks.charge_deck(os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"), supplies, units)
    blocks.run(folder, "model_charge", deck)
    return {f"{level:.2f}": blocks.transfers(blocks.read_columns(os.path.join(folder, blocks.charge_file(level))))
            for level in supplies}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of a nominal model run (spec/model/CORNER under signoff's --out)")
    parser.add_argument("--loads", default=",".join(str(load) for load in LOADS_FF),
                        help="wire loads of DTOP in fF, comma separated")
    arguments = parser.parse_args(argv)
    try:
        loads = [float(text) for text in arguments.loads.split(",")]
    except ValueError:
        print(f"dummy_sweep: unreadable loads {arguments.loads!r}", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(arguments.run, blocks.RESULT)) as handle:
            values = json.load(handle)
        results = []
        for load in loads:
            folder = os.path.join(arguments.run, f"dummy_{load:g}f")
            results.append({"load_ff": load,
                            "supply_shift_c": shift_with_charges(values, charges_at(folder, arguments.run, load, values))})
    except (OSError, json.JSONDecodeError, SweepError, blocks.SimulationError, model.ModelError) as error:
        print(f"dummy_sweep: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(arguments.run, "dummy_sweep.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    print("| DTOP wire load | supply shift |")
    print("|---|---|")
    for result in results:
        print(f"| {result['load_ff']:g} fF | {result['supply_shift_c']:.4f} C |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
