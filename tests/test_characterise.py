"""Tests of the block characterisation's measurements."""
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


# Crossings

def test_crossings_of_a_pulse_land_on_its_edges():
    time = numpy.array([0, 1, 2, 3, 4, 5]) * 1e-9
    wave = numpy.array([0, 0, 1.8, 1.8, 0, 0])
    assert characterise.crossings(time, wave, 0.9, 1) == pytest.approx([1.5e-9], abs=1e-15)
    assert characterise.crossings(time, wave, 0.9, -1) == pytest.approx([3.5e-9], abs=1e-15)
    assert characterise.edges(time, wave, 0.9) == [pytest.approx((1.5e-9, 1)), pytest.approx((3.5e-9, -1))]


def test_crossings_interpolate_between_unequal_steps():
    # A ramp from 0 at 1 ns to 1.8 V at 1.3 ns, sampled at 1.0, 1.05 and 1.3 ns, crosses 0.9 V at 1.15 ns.
    time = numpy.array([0, 1.0, 1.05, 1.3, 2.0]) * 1e-9
    wave = numpy.array([0, 0, 0.3, 1.8, 1.8])
    assert characterise.crossings(time, wave, 0.9, 1) == pytest.approx([1.15e-9], abs=1e-15)
    assert len(characterise.crossings(time, wave, 0.9, -1)) == 0


def test_crossings_of_a_sine_by_direction():
    # sin(2 pi f t) rises through 0.5 at t = 1/12 f and falls through it at 5/12 f, every period.
    frequency = 1e9
    time = numpy.linspace(0, 3e-9, 30001)
    wave = numpy.sin(2 * math.pi * frequency * time)
    rising = characterise.crossings(time, wave, 0.5, 1)
    falling = characterise.crossings(time, wave, 0.5, -1)
    assert rising == pytest.approx([(n + 1 / 12) * 1e-9 for n in range(3)], abs=1e-14)
    assert falling == pytest.approx([(n + 5 / 12) * 1e-9 for n in range(3)], abs=1e-14)


def test_difference_crossing_of_two_lines():
    # t rises and c falls over the same 100 ps, so they cross at the middle.
    time = numpy.array([0, 1.0, 1.1, 2.0]) * 1e-9
    t_line = numpy.array([0, 0, 1.8, 1.8])
    c_line = numpy.array([1.8, 1.8, 0, 0])
    assert characterise.crossings(time, t_line - c_line, 0.0, 1) == pytest.approx([1.05e-9], abs=1e-15)


def test_first_after_takes_the_next_one_and_fails_without():
    times = numpy.array([1.0, 2.0, 3.0])
    assert characterise.first_after(times, 1.5, "edge") == 2.0
    assert characterise.first_after(times, 0.5, "edge") == 1.0
    with pytest.raises(CharacterisationError):
        characterise.first_after(times, 3.0, "edge")
    with pytest.raises(CharacterisationError):
        characterise.first_after(times, 1.5, "edge", before=1.9)


# Ring bookkeeping

def ring_edges(delays, laps, start=1e-9, skip=None, flip=None):
    """Crossings of every ring node for a ring whose step at position P of the lap is delays[P]."""
    nodes = [[] for _ in range(characterise.TAPS)]
    moment = start
    for index in range(laps * characterise.LAP):
        if index:
            moment += delays[index % characterise.LAP]
        node, position = index % characterise.TAPS, index % characterise.LAP
        direction = 1 if characterise.rises_at(node, position) else -1
        if index == flip:
            direction = -direction
        if index != skip:
            nodes[node].append((moment, direction))
    return nodes


def test_rest_state_polarities():
    # At rest even nodes are high, so n0 falls first, n1 rises next, and every node turns back a half lap later.
    assert not characterise.rises_at(0, 0)
    assert characterise.rises_at(1, 1)
    assert not characterise.rises_at(30, 30)
    assert characterise.rises_at(0, 31)
    assert not characterise.rises_at(1, 32)
    assert characterise.rises_at(30, 61)


def test_ring_order_rebuilds_the_transition_times():
    delays = [70e-12 + position * 0.5e-12 for position in range(characterise.LAP)]
    transitions = characterise.ring_transitions(ring_edges(delays, 3), 0.5e-9)
    assert len(transitions) == 3 * characterise.LAP
    assert transitions[0] == pytest.approx(1e-9)
    steps = numpy.diff(transitions)
    assert steps[0] == pytest.approx(delays[1])
    assert steps[61] == pytest.approx(delays[0])
    assert steps[100] == pytest.approx(delays[101 % 62])


