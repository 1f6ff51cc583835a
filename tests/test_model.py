import json

import numpy as np
import pytest

from bostra import blocks, model
from bostra.schedule import Controller

VBE = 0.60
DELTA = 0.0575
CINT = 40.0


def lines(temperature):
    return VBE - 0.002 * (temperature - 35), DELTA * (temperature + 273.15) / 308.15


def transfers(capacitance, temperature, offset=0.0, disturbance=(0.0, 0.0, 0.0)):
    """Transfers of the charge transient at a temperature, each with LINE_L raised by its disturbance."""
    top_gain = sum(capacitance) / CINT
    result = []
    for cycle, raised in zip(blocks.transient_cycles(), disturbance):
        gain_d = sum(capacitance[b] for b in range(24) if cycle.d >> b & 1) / CINT
        gain_v = sum(capacitance[b] for b in range(24) if cycle.v >> b & 1) / CINT
        vbe, delta = lines(temperature)
        low, high = vbe + raised, vbe + delta
        result.append({"line_low": low, "line_high": high,
                       "step": gain_d * (high - low) - gain_v * low + offset,
                       "sum_difference": -offset / top_gain})
    return result


def ideal(a_units=None, offset=0.0, supplies=(1.1, 1.2, 1.3)):
    """Block parameters of an ideal circuit: unit capacitors of 1, Cint of 40, lines that follow no state."""
    a_units = a_units or [9.0] * 12
    capacitance = list(a_units) + [1.0] * 12
    temperatures = [25.0, 35.0, 45.0]
    core = {f"{source} {swap}": {"vbe": [lines(t)[0] for t in temperatures],
                                 "delta_vbe": [lines(t)[1] for t in temperatures]}
            for source, swap in blocks.states()}
    values = {"supply": 1.2, "temperatures": temperatures, "block_capacitance": capacitance, "cint": CINT,
              "comparator_offset": 0.0, "noise_phase1": 0.0, "noise_phase2": 0.0, "core": core, "charge": {}}
    for supply in supplies:
        values["charge"][f"{supply:.2f}"] = transfers(capacitance, 37.0, offset)
    values["charge_chopped"] = {f"{supply:.2f}": transfers(capacitance, 37.0, -offset) for supply in (1.1, 1.3)}
    return values


def ideal_steps(temperature):
    """Mean steps of the two bit values over a rotation of ideal blocks: Q0 and Q1 over Cint."""
    vbe, delta = lines(temperature)
    return (108 * delta - 9 * vbe) / CINT, (90 * delta - 10 * vbe) / CINT


def test_ideal_blocks_give_the_multi_ratio_balance():
    loop = model.Loop(model.Blocks(ideal()))
    for temperature in (25.0, 35.0, 45.0):
        vbe, delta = lines(temperature)
        mu = 18 * delta / (vbe + 18 * delta)
        assert loop.balance(temperature) == pytest.approx(15 * mu - 9, abs=1e-12)
        code = loop.convert(temperature).code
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
    conversion_clean = clean.convert(37.0)
    conversion = shifted.convert(37.0)
    first_clean, second_clean = half_counts(conversion_clean.bits)
    first, second = half_counts(conversion.bits)
    # a positive charge raises the state, so more ones follow in the first half and fewer in the second
    assert sign * (first - first_clean) >= 2
    assert sign * (second - second_clean) <= -2
    assert abs(conversion.code - conversion_clean.code) <= 1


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


def test_residue_keeps_the_lines_disturbance_by_the_array():
    # LINE_L of the bit 1 transfer 26 uV above the core deck's: the step loses (gD + gV) 26 uV,
    # with gD + gV = 100 units over Cint for bit 1
    values = ideal()
    capacitance = values["block_capacitance"]
    values["charge"]["1.20"] = transfers(capacitance, 37.0, disturbance=(0.0, 26e-6, 0.0))
    block_parameters = model.Blocks(values)
    assert block_parameters.residue(1, 1.2) == pytest.approx(-100 / CINT * 26e-6, rel=1e-9)
    assert block_parameters.residue(0, 1.2) == pytest.approx(0.0, abs=1e-15)
    zero, one = ideal_steps(37.0)
    one -= 100 / CINT * 26e-6
    assert model.Loop(block_parameters).balance(37.0) == pytest.approx(zero / (zero - one), abs=1e-12)
    assert model.Loop(block_parameters).balance(37.0) < model.Loop(model.Blocks(ideal())).balance(37.0) - 5e-4


