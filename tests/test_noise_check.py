import json

import numpy as np
import pytest

from bostra import blocks, noise_check

CONTRIBUTORS = {
    "xmt1": {"drain": "top", "source": "vcm", "gate": "ph1e", "step_s": 2e-8, "start_s": 1.249e-3,
             "sigma_a": 7e-9},
    "xm1": {"drain": "xota.a1", "source": "xota.tail", "gate": None, "step_s": 2e-8, "start_s": 1.249e-3,
            "sigma_a": 8e-10},
}
DECK = "title\n.include header.spice\nR1 a 0 1k\n\n.control\nsave v(a)\ntran 0.1u 1312.0u 0 10.0u\nwrdata out.txt v(a)\n.endc\n.end\n"


def test_sources_go_ahead_of_the_control_block_and_the_seed_ahead_of_the_transient():
    lines = noise_check.seeded_deck(DECK, CONTRIBUTORS, 7).splitlines()
    control = lines.index(".control")
    assert "Vrandom_xmt1 random_xmt1 0 dc 0 trrandom(2 2e-08 0.001249 7e-09 0)" in lines[:control]
    assert "Bnoise_xmt1 top vcm I = v(random_xmt1) * v(ph1e) / v(vdda)" in lines[:control]
    assert "Bnoise_xm1 xota.a1 xota.tail I = v(random_xm1)" in lines[:control]
    assert lines[lines.index("tran 0.1u 1312.0u 0 10.0u") - 1] == "setseed 7"
    # the quiet run keeps the sources and their breakpoints at zero level
    quiet = noise_check.seeded_deck(DECK, CONTRIBUTORS, 1, scale=0.0)
    assert "trrandom(2 2e-08 0.001249 0 0)" in quiet


def test_a_deck_without_one_transient_fails():
    with pytest.raises(noise_check.CheckError):
        noise_check.seeded_deck(DECK.replace("tran ", "op ", 1), CONTRIBUTORS, 1)
    with pytest.raises(noise_check.CheckError):
        noise_check.seeded_deck(DECK.replace(".control\n", ""), CONTRIBUTORS, 1)


def test_density_deck_probes_each_contributor_after_each_solve():
    lines = noise_check.density_deck("header.spice", "cells.spice", {"vcm": 0.4}).splitlines()
    for name, _, drain, source, *_ in noise_check.CONTRIBUTORS:
        assert f"Iprobe_{name} {drain} {source} dc 0 ac 0" in lines
        for phase in (1, 2):
            assert f"wrdata transfer_{phase}_{name}.txt transfer" in lines
    first = lines.index(f"print all > {blocks.noise_file(1)}")
    assert lines[first + 1] == f"alter iprobe_{noise_check.CONTRIBUTORS[0][0]} acmag=1"


def write_solves(folder, transfer, variance):
    """Noise records and flat transfers of every contributor over 30 Hz to 1 GHz."""
    frequency = np.logspace(np.log10(30), 9, 201)
    for phase in (1, 2):
        lines = [f"onoise_total = {np.sqrt(len(noise_check.CONTRIBUTORS) * variance):.12e}"]
        for name, device, *_ in noise_check.CONTRIBUTORS:
            lines += [f"onoise_total_{device} = 1e6", f"onoise_total_{device}_idid = {np.sqrt(variance):.12e}"]
            np.savetxt(folder / f"transfer_{phase}_{name}.txt", np.column_stack([frequency, transfer(frequency)]))
        (folder / blocks.noise_file(phase)).write_text("\n".join(lines) + "\n")


def test_white_density_gives_the_solve_over_its_band_and_the_held_level_less(tmp_path):
    # a flat transfer of 1 kohm up to 1 GHz: the density is the variance over (1e3)^2 (1e9 - 30)
    variance = 1e-8
    write_solves(tmp_path, lambda frequency: np.full_like(frequency, 1e3), variance)
    contributors = noise_check.sizing(str(tmp_path), 3.0)
    entry = contributors["xmt1"]
    assert entry["density_a2_hz"] == pytest.approx(variance / (1e6 * (1e9 - 30)), rel=1e-3)
    assert entry["sigma_a"] == pytest.approx(np.sqrt(entry["density_a2_hz"] / (2 * entry["step_s"])))
    assert entry["estimate_v"]["phase1"] == pytest.approx(3.0 * np.sqrt(variance))
    # a level held for 20 ns covers about 1 / (2 x 20 ns) of the 1 GHz band
    covered = (entry["band_v"]["phase1"] / entry["estimate_v"]["phase1"]) ** 2
    assert covered == pytest.approx(1 / (2 * 20e-9 * 1e9), rel=0.05)
    assert list(entry["band_v"]) == ["phase1"]
    assert list(contributors["xm1"]["band_v"]) == ["phase1", "phase2"]


def test_missing_transfer_or_device_fails(tmp_path):
    write_solves(tmp_path, lambda frequency: np.full_like(frequency, 1e3), 1e-8)
    (tmp_path / "transfer_2_xm2.txt").unlink()
    with pytest.raises(noise_check.CheckError):
        noise_check.sizing(str(tmp_path), 3.0)
    write_solves(tmp_path, lambda frequency: np.full_like(frequency, 1e3), 1e-8)
    (tmp_path / "transfer_1_xmt1.txt").write_text("30 1e3\n")
    with pytest.raises(noise_check.CheckError):
        noise_check.sizing(str(tmp_path), 3.0)


def test_command_without_a_run_folder_or_with_an_unknown_contributor_fails(tmp_path, capsys):
    assert noise_check.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1
    assert "no header.spice" in capsys.readouterr().err
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice", "settled.txt"):
        (run / name).write_text("")
    (run / "blocks.json").write_text(json.dumps({}))
    assert noise_check.main([str(run), "--out", str(tmp_path / "out")]) == 1
    assert noise_check.main([str(run), "--out", str(tmp_path / "out"), "--only", "xm1,xm9"]) == 1
    assert "no contributor xm9" in capsys.readouterr().err