def test_ring_order_ignores_edges_before_the_start():
    delays = [75e-12] * characterise.LAP
    nodes = ring_edges(delays, 2)
    nodes[7].insert(0, (0.2e-9, 1))
    transitions = characterise.ring_transitions(nodes, 0.5e-9)
    assert len(transitions) == 2 * characterise.LAP


def test_ring_order_stops_at_a_swapped_polarity():
    delays = [75e-12] * characterise.LAP
    transitions = characterise.ring_transitions(ring_edges(delays, 2, flip=40), 0.5e-9)
    assert len(transitions) == 40


def test_ring_order_stops_at_a_missing_edge():
    delays = [75e-12] * characterise.LAP
    transitions = characterise.ring_transitions(ring_edges(delays, 2, skip=70), 0.5e-9)
    assert len(transitions) == 70


def test_ring_that_never_starts_fails():
    nodes = [[] for _ in range(characterise.TAPS)]
    with pytest.raises(CharacterisationError, match="does not run"):
        characterise.ring_transitions(nodes, 0.0)
    # n0 rising first is the wrong way round
    with pytest.raises(CharacterisationError, match="does not run"):
        characterise.ring_transitions(ring_edges([75e-12] * 62, 1, flip=0), 0.0)


def test_lap_means_and_whole_laps():
    # The first lap runs 2 ps a step faster, so the steady laps must not include it.
    delays = [70e-12 + position * 1e-12 for position in range(characterise.LAP)]
    nodes = ring_edges(delays, 5)
    transitions = characterise.ring_transitions(nodes, 0.0)
    transitions[1:62] -= numpy.cumsum([2e-12] * 61)
    transitions[62:] -= 61 * 2e-12
    strobe = transitions[4 * 62 + 10]
    laps = characterise.whole_laps_before(transitions, strobe)
    assert laps == [1, 2, 3]
    means = characterise.lap_means(transitions, laps)
    assert means == pytest.approx(delays, abs=1e-16)
    assert characterise.whole_laps_before(transitions, transitions[2 * 62]) == [1]
    assert characterise.whole_laps_before(transitions, transitions[2 * 62 - 2]) == []


# Raw files

def write_binary_raw(path, names, table):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header += ["Binary:"]
    data = numpy.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_binary_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "case.raw"
    table = [[0.0, 0.0, 1.8], [1e-9, 0.9, 1.7], [2e-9, 1.8, 1.6]]
    write_binary_raw(path, ["time", "v(xengine.xring.n0)", "V(S0)"], table)
    vectors = characterise.read_raw(path)
    assert sorted(vectors) == ["s0", "time", "xengine.xring.n0"]
    assert list(vectors["time"]) == [0.0, 1e-9, 2e-9]
    assert list(vectors["xengine.xring.n0"]) == [0.0, 0.9, 1.8]
    assert list(vectors["s0"]) == [1.8, 1.7, 1.6]


def test_ascii_raw_file_is_read(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t0.5\n 1\t1e-9\n\t1.5\n")
    vectors = characterise.read_raw(path)
    assert list(vectors["time"]) == [0.0, 1e-9]
    assert list(vectors["a"]) == [0.5, 1.5]


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_binary_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(CharacterisationError, match="ends early"):
        characterise.read_raw(path)


@pytest.mark.parametrize("text", ["", "Title: test\nNo. Variables: 2\n",
                                  "Title: test\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
                                  "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n",
                                  "Title: test\nFlags: real\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n"])
def test_garbled_raw_header_fails(tmp_path, text):
    path = tmp_path / "case.raw"
    path.write_bytes(text.encode() + bytes(16))
    with pytest.raises(CharacterisationError):
        characterise.read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_binary_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, float("nan")]])
    with pytest.raises(CharacterisationError, match="not finite"):
        characterise.read_raw(path)


# Aperture search log

def test_apertures_are_the_negated_offsets():
    result = characterise.measure_apertures((CASES / "search.log").read_text())
    rise, fall = result["aperture"][3]
    assert rise == pytest.approx(52.3e-12)
    assert fall == pytest.approx(45.7e-12)
    assert result["aperture"][30] == pytest.approx((55.0e-12, 43.0e-12))
    assert result["aperture_lap"] == pytest.approx(4.6e-9)


@pytest.mark.parametrize("name", ["search.log", "widest_last.log"])
def test_resolution_is_the_widest_bracket_in_either_order(name):
    assert characterise.measure_apertures((CASES / name).read_text())["resolution"] == pytest.approx(1.5e-12)


