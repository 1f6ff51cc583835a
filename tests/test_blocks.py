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
