#!/usr/bin/env python3
# Ring layout generator

import argparse
import os
import sys

import gdstk

# Device sizes from spice/tdc_ring.spice (um), every length 0.15
LENGTH = 0.15
STAGE0_N_W = 0.83       # xs0n1 and xs0n2, the series pair
STAGE0_P_LOOP_W = 1.31  # xs0p1, gate on n30
STAGE0_P_EN_W = 0.42    # xs0p2, gate on en
STAGE1_N_W = 0.50
STAGE1_P_W = 1.26
RING_N_W = 0.50         # ring_inv, stages 2 to 29
RING_P_W = 1.20
STAGE30_N_W = 0.54
STAGE30_P_W = 1.26
TAP_BN_W = 0.74         # ring_tap
TAP_BP_W = 1.92
TAP_TN_W = 0.64
TAP_TP_W = 1.4
TAP_GN_W = 0.42
TAP_GP_W = 1.0
TAP_YN_W = 0.42
TAP_YP_W = 0.42
LAP_ZN_W = 0.42         # ring_lap_driver
LAP_ZP_W = 0.84
LAP_LN_W = 0.84
LAP_LP_W = 1.68
DUMMY_W = 0.42

# Floor plan (um)
UNIT_PITCH = 5.5        # bank unit pitch, one t/c pair per unit
BANK_SPAN = 45.0        # tap lines below the ring, across the places of the four banks
SLOT = 2 * UNIT_PITCH   # one stage and its tap buffer
COLUMN = 1.0            # gate pitch inside a slot
RING_GATE_X = 5.3       # ring stage gate inside its slot
STAGES_A = 16           # stages 0 to 15 left to right; 16 to 30 come back in row B
STAGES = 31
LAP_TAPS = (14, 15)

# Layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
BOUNDARY = (235, 4)
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PINS = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Rules used for the geometry (um)
SD = 0.29               # diffusion beyond the gate
CONTACT = 0.17
CONTACT_PITCH = 0.34
SD_CONTACT = LENGTH / 2 + 0.055 + CONTACT / 2   # gate centre to source or drain contact centre
HALF_DIFF = LENGTH / 2 + SD
ENDCAP = 0.13
PAD_OFFSET = 0.30       # gate centre to its poly contact
LI_HALF = 0.085
VIA_PAD = 0.16          # half of a met1 or met2 pad around via1
VIA2_PAD = 0.19         # half of a met2 pad around via2
LINE = 0.4              # tap line width on met3
TRACK = 0.14            # met2 wire width

CELL = "tdc_ring"


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.wire_lengths = {}
        self.tap_lines = {}

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y, half=0.1):
        self.rect(PINS[layer], x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=LABELS[layer][0],
                                  texttype=LABELS[layer][1]))


class Frame:
    """Slot coordinates: row A as drawn, row B turned by 180 degrees about the shared vss rail."""

    def __init__(self, layout, x0, turned):
        self.layout = layout
        self.x0 = x0
        self.turned = turned

    def x(self, u):
        return self.x0 + SLOT - u if self.turned else self.x0 + u

    def y(self, v):
        return -v if self.turned else v

    def rect(self, layer, u0, v0, u1, v1):
        self.layout.rect(layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1))


