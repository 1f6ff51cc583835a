"""Block simulations behind the model: one ngspice run at the corner and mismatch sample that signoff sets.

The deck holds the bias, core, array, bostra_sc, OTA and clock generator as they are wired in bostra_top,
plus a second bias and comparator for the comparator offset. The kit's libraries draw the mismatch of
each device as ngspice expands the netlist, in the order of the instances, so a deck gives a device the
draw of a sample only for the instances that precede it. Every deck that holds the core therefore starts
with the bias and the core, and the core lines, the charges and the noise belong to one draw of them.
"""

import concurrent.futures
import json
import math
import os
import re
import subprocess

from bostra.schedule import Controller

SOURCES = 7
BLOCKS = 24
COLUMNS = 12
PERIOD_US = 125.0
EDGE_US = 0.02
LOGIC_DELAY_US = 3.0
# the charge transient: the supply ramps up in phase 1 of cycle 0 with the reset closed, and CLK rises
# at 1 ms for the transfer of cycle 0 (bit 0), then runs cycles 1 (bit 1) and 2 (bit 0). The op of this
# circuit can end with the bias off, so each transient starts from its supply ramp, as in silicon.
# The charges are taken from cycles 1 and 2, whose lines carry the pumping of a previous phase 2 as in
# a conversion; the first transfer's LINE_L sat 26 to 40 uV apart from the next one at ff_hot and ss_cold.
TRANSIENT_BITS = (0, 1, 0)
MEASURED = {1: 1, 0: 2}
FIRST_RISE_US = 1000.0
# with a 10 us ramp the charge transient of the agreement run at ss_cold and 37 C stopped 2.1 us in, with
# "timestep too small" at the small PTAT transistor, once the array's switch cell had its series hold
RAMP_US = 20.0
# the step may grow to 10 us while the bias settles; after each clock edge the clock source carries
# points through the phase edges and the logic clock delay, where the whole-circuit decks need 1 us
MAX_STEP_US = 10.0
NOISE_SETTLE_US = 500.0
# core deck: bias start-up and VCM settle, a window for each DEM state, and the comparator ramps
CORE_SETTLE_US = 300.0
STATE_US = 5.0
COMPARATOR_SPAN_V = 0.02
SETTLED_STATE_V = 1e-3
# VCM of a started bias lies at 0.36 to 0.47 V over every corner and 0 to 70 C
VCM_RANGE = (0.3, 0.55)
SUPPLIES = (1.1, 1.3)
TRANSIENT_TEMP = 37.0
# the nominal run repeats the charge transient at the corner supply at both ends of the span, because
# the array's off switches disturb the lines more as the temperature rises, and at both ends of the
# supply range with CHOP high, so that the supply shift takes the offset out as a conversion does
SPAN_TEMPS = (25.0, 45.0)
RESULT = "blocks.json"
# ngspice processes of one model run at a time: the nominal run's seven charge transients of about 100 s
# each, with its short core and comparator decks, then take about two rounds, where one after another
# the transients took 785 s at tt in the CI run on 41f9aaa
WORKERS = 4


class SimulationError(Exception):
    pass


def states():
    """Every DEM state of the core: unit source on the odd transistor, and swap."""
    return [(source, swap) for swap in (0, 1) for source in range(SOURCES)]


def select_levels(source, swap):
    onehot = [1 if index == source else 0 for index in range(SOURCES)]
    return [1 - level for level in onehot] if swap else onehot


