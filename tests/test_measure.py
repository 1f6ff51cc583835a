import numpy as np
import pytest

from bostra import measure

PERIOD = measure.PERIOD


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def conversion_table(code, length, vbe, delta_vbe, reset_fall, supply=1.2, current=-1e-6):
    time = np.arange(0, reset_fall + (length + 2) * PERIOD, 1e-6)
    start = np.floor(reset_fall / PERIOD) * PERIOD
    within = (time - start) % PERIOD
    columns = {
        "time": time,
        "v(vdda)": np.full_like(time, supply),
        "i(vdda)": np.full_like(time, current),
        "v(rst)": np.where(time < reset_fall, supply, 0.0),
        # line_l holds vbe only at the phase 1 sample and line_h only at the phase 2 sample
        "v(xdut.line_l)": np.where((within > 2e-6) & (within < 100e-6), vbe, vbe - 0.2),
        "v(xdut.line_h)": np.where((within >= 100e-6) | (within < 2e-6), vbe + delta_vbe, vbe + 0.3),
    }
    ready = start + (length - 1) * PERIOD
    for bit in range(measure.CODE_BITS):
        level = supply if (code >> bit) & 1 else 0.0
        columns[f"v(code{bit})"] = np.where(time >= ready, level, 0.0)
    return columns


def test_mu_prime_known_balance():
    vbe = 0.5
    delta_vbe = 9.5 * vbe / 99
    assert measure.mu_prime(vbe, delta_vbe) == pytest.approx(0.5, abs=1e-12)
    assert measure.mu_prime(vbe, 1.1 * delta_vbe) > 0.5


def test_ideal_code_clips_to_range():
    assert measure.ideal_code(0.5, 256) == pytest.approx(128.0)
    assert measure.ideal_code(-0.2, 16) == 0
    assert measure.ideal_code(1.4, 16) == 15


def test_code_bit_order():
    assert measure.read_code([1.2, 0, 1.2, 0, 0, 0, 0, 0], 0.6) == 5
    assert measure.read_code([0, 0, 0, 0, 0, 1.2, 0, 1.2], 0.6) == 160


def test_conversion_start_on_clock_grid():
    time = np.linspace(0, 1e-3, 1001)
    reset = np.where(time < 2.6e-4, 1.2, 0.0)
    assert measure.conversion_start(time, reset, 0.6) == pytest.approx(2 * PERIOD)


