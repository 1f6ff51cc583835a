import pytest

from bostra import blocks

UNITS = {block: [f"c.xarray.xunit{block}.c1"] for block in range(blocks.BLOCKS)}


def instances(deck):
    return [line for line in deck.splitlines() if line.startswith("X")]


def test_bias_and_core_lead_every_deck_that_holds_the_core():
    # mismatch is drawn in the order of the instances, so the core must follow the bias alone
    decks = [blocks.core_deck("header.spice", "cells.spice", (25.0, 45.0, 10.0)),
             blocks.charge_deck("header.spice", "cells.spice", [1.2, 1.1, 1.3], UNITS),
             blocks.noise_deck("header.spice", "cells.spice")]
    heads = {tuple(instances(deck)[:2]) for deck in decks}
    assert len(heads) == 1
    bias, core = heads.pop()
    assert bias.split()[-1] == "bostra_bias" and core.split()[-1] == "bostra_core"
    for deck in decks:
        assert sum(line.split()[-1] == "bostra_core" for line in instances(deck)) == 1


def test_nominal_charge_deck_runs_each_transient_once():
    deck = blocks.charge_deck("header.spice", "cells.spice", [1.2, 1.1, 1.3], UNITS, (25.0, 45.0), (1.1, 1.3))
    files = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]
    assert files == ["charge_1.20.txt", "charge_1.10.txt", "charge_1.30.txt", "charge_1.20_25c.txt",
                     "charge_1.20_45c.txt", "charge_1.10_chop.txt", "charge_1.30_chop.txt"]
    lines = deck.splitlines()
    chopped = lines.index("wrdata charge_1.10_chop.txt v(vdda) v(line_l) v(line_h) v(sump) v(sumn) v(vop) v(von)")
    settings = lines[chopped - 7:chopped]
    assert "alterparam vdd=1.1" in settings and "alterparam chop_level=1" in settings
    assert "option temp=37.0" in settings
    first_span = lines.index("wrdata charge_1.20_25c.txt v(vdda) v(line_l) v(line_h) v(sump) v(sumn) v(vop) v(von)")
    assert "alterparam chop_level=0" in lines[first_span - 7:first_span]
    assert "option temp=25.0" in lines[first_span - 7:first_span]