@pytest.mark.parametrize("name, message", [("outside.log", "did not flip"), ("missing_unit.log", "no edge"),
                                           ("garbled_bracket.log", "unreadable bracket")])
def test_bad_search_log_fails(name, message):
    with pytest.raises(CharacterisationError, match=message):
        characterise.measure_apertures((CASES / name).read_text())


# Parameter file and command line

def test_corner_conditions_come_from_the_header():
    assert characterise.corner_conditions(CASES / "header.spice") == (1.8, 27.0)
    with pytest.raises(CharacterisationError, match="vdd"):
        characterise.corner_conditions(CASES / "header_novdd.spice")


def small_params():
    taps = range(characterise.TAPS)
    positions = range(characterise.LAP)
    return {"corner": "tt", "vdd": 1.8, "temp": 27.0, "start_pin": 0.85e-9, "start_clk": 0.95e-9,
            "ring_first": {position: 73e-12 for position in range(1, characterise.LAP)},
            "ring_lap": {position: 74e-12 for position in positions},
            "ring_slope": {position: -0.85 for position in positions},
            "tap": {k: (163e-12, 165e-12) for k in taps},
            "leaf_pin": {leaf: 1.8e-9 for leaf in range(4)}, "lapclk_pin": (1.802e-9, 1.803e-9),
            "leaf_clk": {leaf: 1.9e-9 for leaf in range(4)}, "lapclk_clk": (1.909e-9, 1.908e-9),
            "aperture": {k: (52e-12, 45e-12) for k in taps}, "resolution": 1.2e-12,
            "lap_tick": (400e-12, 350e-12),
            "counter": {(copy, bit): (235 + 80 * bit) * 1e-12 for copy in "ab" for bit in range(3)},
            "counter_step": 99e-12, "armed": 0.65e-9, "busy": 0.66e-9, "strobe": 1.67e-9, "hold_set": 1.93e-9,
            "rearm": 0.69e-9, "ring_stop_clk": 2.05e-9, "halt": 1.59e-9, "halt_close": 0.21e-9, "clear": 0.5e-9,
            "accept": 1.2e-9}


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_params(small_params(), path, ["# first", "# second"])
    lines = path.read_text().splitlines()
    assert lines[:5] == ["# first", "# second", "corner tt", "vdd 1.8", "temp 27"]
    assert "start_pin 0.850000" in lines
    assert "ring_first 1 0.073000" in lines and "ring_first 0 0.073000" not in lines
    assert "ring_lap 61 0.074000" in lines
    assert "ring_slope 0 -0.850000" in lines
    assert "tap 30 0.163000 0.165000" in lines
    assert "aperture 0 0.052000 0.045000" in lines
    assert "counter b 2 0.395000" in lines
    assert "lapclk_clk 1.909000 1.908000" in lines
    names = [line.split()[0] for line in lines if line and not line.startswith("#")]
    assert names.count("ring_first") == 61 and names.count("ring_lap") == 62 and names.count("tap") == 31
    for name in ("armed", "busy", "strobe", "hold_set", "rearm", "ring_stop_clk", "halt", "halt_close", "clear",
                 "resolution", "counter_step", "lap_tick", "start_clk", "accept"):
        assert names.count(name) == 1


def test_value_that_is_not_finite_fails(tmp_path):
    params = small_params()
    params["tap"][4] = (float("nan"), 165e-12)
    with pytest.raises(CharacterisationError, match="not finite"):
        characterise.write_params(params, tmp_path / "model.params", [])


def test_command_without_inputs_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "characterise.py"), "--header",
                             str(tmp_path / "missing.spice"), "--netlist", str(tmp_path / "missing.spice"),
                             "--dir", str(tmp_path), "--corner", "tt"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "char:" not in result.stdout
    assert "missing.spice" in result.stderr


def test_command_with_a_header_without_vdd_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "characterise.py"), "--header",
                             str(CASES / "header_novdd.spice"), "--netlist", str(CASES / "header.spice"),
                             "--dir", str(tmp_path), "--corner", "tt"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vdd" in result.stderr


# Measurements on synthetic waves

STEP = 1e-12
RAMP = 20e-12


def levels(time, moments, high_first=False, supply=1.8):
    """A rail-to-rail wave that toggles at each moment with a 20 ps linear ramp centred on it."""
    wave = numpy.full_like(time, supply if high_first else 0.0)
    level = high_first
    for moment in moments:
        share = numpy.clip((time - moment) / RAMP + 0.5, 0.0, 1.0)
        wave = numpy.where(time >= moment - RAMP / 2, supply * (1 - share) if level else supply * share, wave)
        level = not level
    return wave


