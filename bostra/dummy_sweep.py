"""Supply shift against the estimated wire load of the dummy top plate, outside CI.

The sweep takes the folder of a nominal model run, repeats its charge transients with each wire load on
DTOP, in both chop states where the run has both, and forms the supply shift from the block parameters of
that run with the new charges.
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


def shift_with_charges(values, charges, equation=None, chopped=None):
    """Supply shift of the block parameters values with the charge transients replaced.

    charges replaces the transients with CHOP low and chopped those with CHOP high, each by supply label.
    The supply shift takes the mean of both chop states, so a sweep must replace both.
    """
    replaced = dict(values)
    for key, replacing in (("charge", charges), ("charge_chopped", chopped or {})):
        replaced[key] = dict(values.get(key, {}))
        for label, transfers in replacing.items():
            if label not in replaced[key]:
                raise SweepError(f"the run has no {key.replace('_', ' ')} transient at {label} V")
            replaced[key][label] = transfers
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
    chopped = [level for level in supplies if f"{level:.2f}" in values.get("charge_chopped", {})]
    blocks.run_side_by_side(folder, blocks.charge_decks(os.path.join(folder, "header.spice"),
                                                        os.path.join(folder, "cells.spice"), supplies, units,
                                                        chopped=chopped))

    def read(level, chop):
        return blocks.transfers(blocks.read_columns(os.path.join(folder, blocks.charge_file(level, chop=chop))))

    return ({f"{level:.2f}": read(level, 0) for level in supplies},
            {f"{level:.2f}": read(level, 1) for level in chopped})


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
            charges, chopped = charges_at(folder, arguments.run, load, values)
            results.append({"load_ff": load, "supply_shift_c": shift_with_charges(values, charges, chopped=chopped)})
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