class Rows:
    """Vertical plan of a row, from the largest devices, in row A coordinates."""

    def __init__(self):
        n_widths = [STAGE0_N_W, STAGE1_N_W, RING_N_W, STAGE30_N_W, TAP_BN_W, TAP_TN_W,
                    TAP_GN_W, TAP_YN_W, LAP_ZN_W, LAP_LN_W, DUMMY_W]
        p_widths = [STAGE0_P_LOOP_W, STAGE0_P_EN_W, STAGE1_P_W, RING_P_W, STAGE30_P_W, TAP_BP_W,
                    TAP_TP_W, TAP_GP_W, TAP_YP_W, LAP_ZP_W, LAP_LP_W, DUMMY_W]
        self.n_bottom = 0.60
        self.n_top = self.n_bottom + max(n_widths)
        self.gate = self.n_top + 0.30
        self.p_bottom = self.gate + 0.33
        # keep the tap and lap drops on the drain strips even with narrow PMOS
        self.p_top = max(self.p_bottom + max(p_widths), self.gate + 2.10)
        # The tap buffers and lap drivers source from their own met1 rail inside the vdd
        # rail, so that their supply current can be read apart from the ring's.
        self.tap_rail = self.p_top + 0.30
        self.rail = self.tap_rail + 0.60
        self.well = self.n_top + 0.38
        self.gp_pad = self.n_bottom + 0.15
        self.gn_pad = self.gate + 0.50
        self.ring = self.gate - 0.50
        self.c_track = self.gate + 0.90
        self.t_track = self.c_track + 0.50
        self.y_track = self.t_track + 0.50
        if self.gp_pad + 0.095 + 0.17 > self.gate - 0.095:
            raise ValueError("no room for the pass-gate pad under the gate row")


