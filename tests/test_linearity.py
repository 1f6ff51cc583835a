import json

import pytest

from bostra import linearity


def write(folder, corner, codes, errors):
    (folder / corner).mkdir(parents=True)
    record = {"sweep": {"temperatures": [10.0, 20.0, 30.0, 40.0], "codes": codes, "errors_c": errors}}
    (folder / corner / "model.json").write_text(json.dumps(record))


def test_table_marks_clipped_codes_and_large_errors(tmp_path):
    for corner in linearity.CORNERS:
        write(tmp_path, corner, [0, 60, 120, 255], [5.0, 0.1, -0.9, -4.0])
    text = linearity.table(tmp_path, "make linearity")
    assert "from 20 to 30 C, and there the largest error is 0.90 C" in text
    assert text.count("(clipped)") == 6
    assert text.count("(over 0.8 C)") == 3


def test_missing_run_or_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        linearity.table(tmp_path, "make linearity")
    for corner in linearity.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model.json").write_text("{}")
    with pytest.raises(ValueError):
        linearity.table(tmp_path, "make linearity")
