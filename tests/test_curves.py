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


def write_model(folder, errors, reading_errors):
    folder.mkdir(parents=True)
    temperatures = list(range(25, 25 + len(errors)))
    model = {"trim_c": 0.1, "temperatures": temperatures, "errors_c": errors, "reading_errors_c": reading_errors,
             "reading_trim_c": 0.12, "codes": [60 + 6 * index for index in range(len(errors))]}
    (folder / "model.json").write_text(json.dumps(model))


def test_model_error_statistics_over_samples(tmp_path):
    runs = tmp_path / "runs"
    write_model(runs / "model" / "tt", [0.0, 0.01, 0.02], [0.05, -0.1, 0.1])
    write_model(runs / "model" / "tt_sample_1", [0.1, 0.0, -0.1], [0.2, -0.1, 0.0])
    write_model(runs / "model" / "tt_sample_2", [0.3, 0.0, -0.3], [0.0, 0.1, -0.2])
    models = curves.model_runs.__wrapped__(str(runs))
    samples = models["tt"]["samples"]
    temperatures, mean, spread = curves.sample_statistics(samples, "errors_c")
    assert list(temperatures) == [25, 26, 27]
    assert mean == pytest.approx([0.2, 0.0, -0.2])
    # two samples 0.2 apart have a sigma of 0.2 / sqrt(2)
    assert spread == pytest.approx([3 * 0.2 / np.sqrt(2), 0.0, 3 * 0.2 / np.sqrt(2)])
    _, reading_mean, _ = curves.sample_statistics(samples, "reading_errors_c")
    assert reading_mean == pytest.approx([0.1, 0.0, -0.1])
    assert curves.main(["model_error", "--runs", str(runs), "--out", str(tmp_path / "doc")]) == 0
    assert (tmp_path / "doc" / "model_error.png").read_bytes().startswith(PNG_SIGNATURE)


def test_model_without_reading_errors_fails(tmp_path):
    folder = tmp_path / "runs" / "model" / "tt"
    folder.mkdir(parents=True)
    model = {"trim_c": 0.1, "temperatures": [25, 35, 45], "errors_c": [0.1, 0.0, -0.1], "codes": [60, 128, 190]}
    (folder / "model.json").write_text(json.dumps(model))
    assert curves.main(["model_error", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc" / "model_error.png").exists()
