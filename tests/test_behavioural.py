import re
import struct
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import pytest

from bostra import behavioural, blocks, logic, model, schedule

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
BLOCKS = ROOT / "tests" / "cases" / "blocks_tt.json"
PARAMETERS = BENCHES / "bostra_top_parameters.svh"
SOURCES = (BENCHES / "bostra_loop_tb.sv", BENCHES / "bostra_top_behavioural.sv", ROOT / "rtl" / "bostra_ctrl.sv")
TEMPERATURES = (30.0, 37.0, 44.0)
CODES = (0, 1, 2, 3)
LONGEST = 3
REPORT = re.compile(r"conversion (\d+) ([0-9a-f]{16}) ([0-3]) (\d+) ([0-9a-f]{16}) (\d+) ([01]*)")


class Conversion(NamedTuple):
    temperature: float
    length_code: int
    code: int
    state: float
    bits: list


@pytest.fixture(scope="module")
def loop():
    return model.Loop(model.Blocks.load(BLOCKS))


def real(text):
    return struct.unpack(">d", bytes.fromhex(text))[0]


def run(command):
    try:
        command = [logic.tool(command[0]), *command[1:]]
    except logic.LogicError as error:
        pytest.fail(str(error))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{Path(command[0]).name} failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(folder, temperatures=TEMPERATURES, codes=CODES, include=None):
    """Conversions of bostra_ctrl on the view, one lane for each temperature and one run for each len code."""
    image = folder / "bostra_loop_tb.vvp"
    includes = [item for path in (include, BENCHES) if path for item in ("-I", str(path))]
    run(["iverilog", "-g2012", *includes, "-s", "bostra_loop_tb", "-o", str(image), *map(str, SOURCES)])
    selected = "".join("1" if code in codes else "0" for code in reversed(CODES))
    given = [f"+temperature{lane}={temperature!r}" for lane, temperature in enumerate(temperatures)]
    output = run(["vvp", "-n", str(image), f"+codes={selected}", *given])

    conversions = []
    for line in output.splitlines():
        if not line.startswith("conversion "):
            continue
        match = REPORT.fullmatch(line)
        if match is None:
            pytest.fail(f"unreadable report: {line[:120]}")
        lane, temperature, length_code, code, state, count, bits = match.groups()
        assert real(temperature) == temperatures[int(lane)]
        assert int(count) == len(bits)
        conversions.append(Conversion(real(temperature), int(length_code), int(code), real(state),
                                      [int(bit) for bit in bits]))
    assert re.findall(r"^conversions = (\d+)$", output, re.MULTILINE) == [str(len(conversions))]
    assert len(conversions) == len(temperatures) * len(codes)
    return conversions


def differences(conversion, loop, temperature=None):
    """How a conversion of the view departs from Loop.convert without noise."""
    temperature = conversion.temperature if temperature is None else temperature
    expected = loop.convert(temperature, schedule.LENGTHS[conversion.length_code])
    found = []
    if conversion.code != expected.code:
        found.append(f"code {conversion.code}, model {expected.code}")
    if conversion.bits != expected.bits:
        cycles = [index for index, pair in enumerate(zip(conversion.bits, expected.bits)) if pair[0] != pair[1]]
        found.append(f"{len(conversion.bits)} bits, model {len(expected.bits)}, first apart in cycle "
                     f"{cycles[0] if cycles else min(len(conversion.bits), len(expected.bits))}")
    if conversion.state != expected.state:
        found.append(f"final state {conversion.state!r}, model {float(expected.state)!r}")
    return found


def test_parameters_are_up_to_date(tmp_path):
    fresh = tmp_path / PARAMETERS.name
    arguments = ["--blocks", str(BLOCKS.relative_to(ROOT)), "--out"]
    result = subprocess.run([sys.executable, "-m", "bostra.behavioural", *arguments, str(fresh)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = fresh.read_text().replace(str(fresh), str(PARAMETERS.relative_to(ROOT)), 1)
    command = " ".join([behavioural.COMMAND, *arguments, str(PARAMETERS.relative_to(ROOT))])
    assert text == PARAMETERS.read_text(), f"{PARAMETERS.name} is stale, run {command}"


def test_generator_refuses_garbled_block_parameters(tmp_path, capsys):
    garbled = tmp_path / "blocks.json"
    garbled.write_text(BLOCKS.read_text().replace('"cint"', '"c_int"'))
    out = tmp_path / PARAMETERS.name
    assert behavioural.main(["--blocks", str(garbled), "--out", str(out)]) == 1
    assert "cint" in capsys.readouterr().err and not out.exists()


def test_view_gives_the_conversions_of_the_model(tmp_path, loop):
    conversions = simulate(tmp_path)
    assert {(conversion.temperature, conversion.length_code) for conversion in conversions} == \
        {(temperature, code) for temperature in TEMPERATURES for code in CODES}
    failures = [f"{conversion.temperature} C, {schedule.LENGTHS[conversion.length_code]} cycles: {', '.join(found)}"
                for conversion in conversions if (found := differences(conversion, loop))]
    assert not failures, "\n".join(failures)


def test_a_tenth_of_a_degree_is_seen_in_the_longest_code(tmp_path, loop):
    shifted = [temperature + 0.1 for temperature in TEMPERATURES]
    conversions = simulate(tmp_path, shifted, codes=(LONGEST,))
    for conversion, temperature in zip(conversions, TEMPERATURES):
        assert differences(conversion, loop) == []
        assert any(found.startswith("code") for found in differences(conversion, loop, temperature))


# the chop cancels the offset over a conversion, so only the bits show its sign
def offset_sign(loop):
    loop.offset = -loop.offset


def gain_of_b0_doubled(loop):
    loop.blocks.gain[blocks.COLUMNS] *= 2


def residue_sign(loop):
    loop.residues = [-values for values in loop.residues]


@pytest.mark.parametrize("mutation", [offset_sign, gain_of_b0_doubled, residue_sign])
def test_a_wrong_parameter_is_seen(tmp_path, loop, mutation):
    wrong = model.Loop(model.Blocks.load(BLOCKS))
    mutation(wrong)
    (tmp_path / PARAMETERS.name).write_text(behavioural.render(wrong, BLOCKS, PARAMETERS))
    conversions = simulate(tmp_path, codes=(LONGEST,), include=tmp_path)
    assert all(differences(conversion, loop) for conversion in conversions)
