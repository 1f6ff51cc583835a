import shutil

import pytest

from bostra import logic
from bostra.schedule import (
    WAIT_CYCLES,
    ControlLogic,
    Controller,
    VectorError,
    bench_rows,
    block_modes,
    convert,
    density_stream,
    read_vectors,
    write_vectors,
)

LENGTHS = (2048, 256, 128, 16)
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def units(mask):
    """Unit count of a 24-block mask, 9 units in blocks A and 1 in blocks B."""
    return 9 * bin(mask & 0xfff).count("1") + bin(mask >> 12).count("1")


@pytest.mark.parametrize("length", LENGTHS)
def test_extreme_streams(length):
    assert convert([0] * length, length)[1] == 0
    assert convert([1] * length, length)[1] == length - 1


@pytest.mark.parametrize("length", LENGTHS)
def test_density_stream_gives_its_count(length):
    for ones in (0, 1, length // 3, length - 1):
        assert convert(density_stream(ones, length, first=1), length)[1] == ones


def test_cycle_zero_is_bit_zero():
    cycles, code = convert([1, 1, 0], 16)
    assert cycles[0].bit == 0 and cycles[0].pointer == 0 and cycles[0].sel == 0b0000001
    assert code == 1


def test_masks_at_pointer_zero():
    # bit 1: V on A and B of column 0, D on columns 1 to 9
    d, v = block_modes(1, 0)
    assert v == 0x001001 and d == 0x3fe3fe
    assert (units(v), units(d)) == (10, 90)

    # bit 0: V on A of column 0, D on every other A and on B of columns 1 to 9
    d, v = block_modes(0, 0)
    assert v == 0x000001 and d == 0x3feffe
    assert (units(v), units(d)) == (9, 108)


def test_masks_keep_unit_counts_at_every_pointer():
    for pointer in range(12):
        for bit, counts in ((0, (9, 108)), (1, (10, 90))):
            d, v = block_modes(bit, pointer)
            assert d & v == 0
            assert (units(v), units(d)) == counts


def test_pointer_source_and_swap_per_bit_value():
    bits = ([0, 1, 1, 0, 1, 0, 0, 1] + [1] * 12 + [0] * 9) * 5
    cycles, _ = convert(bits[:128], 128)
    ones = [cycle for cycle in cycles if cycle.bit]
    zeros = [cycle for cycle in cycles if not cycle.bit]
    assert [cycle.pointer for cycle in ones] == [index % 12 for index in range(len(ones))]
    assert [cycle.pointer for cycle in zeros] == [index % 12 for index in range(len(zeros))]
    assert [cycle.source for cycle in ones] == [index % 7 for index in range(len(ones))]
    assert [cycle.swap for cycle in zeros] == [index % 2 for index in range(len(zeros))]


def test_sel_inverted_by_swap():
    cycles, _ = convert([0, 0, 0, 0], 16)
    assert [cycle.sel for cycle in cycles] == [0b0000001, 0b1111101, 0b0000100, 0b1110111]
    assert [cycle.swap for cycle in cycles] == [0, 1, 0, 1]


@pytest.mark.parametrize("length", LENGTHS)
def test_chop_from_middle(length):
    cycles, _ = convert([0] * length, length)
    assert [cycle.index for cycle in cycles if cycle.chop] == list(range(length // 2, length))


def test_controller_refuses_a_cycle_past_its_length():
    controller = Controller(16)
    for _ in range(16):
        controller.cycle(1)
    with pytest.raises(RuntimeError):
        controller.cycle(1)
    with pytest.raises(ValueError):
        Controller(64)


def test_wait_reset_and_done():
    logic_model = ControlLogic()
    logic_model.drive(1, 1, 2, 1)
    int_rst = []
    for _ in range(WAIT_CYCLES):
        logic_model.fall()
        logic_model.rise()
        int_rst.append(logic_model.outputs().int_rst)
    assert int_rst == [1] * WAIT_CYCLES and logic_model.next_index == 0

    # cycle 0 resets until the rising edge, done marks cycle 15
    logic_model.fall()
    assert logic_model.outputs().int_rst == 1
    logic_model.rise()
    assert logic_model.outputs().int_rst == 0
    done = []
    for _ in range(15):
        logic_model.fall()
        done.append(logic_model.outputs().done)
        logic_model.rise()
    assert done == [0] * 14 + [1] and logic_model.code == 15

    # en low keeps code, rst_n low clears it
    logic_model.drive(1, 0, 2, 1)
    assert logic_model.outputs().int_rst == 1 and logic_model.code == 15
    logic_model.drive(0, 0, 2, 1)
    assert logic_model.code == 0


def test_length_codes():
    for code, length in ((0, 256), (1, 128), (2, 16), (3, 2048)):
        logic_model = ControlLogic()
        logic_model.drive(1, 1, code, 1)
        while logic_model.next_index != 0:
            logic_model.fall()
            logic_model.rise()
        cycles = 0
        while True:
            logic_model.fall()
            logic_model.rise()
            cycles += 1
            if logic_model.outputs().done:
                break
        assert cycles == length and logic_model.outputs().chop == 1
        logic_model.fall()
        assert logic_model.code == length - 1


def test_vectors_round_trip(tmp_path):
    rows = bench_rows()
    path = tmp_path / "bostra_ctrl.vectors"
    write_vectors(path, rows)
    assert read_vectors(path) == rows


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("rows ", "rows 1"),
    ("1 0 0 0 0 000000 000000 01 0 1 0 000 0\n", ""),
    (" 01 0 1 0 000 0\n", " 01 0 1 0 000 g\n"),
    (" 01 0 1 0 000 0\n", " 01 0 1 1 000 0\n"),
    ("\nend ", "\nend 1"),
])
def test_garbled_vectors_are_refused(tmp_path, old, new):
    path = tmp_path / "bostra_ctrl.vectors"
    write_vectors(path, bench_rows())
    garble(path, old, new)
    with pytest.raises(VectorError):
        read_vectors(path)


def test_missing_vectors_are_refused(tmp_path):
    with pytest.raises(VectorError):
        read_vectors(tmp_path / "none.vectors")
    assert logic.main(["--dir", str(tmp_path), "--vectors", str(tmp_path / "none.vectors")]) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--dir", str(tmp_path)]) == 1


@needs_icarus
def test_icarus_bench_refuses_garbled_vectors(tmp_path):
    path = tmp_path / "bostra_ctrl.vectors"
    write_vectors(path, bench_rows())
    garble(path, " 01 0 1 0 000 0\n", " 01 0 1 1 000 0\n")
    image = logic.compile_bench("bostra_ctrl_tb", logic.BENCHES / "bostra_ctrl_tb.sv", tmp_path)
    with pytest.raises(logic.LogicError, match="checksum"):
        logic.simulate(image, tmp_path, [f"+vectors={path}"])


@needs_icarus
def test_logic_bench_passes(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "failures = 0" in output and "unknown_outputs = 0" in output