def array_units(netlist):
    """Unit instances of bostra_array by block: 0 to 11 are the A blocks of columns 0 to 11, 12 to 23 the B blocks.

    Returns the ngspice capacitor names of the units and the fixed wiring capacitance from TOP to each
    block's bottom plate, both read from the netlist that signoff simulates.
    """
    units = {block: [] for block in range(BLOCKS)}
    wiring = [0.0] * BLOCKS
    inside = False
    with open(netlist) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "bostra_array"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or len(words) < 4:
            continue
        plates = [words[1].lower(), words[2].lower()]
        if "top" not in plates:
            continue
        other = plates[1] if plates[0] == "top" else plates[0]
        match = re.fullmatch(r"xcol(\d+)_bp([ab])", other)
        if not match:
            continue
        block = int(match.group(1)) + (COLUMNS if match.group(2) == "b" else 0)
        if keyword.startswith("x") and "cap_cmim" in [word.lower() for word in words[3:]]:
            units[block].append(f"c.xarray.{keyword}.c1")
        elif keyword.startswith("c"):
            wiring[block] += spice_number(words[3])
    counts = [len(units[block]) for block in range(BLOCKS)]
    if counts != [9] * COLUMNS + [1] * COLUMNS:
        raise SimulationError(f"the array netlist has {counts} units per block, not 9 per A and 1 per B block")
    return units, wiring


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower().split("=")[-1])
    if not match:
        raise SimulationError(f"unreadable value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def clock_points():
    """CLK as a fraction of the supply, with the dense points after each edge of the whole-circuit decks."""
    after = [0.005 * step for step in range(1, 41)] + [0.25, 0.3, 0.4, 0.5]
    after += [0.5 + 0.1 * step for step in range(1, 56)]
    points = [(0.0, 0)]
    edges = []
    for cycle in range(len(TRANSIENT_BITS)):
        edges.append((FIRST_RISE_US + cycle * PERIOD_US, 1))
        if cycle < len(TRANSIENT_BITS) - 1:
            edges.append((FIRST_RISE_US + PERIOD_US / 2 + cycle * PERIOD_US, 0))
    for edge, level in edges:
        points.append((edge, 1 - level))
        points.append((edge + EDGE_US, level))
        points += [(edge + EDGE_US + step, level) for step in after]
    return points


def pwl(points, scale="{vdd}"):
    pairs = [f"{time:.3f}u {scale if level else 0}" for time, level in points]
    return "pwl(" + " ".join(pairs) + ")"


def transient_cycles():
    controller = Controller(16)
    return [controller.cycle(bit) for bit in TRANSIENT_BITS]


def logic_source(name, levels):
    """A logic line that takes the level of each cycle at t_d into its phase 1."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        change = FIRST_RISE_US + PERIOD_US / 2 + LOGIC_DELAY_US + (cycle - 1) * PERIOD_US
        points += [(change, levels[cycle - 1]), (change + 0.005, levels[cycle])]
    return f"V{name} {name}_src 0 {pwl(points)}\nR{name} {name}_src {name} 2k"


OTA_LOAD = "XMota iota iota vdda vdda sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
COMPARATOR_LOAD = "XMcmp icmp icmp vdda vdda sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u"


CORE = "Xcore vdda 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 swap line_l line_h 0 bostra_core"


def deck_head(title, header, netlist, supply, loads, label="* supply, enable and bias", core=True):
    """Title, the corner and cells of signoff, options, and the supply with an enabled bias, the core and loads.

    The core follows the bias directly, so that both take the same mismatch draws in every deck.
    """
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".options method=gear reltol=1e-4",
        "",
        label,
        supply,
        "Ren vdda en 100k",
        "Xbias vdda 0 en vbp vbpc vcm iota icmp bostra_bias",
        *([CORE] if core else []),
        *loads,
    ]


def core_temperatures(temperatures):
    first, last, step = temperatures
    count = int(round((last - first) / step)) + 1
    return [first + index * step for index in range(count)]


def core_deck(header, netlist, temperatures):
    """Bias and core through every DEM state at each temperature.

    Each temperature is one transient from a supply ramp, and the DEM state steps every STATE_US after
    the bias has settled.
    """
    state_points = [(0.0, 0)]
    for state in range(1, 2 * SOURCES):
        change = CORE_SETTLE_US + state * STATE_US
        state_points += [(change, state - 1), (change + 0.01, state)]
    lines = deck_head("model core: core lines over DEM state and temperature", header, netlist,
                      f"Vdda vdda 0 pwl(0 0 {RAMP_US}u {{vdd}})", [OTA_LOAD, COMPARATOR_LOAD],
                      "* supply, enable, bias and core")
    lines += [
        "",
        "* DEM state as a node voltage: states 0 to 6 put source k alone on transistor A, 7 to 13 are the",
        "* same sources with swap",
        "Vstate state 0 pwl(" + " ".join(f"{time:.2f}u {value}" for time, value in state_points) + ")",
    ]
    for index in range(SOURCES):
        lines.append(f"Bsel{index} sel{index} 0 V=v(vdda)*(v(state) > 6.5 ? (abs(v(state) - 7 - {index}) < 0.5 ? 0 : 1)"
                     f" : (abs(v(state) - {index}) < 0.5 ? 1 : 0))")
    lines += [
        "Bswap swap 0 V=v(vdda)*(v(state) > 6.5 ? 1 : 0)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    end = CORE_SETTLE_US + 2 * SOURCES * STATE_US
    for index, temperature in enumerate(core_temperatures(temperatures)):
        lines += [
            f"option temp={temperature}",
            "save v(state) v(line_l) v(line_h) v(vcm)",
            f"tran 0.1u {end:.1f}u 0 1u",
            f"wrdata core_{index}.txt v(state) v(line_l) v(line_h) v(vcm)",
            "destroy all",
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist):
    """The comparator with its own bias, its input swept at dc with the master latch open.

    A slow input ramp in a transient stopped with "timestep too small" as the gain stages regenerated,
    on three mismatch samples, so the offset is taken where the second stage crosses mid-supply in a
    dc sweep, from an op that starts VCM where the bias holds it and is checked.
    """
    return "\n".join(deck_head("model comparator: offset of the comparator", header, netlist, "Vdda vdda 0 {vdd}",
                                [OTA_LOAD], "* supply, enable and the comparator's bias", core=False) + [
        "",
        "* strobe held open, inputs about vcm",
        "Vdiff diff 0 0",
        "Bcmp_p cmp_p 0 V=v(vcm) + v(diff)/2",
        "Bcmp_n cmp_n 0 V=v(vcm) - v(diff)/2",
        "Xcmp vdda 0 cmp_p cmp_n vdda icmp cmp_bit bostra_comparator",
        "",
        "* the bias has a zero-current state, and an op can find it",
        ".nodeset v(vcm)=0.4",
        "",
        ".control",
        f"option temp={TRANSIENT_TEMP}",
        f"dc vdiff {-COMPARATOR_SPAN_V} {COMPARATOR_SPAN_V} 0.05m",
        "let second = v(xcmp.second) - v(vdda)/2",
        "meas dc comparator_offset when second=0 cross=1",
        "meas dc comparator_vcm find v(vcm) at=0",
        "echo \"comparator_offset = $&comparator_offset\" > comparator.txt",
        "echo \"comparator_vcm = $&comparator_vcm\" >> comparator.txt",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def core_lines(path):
    """Lines at the end of each DEM state's window."""
    columns = read_columns(path)
    settled = sample_at(columns, CORE_SETTLE_US - 0.5, "v(vcm)")
    if not VCM_RANGE[0] < settled < VCM_RANGE[1]:
        raise SimulationError(f"{path}: the bias is off (VCM {settled:.3f} V)")
    states = []
    for state in range(2 * SOURCES):
        time = CORE_SETTLE_US + (state + 1) * STATE_US - 0.1
        if abs(sample_at(columns, time, "v(state)") - state) > 1e-6:
            raise SimulationError(f"{path}: state {state} is out of place")
        low = sample_at(columns, time, "v(line_l)")
        states.append((low, sample_at(columns, time, "v(line_h)") - low))
    return states


def comparator_offset(path):
    scalars = read_scalars(path, ("comparator_offset", "comparator_vcm"))
    if not VCM_RANGE[0] < scalars["comparator_vcm"] < VCM_RANGE[1]:
        raise SimulationError(f"the comparator's bias is off (VCM {scalars['comparator_vcm']:.3f} V)")
    return scalars["comparator_offset"]


def integrator():
    """Array, bostra_sc and OTA as wired in bostra_top, on the core of deck_head."""
    return [
        "Xarray vdda 0 top line_l line_h 0 ph1b ph2 ph2b "
        + " ".join(f"d{block}" for block in range(BLOCKS)) + " "
        + " ".join(f"v{block}" for block in range(BLOCKS)) + " bostra_array",
        "Xsc vdda 0 top vcm sump sumn inp inn outp outn vop von ph1 ph1e ph2e rst chop bostra_sc",
        "Xota vdda 0 inp inn outp outn vcm iota bostra_ota",
        "xcl_p vop 0 cap_cmim w=5.7u l=5.7u",
        "xcl_n von 0 cap_cmim w=5.7u l=5.7u",
    ]


def charge_file(supply, temperature=TRANSIENT_TEMP, chop=0):
    if chop:
        return f"charge_{supply:.2f}_chop.txt"
    if temperature == TRANSIENT_TEMP:
        return f"charge_{supply:.2f}.txt"
    return f"charge_{supply:.2f}_{temperature:g}c.txt"


def charge_runs(supplies, temperatures=(), chopped=()):
    """The (supply, temperature, CHOP level) of each charge transient, in the order of charge_deck."""
    runs = [(level, TRANSIENT_TEMP, 0) for level in supplies]
    runs += [(supplies[0], temperature, 0) for temperature in temperatures]
    runs += [(level, TRANSIENT_TEMP, 1) for level in chopped]
    return runs


def charge_deck(header, netlist, supplies, units, temperatures=(), chopped=(), only=None):
    """The integrator from its supply ramp through the cycles of TRANSIENT_BITS, for the charge of each bit value.

    The transient runs at 37 C at each of the supplies, then at the first supply at each of temperatures,
    then with CHOP high at 37 C at each of chopped. With only, the deck holds the transient of that index
    of charge_runs alone, set up as the whole deck sets it, so that the transients can run side by side.
    """
    cycles = transient_cycles()
    reset_fall = FIRST_RISE_US + LOGIC_DELAY_US
    lines = deck_head("model charge: unit capacitances and the charge of each bit value into cint", header, netlist,
                      f"Vdda vdda 0 pwl(0 0 {RAMP_US}u {{vdd}})", [COMPARATOR_LOAD], "* supply, enable, bias and core")
    if chopped:
        # the supply shift compares steps to a few uV on Cint, and at reltol 1e-4 the steps moved by 2 to
        # 10 uV with the order of the instances (0.006 C at ff_hot), so the nominal run solves tighter
        lines = [line.replace("reltol=1e-4", "reltol=1e-5") for line in lines]
    lines += [
        "",
        "* clock",
        f"Vclk clk_src 0 {pwl(clock_points())}",
        "Rclk clk_src clk 1k",
        "Xclk vdda 0 clk ph1 ph1b ph1e ph2 ph2b ph2e strobe clkd bostra_clkgen",
        "",
        "* logic lines of each cycle",
    ]
    steering = [select_levels(cycle.source, cycle.swap) for cycle in cycles]
    for index in range(SOURCES):
        lines.append(logic_source(f"sel{index}", [levels[index] for levels in steering]))
    lines.append(logic_source("swap", [cycle.swap for cycle in cycles]))
    for block in range(BLOCKS):
        lines.append(logic_source(f"d{block}", [cycle.d >> block & 1 for cycle in cycles]))
        lines.append(logic_source(f"v{block}", [cycle.v >> block & 1 for cycle in cycles]))
    lines += [
        f"Vrst rst_src 0 pwl(0 {{vdd}} {reset_fall:.3f}u {{vdd}} {reset_fall + 0.005:.3f}u 0)",
        "Rrst rst_src rst 2k",
        ".param chop_level=0",
        "Vchop chop 0 {chop_level*vdd}",
        "",
        "* integrator, as in bostra_top",
        *integrator(),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    end = FIRST_RISE_US + (len(TRANSIENT_BITS) - 1) * PERIOD_US + PERIOD_US / 2 - 0.5
    probes = "v(vdda) v(line_l) v(line_h) v(sump) v(sumn) v(vop) v(von)"
    runs = list(enumerate(charge_runs(supplies, temperatures, chopped)))
    if only is not None:
        runs = [runs[only]]
    for index, (level, temperature, chop) in runs:
        if index:
            lines += [f"alterparam vdd={level}", f"alterparam chop_level={chop}", "reset"]
        lines += [
            f"option temp={temperature}",
            f"save {probes}",
            f"tran 0.1u {end:.1f}u 0 {MAX_STEP_US}u",
            f"wrdata {charge_file(level, temperature, chop)} {probes}",
        ]
        if not index:
            lines += ["", "* unit capacitances of this sample", "echo \"block capacitance\" > units.txt"]
            for block in range(BLOCKS):
                for name in units[block]:
                    lines.append(f"echo \"{block} $&@{name}[capacitance]\" >> units.txt")
            lines += [
                "let cint = (@c.xsc.xcip.c1[capacitance] + @c.xsc.xcin.c1[capacitance])/2",
                "echo \"cint = $&cint\" > capacitance.txt",
                "",
            ]
        lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(header, netlist, nodesets=None):
    """The integrator held in phase 1 by static lines, for the .noise estimate.

    Without nodesets the deck settles the circuit from a supply ramp and writes every node voltage,
    and with them it starts Newton there and runs the noise solves, because an op from scratch can
    land on the zero-current state of the bias.
    """
    cycle = Controller(16).cycle(0)
    levels = select_levels(cycle.source, cycle.swap)
    phase_one = {"ph1": 1, "ph1b": 0, "ph1e": 1, "ph2": 0, "ph2b": 1, "ph2e": 0}
    lines = deck_head("model noise: noise of the integrator in each phase, an estimate from .noise", header, netlist,
                      f"Vdda vdda 0 dc {{vdd}} pwl(0 0 {RAMP_US}u {{vdd}})", [COMPARATOR_LOAD],
                      "* supply, enable, bias and core")
    lines += [
        "",
        "* phase and logic lines of cycle 0, phase 1 with the reset open",
    ]
    def static(name, level):
        # each line rises with the supply, and its dc value is that of the powered circuit
        return f"V{name} {name} 0 dc {{vdd*{level}}} pwl(0 0 {RAMP_US}u {{vdd*{level}}})"

    lines += [static(name, level) for name, level in phase_one.items()]
    lines += [static(f"sel{index}", levels[index]) for index in range(SOURCES)]
    lines.append(static("swap", cycle.swap))
    for block in range(BLOCKS):
        lines.append(static(f"d{block}", cycle.d >> block & 1))
        lines.append(static(f"v{block}", cycle.v >> block & 1))
    lines += [
        "Vrst rst 0 0",
        "Vchop chop 0 0",
        "",
        "* integrator, with a gigaohm across each cint for a dc path",
        *integrator(),
        "Rdc_p sump von 1g",
        "Rdc_n sumn vop 1g",
        "* reference input of the noise solves, which report output noise only",
        "Vnoise noise_in 0 dc 0 ac 1",
        "Rnoise noise_in 0 1k",
        "",
    ]
    if nodesets is None:
        return "\n".join(lines + [
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 1u {NOISE_SETTLE_US}u {NOISE_SETTLE_US - 2}u 1u",
            "wrdata settled.txt all",
            ".endc",
            ".end",
            "",
        ])
    lines += ["* every node where the circuit settled after its supply ramp"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(nodesets.items())]
    lines += [
        "",
        ".control",
        "op",
        "let vcm_op = v(vcm)",
        "echo \"noise_vcm = $&vcm_op\" > noise.txt",
        "destroy all",
        "",
        "* sampled noise of the two top plates in phase 1, from the conversion rate up",
        "noise v(top, xsc.dtop) vnoise dec 5 30 1g 1",
        "echo \"noise_phase1 = $&onoise_total\" >> noise.txt",
        f"print all > {noise_file(1)}",
        "destroy all",
        "",
        "* summing-node noise in phase 2",
    ]
    phase_two = {"ph1": 0, "ph1b": 1, "ph1e": 0, "ph2": 1, "ph2b": 0, "ph2e": 1}
    lines += ["op", "let high = v(vdda)"]
    for name, level in phase_two.items():
        lines.append(f"alter v{name} dc = $&high" if level else f"alter v{name} dc = 0")
    lines += [
        "noise v(sump, sumn) vnoise dec 5 30 1g 1",
        "echo \"noise_phase2 = $&onoise_total\" >> noise.txt",
        f"print all > {noise_file(2)}",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def noise_file(phase):
    return f"noise_devices_{phase}.txt"


def noise_sources(path):
    """Output noise of every noise source of a solve, as (device, volts), and the solve's onoise_total.

    The summary of each device in the integrated plot is skipped, because for the kit's OSDI devices
    ngspice-45 fills it with an input-referred figure. Each device is therefore the sum of its own
    sources, and their root sum of squares must give onoise_total.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"no file {path}")
    total = None
    named = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, _, value = line.partition("=")
            name = name.strip().lower()
            try:
                value = float(value)
            except ValueError:
                raise SimulationError(f"{path}: unreadable line {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise SimulationError(f"{path}: unreadable line {line.strip()!r}")
            if name == "onoise_total":
                total = value
            elif name.startswith("onoise_total_"):
                named.append((name[len("onoise_total_"):], value))
            elif not name.startswith("inoise_total"):
                raise SimulationError(f"{path}: unexpected vector {name}")
    if total is None or not named:
        raise SimulationError(f"{path}: no onoise_total and device noise")

    # a device's summary is the name that its sources extend by an underscore
    names = {name for name, _ in named}
    devices = set()
    for name in names:
        for index, letter in enumerate(name):
            if letter == "_" and name[:index] in names:
                devices.add(name[:index])
    sources = []
    for name, value in named:
        if name in devices:
            continue
        cuts = [index for index in range(len(name) - 1, 0, -1) if name[index] == "_" and name[:index] in devices]
        if not cuts:
            raise SimulationError(f"{path}: noise source {name} has no device")
        sources.append((name[:cuts[0]], value))
    summed = math.sqrt(sum(value ** 2 for _, value in sources))
    if not math.isclose(summed, total, rel_tol=1e-6, abs_tol=1e-15):
        raise SimulationError(f"{path}: the sources add up to {summed:.6g} V, not onoise_total {total:.6g} V")
    return sources, total


NOISE_GROUPS = ("core", "bias", "ota", "top_switches", "array", "cint", "chopper", "bench")
# groups of the noise deck's own instances; bostra_sc is split below. XMcmp, the output loads, Ren and
# Rnoise stand for the comparator, the enable driver and the reference input
NOISE_INSTANCES = {"xcore": "core", "xbias": "bias", "xota": "ota", "xarray": "array",
                   "rdc_p": "cint", "rdc_n": "cint", "xmcmp": "bench", "xcl_p": "bench", "xcl_n": "bench",
                   "ren": "bench", "rnoise": "bench"}
SC_NOISE = (("top_switches", r"xm[td][12]|xdum\d+"),
            ("cint", r"xmr[pn]|xmr[ai]\d|xci[pn]"),
            ("chopper", r"xm[io][a-d][np]|xmc[12][np]"))


def noise_group(device):
    """Group of a device in the budget, from its ngspice name (n.xsc.xmt1.nsg13_lv_nmos, rdc_p)."""
    path = device.split(".")[1:-1] if "." in device else [device]
    if path and path[0] == "xsc":
        for group, pattern in SC_NOISE:
            if len(path) > 1 and re.fullmatch(pattern, path[1]):
                return group
    elif path and path[0] in NOISE_INSTANCES:
        return NOISE_INSTANCES[path[0]]
    raise SimulationError(f"noise source of {device} belongs to no group")


def noise_budget(path):
    """Output noise of each group of a solve in volts, and the solve's onoise_total."""
    sources, total = noise_sources(path)
    variance = dict.fromkeys(NOISE_GROUPS, 0.0)
    for device, value in sources:
        variance[noise_group(device)] += value ** 2
    return {group: math.sqrt(value) for group, value in variance.items()}, total


def noise_budgets(folder, top_gain, totals):
    """Each group of both solves in volts on Cint, scaled as the noise estimate.

    totals are the solves' onoise_total as noise.txt holds them, which the groups must add up to.
    """
    budgets = {}
    for phase, expected in zip((1, 2), totals):
        groups, total = noise_budget(os.path.join(folder, noise_file(phase)))
        if not math.isclose(total, expected, rel_tol=1e-4):
            raise SimulationError(f"{noise_file(phase)} holds {total:.6g} V of noise, noise.txt {expected:.6g} V")
        budgets[f"phase{phase}"] = {group: top_gain * value for group, value in groups.items()}
    return budgets


def settled_nodes(path):
    """Node voltages at the end of the settling run, for nodesets; device-internal nodes are left out."""
    columns = read_columns(path)
    nodes = {}
    for name, values in columns.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name) or re.fullmatch(r"([^()#:]+)", name)
        if not match or name == "time" or "#" in name:
            continue
        node = match.group(1)
        if node in ("0", "gnd"):
            continue
        nodes[node] = values[-1]
    if "vcm" not in nodes:
        raise SimulationError(f"{path} holds no node vcm")
    return nodes


def spiceinit():
    """ngspice start-up lines: the kit's compiled Verilog-A devices and one thread."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    names = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    missing = [name for name in names if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(folder, name)}" for name in names]
    return "\n".join(lines) + "\n"


def run_side_by_side(folder, named_decks):
    """Run (name, text) decks in folder, WORKERS ngspice processes at a time, each on one thread."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(run, folder, name, text) for name, text in named_decks]
        for job in jobs:
            job.result()


def charge_decks(header, netlist, supplies, units, temperatures=(), chopped=()):
    """One (name, text) deck for each charge transient of charge_runs."""
    count = len(charge_runs(supplies, temperatures, chopped))
    return [(f"model_charge_{index}", charge_deck(header, netlist, supplies, units, temperatures, chopped, index))
            for index in range(count)]


def run(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise SimulationError(f"ngspice stopped with status {status} ({name}.log)")
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    for sign in ("Error", "error:", "Timestep too small", "simulation(s) aborted"):
        if sign in text:
            raise SimulationError(f"ngspice printed '{sign}' ({name}.log)")


def simulate(folder, header, netlist, supply, supplies, temperatures, transient_temperatures=(), chopped=()):
    """Run the model decks in folder and return the block parameters that they measured.

    supplies lists the supplies of the charge transient at 37 C, the corner supply first,
    transient_temperatures the further temperatures of the charge transient at the corner supply, and
    chopped the supplies at which it runs again at 37 C with CHOP high.
    """
    if not supplies or supplies[0] != supply:
        raise SimulationError("the charge transient must run at the corner supply first")
    units, wiring = array_units(netlist)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    # the charge transients are independent runs from the supply ramp, so they go side by side with the
    # core and comparator decks; the noise solves start from the settle deck and follow
    run_side_by_side(folder, [
        *charge_decks(header, netlist, supplies, units, transient_temperatures, chopped),
        ("model_core", core_deck(header, netlist, temperatures)),
        ("model_comparator", comparator_deck(header, netlist)),
    ])
    run(folder, "model_settle", noise_deck(header, netlist))
    run(folder, "model_noise", noise_deck(header, netlist, settled_nodes(os.path.join(folder, "settled.txt"))))
    return read(folder, wiring, supply, supplies, temperatures, transient_temperatures, chopped)


def read_columns(path):
    if not os.path.isfile(path):
        raise SimulationError(f"no file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path}: unreadable row") from None
    if not values or any(len(row) != len(names) for row in values):
        raise SimulationError(f"{path}: {len(values)} rows that do not match {len(names)} names")
    return {name.lower(): [row[index] for row in values] for index, name in enumerate(names)}


def read_scalars(path, names):
    if not os.path.isfile(path):
        raise SimulationError(f"no file {path}")
    scalars = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            try:
                scalars[name.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"{path}: unreadable line {line.strip()!r}") from None
    for name in names:
        if name not in scalars or not math.isfinite(scalars[name]):
            raise SimulationError(f"{path}: no {name}")
    return scalars


def sample_at(columns, time_us, name):
    times = columns["time"]
    at = time_us * 1e-6
    for index in range(1, len(times)):
        if times[index] >= at:
            fraction = (at - times[index - 1]) / (times[index] - times[index - 1])
            return columns[name][index - 1] + fraction * (columns[name][index] - columns[name][index - 1])
    raise SimulationError(f"{time_us} us lies beyond the charge transient")


def transfers(columns):
    """Line voltages and Cint states around each transfer of the charge transient."""
    before = [FIRST_RISE_US - 0.5 + cycle * PERIOD_US for cycle in range(len(TRANSIENT_BITS))]
    after = [time + PERIOD_US / 2 for time in before]
    result = []
    reset_state = ((sample_at(columns, before[0], "v(sump)") - sample_at(columns, before[0], "v(von)"))
                   - (sample_at(columns, before[0], "v(sumn)") - sample_at(columns, before[0], "v(vop)")))
    if abs(reset_state) > SETTLED_STATE_V:
        raise SimulationError(f"the integrator holds {reset_state:.3g} V at the end of its reset, not zero")
    for start, end in zip(before, after):
        state = {}
        for label, time in (("start", start), ("end", end)):
            state[label] = ((sample_at(columns, time, "v(sump)") - sample_at(columns, time, "v(von)"))
                            - (sample_at(columns, time, "v(sumn)") - sample_at(columns, time, "v(vop)")))
        result.append({
            "line_low": sample_at(columns, start, "v(line_l)"),
            "line_high": sample_at(columns, end, "v(line_h)"),
            "step": state["end"] - state["start"],
            "sum_difference": sample_at(columns, end, "v(sump)") - sample_at(columns, end, "v(sumn)"),
        })
    return result


def read(folder, wiring, supply, supplies, temperatures, transient_temperatures=(), chopped=()):
    units = read_columns(os.path.join(folder, "units.txt"))
    capacitance = [0.0] * BLOCKS
    counts = [0] * BLOCKS
    for block, value in zip(units["block"], units["capacitance"]):
        capacitance[int(block)] += value
        counts[int(block)] += 1
    if counts != [9] * COLUMNS + [1] * COLUMNS or min(capacitance) <= 0:
        raise SimulationError("units.txt does not hold every unit of the array")
    scalars = read_scalars(os.path.join(folder, "capacitance.txt"), ("cint",))
    scalars.update(read_scalars(os.path.join(folder, "noise.txt"), ("noise_vcm", "noise_phase1", "noise_phase2")))
    if not VCM_RANGE[0] < scalars["noise_vcm"] < VCM_RANGE[1]:
        raise SimulationError(f"the bias of the noise solves is off (VCM {scalars['noise_vcm']:.3f} V)")
    temperatures = core_temperatures(temperatures)
    sweeps = [core_lines(os.path.join(folder, f"core_{index}.txt")) for index in range(len(temperatures))]
    core = {}
    for index, (source, swap) in enumerate(states()):
        low = [sweep[index][0] for sweep in sweeps]
        delta = [sweep[index][1] for sweep in sweeps]
        core[f"{source} {swap}"] = {"vbe": low, "delta_vbe": delta}

    charge = {}
    for level in supplies:
        charge[f"{level:.2f}"] = transfers(read_columns(os.path.join(folder, charge_file(level))))
    span_charge = {f"{temperature:g}": transfers(read_columns(os.path.join(folder, charge_file(supply, temperature))))
                   for temperature in transient_temperatures}
    chopped_charge = {f"{level:.2f}": transfers(read_columns(os.path.join(folder, charge_file(level, chop=1))))
                      for level in chopped}

    values = {
        "supply": supply,
        "temperatures": temperatures,
        "block_capacitance": [value + extra for value, extra in zip(capacitance, wiring)],
        "cint": scalars["cint"],
        "comparator_offset": comparator_offset(os.path.join(folder, "comparator.txt")),
        "noise_phase1": scalars["noise_phase1"],
        "noise_phase2": scalars["noise_phase2"],
        "core": core,
        "charge": charge,
    }
    top_gain = sum(values["block_capacitance"]) / values["cint"]
    values["noise_budget"] = noise_budgets(folder, top_gain, (scalars["noise_phase1"], scalars["noise_phase2"]))
    if span_charge:
        values["charge_temperatures"] = span_charge
    if chopped_charge:
        values["charge_chopped"] = chopped_charge
    return values