def test_residue_is_carried_over_temperature_in_the_nominal_run():
    values = ideal()
    capacitance = values["block_capacitance"]
    raised = 40e-6
    values["charge_temperatures"] = {"25": transfers(capacitance, 25.0),
                                     "45": transfers(capacitance, 45.0, disturbance=(0.0, raised, 0.0))}
    block_parameters = model.Blocks(values)
    loop = model.Loop(block_parameters)
    held = model.Loop(block_parameters, carried=False)
    full = -100 / CINT * raised
    assert loop.residue(1, 45.0) == pytest.approx(full, rel=1e-9)
    assert loop.residue(1, 41.0) == pytest.approx(full / 2, rel=1e-9)
    assert loop.residue(1, 30.0) == pytest.approx(0.0, abs=1e-15)
    assert held.residue(1, 45.0) == pytest.approx(0.0, abs=1e-15)
    zero, one = ideal_steps(45.0)
    assert loop.balance(45.0) == pytest.approx(zero / (zero - one - full), abs=1e-12)
    assert loop.balance(37.0) == pytest.approx(held.balance(37.0), abs=1e-12)
    # another supply has its 37 C transient only
    assert model.Loop(block_parameters, supply=1.3).residue(1, 45.0) == pytest.approx(0.0, abs=1e-15)


def test_garbled_charge_transients_fail():
    values = ideal()
    del values["charge"]["1.20"][2]["step"]
    with pytest.raises(model.ModelError):
        model.Blocks(values)
    values = ideal()
    values["charge_temperatures"] = {"45": values["charge"]["1.20"][:2]}
    with pytest.raises(model.ModelError):
        model.Blocks(values)
    values = ideal()
    values["charge"]["1.10"][1]["line_low"] = float("nan")
    with pytest.raises(model.ModelError):
        model.Blocks(values)
    with pytest.raises(model.ModelError):
        model.Blocks(ideal()).residue(0, 1.2, 45.0)


def test_supply_shift_is_zero_for_equal_charges_and_follows_a_shift():
    equation = model.Equation([0.0, 40.0, 0.0])
    shift, _ = model.supply_shift(model.Blocks(ideal()), equation)
    assert shift == pytest.approx(0.0, abs=1e-12)
    # 20 uV more in the bit 0 transfer at one end of the range in both chop states, either end
    zero, one = ideal_steps(37.0)
    expected = 40.0 * abs((zero + 20e-6) / (zero + 20e-6 - one) - zero / (zero - one))
    for label in ("1.30", "1.10"):
        values = ideal()
        values["charge"][label][blocks.MEASURED[0]]["step"] += 20e-6
        values["charge_chopped"][label][blocks.MEASURED[0]]["step"] += 20e-6
        for chopped in (True, False):
            shift, (low, high) = model.supply_shift(model.Blocks(values), equation, chopped)
            assert shift == pytest.approx(expected, rel=1e-6)
            assert shift == pytest.approx(40.0 * abs(high - low))
            assert (high > low) == (label == "1.30")
    assert expected == pytest.approx(40.0 * 20e-6 * -one / (zero - one) ** 2, rel=1e-3)


