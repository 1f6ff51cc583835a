import json

import numpy as np
import pytest

from bostra import curves

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def write_loop_gain(folder, frequency):
    # one pole at 100 Hz from 80 dB, the same in every configuration
    response = 1e4 / (1 + 1j * frequency / 100)
    gain = 20 * np.log10(abs(response))
    phase = 180 + np.degrees(np.angle(response))
    names = ["frequency"]
    columns = [frequency]
    for configuration in ("r", "a", "b"):
        names += [f"gdm_{configuration}", f"pdm_{configuration}"]
        columns += [gain, phase]
    folder.mkdir(parents=True)
    with open(folder / "loop_gain.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns))


def test_known_loop_gain_gives_png(tmp_path):
    write_loop_gain(tmp_path / "runs" / "ota_loop" / "tt", np.logspace(-1, 8, 181))
    assert curves.main(["ota_loop_gain", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")]) == 0
    image = (tmp_path / "doc" / "ota_loop_gain.png").read_bytes()
    assert image.startswith(PNG_SIGNATURE)
    assert len(image) < 100_000


def test_garbled_loop_gain_fails(tmp_path):
    folder = tmp_path / "runs" / "ota_loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "loop_gain.txt").write_text("frequency gdm_r pdm_r\n1 80 nonsense\n")
    assert curves.main(["ota_loop_gain", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc" / "ota_loop_gain.png").exists()


def test_missing_runs_fail(tmp_path, capsys):
    assert curves.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_model_with_short_error_list_fails(tmp_path):
    folder = tmp_path / "runs" / "model" / "tt"
    folder.mkdir(parents=True)
    model = {"trim_c": 37.0, "temperatures": [25, 35, 45], "errors_c": [0.1, 0.0], "codes": [60, 128, 190]}
    (folder / "model.json").write_text(json.dumps(model))
    assert curves.main(["model_error", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")]) == 1


def test_shorter_conversion_rescaled():
    assert curves.rescale_code(64, 128) == pytest.approx(255 * 63.5 / 127 + 0.5)
    assert curves.rescale_code(0.5, 128) == pytest.approx(0.5)
