from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    """Ports and instance lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = False
    ports, instances = None, {}
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            return ports, instances
        elif inside and words and words[0][0] in "XxRr":
            instances[words[0].upper()] = words[1:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def unmetered(ports, instances):
    """Instances with each block's metered supply net put back on VDDA, and the meters removed."""
    meters = {words[1]: words[0] for name, words in instances.items() if name.startswith("R")}
    assert all(value == "VDDA" for value in meters.values())
    return ports, {name: [meters.get(net, net) for net in words] for name, words in instances.items()
                   if not name.startswith("R")}


def test_metered_top_is_wired_as_the_macro():
    top = subcircuit(ROOT / "spice" / "bostra_top.spice", "bostra_top")
    metered = subcircuit(ROOT / "benches" / "power_blocks.sp", "bostra_top_metered")
    assert unmetered(*metered) == top
    supplies = [words[0] for name, words in metered[1].items() if not name.startswith("R")]
    assert len(set(supplies)) == len(supplies) == 7


def test_a_miswired_metered_top_is_seen(tmp_path):
    text = (ROOT / "benches" / "power_blocks.sp").read_text()
    assert "XOTA VDDA_OTA VSSA INP INN OUTP OUTN" in text
    deck = tmp_path / "power_blocks.sp"
    deck.write_text(text.replace("XOTA VDDA_OTA VSSA INP INN OUTP OUTN", "XOTA VDDA_OTA VSSA INN INP OUTP OUTN"))
    top = subcircuit(ROOT / "spice" / "bostra_top.spice", "bostra_top")
    assert unmetered(*subcircuit(deck, "bostra_top_metered")) != top
    with pytest.raises(AssertionError):
        subcircuit(deck, "bostra_top_missing")