def draw_mos(frame, rows, g, kind, width, left, right, gate_pad=None):
    """One transistor; left and right give the reach of each contact strip (None: no contact)."""
    if kind == "n":
        d0, d1 = rows.n_bottom, rows.n_bottom + width
    else:
        d0, d1 = rows.p_top - width, rows.p_top
    frame.rect(DIFF, g - HALF_DIFF, d0, g + HALF_DIFF, d1)
    poly0, poly1 = d0 - ENDCAP, d1 + ENDCAP
    if gate_pad is not None:
        poly0, poly1 = min(poly0, gate_pad - 0.135), max(poly1, gate_pad + 0.135)
    frame.rect(POLY, g - LENGTH / 2, poly0, g + LENGTH / 2, poly1)

    # contact both diffusion ends
    count = max(1, int((width - 0.08 + 0.17) // CONTACT_PITCH))
    first = (d0 + d1) / 2 - (count - 1) * CONTACT_PITCH / 2
    for side, reach in ((-1, left), (1, right)):
        if reach is None:
            continue
        xc = g + side * SD_CONTACT
        for index in range(count):
            yc = first + index * CONTACT_PITCH
            frame.rect(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        low = min(first - 0.085 - 0.08, reach - 0.095)
        high = max(first + (count - 1) * CONTACT_PITCH + 0.085 + 0.08, reach + 0.095)
        frame.rect(LI, xc - LI_HALF, low, xc + LI_HALF, high)
    return d0, d1


def poly_contact(frame, g, y, side=-1):
    xc = g + side * PAD_OFFSET
    frame.rect(POLY, xc - 0.165, y - 0.135, g + side * LENGTH / 2, y + 0.135)
    frame.rect(LICON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    frame.rect(NPC, xc - 0.19, y - 0.19, xc + 0.19, y + 0.19)
    frame.rect(LI, xc - 0.165, y - 0.095, xc + 0.165, y + 0.095)
    return xc


def mcon(frame, u, v):
    frame.rect(MCON, u - 0.085, v - 0.085, u + 0.085, v + 0.085)
    frame.rect(MET1, u - 0.115, v - 0.145, u + 0.115, v + 0.145)


def via1(frame, u, v):
    frame.rect(VIA1, u - 0.075, v - 0.075, u + 0.075, v + 0.075)
    frame.rect(MET1, u - VIA_PAD, v - VIA_PAD, u + VIA_PAD, v + VIA_PAD)
    frame.rect(MET2, u - VIA_PAD, v - VIA_PAD, u + VIA_PAD, v + VIA_PAD)


def via2(frame, u, v):
    frame.rect(VIA2, u - 0.1, v - 0.1, u + 0.1, v + 0.1)
    frame.rect(MET2, u - VIA2_PAD, v - VIA2_PAD, u + VIA2_PAD, v + VIA2_PAD)
    frame.rect(MET3, u - LINE / 2, v - LINE / 2, u + LINE / 2, v + LINE / 2)


def stack_to_met2(frame, u, v):
    mcon(frame, u, v)
    via1(frame, u, v)


def met2_track(frame, u0, u1, v):
    frame.rect(MET2, u0, v - TRACK / 2, u1, v + TRACK / 2)


def inverter(frame, rows, g, n_width, p_width, tap=False):
    """Sources to the rails on the left, drains joined on the right, input pad left of the gate."""
    draw_mos(frame, rows, g, "n", n_width, 0.0, rows.gate, gate_pad=rows.gate)
    if tap:
        draw_mos(frame, rows, g, "p", p_width, rows.tap_rail, rows.gate, gate_pad=rows.gate)
        mcon(frame, g - SD_CONTACT, rows.tap_rail)
    else:
        draw_mos(frame, rows, g, "p", p_width, rows.rail, rows.gate, gate_pad=rows.gate)
    return poly_contact(frame, g, rows.gate)


def dummy(frame, rows, g, kind):
    """Gate, source and drain on the rail, so the device is shorted."""
    rail = 0.0 if kind == "n" else rows.rail
    draw_mos(frame, rows, g, kind, DUMMY_W, rows.gate, rail, gate_pad=rows.gate)
    poly_contact(frame, g, rows.gate)
    frame.rect(LI, g - SD_CONTACT - LI_HALF, min(rail, rows.gate), g - SD_CONTACT + LI_HALF,
               max(rail, rows.gate))


def stage_slot(layout, rows, stage, x0, turned, lines):
    """Ring stage and its tap buffer; returns the ring input pad and output points."""
    frame = Frame(layout, x0, turned)
    g0 = RING_GATE_X
    g1, g2, g3, g4, g5 = (g0 + COLUMN * k for k in range(1, 6))

    # draw the ring stage
    if stage == 0:
        g_en = g0 - COLUMN
        draw_mos(frame, rows, g_en, "n", STAGE0_N_W, 0.0, None, gate_pad=rows.gate)
        draw_mos(frame, rows, g0, "n", STAGE0_N_W, None, rows.gate, gate_pad=rows.gate)
        frame.rect(DIFF, g_en, rows.n_bottom, g0, rows.n_bottom + STAGE0_N_W)
        draw_mos(frame, rows, g_en, "p", STAGE0_P_EN_W, rows.rail, rows.p_top - STAGE0_P_EN_W / 2,
                 gate_pad=rows.gate)
        draw_mos(frame, rows, g0, "p", STAGE0_P_LOOP_W, rows.rail, rows.gate, gate_pad=rows.gate)
        en_pad = poly_contact(frame, g_en, rows.gate)
        ring_pad = poly_contact(frame, g0, rows.gate)

        # join the en-gated drain to n0 on met1 where both drains are
        level = rows.p_top - min(STAGE0_P_EN_W, STAGE0_P_LOOP_W) / 2
        drain_en = g_en + SD_CONTACT
        mcon(frame, drain_en, level)
        mcon(frame, g0 + SD_CONTACT, level)
        frame.rect(MET1, drain_en - 0.115, level - 0.145, g0 + SD_CONTACT + 0.115, level + 0.145)

        # take en up to its own met2 track
        mcon(frame, en_pad, rows.gate)
        frame.rect(MET1, en_pad - 0.115, rows.gate, en_pad + 0.115, rows.y_track)
        via1(frame, en_pad, rows.y_track)
        en_point = (frame.x(en_pad), frame.y(rows.y_track))
    else:
        n_width, p_width = {1: (STAGE1_N_W, STAGE1_P_W), 30: (STAGE30_N_W, STAGE30_P_W)}.get(
            stage, (RING_N_W, RING_P_W))
        ring_pad = inverter(frame, rows, g0, n_width, p_width)
        en_point = None

    # bring the ring input and output to met2, on a track under the gate row
    # The track stays clear of the x bus above it, whose coupling slowed the ring.
    stack_to_met2(frame, ring_pad, rows.gate)
    frame.rect(MET2, ring_pad - TRACK / 2, rows.ring, ring_pad + TRACK / 2, rows.gate)
    drain = g0 + SD_CONTACT
    stack_to_met2(frame, drain, rows.ring)

    # feed the input inverter of the tap buffer from the ring node
    bn_pad = inverter(frame, rows, g1, TAP_BN_W, TAP_BP_W, tap=True)
    frame.rect(LI, drain - LI_HALF, rows.gate - 0.095, bn_pad, rows.gate + 0.095)

    # feed the t inverter from x
    t_pad = inverter(frame, rows, g2, TAP_TN_W, TAP_TP_W, tap=True)
    x_drain = g1 + SD_CONTACT
    frame.rect(LI, x_drain - LI_HALF, rows.gate - 0.095, t_pad, rows.gate + 0.095)

    # add the lap pick-off inverter
    y_pad = inverter(frame, rows, g3, TAP_YN_W, TAP_YP_W, tap=True)

    # draw the pass gate for the c line, n gate on vdd and p gate on vss
    draw_mos(frame, rows, g4, "n", TAP_GN_W, rows.gate, rows.c_track, gate_pad=rows.gn_pad)
    gn_pad = poly_contact(frame, g4, rows.gn_pad)
    frame.rect(LI, gn_pad - LI_HALF, rows.gn_pad, gn_pad + LI_HALF, rows.rail)
    draw_mos(frame, rows, g5, "p", TAP_GP_W, rows.gate, rows.c_track, gate_pad=rows.gp_pad)
    gp_pad = poly_contact(frame, g5, rows.gp_pad)
    frame.rect(LI, gp_pad - LI_HALF, 0.0, gp_pad + LI_HALF, rows.gp_pad)

    # run the x bus on met1 along the gate row
    x_points = [x_drain, y_pad, g4 - SD_CONTACT, g5 - SD_CONTACT]
    for point in x_points:
        mcon(frame, point, rows.gate)
    frame.rect(MET1, x_drain - 0.115, rows.gate - 0.115, g5 - SD_CONTACT + 0.115, rows.gate + 0.115)

    # join the c node on met1 above the gate row
    c_left, c_right = g4 + SD_CONTACT, g5 + SD_CONTACT
    mcon(frame, c_left, rows.c_track)
    mcon(frame, c_right, rows.c_track)
    frame.rect(MET1, c_left - VIA_PAD, rows.c_track - VIA_PAD, c_right + 0.115, rows.c_track + VIA_PAD)
    via1(frame, c_left, rows.c_track)

    # take the t drain up to met2
    t_drain = g2 + SD_CONTACT
    stack_to_met2(frame, t_drain, rows.t_track)

    # jog to the tap lines, with one length in both rows
    t_line, c_line = lines
    t_jog = t_drain - lines_a()[0]
    c_jog = c_left - lines_a()[1]
    met2_track(frame, t_drain, t_drain - t_jog if t_line < t_drain else t_drain + t_jog, rows.t_track)
    met2_track(frame, c_left, c_left - c_jog, rows.c_track)
    via2(frame, t_line, rows.t_track)
    via2(frame, c_line, rows.c_track)

    return {
        "pad": (frame.x(ring_pad), frame.y(rows.ring)),
        "drain": (frame.x(drain), frame.y(rows.ring)),
        "t": frame.x(t_line),
        "c": frame.x(c_line),
        "y_drain": (frame, g3 + SD_CONTACT),
        "en": en_point,
    }


def lines_a():
    return UNIT_PITCH / 4, 3 * UNIT_PITCH / 4


def lines_b():
    return SLOT - UNIT_PITCH / 4, SLOT - 3 * UNIT_PITCH / 4


def lap_drivers(layout, rows, x0, pads):
    """Both lap drivers in row B past its last stage; pads are the absolute x of the two inputs."""
    frame = Frame(layout, x0, True)
    outputs = {}
    points = {}
    for name, pad_x in pads.items():
        z_pad = frame.x0 + SLOT - pad_x
        g_z = z_pad + PAD_OFFSET
        g_l = g_z + COLUMN
        inverter(frame, rows, g_z, LAP_ZN_W, LAP_ZP_W, tap=True)
        l_pad = inverter(frame, rows, g_l, LAP_LN_W, LAP_LP_W, tap=True)
        frame.rect(LI, g_z + SD_CONTACT - LI_HALF, rows.gate - 0.095, l_pad, rows.gate + 0.095)
        stack_to_met2(frame, z_pad, rows.gate)
        via2(frame, z_pad, rows.gate)
        out = g_l + SD_CONTACT
        stack_to_met2(frame, out, rows.t_track)
        via2(frame, out, rows.t_track)
        outputs[name] = (frame.x(out), frame.y(rows.t_track))
        points[name] = (frame.x(z_pad), frame.y(rows.gate))
    return outputs, points


def rails(layout, rows, x0, x1):
    for sign in (1, -1):
        # draw the vdd rail with the n-well tie
        y = sign * rows.rail
        layout.rect(TAP, x0 + 0.2, y - 0.17, x1 - 0.2, y + 0.17)
        layout.rect(NSDM, x0 + 0.05, y - 0.30, x1 - 0.05, y + 0.30)
        layout.rect(NWELL, x0, sign * rows.well, x1, y + sign * 0.35)
        layout.rect(PSDM, x0 + 0.05, sign * (rows.p_bottom - 0.2), x1 - 0.05, y - sign * 0.30)
        layout.rect(NSDM, x0 + 0.05, sign * 0.30, x1 - 0.05, sign * (rows.n_top + 0.2))
        rail_strip(layout, x0, x1, y)
        layout.rect(MET1, x0, sign * rows.tap_rail - 0.17, x1, sign * rows.tap_rail + 0.17)
    layout.rect(TAP, x0 + 0.2, -0.17, x1 - 0.2, 0.17)
    layout.rect(PSDM, x0 + 0.05, -0.30, x1 - 0.05, 0.30)
    rail_strip(layout, x0, x1, 0.0)


def rail_strip(layout, x0, x1, y):
    layout.rect(LI, x0 + 0.2, y - 0.17, x1 - 0.2, y + 0.17)
    layout.rect(MET1, x0, y - 0.24, x1, y + 0.24)
    x = x0 + 0.5
    while x + 0.5 < x1:
        layout.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        layout.rect(MCON, x + 0.145, y - 0.085, x + 0.315, y + 0.085)
        x += 0.46


def ring_wire(layout, name, points):
    length = 0.0
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        layout.rect(MET2, min(xa, xb) - TRACK / 2, min(ya, yb) - TRACK / 2,
                    max(xa, xb) + TRACK / 2, max(ya, yb) + TRACK / 2)
        length += abs(xb - xa) + abs(yb - ya)
    layout.wire_lengths[name] = length


def build():
    layout = Layout()
    rows = Rows()
    slots = {}

    # place stages 0 to 15 in row A, left to right
    for stage in range(STAGES_A):
        slots[stage] = stage_slot(layout, rows, stage, stage * SLOT, False, lines_a())

    # place stages 16 to 30 in row B, turned, right to left and half a slot along
    for stage in range(STAGES_A, STAGES):
        x0 = (2 * (STAGES - 1 - stage) + 1) * UNIT_PITCH
        slots[stage] = stage_slot(layout, rows, stage, x0, True, lines_b())

    # wire the ring inside the rows
    for stage in range(STAGES):
        if stage in (STAGES_A - 1, STAGES - 1):
            continue
        ring_wire(layout, f"n{stage}", [slots[stage]["drain"], slots[stage + 1]["pad"]])
    inner = layout.wire_lengths["n0"]

    # bend the turn and the wrap out far enough to match the wires inside the rows
    turn_from, turn_to = slots[STAGES_A - 1]["drain"], slots[STAGES_A]["pad"]
    span = abs(turn_from[1] - turn_to[1])
    x_turn = (inner - span + turn_from[0] + turn_to[0]) / 2
    if x_turn < max(turn_from[0], turn_to[0]) + 0.4:
        raise ValueError("the slot is too narrow for the turn to match the other ring wires")
    ring_wire(layout, f"n{STAGES_A - 1}",
              [turn_from, (x_turn, turn_from[1]), (x_turn, turn_to[1]), turn_to])
    wrap_from, wrap_to = slots[STAGES - 1]["drain"], slots[0]["pad"]
    x_wrap = (wrap_from[0] + wrap_to[0] - inner + span) / 2
    if x_wrap > min(wrap_from[0], wrap_to[0]) - 0.4:
        raise ValueError("the slot is too narrow for the wrap to match the other ring wires")
    ring_wire(layout, f"n{STAGES - 1}",
              [wrap_from, (x_wrap, wrap_from[1]), (x_wrap, wrap_to[1]), wrap_to])

    # place the lap drivers past the end of row B, fed on met3 from taps 14 and 15
    lap_x0 = (2 * (STAGES - STAGES_A) + 1) * UNIT_PITCH
    y_source = {}
    for name, tap in zip(("lapa", "lapb"), LAP_TAPS):
        frame, u = slots[tap]["y_drain"]
        y_source[name] = (frame, u)
    frame15, u15 = y_source["lapb"]
    pad_b = frame15.x(u15)
    pad_a = pad_b + 2 * COLUMN
    outputs, inputs = lap_drivers(layout, rows, lap_x0, {"lapa": pad_a, "lapb": pad_b})

    # drop tap 15 straight down, and tap 14 along its own met2 track first
    stack_to_met2(frame15, u15, rows.t_track)
    via2(frame15, u15, rows.t_track)
    layout.rect(MET3, pad_b - LINE / 2, inputs["lapb"][1], pad_b + LINE / 2, rows.t_track)
    frame14, u14 = y_source["lapa"]
    stack_to_met2(frame14, u14, rows.y_track)
    layout.rect(MET2, frame14.x(u14), rows.y_track - TRACK / 2, pad_a, rows.y_track + TRACK / 2)
    via2(Frame(layout, 0.0, False), pad_a, rows.y_track)
    layout.rect(MET3, pad_a - LINE / 2, inputs["lapa"][1], pad_a + LINE / 2, rows.y_track)

    # end every row in dummies
    x_left = 0.0
    x_right = lap_x0 + SLOT - 3.3
    row_a_end = STAGES_A * SLOT
    left_a = Frame(layout, 0.0, False)
    dummy(left_a, rows, RING_GATE_X - 2 * COLUMN, "n")
    dummy(left_a, rows, RING_GATE_X - 3 * COLUMN, "p")
    right_a = Frame(layout, row_a_end, False)
    dummy(right_a, rows, RING_GATE_X - 5 * COLUMN, "n")
    dummy(right_a, rows, RING_GATE_X - 4 * COLUMN, "p")
    left_b = Frame(layout, UNIT_PITCH - SLOT, True)
    dummy(left_b, rows, RING_GATE_X - 5 * COLUMN, "n")
    dummy(left_b, rows, RING_GATE_X - 4 * COLUMN, "p")
    right_b = Frame(layout, lap_x0, True)
    lap_u = lap_x0 + SLOT - pad_a + PAD_OFFSET
    dummy(right_b, rows, lap_u - COLUMN, "n")
    dummy(right_b, rows, lap_u - 2 * COLUMN, "p")
    rails(layout, rows, x_left, x_right)

    # run every tap line on met3 from the top of row A down across the banks' places
    # The far end is labelled, because that is where the banks connect.
    top = rows.rail
    edge = -rows.rail - 0.8
    bottom = edge - BANK_SPAN
    for stage, slot in slots.items():
        for kind in ("t", "c"):
            x = slot[kind]
            layout.rect(MET3, x - LINE / 2, bottom, x + LINE / 2, top)
            layout.label(MET3, f"{kind}{stage}", x, bottom + 0.2)
            layout.tap_lines[f"{kind}{stage}"] = (x, bottom, top)

    # end the lap clocks at the ring's edge, for the counters beside the banks
    for name, (x, y) in outputs.items():
        layout.rect(MET3, x - LINE / 2, edge, x + LINE / 2, y)
        layout.label(MET3, name, x, edge + 0.2)

    # take en on met2 to the left edge
    en_x, en_y = slots[0]["en"]
    layout.rect(MET2, x_left, en_y - TRACK / 2, en_x, en_y + TRACK / 2)
    layout.label(MET2, "en", x_left + 0.2, en_y, half=0.07)

    # join both vdd rails and both tap rails at the right end
    strap = x_right - 0.4
    for x, y_rail in ((strap, rows.rail), (strap - 0.8, rows.tap_rail)):
        layout.rect(MET2, x - 0.2, -y_rail - 0.2, x + 0.2, y_rail + 0.2)
        for y in (-y_rail, y_rail):
            layout.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # label the supplies on the rails
    layout.label(MET1, "vss", x_left + 0.3, 0.0)
    layout.label(MET1, "vdd", x_left + 0.3, rows.rail)
    layout.label(MET1, "vdd_tap", x_left + 0.3, rows.tap_rail)

    layout.rect(BOUNDARY, x_left, bottom, x_right, rows.rail + 0.35)
    return layout, rows, (x_right - x_left, rows.rail + 0.35 - bottom)


def check_wires(layout):
    lengths = layout.wire_lengths
    if len(lengths) != STAGES:
        raise ValueError(f"{len(lengths)} ring wires drawn, expected {STAGES}")
    spread = max(lengths.values()) - min(lengths.values())
    if spread > 0.01:
        raise ValueError(f"ring wires differ by {spread:.3f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw tdc_ring")
    parser.add_argument("--out", default="build/layout/tdc_ring.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    layout, rows, size = build()
    check_wires(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    layout.cell.flatten()
    library.add(layout.cell)
    library.write_gds(args.out)
    wire = next(iter(layout.wire_lengths.values()))
    print(f"ring.py: {args.out}, {size[0]:.2f} um by {size[1]:.2f} um, ring wires {wire:.3f} um each")
    if args.png:
        draw_png(layout.cell, rows, args.png)
    return 0


def draw_png(cell, rows, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    # draw the layers that show the floor plan, lowest first
    styles = [(NWELL, "#f2e6c9"), (DIFF, "#3a9a3a"), (TAP, "#1f5f1f"), (POLY, "#cc3333"),
              (LI, "#8e5bb5"), (MET1, "#3b6fd4"), (MET2, "#e08a1e"), (MET3, "#14a3a3")]
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(10, 7.6), dpi=80,
                                         gridspec_kw={"height_ratios": [1.25, 1]})
    views = ((whole, x1, y0), (zoom, x0 + 3 * SLOT, -rows.rail - 3.0))
    for axes, right, bottom in views:
        for layer, colour in styles:
            shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55 if layer[0] >= 67 else 0.8))
        axes.set_xlim(x0, right)
        axes.set_ylim(bottom, y1)
        axes.set_aspect("equal")
        axes.set_ylabel("um")

    # mark where the four banks are stacked under the ring
    edge = -rows.rail - 0.8
    for bank in range(1, 4):
        whole.axhline(edge - bank * BANK_SPAN / 4, color="#888888", linewidth=0.6, linestyle="--")
    whole.set_title("tdc_ring from layout/ring.py: the two ring rows at the top, and the 62 tap lines "
                    f"on met3 running {BANK_SPAN:g} um down across the places of banks 0 to 3",
                    fontsize=9)
    zoom.set_title("left end: stage 0 (NAND) and stages 1, 2 above, stages 30 and 29 below; "
                   "vdd_tap rails inside the vdd rails", fontsize=9)
    zoom.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    print(f"ring.py: {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