def fake_waves(time, vectors):
    waves = characterise.Waves.__new__(characterise.Waves)
    waves.path = pathlib.Path("synthetic.raw")
    waves.time = time
    waves.vectors = vectors
    waves.half = 0.9
    return waves


def test_counter_delays_follow_each_bit_and_copy():
    # Ticks every 2 ns; bit b of copy a toggles 200 + 60 b ps after its tick, copy b 10 ps later.
    time = numpy.arange(0, 20e-9, STEP)
    ticks = [1e-9 + 2e-9 * number for number in range(9)]
    vectors = {}
    for copy, extra in (("a", 0.0), ("b", 10e-12)):
        vectors[f"xengine.lap{copy}"] = levels(time, [moment + offset for moment in ticks for offset in (0, 1e-9)])
        for bit in range(3):
            toggles = [tick + 200e-12 + 60e-12 * bit + extra for count, tick in enumerate(ticks, 1)
                       if count % (1 << bit) == 0]
            vectors[f"q{copy}{bit}"] = levels(time, toggles)
    delays = characterise.counter_delays(fake_waves(time, vectors), 0.5e-9, 18e-9)
    assert delays[("a", 0)] == pytest.approx(200e-12, abs=1e-15)
    assert delays[("a", 2)] == pytest.approx(320e-12, abs=1e-15)
    assert delays[("b", 1)] == pytest.approx(270e-12, abs=1e-15)


def test_counter_toggling_the_wrong_way_fails():
    time = numpy.arange(0, 10e-9, STEP)
    ticks = [1e-9 + 2e-9 * number for number in range(4)]
    vectors = {"xengine.lapa": levels(time, [moment + offset for moment in ticks for offset in (0, 1e-9)])}
    vectors["qa0"] = levels(time, [tick + 0.2e-9 for tick in ticks], high_first=True)
    with pytest.raises(CharacterisationError, match="wrong way"):
        characterise.counter_delays(fake_waves(time, vectors), 0.5e-9, 9e-9)


def test_tap_offsets_and_lap_ticks_from_a_synthetic_ring():
    # Taps cross 160 ps after a rising node and 170 ps after a falling one, tap 5 rises 2 ps late;
    # lapa follows n14 by 400 ps and lapb follows n15 by 350 ps.
    lsb = 75e-12
    laps = 4
    transitions = 1e-9 + lsb * numpy.arange(laps * characterise.LAP)
    time = numpy.arange(0, transitions[-1] + 2e-9, STEP)
    vectors = {}
    for k in range(characterise.TAPS):
        own = transitions[k::characterise.TAPS]
        high_first = k % 2 == 0
        rises = [characterise.rises_at(k, index % characterise.LAP)
                 for index in range(k, len(transitions), characterise.TAPS)]
        taps = [moment + (160e-12 + (2e-12 if k == 5 else 0.0) if rise else 170e-12)
                for moment, rise in zip(own, rises)]
        vectors[f"xengine.xring.n{k}"] = levels(time, own, high_first)
        vectors[f"t{k}"] = levels(time, taps, high_first)
        vectors[f"c{k}"] = levels(time, taps, not high_first)
    vectors["xengine.lapa"] = levels(time, transitions[14::characterise.TAPS] + 400e-12, True)
    vectors["xengine.lapb"] = levels(time, transitions[15::characterise.TAPS] + 350e-12, False)
    waves = fake_waves(time, vectors)
    found = waves.ring(0.5e-9)
    assert found == pytest.approx(transitions, abs=1e-15)
    offsets = characterise.tap_offsets(waves, found, [1, 2])
    assert offsets[0] == pytest.approx((160e-12, 170e-12), abs=1e-15)
    assert offsets[5] == pytest.approx((162e-12, 170e-12), abs=1e-15)
    ticks = characterise.lap_ticks(waves, found, [1, 2])
    assert ticks["a"] == pytest.approx(400e-12, abs=1e-15)
    assert ticks["b"] == pytest.approx(350e-12, abs=1e-15)


def fake_run(calls, fail=False):
    def run(header, netlist, folder, corner, slopes=True):
        calls.append(pathlib.Path(folder))
        if fail:
            raise characterise.CharacterisationError("no ring")
        (pathlib.Path(folder) / characterise.PARAMS_NAME).write_text(f"corner {corner} from {folder}\n")
        return {"corner": corner, "calls": len(calls)}
    return run


