import json

import numpy as np
import pytest

from bostra import blocks, model
from bostra.schedule import Controller

VBE = 0.60
DELTA = 0.0575
CINT = 40.0


def ideal(a_units=None, offset=0.0, supplies=(1.1, 1.2, 1.3)):
    """Block parameters of an ideal circuit: unit capacitors of 1, Cint of 40, lines that follow no state."""
    a_units = a_units or [9.0] * 12
    capacitance = list(a_units) + [1.0] * 12
    temperatures = [25.0, 35.0, 45.0]
    core = {f"{source} {swap}": {"vbe": [VBE - 0.002 * (t - 35) for t in temperatures],
                                 "delta_vbe": [DELTA * (t + 273.15) / 308.15 for t in temperatures]}
            for source, swap in blocks.states()}
    values = {"supply": 1.2, "temperatures": temperatures, "block_capacitance": capacitance, "cint": CINT,
              "comparator_offset": 0.0, "noise_phase1": 0.0, "noise_phase2": 0.0, "core": core, "charge": {}}
    top_gain = sum(capacitance) / CINT
    cycles = blocks.transient_cycles()
    for supply in supplies:
        transfers = []
        for cycle in cycles:
            gain_d = sum(capacitance[b] for b in range(24) if cycle.d >> b & 1) / CINT
            gain_v = sum(capacitance[b] for b in range(24) if cycle.v >> b & 1) / CINT
            transfers.append({"line_low": VBE, "line_high": VBE + DELTA, "step": gain_d * DELTA - gain_v * VBE + offset,
                              "sum_difference": -offset / top_gain})
        values["charge"][f"{supply:.2f}"] = transfers
    return values


def lines(temperature):
    return VBE - 0.002 * (temperature - 35), DELTA * (temperature + 273.15) / 308.15


def test_ideal_blocks_give_the_multi_ratio_balance():
    loop = model.Loop(model.Blocks(ideal()))
    for temperature in (25.0, 35.0, 45.0):
        vbe, delta = lines(temperature)
        mu = 18 * delta / (vbe + 18 * delta)
        assert loop.balance(temperature) == pytest.approx(15 * mu - 9, abs=1e-12)
        code, _ = loop.convert(temperature)
        assert abs(code - (255 * (15 * mu - 9) + 0.5)) <= 1


def test_one_large_block_leaves_the_hand_calculated_residue():
    # column 3's A block 1% large: over a rotation the bit 1 ratio stays 9, and the bit 0 ratio
    # becomes (11 sum A + 9 sum B) / sum A
    a_units = [9.0] * 12
    a_units[3] = 9.09
    loop = model.Loop(model.Blocks(ideal(a_units)))
    vbe, delta = lines(37.0)
    sum_a, sum_b = sum(a_units), 12.0
    zero = ((11 * sum_a + 9 * sum_b) * delta - sum_a * vbe) / 12 / CINT
    one = (9 * (sum_a + sum_b) * delta - (sum_a + sum_b) * vbe) / 12 / CINT
    assert loop.balance(37.0) == pytest.approx(zero / (zero - one), abs=1e-12)
    assert loop.balance(37.0) != pytest.approx(model.Loop(model.Blocks(ideal())).balance(37.0), abs=1e-5)


def half_counts(bits):
    half = len(bits) // 2
    return sum(bits[:half]), sum(bits[half:])


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_moves_the_halves_oppositely_and_the_chop_cancels_it(sign):
    clean = model.Loop(model.Blocks(ideal()))
    shifted = model.Loop(model.Blocks(ideal(offset=sign * 2e-3)))
    assert shifted.offset == pytest.approx(sign * 2e-3)
    code_clean, bits_clean = clean.convert(37.0)
    code_shifted, bits_shifted = shifted.convert(37.0)
    first_clean, second_clean = half_counts(bits_clean)
    first, second = half_counts(bits_shifted)
    # a positive charge raises the state, so more ones follow in the first half and fewer in the second
    assert sign * (first - first_clean) >= 2
    assert sign * (second - second_clean) <= -2
    assert abs(code_shifted - code_clean) <= 1


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Blocks.load(tmp_path / "blocks.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"supply": 1.2, "temperatures": [25, 35')
    with pytest.raises(model.ModelError):
        model.Blocks.load(path)
    values = ideal()
    values["block_capacitance"] = values["block_capacitance"][:23]
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.Blocks.load(path)
    values = ideal()
    del values["core"]["3 1"]
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.Blocks.load(path)
    values = ideal()
    values["cint"] = "wide"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.Blocks.load(path)


def test_missing_or_garbled_equation_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Equation.load(tmp_path / "equation.json")
    path = tmp_path / "equation.json"
    path.write_text('{"coefficients": [1.0, 2.0]}')
    with pytest.raises(model.ModelError):
        model.Equation.load(path)


def test_equation_reads_its_own_fit_back():
    loop = model.Loop(model.Blocks(ideal()))
    temperatures = np.arange(25.0, 46.0)
    equation = model.Equation.fit(loop, temperatures)
    for temperature in (25.0, 37.0, 45.0):
        assert equation.temperature(loop.balance(temperature)) == pytest.approx(temperature, abs=0.01)


def test_supply_shift_is_zero_for_equal_charges_and_follows_a_shift():
    values = ideal()
    equation = model.Equation([0.0, 40.0, 0.0])
    shift, _ = model.supply_shift(model.Blocks(values), equation)
    assert shift == pytest.approx(0.0, abs=1e-12)
    values["charge"]["1.30"][blocks.MEASURED[0]]["step"] *= 1.001
    shift, (low, high) = model.supply_shift(model.Blocks(values), equation)
    assert shift == pytest.approx(40.0 * abs(high - low))
    assert shift == pytest.approx(0.01, rel=0.01)
