import numpy as np
import pytest

from bostra import agree, measure, model
from test_model import ideal

PERIOD = measure.PERIOD
START = 17 * PERIOD


def synthetic_loop(step_zero, step_one, length, offset=0.0):
    """A first-order loop with constant steps, cycle 0 forced to bit 0, and an offset that the chop reverses."""
    state, bit, states, ones = 0.0, 0, [], 0
    for index in range(length):
        bit = bit if index else 0
        chop = 1 if index >= length // 2 else -1
        state += (step_one if bit else step_zero) - chop * offset
        ones += bit
        states.append(state)
        bit = 1 if state > 0 else 0
    return ones, states


def columns(states, reset_state=0.0, supply=1.2):
    """Waveforms of the agreement deck: each transfer lands 1 us into its phase 2, the reset opens in cycle 0."""
    times = [0.0]
    values = [reset_state]
    for index, state in enumerate(states):
        edge = START + index * PERIOD + PERIOD / 2 + 1e-6
        times += [edge, edge + 1e-9]
        values += [values[-1], state]
    times.append(START + (len(states) + 1) * PERIOD)
    values.append(values[-1])
    fall = START + PERIOD / 2 + 3e-6
    time = np.array(times + [fall, fall + 5e-9])
    state = np.array(values + [np.interp(fall, times, values)] * 2)
    order = np.argsort(time, kind="stable")
    time, state = time[order], state[order]
    return {
        "time": time,
        "v(vdda)": np.full(time.size, supply),
        "v(rst)": np.where(time <= fall, supply, 0.0),
        "v(xdut.sump)": np.full(time.size, 0.41),
        "v(xdut.sumn)": np.full(time.size, 0.41),
        "v(xdut.vop)": 0.6 + state / 2,
        "v(xdut.von)": 0.6 - state / 2,
    }


@pytest.mark.parametrize("offset", [0.0, 1.5e-3, -1.5e-3])
def test_fine_balance_of_a_known_loop(offset):
    code, states = synthetic_loop(0.02, -0.015, 128, offset)
    figures = agree.fine_figures(columns(states), 128, code)
    assert figures["mu_prime_fine"] == pytest.approx(0.02 / 0.035, abs=1e-9)
    assert figures["final_state_mv"] == pytest.approx(1e3 * states[-1], abs=1e-6)
    # the code alone is off by more than the row allows
    assert abs(code / 128 - 0.02 / 0.035) > 1e-3


def test_other_balances_in_both_directions():
    for zero, one in ((0.012, -0.024), (0.024, -0.012)):
        code, states = synthetic_loop(zero, one, 128)
        fine = agree.fine_figures(columns(states), 128, code)["mu_prime_fine"]
        assert fine == pytest.approx(zero / (zero - one), abs=1e-9)


def test_code_that_the_steps_do_not_hold_fails():
    code, states = synthetic_loop(0.02, -0.015, 128)
    with pytest.raises(measure.MeasureError, match="bit 1 steps"):
        agree.fine_figures(columns(states), 128, code + 1)


def test_state_of_the_wrong_sign_fails():
    code, states = synthetic_loop(0.02, -0.015, 128)
    with pytest.raises(measure.MeasureError):
        agree.fine_figures(columns([-state for state in states]), 128, code)


def test_integrator_not_reset_fails():
    code, states = synthetic_loop(0.02, -0.015, 128)
    with pytest.raises(measure.MeasureError, match="reset"):
        agree.fine_figures(columns(states, reset_state=5e-3), 128, code)


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        agree.transistor_figures(str(tmp_path))
    (tmp_path / "samples.txt").write_text("time v(vdda) v(rst)\n0 1.2 1.2\n1e-6 1.2 1.2\n")
    with pytest.raises(measure.MeasureError, match="no column"):
        agree.transistor_figures(str(tmp_path))


def test_agreement_figures_against_the_model_balance(tmp_path):
    block_parameters = model.Blocks(ideal())
    balance = model.Loop(block_parameters).balance(agree.TEMPERATURE)
    for offset in (4e-4, -4e-4):
        transistors = {"code": 70, "mu_prime_fine": balance + offset, "final_state_mv": 0.1, "step_zero_mv": 19.5,
                       "step_one_mv": -16.2, "mu_prime_pred": balance, "vbe_mv": 504.7, "dvbe_mv": 49.1}
        figures = agree.figures(str(tmp_path), transistors, block_parameters)
        assert figures["mu_prime_fine_diff"] == pytest.approx(4e-4, abs=1e-12)
        assert figures["model_balance"] == pytest.approx(balance, abs=1e-15)
        assert figures["mu_prime_fine_model"] == pytest.approx(balance, abs=1e-12)
        assert (tmp_path / "agree.json").exists()