def shared_inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist.write_text(".subckt tdc_ring en vdd vss\n.ends\n")
    return header, netlist


def test_shared_characterisation_runs_once_for_the_same_inputs(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "characterise", fake_run(calls))
    header, netlist = shared_inputs(tmp_path)
    first = characterise.characterise_shared(header, netlist, tmp_path / "convert", "tt", shared=tmp_path / "shared")
    second = characterise.characterise_shared(header, netlist, tmp_path / "model", "tt", shared=tmp_path / "shared")
    assert calls == [tmp_path / "convert"]
    assert first == second == {"corner": "tt", "calls": 1}
    assert (tmp_path / "model" / "model.params").read_text() == f"corner tt from {tmp_path / 'convert'}\n"


def test_shared_characterisation_runs_again_for_other_cells_or_corner(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "characterise", fake_run(calls))
    header, netlist = shared_inputs(tmp_path)
    characterise.characterise_shared(header, netlist, tmp_path / "a", "tt", shared=tmp_path / "shared")
    characterise.characterise_shared(header, netlist, tmp_path / "b", "ss_hot", shared=tmp_path / "shared")
    netlist.write_text(".subckt tdc_ring en vdd vss\nc1 en vss 1f\n.ends\n")
    characterise.characterise_shared(header, netlist, tmp_path / "c", "tt", shared=tmp_path / "shared")
    assert calls == [tmp_path / "a", tmp_path / "b", tmp_path / "c"]


def test_failed_shared_characterisation_is_not_reused(tmp_path, monkeypatch):
    calls = []
    header, netlist = shared_inputs(tmp_path)
    monkeypatch.setattr(characterise, "characterise", fake_run(calls, fail=True))
    with pytest.raises(characterise.CharacterisationError):
        characterise.characterise_shared(header, netlist, tmp_path / "a", "tt", shared=tmp_path / "shared")
    monkeypatch.setattr(characterise, "characterise", fake_run(calls))
    assert characterise.characterise_shared(header, netlist, tmp_path / "b", "tt",
                                            shared=tmp_path / "shared")["calls"] == 2


def test_shared_characterisation_without_its_header_fails(tmp_path):
    header, netlist = shared_inputs(tmp_path)
    with pytest.raises(OSError):
        characterise.characterise_shared(tmp_path / "missing.spice", netlist, tmp_path / "a", "tt",
                                         shared=tmp_path / "shared")


# Runs side by side

def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    tool = tools / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_sizing_lsb_is_read_while_the_run_goes_on(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'char sizing lsb_ps 73.85'\nsleep 1\necho done\n")
    run = characterise.Run("* deck\n", tmp_path, "core")
    assert characterise.sizing_lsb_ps(run, poll_s=0.05) == pytest.approx(73.85)
    assert run.running()
    text, seconds = run.wait()
    assert "done" in text and seconds >= 0
    assert (tmp_path / "core.sp").read_text() == "* deck\n"


@pytest.mark.parametrize("script, message", [
    ("echo 'no sizing here'\n", "without its sizing LSB"),
    ("echo 'char sizing lsb_ps 0.0739'\n", "sizing LSB"),
    ("echo 'char sizing lsb_ps 73.9'\nexit 3\n", None),
])
def test_sizing_lsb_fails_on_a_missing_or_garbled_line(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    run = characterise.Run("* deck\n", tmp_path, "core")
    if message:
        with pytest.raises(CharacterisationError, match=message):
            characterise.sizing_lsb_ps(run, poll_s=0.05)
    else:
        characterise.sizing_lsb_ps(run, poll_s=0.05)
        with pytest.raises(CharacterisationError, match="exit code 3"):
            run.wait()


def test_run_that_reports_an_error_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt'\n")
    with pytest.raises(CharacterisationError, match="unknown subckt"):
        characterise.run_ngspice("* deck\n", tmp_path, "aperture")


def test_shared_characterisation_ignores_comment_lines_of_the_netlist(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(characterise, "characterise", fake_run(calls))
    header, netlist = shared_inputs(tmp_path)
    other = tmp_path / "other.spice"
    netlist.write_text("* The cells of bench convert\n.subckt tdc_ring en vdd vss\n.ends\n")
    other.write_text("* The cells of bench model\n.subckt tdc_ring en vdd vss\n.ends\n")
    characterise.characterise_shared(header, netlist, tmp_path / "a", "tt", shared=tmp_path / "shared")
    characterise.characterise_shared(header, other, tmp_path / "b", "tt", shared=tmp_path / "shared")
    assert calls == [tmp_path / "a"]
