# Ring layout generator

import importlib
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
ring = importlib.import_module("ring")

PORTS = {"en", "lapa", "lapb", "vdd", "vdd_tap", "vss"} | {f"{kind}{k}" for kind in "tc" for k in range(31)}


def labels(layout):
    return {label.text: label.origin for label in layout.cell.labels}


def test_ring_wires_have_one_length():
    layout, _, _ = ring.build()
    ring.check_wires(layout)
    lengths = set(round(value, 3) for value in layout.wire_lengths.values())
    assert len(layout.wire_lengths) == 31
    assert len(lengths) == 1


def test_every_port_is_labelled_once():
    layout, _, _ = ring.build()
    names = [label.text for label in layout.cell.labels]
    assert sorted(names) == sorted(PORTS)


def test_taps_leave_the_bottom_edge_at_the_unit_pitch():
    layout, rows, _ = ring.build()
    places = labels(layout)
    t_x = sorted(places[f"t{k}"][0] for k in range(31))
    steps = {round(b - a, 3) for a, b in zip(t_x, t_x[1:])}
    assert steps == {ring.UNIT_PITCH}
    for k in range(31):
        assert places[f"c{k}"][0] - places[f"t{k}"][0] == pytest.approx(ring.UNIT_PITCH / 2)
        assert places[f"t{k}"][1] == places[f"c{k}"][1] == places["t0"][1]
    assert places["t0"][1] < -rows.rail


def test_wider_buffer_is_one_edit(monkeypatch):
    _, before, _ = ring.build()
    monkeypatch.setattr(ring, "TAP_BP_W", 2.6)
    layout, after, _ = ring.build()
    ring.check_wires(layout)
    assert after.rail == pytest.approx(before.rail + 2.6 - 1.92)


def test_wire_mismatch_is_refused():
    layout, _, _ = ring.build()
    layout.wire_lengths["n30"] += 0.5
    with pytest.raises(ValueError):
        ring.check_wires(layout)
    del layout.wire_lengths["n30"]
    with pytest.raises(ValueError):
        ring.check_wires(layout)


def test_tap_lines_cross_the_banks_at_the_unit_pitch():
    layout, rows, _ = ring.build()
    lines = layout.tap_lines
    assert sorted(lines) == sorted(f"{kind}{k}" for kind in "tc" for k in range(31))
    edge = -rows.rail - 0.8
    for name, (x, bottom, top) in lines.items():
        print(f"{name}: x {x:.3f} um, {edge - bottom:.2f} um below the ring")
        assert edge - bottom == pytest.approx(45, abs=1)
        assert top >= rows.rail
    x_all = sorted(x for x, _, _ in lines.values())
    steps = {round(b - a, 3) for a, b in zip(x_all, x_all[1:])}
    assert steps == {ring.UNIT_PITCH / 2}
    for k in range(31):
        assert lines[f"c{k}"][0] - lines[f"t{k}"][0] == pytest.approx(ring.UNIT_PITCH / 2)


def test_tap_ports_sit_at_the_far_end_of_their_lines():
    layout, _, _ = ring.build()
    places = labels(layout)
    for name, (x, bottom, _) in layout.tap_lines.items():
        assert places[name][0] == pytest.approx(x)
        assert places[name][1] == pytest.approx(bottom + 0.2)


def test_tap_supply_has_its_own_rail_inside_the_vdd_rail():
    layout, rows, _ = ring.build()
    places = labels(layout)
    print(f"p diffusion top {rows.p_top:.2f} um, vdd_tap rail {rows.tap_rail:.2f} um, vdd rail {rows.rail:.2f} um")
    assert rows.p_top < rows.tap_rail < rows.rail
    assert places["vdd_tap"][1] == pytest.approx(rows.tap_rail)
    assert places["vdd"][1] == pytest.approx(rows.rail)