def test_conversion_figures_known_answer():
    vbe = 0.5
    delta_vbe = 9.5 * vbe / 99
    columns = conversion_table(code=130, length=256, vbe=vbe, delta_vbe=delta_vbe, reset_fall=2.19e-3)
    figures = measure.conversion_figures(columns, 256)
    assert figures["code"] == 130
    assert figures["code_pred"] == pytest.approx(128.0, abs=1e-6)
    assert figures["code_error_signed"] == pytest.approx(2.0, abs=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vbe_mv"] == pytest.approx(500.0)
    assert figures["analog_power_uw"] == pytest.approx(1.2, rel=1e-6)


def test_conversion_error_sign_below_prediction():
    vbe = 0.5
    delta_vbe = 9.5 * vbe / 99
    columns = conversion_table(code=125, length=256, vbe=vbe, delta_vbe=delta_vbe, reset_fall=2.19e-3)
    figures = measure.conversion_figures(columns, 256)
    assert figures["code_error_signed"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["code_error_lsb"] == pytest.approx(3.0, abs=1e-6)


def test_conversion_without_reset_fails():
    columns = conversion_table(code=3, length=16, vbe=0.5, delta_vbe=0.05, reset_fall=2.19e-3)
    columns["v(rst)"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures(columns, 16)


def test_conversion_cut_short_fails():
    columns = conversion_table(code=3, length=16, vbe=0.5, delta_vbe=0.05, reset_fall=2.19e-3)
    keep = columns["time"] < 2.5e-3
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures(columns, 16)


def delta_vbe_for(balance, vbe=0.5):
    """delta-VBE that puts mu' at balance."""
    return (9 + balance) * vbe / (108 - 18 * balance)


def clip_table(codes, balances, length=16, first_fall=2.19e-3, late=0, kick_at=-40e-6, kick=True, split=True,
               supply=1.2):
    """Two conversions with the integrator driven to the rails kick_at before cycle 0, where the
    second reset window opens late cycles after the end of the first conversion."""
    start = np.floor(first_fall / PERIOD) * PERIOD
    second = start + (length + late) * PERIOD
    time = np.arange(0, second + (length + 2) * PERIOD, 1e-6)
    within = (time - start) % PERIOD
    reset = np.where(time < first_fall, supply, 0.0)
    reset = np.where((time >= second) & (time < second + first_fall - start), supply, reset)
    columns = {"time": time, "v(vdda)": np.full_like(time, supply), "v(rst)": reset}

    vbe = 0.5
    line_l = np.zeros_like(time)
    line_h = np.zeros_like(time)
    level = np.zeros_like(time)
    for index, (begin, balance, code) in enumerate(zip((start, second), balances, codes)):
        chosen = time >= (begin + 10e-6 if index else 0)
        delta_vbe = delta_vbe_for(balance, vbe)
        line_l[chosen] = np.where((within[chosen] > 2e-6) & (within[chosen] < 100e-6), vbe, vbe - 0.2)
        line_h[chosen] = np.where((within[chosen] >= 100e-6) | (within[chosen] < 2e-6), vbe + delta_vbe, vbe + 0.3)
        level[time >= begin + (length - 1) * PERIOD] = code
    columns["v(xdut.line_l)"] = line_l
    columns["v(xdut.line_h)"] = line_h
    for bit in range(measure.CODE_BITS):
        columns[f"v(code{bit})"] = np.where((level.astype(int) >> bit) & 1, supply, 0.0)

    # saturated from the kick to the reset in phase 1 of cycle 0
    saturated = kick & (time >= start + kick_at) & (time < start + 30e-6)
    columns["v(xdut.vop)"] = np.where(saturated, 0.9, 0.4)
    columns["v(xdut.von)"] = np.where(saturated, 0.02, 0.4)
    columns["v(xdut.sump)"] = np.where(saturated & split, 0.7, 0.4)
    columns["v(xdut.sumn)"] = np.where(saturated & split, 0.2, 0.4)
    return columns


def test_clip_known_answer():
    figures = measure.clip_figures(clip_table(codes=(10, 3), balances=(0.5, 0.2)), 16)
    assert figures["first_code"] == 10
    assert figures["first_code_pred"] == pytest.approx(8.0, abs=1e-9)
    assert figures["first_code_error_signed"] == pytest.approx(2.0, abs=1e-9)
    assert figures["second_code"] == 3
    assert figures["second_code_pred"] == pytest.approx(3.5, abs=1e-9)
    assert figures["second_code_error_signed"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["code_error_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert figures["kick_output_v"] == pytest.approx(0.88)
    assert figures["kick_rail_v"] == pytest.approx(0.02)
    assert figures["kick_summing_v"] == pytest.approx(0.5)
    assert figures["kick_before_v"] == pytest.approx(0.0)


def test_clip_worst_in_both_orders():
    first = measure.clip_figures(clip_table(codes=(11, 4), balances=(0.5, 0.2)), 16)
    second = measure.clip_figures(clip_table(codes=(4, 11), balances=(0.2, 0.5)), 16)
    assert first["code_error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert second["code_error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert second["first_code_error_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_clip_against_clipped_ideal_code():
    figures = measure.clip_figures(clip_table(codes=(0, 15), balances=(-0.37, 1.28)), 16)
    assert figures["first_code_pred"] == 0
    assert figures["second_code_pred"] == 15
    assert figures["code_error_lsb"] == 0
    stuck = measure.clip_figures(clip_table(codes=(0, 0), balances=(0.5, 0.5)), 16)
    assert stuck["code_error_lsb"] == pytest.approx(8.0, abs=1e-9)


def test_clip_without_saturation_fails():
    with pytest.raises(measure.MeasureError):
        measure.clip_figures(clip_table(codes=(8, 8), balances=(0.5, 0.5), kick=False), 16)


def test_clip_output_at_rail_with_virtual_ground_fails():
    with pytest.raises(measure.MeasureError):
        measure.clip_figures(clip_table(codes=(8, 8), balances=(0.5, 0.5), split=False), 16)


def test_clip_saturated_before_phase_2_fails():
    with pytest.raises(measure.MeasureError):
        measure.clip_figures(clip_table(codes=(8, 8), balances=(0.5, 0.5), kick_at=-100e-6), 16)


def test_clip_one_conversion_fails():
    columns = clip_table(codes=(8, 8), balances=(0.5, 0.5))
    keep = columns["time"] < 4.2e-3
    with pytest.raises(measure.MeasureError):
        measure.clip_figures({name: values[keep] for name, values in columns.items()}, 16)


def test_clip_conversions_apart_fail():
    with pytest.raises(measure.MeasureError):
        measure.clip_figures(clip_table(codes=(8, 8), balances=(0.5, 0.5), late=1), 16)


def test_clip_without_outputs_fails(tmp_path):
    columns = clip_table(codes=(8, 8), balances=(0.5, 0.5))
    del columns["v(xdut.von)"]
    path = tmp_path / "samples.txt"
    write_table(path, columns)
    assert measure.main(["clip", "--length", "16", "--file", str(path)]) == 1


def test_clip_garbled_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_table(path, clip_table(codes=(8, 8), balances=(0.5, 0.5)))
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace(" ", " nan? ", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["clip", "--length", "16", "--file", str(path)]) == 1


def test_clip_command_prints_both_conversions(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    write_table(path, clip_table(codes=(9, 3), balances=(0.5, 0.2)))
    assert measure.main(["clip", "--length", "16", "--file", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["first_code"]) == 9
    assert float(lines["second_code"]) == 3
    assert float(lines["code_error_lsb"]) == pytest.approx(1.0)


def array_columns(ratio0, ratio1):
    bits = np.repeat([0, 1], 12)
    vbe = np.full(24, 0.1)
    delta = np.where(bits == 0, ratio0 * 0.1, ratio1 * 0.1)
    return {"bit": bits, "pointer": np.tile(np.arange(12), 2), "delta": delta, "vbe": vbe}


def test_array_ratio_known_answer():
    figures = measure.array_figures(array_columns(12 * 1.001, 9 * 0.9995))
    assert figures["error_bit0_pct"] == pytest.approx(0.1)
    assert figures["error_bit1_pct"] == pytest.approx(-0.05)
    assert figures["alpha_error_pct"] == pytest.approx(0.1)


def test_array_worst_in_both_orders():
    first = measure.array_figures(array_columns(12 * 1.0005, 9 * 0.998))
    second = measure.array_figures(array_columns(12 * 0.998, 9 * 1.0005))
    assert first["alpha_error_pct"] == pytest.approx(0.2)
    assert second["alpha_error_pct"] == pytest.approx(0.2)


def test_array_missing_pointer_fails():
    columns = array_columns(12, 9)
    columns = {name: values[1:] for name, values in columns.items()}
    with pytest.raises(measure.MeasureError):
        measure.array_figures(columns)


def test_missing_file_fails(tmp_path):
    assert measure.main(["array", "--file", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "gains.txt"
    path.write_text("bit pointer delta vbe\n0 0 0.1 oops\n0 1 0.1 0.2\n")
    assert measure.main(["array", "--file", str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_table(path, {"time": np.arange(3.0), "v(vdda)": np.ones(3)})
    assert measure.main(["conversion", "--length", "16", "--file", str(path)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "gains.txt"
    write_table(path, array_columns(12, 9))
    assert measure.main(["array", "--file", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["alpha_error_pct"]) == pytest.approx(0, abs=1e-9)
    assert float(lines["ratio_bit1"]) == pytest.approx(9)


def block_table(currents):
    columns = conversion_table(code=3, length=16, vbe=0.5, delta_vbe=0.05, reset_fall=2.19e-3,
                               current=-sum(currents.values()) - 20e-9)
    for block, current in currents.items():
        columns[measure.meter(block)] = np.full_like(columns["time"], current)
    return columns


def test_block_currents_and_their_remainder(tmp_path, capsys):
    currents = {block: (index + 1) * 10e-9 for index, block in enumerate(measure.BLOCK_METERS)}
    path = tmp_path / "samples.txt"
    write_table(path, block_table(currents))
    assert measure.main(["blocks", "--length", "16", "--file", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bias_current_na"]) == pytest.approx(10.0, rel=1e-6)
    assert float(lines["clk_current_na"]) == pytest.approx(70.0, rel=1e-6)
    assert float(lines["analog_current_na"]) == pytest.approx(300.0, rel=1e-6)
    assert float(lines["unmetered_current_na"]) == pytest.approx(20.0, rel=1e-4)


def test_block_currents_without_a_meter_fail(tmp_path):
    columns = block_table({block: 10e-9 for block in measure.BLOCK_METERS})
    del columns[measure.meter("ota")]
    path = tmp_path / "samples.txt"
    write_table(path, columns)
    assert measure.main(["blocks", "--length", "16", "--file", str(path)]) == 1