def test_supply_shift_leaves_out_the_offset_and_averages_the_rotation():
    equation = model.Equation([0.0, 40.0, 0.0])
    values = ideal()
    capacitance = values["block_capacitance"]
    values["charge"]["1.30"] = transfers(capacitance, 37.0, offset=3e-3)
    values["charge_chopped"]["1.30"] = transfers(capacitance, 37.0, offset=-3e-3)
    for chopped in (True, False):
        shift, _ = model.supply_shift(model.Blocks(values), equation, chopped)
        assert shift == pytest.approx(0.0, abs=1e-9)
    assert model.Blocks(values).chopped_offset_step(1.3) == pytest.approx(3e-3, rel=1e-9)
    # the summing nodes read 10% less offset than the steps carry: only the estimate sees 0.3 mV more
    for transfer in values["charge"]["1.30"]:
        transfer["sum_difference"] *= 0.9
    shift, _ = model.supply_shift(model.Blocks(values), equation)
    assert shift == pytest.approx(0.0, abs=1e-9)
    zero, one = ideal_steps(37.0)
    estimated, _ = model.supply_shift(model.Blocks(values), equation, chopped=False)
    assert estimated == pytest.approx(40.0 * abs((zero + 3e-4) / (zero - one) - zero / (zero - one)), rel=1e-6)
    # a large A block of column 0 sits in both measured transfers; over the rotation it counts once in twelve
    a_units = [9.0] * 12
    a_units[0] = 9.09
    values = ideal(a_units)
    shift, (low, _) = model.supply_shift(model.Blocks(values), equation)
    assert shift == pytest.approx(0.0, abs=1e-12)
    assert low == pytest.approx(model.Loop(model.Blocks(values)).balance(37.0), abs=1e-12)
    single = values["charge"]["1.10"]
    zero, one = single[blocks.MEASURED[0]]["step"], single[blocks.MEASURED[1]]["step"]
    assert abs(low - zero / (zero - one)) > 1e-4


def test_supply_shift_without_the_chopped_transients_fails():
    values = ideal()
    del values["charge_chopped"]["1.10"]
    with pytest.raises(model.ModelError):
        model.supply_shift(model.Blocks(values), model.Equation([0.0, 40.0, 0.0]))
    values = ideal()
    values["charge_chopped"]["1.30"] = values["charge_chopped"]["1.30"][1:]
    with pytest.raises(model.ModelError):
        model.Blocks(values)


def test_fine_balance_of_a_conversion_resolves_its_balance():
    assert model.fine_balance(64, 0.01, 128, 0.02, -0.015) == pytest.approx(0.5 + 0.01 / (128 * 0.035), abs=1e-15)
    for offset in (0.0, 2e-3, -2e-3):
        loop = model.Loop(model.Blocks(ideal(offset=offset)))
        zero, one = ideal_steps(37.0)
        for length in (128, 256):
            conversion = loop.convert(37.0, length=length)
            fine = model.fine_balance(conversion.code, conversion.state, length, zero, one)
            assert fine == pytest.approx(loop.balance(37.0), abs=1e-12)
            assert abs(conversion.code / length - loop.balance(37.0)) > 1e-4
    with pytest.raises(model.ModelError):
        model.fine_balance(64, 0.01, 128, -0.015, 0.02)
    with pytest.raises(model.ModelError):
        model.fine_balance(130, 0.01, 128, 0.02, -0.015)


def test_systematic_error_is_trimmed_at_37_c():
    loop = model.Loop(model.Blocks(ideal()))
    temperatures = np.arange(25.0, 46.0)
    equation = model.Equation.fit(loop, temperatures)
    trim, errors = model.systematic_error(loop, equation, temperatures)
    assert np.abs(errors).max() < 0.01
    shifted = model.Equation([equation.coefficients[0] + 0.5] + equation.coefficients[1:])
    trim_shifted, errors_shifted = model.systematic_error(loop, shifted, temperatures)
    assert trim_shifted == pytest.approx(trim - 0.5, abs=1e-12)
    assert errors_shifted == pytest.approx(errors, abs=1e-12)
    # a reading 1% steep errs by 1% of the distance from 37 C, of either sign on either side
    steep = model.Equation([value * 1.01 for value in equation.coefficients])
    _, errors_steep = model.systematic_error(loop, steep, temperatures)
    assert errors_steep[0] == pytest.approx(-0.12, abs=0.01)
    assert errors_steep[-1] == pytest.approx(0.08, abs=0.01)


