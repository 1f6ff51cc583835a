import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def microseconds(points):
    return [float(time.rstrip("u")) for time, _ in points]


def test_committed_include_is_the_generator_output():
    stimulus = load_generator()
    committed = (ROOT / "benches" / "stimulus.inc").read_text()
    assert committed == "\n".join(stimulus.deck_lines()) + "\n"


def test_clock_points_rise_strictly():
    stimulus = load_generator()
    times = microseconds(stimulus.clock_points(4))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_every_clock_edge_is_followed_by_points_5_ns_apart():
    stimulus = load_generator()
    points = list(stimulus.clock_points(2))
    times = microseconds(points)
    edge_ends = [index for index in range(1, len(points)) if points[index][1] != points[index - 1][1]]
    assert len(edge_ends) == 4
    for index in edge_ends:
        after = [time - times[index] for time in times[index + 1:index + 41]]
        assert abs(after[0] - 0.005) < 1e-9 and abs(after[-1] - 0.2) < 1e-9
        assert all(abs(later - earlier - 0.005) < 1e-9 for earlier, later in zip(after, after[1:]))
        # the level holds through the points, so they add breakpoints and no edge
        assert {value for _, value in points[index:index + 41]} == {points[index][1]}


def test_enable_ramps_through_points_5_ns_apart():
    stimulus = load_generator()
    points = list(stimulus.enable_points())
    times = microseconds(points)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    inside = [value for time, value in zip(times, (value for _, value in points))
              if stimulus.ENABLE_US < time < stimulus.ENABLE_US + stimulus.ENABLE_EDGE_US]
    assert len(inside) == 199
    assert inside[0] == "{vddd*0.005}" and inside[-1] == "{vddd*0.995}"
    assert points[-1] == (f"{stimulus.START_END_US:.3f}u", "{vddd}")