def test_sample_charge_deck_runs_its_own_supply_only():
    deck = blocks.charge_deck("header.spice", "cells.spice", [1.1], UNITS)
    assert [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")] == ["charge_1.10.txt"]
    assert "alterparam" not in deck


def test_only_the_nominal_charge_deck_solves_tighter():
    nominal = blocks.charge_deck("header.spice", "cells.spice", [1.2, 1.1, 1.3], UNITS, (25.0, 45.0), (1.1, 1.3))
    sample = blocks.charge_deck("header.spice", "cells.spice", [1.2], UNITS)
    assert ".options method=gear reltol=1e-5" in nominal.splitlines()
    assert ".options method=gear reltol=1e-4" in sample.splitlines()


def test_split_charge_decks_hold_the_transients_of_the_whole_deck():
    runs = ([1.2, 1.1, 1.3], UNITS, (25.0, 45.0), (1.1, 1.3))
    whole = blocks.charge_deck("header.spice", "cells.spice", *runs)
    decks = blocks.charge_decks("header.spice", "cells.spice", *runs)
    assert [name for name, _ in decks] == [f"model_charge_{index}" for index in range(7)]
    files = [line.split()[1] for _, deck in decks for line in deck.splitlines() if line.startswith("wrdata")]
    assert files == [line.split()[1] for line in whole.splitlines() if line.startswith("wrdata")]
    # the unit capacitances come from the first transient only, and each deck sets its own supply and CHOP
    assert ["units.txt" in deck for _, deck in decks] == [True] + [False] * 6
    assert "alterparam" not in decks[0][1]
    assert "alterparam vdd=1.3" in decks[6][1] and "alterparam chop_level=1" in decks[6][1]
    assert all(".options method=gear reltol=1e-5" in deck.splitlines() for _, deck in decks)


def noise_record(path, sources, total=None, summaries=True):
    """A device record as the noise deck prints it: summaries of 1e6, then each source's output noise.

    sources maps device names to their sources' volts. The summaries stand for the input-referred
    figure that ngspice-45 gives OSDI devices, which the budget must skip.
    """
    lines = ["inoise_total = 1e9"]
    values = [value for device in sources.values() for value in device.values()]
    lines.append(f"onoise_total = {total if total is not None else sum(v ** 2 for v in values) ** 0.5:.12e}")
    for device, named in sources.items():
        if summaries:
            lines.append(f"onoise_total_{device} = 1e6")
        for source, value in named.items():
            lines.append(f"inoise_total_{device}_{source} = 3e5")
            lines.append(f"onoise_total_{device}_{source} = {value:.12e}")
    path.write_text("\n".join(lines) + "\n")


SOURCES = {
    "n.xsc.xmt1.nsg13_lv_nmos": {"idid": 3e-5, "flicker": 1e-6},
    "n.xsc.xmd2.nsg13_lv_nmos": {"idid": 4e-5},
    "n.xsc.xmrp.nsg13_lv_nmos": {"idid": 2e-6},
    "n.xsc.xmian.nsg13_lv_nmos": {"idid": 5e-6},
    "r.xsc.xdum3.xcd7.r1": {"thermal": 1e-9, "1overf": 0.0},
    "n.xota.xm1.nsg13_lv_pmos": {"idid": 6e-5, "igig": 2e-6},
    "q.xcore.xqa0.qnpn13g2": {"ic": 1e-5},
    "n.xbias.xminp.nsg13_lv_nmos": {"idid": 7e-6},
    "r.xarray.x1.r1": {"thermal": 1e-8, "1overf": 0.0},
    "n.xarray.x348.nsg13_lv_nmos": {"idid": 2e-5},
    "rdc_p": {"thermal": 3e-9, "1overf": 0.0},
    "n.xmcmp.nsg13_lv_pmos": {"idid": 1e-9},
    "rnoise": {"thermal": 0.0, "1overf": 0.0},
}


def test_noise_deck_prints_every_device_after_each_solve():
    deck = blocks.noise_deck("header.spice", "cells.spice", {"vcm": 0.4}).splitlines()
    for phase, output in ((1, "v(top, xsc.dtop)"), (2, "v(sump, sumn)")):
        solve = deck.index(f"noise {output} vnoise dec 5 30 1g 1")
        assert f"print all > {blocks.noise_file(phase)}" in deck[solve:solve + 3]


def test_noise_sources_land_in_their_groups(tmp_path):
    noise_record(tmp_path / "record.txt", SOURCES)
    groups, total = blocks.noise_budget(tmp_path / "record.txt")
    expected = {
        "core": 1e-5,
        "bias": 7e-6,
        "ota": (6e-5 ** 2 + 2e-6 ** 2) ** 0.5,
        "top_switches": (3e-5 ** 2 + 1e-6 ** 2 + 4e-5 ** 2 + 1e-9 ** 2) ** 0.5,
        "array": (1e-8 ** 2 + 2e-5 ** 2) ** 0.5,
        "cint": (2e-6 ** 2 + 3e-9 ** 2) ** 0.5,
        "chopper": 5e-6,
        "bench": 1e-9,
    }
    assert set(groups) == set(blocks.NOISE_GROUPS)
    for group, value in expected.items():
        assert groups[group] == pytest.approx(value, rel=1e-9)
    assert sum(value ** 2 for value in groups.values()) ** 0.5 == pytest.approx(total, rel=1e-9)


@pytest.mark.parametrize("device", ["n.xclk.xm1.nsg13_lv_nmos", "n.xsc.xmzz.nsg13_lv_nmos", "rfoo", "n.xsc.nsg13_lv_nmos"])
def test_a_device_of_no_group_fails(tmp_path, device):
    noise_record(tmp_path / "record.txt", {**SOURCES, device: {"idid": 1e-6}})
    with pytest.raises(blocks.SimulationError, match="no group"):
        blocks.noise_budget(tmp_path / "record.txt")


def test_missing_or_garbled_noise_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    with pytest.raises(blocks.SimulationError):
        blocks.noise_budget(path)
    for text in ("onoise_total = 1e-4\nonoise_total_rdc_p = wide\n", "onoise_total_rdc_p = 1e-9\n",
                 "onoise_total = 1e-4\n", "onoise_total = 1e-4\nfrequency = 30\n",
                 "onoise_total = 1e-4\nonoise_total_rdc_p_thermal = 1e-4\n"):
        path.write_text(text)
        with pytest.raises(blocks.SimulationError):
            blocks.noise_sources(path)
    # a lost source leaves the rest short of onoise_total
    noise_record(path, SOURCES, total=1.01 * sum(v ** 2 for d in SOURCES.values() for v in d.values()) ** 0.5)
    with pytest.raises(blocks.SimulationError, match="add up"):
        blocks.noise_sources(path)


def test_budget_adds_up_to_the_noise_estimate_in_volts_on_cint(tmp_path):
    second = {"n.xota.xm2.nsg13_lv_pmos": {"idid": 2e-4}, "n.xsc.xmt2.nsg13_lv_nmos": {"idid": 1.5e-4}}
    noise_record(tmp_path / blocks.noise_file(1), SOURCES)
    noise_record(tmp_path / blocks.noise_file(2), second)
    totals = [blocks.noise_sources(tmp_path / blocks.noise_file(phase))[1] for phase in (1, 2)]
    budgets = blocks.noise_budgets(tmp_path, 3.0, totals)
    assert budgets["phase2"]["ota"] == pytest.approx(6e-4)
    assert budgets["phase2"]["top_switches"] == pytest.approx(4.5e-4)
    rss = sum(value ** 2 for phase in budgets.values() for value in phase.values()) ** 0.5
    assert rss == pytest.approx(3.0 * (totals[0] ** 2 + totals[1] ** 2) ** 0.5, rel=1e-9)
    # the devices must add up to noise.txt as well
    with pytest.raises(blocks.SimulationError, match="noise.txt"):
        blocks.noise_budgets(tmp_path, 3.0, (totals[0], 1.01 * totals[1]))
