"""Logic bench and reset test of bostra_ctrl in Icarus, for the logic command bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bostra.schedule import VectorError, bench_rows, read_vectors, write_vectors

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bostra_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
TIMEOUT = 240
SHOWN_MISMATCHES = 20


class LogicError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"missing tool: {name}")
    return path


def compile_bench(top, source, folder):
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image), str(source), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, folder, arguments=()):
    log = folder / f"{image.stem}.log"
    command = [tool("vvp"), "-n", str(image), *arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{image.stem} stopped (exit {result.returncode}), see {log}:\n"
                         + "\n".join((result.stdout + result.stderr).splitlines()[-5:]))
    return result.stdout, log


def figure(output, name, source):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{source} printed {len(values)} lines '{name} = N', not one")
    return int(values[0])


def logic_bench(folder, vectors):
    rows = len(read_vectors(vectors))
    image = compile_bench("bostra_ctrl_tb", BENCHES / "bostra_ctrl_tb.sv", folder)
    output, log = simulate(image, folder, [f"+vectors={vectors}"])
    checked = figure(output, "checked", log)
    if checked != rows:
        raise LogicError(f"the bench checked {checked} of {rows} rows")
    failures = figure(output, "failures", log)
    mismatches = [line for line in output.splitlines() if line.startswith("mismatch")]
    if len(mismatches) != failures:
        raise LogicError(f"the bench counted {failures} failures but printed {len(mismatches)}")
    for line in mismatches[:SHOWN_MISMATCHES]:
        print(line)
    if len(mismatches) > SHOWN_MISMATCHES:
        print(f"{len(mismatches) - SHOWN_MISMATCHES} more mismatches in {log}")
    return failures


def reset_test(folder):
    image = compile_bench("bostra_ctrl_reset_tb", BENCHES / "bostra_ctrl_reset_tb.sv", folder)
    output, log = simulate(image, folder)
    if figure(output, "checks", log) == 0:
        raise LogicError("the reset test checked nothing")
    for line in output.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return figure(output, "unknown_outputs", log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bostra.logic")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--vectors", help="vector file to play instead of fresh ones")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    folder = Path(args.dir).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        if args.vectors:
            vectors = Path(args.vectors).resolve()
        else:
            vectors = folder / "bostra_ctrl.vectors"
            write_vectors(vectors, bench_rows(args.seed))
        failures = logic_bench(folder, vectors)
        unknown = reset_test(folder)
    except (LogicError, VectorError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