def test_reading_error_and_trim_noise_follow_the_noise():
    values = ideal()
    equation = model.Equation.fit(model.Loop(model.Blocks(values)), np.arange(25.0, 46.0))
    _, _, quiet = model.reading_error(model.Blocks(values), equation)
    # without noise a reading errs by its quantization, one code at most
    code_step = equation.slope(0.5) / 255
    assert 0.5 * code_step < np.abs(quiet).max() < 1.1 * code_step
    assert model.trim_noise(model.Blocks(values), equation, draws=5) == pytest.approx(0.0, abs=1e-12)
    values["noise_phase1"] = 2e-3 / (sum(values["block_capacitance"]) / CINT)
    _, _, noisy = model.reading_error(model.Blocks(values), equation)
    assert np.abs(noisy).max() > np.abs(quiet).max()
    spread = model.trim_noise(model.Blocks(values), equation, draws=20)
    assert 0.01 < spread < 0.2


def test_resolution_follows_the_noise_over_the_root_of_the_length():
    values = ideal()
    equation = model.Equation.fit(model.Loop(model.Blocks(values)), np.arange(25.0, 46.0))
    assert model.resolution(model.Blocks(values), equation, 2048, conversions=5) == 0.0
    step_zero, step_one = ideal_steps(37.0)
    slope = abs(equation.slope(model.Loop(model.Blocks(values)).balance(37.0)))
    top_gain = sum(values["block_capacitance"]) / CINT
    for aim in (0.05, 0.1):
        # noise per cycle on Cint that gives the aimed spread of a 2048-cycle reading
        sigma = aim * np.sqrt(2048) * (step_zero - step_one) / slope
        values["noise_phase1"] = sigma / top_gain
        spread = model.resolution(model.Blocks(values), equation, 2048)
        assert spread == pytest.approx(aim, rel=0.2)


def with_budget(values):
    """Block parameters with a noise budget that adds up to their noise estimate, in volts on Cint."""
    top_gain = sum(values["block_capacitance"]) / CINT
    values["noise_phase1"], values["noise_phase2"] = 3e-4 / top_gain, 4e-4 / top_gain
    values["noise_budget"] = {"phase1": {"top_switches": 3e-4, "ota": 0.0},
                              "phase2": {"top_switches": 2.4e-4, "ota": 3.2e-4}}
    return values


def test_noise_budget_is_read_and_must_add_up_to_the_estimate(tmp_path):
    block_parameters = model.Blocks(with_budget(ideal()))
    assert block_parameters.noise_budget["phase2"]["ota"] == pytest.approx(3.2e-4)
    assert block_parameters.noise_sigma() == pytest.approx(5e-4)
    assert model.Blocks(ideal()).noise_budget is None
    garbled = []
    for change in ("lost phase", "text", "negative", "other groups", "short"):
        values = with_budget(ideal())
        budget = values["noise_budget"]
        if change == "lost phase":
            del budget["phase2"]
        elif change == "text":
            budget["phase1"]["ota"] = "wide"
        elif change == "negative":
            budget["phase1"]["ota"] = -1e-6
        elif change == "other groups":
            budget["phase2"]["core"] = 0.0
        else:
            budget["phase2"]["ota"] = 3.0e-4
        garbled.append(values)
    garbled.append({**with_budget(ideal()), "noise_budget": [1e-4, 2e-4]})
    for values in garbled:
        path = tmp_path / "blocks.json"
        path.write_text(json.dumps(values))
        with pytest.raises(model.ModelError):
            model.Blocks.load(path)


def test_nominal_figures_print_each_group_and_need_the_budget(tmp_path):
    figures = model.figures(str(tmp_path), model.Blocks(with_budget(ideal())), 0)
    assert figures["noise_top_switches_uv"] == pytest.approx(1e6 * np.hypot(3e-4, 2.4e-4))
    assert figures["noise_ota_uv"] == pytest.approx(320.0)
    groups = [value for name, value in figures.items() if name.startswith("noise_") and name != "noise_estimate_uv"]
    assert np.sqrt(np.sum(np.square(groups))) == pytest.approx(figures["noise_estimate_uv"])
    with pytest.raises(model.ModelError, match="no noise budget"):
        model.figures(str(tmp_path), model.Blocks(ideal()), 0)
