import pytest

from bostra import blocks, dummy_sweep, model
from test_model import ideal, ideal_steps

NETLIST = """.subckt bostra_sc VDDA VSSA TOP
XCWT DTOP VSSA cparasitic c=79f
XCWSP SUMP VSSA cparasitic c=15f
.ends bostra_sc
"""


def test_dummy_load_is_set_and_nothing_else():
    text = dummy_sweep.with_dummy_load(NETLIST, 40)
    assert "XCWT DTOP VSSA cparasitic c=40f" in text
    assert "c=79f" not in text
    assert "XCWSP SUMP VSSA cparasitic c=15f" in text
    assert dummy_sweep.with_dummy_load(NETLIST, 120.5).count("c=120.5f") == 1


def test_missing_or_doubled_dummy_load_fails():
    with pytest.raises(dummy_sweep.SweepError):
        dummy_sweep.with_dummy_load(NETLIST.replace("XCWT", "XCWX"), 40)
    with pytest.raises(dummy_sweep.SweepError):
        dummy_sweep.with_dummy_load(NETLIST + "XCWT DTOP VSSA cparasitic c=60f\n", 40)


def test_replaced_charges_set_the_shift_in_either_direction():
    equation = model.Equation([0.0, 40.0, 0.0])
    values = ideal()
    assert dummy_sweep.shift_with_charges(values, {}, equation) == pytest.approx(0.0, abs=1e-12)
    zero, one = ideal_steps(37.0)
    expected = 40.0 * abs((zero + 20e-6) / (zero + 20e-6 - one) - zero / (zero - one))
    for label in ("1.10", "1.30"):
        charge = [dict(transfer) for transfer in values["charge"][label]]
        charge[blocks.MEASURED[0]]["step"] += 20e-6
        chopped = [dict(transfer) for transfer in values["charge_chopped"][label]]
        chopped[blocks.MEASURED[0]]["step"] += 20e-6
        # a load moves the step alike in both chop states
        assert dummy_sweep.shift_with_charges(values, {label: charge}, equation, {label: chopped}) == pytest.approx(
            expected, rel=1e-6)
        # the shift takes the mean of the chop states, so one state alone moves the step by half as much
        half = 40.0 * abs((zero + 10e-6) / (zero + 10e-6 - one) - zero / (zero - one))
        assert dummy_sweep.shift_with_charges(values, {label: charge}, equation) == pytest.approx(half, rel=1e-6)
    # the run's own charges stay as they were
    assert dummy_sweep.shift_with_charges(values, {}, equation) == pytest.approx(0.0, abs=1e-12)


def test_charge_at_a_supply_the_run_lacks_fails():
    values = ideal(supplies=(1.1, 1.3))
    with pytest.raises(dummy_sweep.SweepError):
        dummy_sweep.shift_with_charges(values, {"1.20": values["charge"]["1.10"]}, model.Equation([0.0, 40.0, 0.0]))


def test_run_folder_without_parameters_fails(tmp_path):
    assert dummy_sweep.main([str(tmp_path)]) == 1
    assert dummy_sweep.main([str(tmp_path), "--loads", "40,wide"]) == 2
