#!/usr/bin/env python3
# ==============================================================================
# tapsum.py: tap summer layout from the kit's PCells
# ==============================================================================
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
PITCH = 0.63            # sg13_lv finger pitch at l = 0.25 um

layout = pya.Layout()
layout.dbu = 0.001


# ==============================================================================
# Drawing primitives
# ==============================================================================

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, low, high, columns=1, rows=1):
    """Via stack from metal low to metal high (1 is Metal1), with 0.095 um pads."""
    for level in range(low, high):
        for i in range(columns):
            for j in range(rows):
                cx, cy = x + (i - (columns - 1) / 2) * 0.41, y + (j - (rows - 1) / 2) * 0.41
                box(cell, VIAS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    half_x, half_y = 0.19 + (columns - 1) * 0.205, 0.19 + (rows - 1) * 0.205
    for level in range(low, high + 1):
        box(cell, METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)


def top_via(cell, x, y):
    """Metal5 to TopMetal1 with the TopMetal1 pad at its minimum width."""
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def label(cell, text, metal, x, y):
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, x, y))


def pcell(cell, name, params, x, y, transform=pya.DTrans.R0):
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"the kit has no PCell {name}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(transform, x, y)))


# ==============================================================================
# Devices
# ==============================================================================

def npn(cell, x, y, emitters, side=1, flip=False):
    """npn13G2 with its first emitter at x, y. side -1 mirrors it in x, flip in y."""
    transform = {(1, False): pya.DTrans.R0, (-1, False): pya.DTrans.M90,
                 (1, True): pya.DTrans.M0, (-1, True): pya.DTrans.R180}[(side, flip)]
    pcell(cell, "npn13G2", {"Nx": emitters}, x, y, transform)


def nmos(cell, x, y, finger, fingers, side=1, drain_strap=True):
    """sg13_lv_nmos, l = 0.25 um, with its gates strapped below on Metal1, its
    sources strapped above on Metal1 and its drains taken up on Metal2."""
    pcell(cell, "nmos", {"w": f"{finger * fingers:g}u", "l": "0.25u", "ng": fingers}, x, y,
          pya.DTrans.R0 if side > 0 else pya.DTrans.M90)

    def local(layer, x1, y1, x2, y2):
        box(cell, layer, x + side * x1, y + y1, x + side * x2, y + y2)

    # Gate strap
    last = 0.59 + PITCH * (fingers - 1)
    local("GatPoly", 0.24, -0.62, last + 0.1, -0.18)
    for k in range(fingers):
        local("Cont", 0.385 + PITCH * k, -0.55, 0.545 + PITCH * k, -0.39)
    local("Metal1", 0.24, -0.60, last + 0.1, -0.34)

    # Source strap
    for k in range(0, fingers + 1, 2):
        local("Metal1", 0.07 + PITCH * k, finger, 0.23 + PITCH * k, finger + 0.3)
    local("Metal1", 0.07, finger + 0.3, 0.23 + PITCH * 2 * (fingers // 2), finger + 0.62)

    # Drains
    for k in range(1, fingers + 1, 2):
        centre = 0.15 + PITCH * k
        level = 0.5
        while level < finger - 0.3:
            local("Metal1", centre - 0.105, level - 0.145, centre + 0.105, level + 0.145)
            local("Via1", centre - 0.095, level - 0.095, centre + 0.095, level + 0.095)
            level += 1.0
        local("Metal2", centre - 0.1, 0.35, centre + 0.1, finger + (1.1 if drain_strap else -0.3))
    if drain_strap:
        odd = fingers if fingers % 2 else fingers - 1
        local("Metal2", 0.05 + PITCH, finger + 0.8, 0.25 + PITCH * odd, finger + 1.1)


def rppd(cell, left, bottom, width, length):
    """rppd laid along x, its body's corner at left, bottom and its heads at both ends."""
    pcell(cell, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, left + length, bottom, pya.DTrans.R90)


# ==============================================================================
# Tap cell
# ==============================================================================
# Two mirrored columns: data tail, data device, diode load, then the two quad
# halves, each half's devices on its own side. Vertical runs are on Metal4,
# crossings on Metal3, device pins on Metal1 and Metal2.

TAP_PITCH = 32.0
BUS_N, BUS_P = 44.0, 46.4          # sumn and sump, Metal3, 0.5 um wide
BUS_TOP = BUS_P + 0.25


def tap(cell):
    # Substrate tie and vss rail
    pcell(cell, "ptap1", {"w": "30u", "l": "0.6u"}, -15.0, 0.1)
    box(cell, "Metal1", -TAP_PITCH / 2, 0.0, TAP_PITCH / 2, 0.8)

    # Data tail mirror
    nmos(cell, -0.465, 2.0, 5.0, 1, drain_strap=False)
    for side in (1, -1):
        nmos(cell, side * 2.2, 2.0, 5.0, 6, side)
    box(cell, "Metal1", -6.04, 1.40, 6.04, 1.66)
    box(cell, "Metal1", -6.75, 7.30, 6.75, 7.62)
    box(cell, "Metal2", 0.215, 1.34, 0.415, 2.4)
    box(cell, "Metal2", -0.19, 1.34, 0.415, 1.72)
    via(cell, 0.0, 1.53, 1, 4)
    box(cell, "Metal4", -0.2, 0.0, 0.2, 1.72)

    # Degeneration resistor between the data emitters
    rppd(cell, -1.635, 12.0, 1.0, 3.27)

    for side in (1, -1):
        def wire(layer, x1, y1, x2, y2):
            box(cell, layer, side * x1, y1, side * x2, y2)

        def stack(x, y, low, high):
            via(cell, side * x, y, low, high)

        # Devices
        npn(cell, side * 6.1, 12.5, 1, side)
        npn(cell, side * 6.1, 20.9, 2, side)
        npn(cell, side * 6.1, 29.9, 4, side)
        npn(cell, side * 6.1, 38.9, 4, side)

        # Tail to rail
        wire("Metal1", 6.45, 0.8, 6.75, 7.62)

        # Emitter node: tail drain, data emitter, resistor head
        wire("Metal2", 5.2, 7.8, 5.6, 12.7)
        wire("Metal2", 1.82, 12.3, 5.6, 12.7)
        stack(1.915, 12.5, 1, 2)

        # Data input
        wire("Metal1", 6.5, 8.41, 6.8, 11.48)
        stack(6.65, 8.6, 1, 4)
        wire("Metal4", 6.45, 0.0, 6.85, 8.79)

        # Diode node: data collector, diode emitter, quad bases
        wire("Metal1", 5.45, 13.75, 5.75, 17.19)
        stack(5.6, 17.0, 1, 2)
        wire("Metal2", 5.4, 16.81, 5.8, 26.19)
        stack(5.6, 26.0, 1, 4)
        wire("Metal1", 5.45, 25.81, 5.75, 28.88)
        wire("Metal4", 5.4, 25.81, 5.8, 35.19)
        stack(5.6, 35.0, 1, 4)
        wire("Metal1", 5.45, 34.81, 5.75, 37.88)

        # Diode to vcc
        wire("Metal1", 7.15, 16.81, 7.45, 19.88)
        stack(7.3, 17.0, 1, 4)
        wire("Metal4", 7.1, 16.81, 7.5, 25.39)
        wire("Metal1", 7.15, 22.36, 7.45, 25.39)
        stack(7.3, 25.2, 1, 4)

        # Quad emitters
        stack(9.0, 29.9, 2, 3)
        stack(9.0, 38.9, 2, 3)

        # Quad collectors up to the bus
        wire("Metal1", 10.85, 31.36, 11.15, 34.39)
        stack(11.0, 34.2, 1, 4)
        wire("Metal4", 10.8, 34.01, 11.2, BUS_TOP)
        wire("Metal1", 8.85, 40.36, 9.15, 43.39)
        stack(9.0, 43.2, 1, 4)
        wire("Metal4", 8.8, 43.01, 9.2, BUS_TOP)

    # vcc rail and control crossings
    box(cell, "Metal3", -TAP_PITCH / 2, 25.0, TAP_PITCH / 2, 25.4)
    box(cell, "Metal3", -9.19, 29.7, 9.19, 30.1)
    box(cell, "Metal3", -9.19, 38.7, 9.19, 39.1)
    via(cell, -0.8, 29.9, 3, 4)
    box(cell, "Metal4", -1.0, 0.0, -0.6, 30.09)
    via(cell, 0.8, 38.9, 3, 4)
    box(cell, "Metal4", 0.6, 0.0, 1.0, 39.09)

    # Summing bus, right quad half on ip at x = 11 and in at x = 9, left mirrored
    box(cell, "Metal3", -TAP_PITCH / 2, BUS_N - 0.25, TAP_PITCH / 2, BUS_N + 0.25)
    box(cell, "Metal3", -TAP_PITCH / 2, BUS_P - 0.25, TAP_PITCH / 2, BUS_P + 0.25)
    via(cell, 11.0, BUS_P, 3, 4)
    via(cell, 9.0, BUS_N, 3, 4)
    via(cell, -11.0, BUS_N, 3, 4)
    via(cell, -9.0, BUS_P, 3, 4)


# ==============================================================================
# Summing TIA
# ==============================================================================
# Rows from the bus up: the gain pair with the cross-coupled pair between its
# halves, then the crossed caps and the feedback and load resistors, then the
# followers and the gain-pair cascode, then the other cascodes, then four rows
# of tail transistors. The cascodes are flipped so that their collectors face
# the devices that feed them.

ROW_A, ROW_R, ROW_B, ROW_C = 51.0, 59.5, 67.0, 77.0
TAILS = 84.0                        # first tail row, rows 8 um apart
VCC_LINE, VCASC_LINE = 62.1, 81.0


def tail_row(cell, y, devices):
    """One row of tail transistors between substrate-tie rails, with its gate bar."""
    for x, fingers, side, strap in devices:
        nmos(cell, x, y, 5.0, fingers, side, strap)
    box(cell, "Metal1", -40.2, y - 0.60, 40.2, y - 0.34)
    pcell(cell, "ptap1", {"w": "81u", "l": "0.6u"}, -40.5, y + 6.1)
    box(cell, "Metal1", -41.1, y + 5.3, 41.1, y + 6.8)


def tia(cell):
    # Gain pair and cross-coupled pair
    for side in (1, -1):
        npn(cell, side * 4.85, ROW_A, 1, side)
        npn(cell, side * 12.55, ROW_A, 8, side)

    # Resistors, heads joined on Metal1 from the centre out: load, feedback, collector load
    for side in (1, -1):
        for start, length, width in ((5.5, 1.09, 1.0), (8.2, 2.26, 1.0), (12.1, 1.21, 4.0)):
            rppd(cell, start if side > 0 else -start - length, ROW_R - width / 2, width, length)

    # Crossed Miller caps, TopMetal1 over the whole plate because the PCell's
    # own TopMetal1 is under the minimum width at this size
    for side in (1, -1):
        left = 1.5 if side > 0 else -3.75
        pcell(cell, "cmim", {"w": "2.25u", "l": "2.25u"}, left, ROW_R - 1.125)
        box(cell, "TopMetal1", left - 0.06, ROW_R - 1.185, left + 2.31, ROW_R + 1.185)

    # Followers and gain-pair cascode
    for side in (1, -1):
        npn(cell, side * 14.5, ROW_B, 8, side)
    npn(cell, -6.475, ROW_B, 8, flip=True)

    # Other cascodes
    npn(cell, 0.0, ROW_C, 1, flip=True)
    for side in (1, -1):
        npn(cell, side * 16.0, ROW_C, 2, side, flip=True)

    # Tail rows: followers and the negative resistance, then the gain-pair tail
    box(cell, "Metal1", -48.6, TAILS - 2.0, 48.6, TAILS - 1.2)
    pcell(cell, "ptap1", {"w": "81u", "l": "0.6u"}, -40.5, TAILS - 1.9)
    tail_row(cell, TAILS, [(-0.78, 2, 1, False), (1.58, 2, 1, True), (-1.58, 2, -1, True),
                           (3.64, 28, 1, True), (22.08, 28, 1, True), (-3.64, 28, -1, True), (-22.08, 28, -1, True)])
    for row in range(1, 4):
        tail_row(cell, TAILS + 8 * row, [(-31.19, 32, 1, True), (-10.23, 32, 1, True), (10.73, 32, 1, True)])
    for side in (1, -1):
        box(cell, "Metal1", side * 40.6, TAILS - 2.0, side * 41.1, TAILS + 30.8)

    # Reference diode
    box(cell, "Metal2", -0.1, TAILS - 0.66, 0.1, TAILS + 0.4)
    via(cell, 0.0, TAILS - 0.47, 1, 2)

    for side in (1, -1):
        def wire(layer, x1, y1, x2, y2):
            box(cell, layer, side * x1, y1, side * x2, y2)

        def stack(x, y, low, high, columns=1):
            via(cell, side * x, y, low, high, columns)

        # Bases on the bus: the near side's sump or sumn is taken at x = 4.85 and 19
        wire("Metal1", 4.7, BUS_N - 0.19, 5.0, 49.98)
        wire("Metal1", 18.85, BUS_N - 0.19, 19.15, 49.98)

        # Cross-coupled collectors to the summing nodes
        wire("Metal1", 5.15, 52.1, 5.45, 55.69)
        wire("Metal1", 5.15, 55.3, 7.59, 55.7)
        stack(7.4, 55.5, 1, 4)
        wire("Metal4", 7.2, BUS_N - 0.19, 7.6, 59.69)

        # Emitters of the cross-coupled pair (Metal2) and of the gain pair (Metal3)
        wire("Metal2", 0.0, 50.3, 4.2, 50.7)
        stack(19.0, 51.45, 2, 3, 3)
        stack(0.8, 51.45, 3, 4)
        wire("Metal4", 0.6, 51.26, 1.0, 63.14)
        stack(0.8, 62.95, 1, 4)
        wire("Metal1", 0.65, 62.76, 0.95, 65.98)

        # Resistor heads: load to summing node to feedback, feedback to collector load
        wire("Metal1", 6.72, 59.3, 8.07, 59.7)
        wire("Metal1", 10.59, 59.3, 11.97, 59.7)
        stack(7.4, 59.5, 1, 4)
        stack(5.22, 59.5, 1, 4)
        wire("Metal4", 5.02, 59.31, 5.42, 62.29)
        stack(5.22, VCC_LINE, 3, 4)
        stack(13.59, 59.5, 1, 4)
        wire("Metal4", 13.39, 59.31, 13.79, 62.29)
        stack(13.59, VCC_LINE, 3, 4)

        # Gain-pair collector to the resistors and the follower base
        wire("Metal1", 11.67, 52.3, 11.97, 63.3)
        wire("Metal1", 11.67, 63.0, 14.2, 63.3)
        wire("Metal1", 13.9, 63.0, 14.2, 65.98)

        # Miller cap top plate to the summing node, through TopMetal1
        wire("TopMetal1", 1.44 + 0.36, ROW_R - 0.82, 8.22, ROW_R + 0.82)
        box(cell, "Via4", side * 7.4 - 0.095, ROW_R - 0.095, side * 7.4 + 0.095, ROW_R + 0.095)
        top_via(cell, side * 7.4, ROW_R)

        # Follower collectors to vcc
        wire("Metal1", 19.85, 68.3, 20.15, 71.39)
        stack(20.0, 71.2, 1, 4)
        wire("Metal4", 19.8, VCC_LINE - 0.19, 20.2, 71.39)
        stack(20.0, VCC_LINE, 3, 4)

        # Follower emitters to their cascodes and out
        wire("Metal2", 16.3, 67.0, 16.7, 72.19)
        stack(16.5, 72.0, 1, 3)
        wire("Metal1", 16.35, 71.81, 16.65, 75.98)
        wire("Metal3", 16.5, 71.8, 31.0, 72.2)

        # Gain-pair tail, two runs
        stack(4.41, ROW_B, 2, 4, 2)
        wire("Metal4", 4.21, ROW_B - 0.19, 4.61, TAILS + 29.95 + 0.19)
        for row in range(1, 4):
            stack(4.41, TAILS + 8 * row + 5.95, 2, 4)

        # Follower tails
        stack(17.0, ROW_C, 2, 4)
        wire("Metal4", 16.8, ROW_C - 0.19, 17.2, TAILS + 6.14)
        stack(17.0, TAILS + 5.95, 2, 4)

        # Cascode bases
        wire("Metal1", 15.35, 78.26, 15.65, 81.19)
        stack(15.5, VCASC_LINE, 1, 3)

        # Tail drains joined per net
        wire("Metal2", 4.32, TAILS + 5.8, 39.34, TAILS + 6.1)

        # vss and vcc down to the tap rails
        stack(48.4, TAILS - 1.6, 1, 4)
        wire("Metal4", 48.2, 0.21, 48.6, TAILS - 1.41)
        stack(48.4, 0.4, 1, 4)
        wire("Metal4", 47.4, 25.01, 47.8, VCC_LINE + 0.19)
        stack(47.6, 25.2, 3, 4)
        stack(47.6, VCC_LINE, 3, 4)

    # Bus vias: sumn at x = 19, 7.4 and -4.85, sump mirrored
    for x in (19.0, 7.4, -4.85):
        via(cell, x, BUS_N, 1 if x != 7.4 else 3, 3 if x != 7.4 else 4)
        via(cell, -x, BUS_P, 1 if x != 7.4 else 3, 3 if x != 7.4 else 4)

    # Gain-pair emitters
    box(cell, "Metal3", -19.6, 51.26, 19.6, 51.64)

    # Cross-coupled tail
    via(cell, 0.0, 50.5, 2, 4)
    box(cell, "Metal4", -0.2, 50.31, 0.2, 72.69)
    via(cell, 0.0, 72.5, 1, 4)
    box(cell, "Metal1", -0.15, 72.31, 0.15, 75.99)
    via(cell, 0.0, ROW_C, 2, 4)
    box(cell, "Metal4", -0.19, ROW_C - 0.2, 2.56, ROW_C + 0.2)
    box(cell, "Metal4", 2.16, ROW_C - 0.2, 2.56, TAILS + 6.14)
    via(cell, 2.36, TAILS + 5.95, 2, 4)
    box(cell, "Metal2", -2.46, TAILS + 5.8, 2.46, TAILS + 6.1)

    # Gain-pair tail strap across the three tail transistors of each row
    for row in range(1, 4):
        box(cell, "Metal2", -30.51, TAILS + 8 * row + 5.8, 30.51, TAILS + 8 * row + 6.1)

    # Crossed cap bottom plates: cn to the left cap, cp to the right cap
    via(cell, 11.82, 58.2, 1, 3)
    box(cell, "Metal3", -2.81, 58.0, 12.01, 58.4)
    via(cell, -2.62, 58.2, 3, 5)
    via(cell, -11.82, 60.8, 1, 3)
    box(cell, "Metal3", -12.01, 60.6, 2.81, 61.0)
    via(cell, 2.62, 60.8, 3, 5)

    # Cascode bases
    box(cell, "Metal1", -5.65, 68.26, -5.35, 71.19)
    via(cell, -5.5, 71.0, 1, 4)
    box(cell, "Metal4", -5.7, 70.81, -5.3, VCASC_LINE + 0.19)
    via(cell, -5.5, VCASC_LINE, 3, 4)
    box(cell, "Metal1", -0.15, 78.26, 0.15, 81.19)
    via(cell, 0.0, VCASC_LINE, 1, 3)
    box(cell, "Metal3", -20.5, VCASC_LINE - 0.2, 17.2, VCASC_LINE + 0.2)

    # Reference: gate bars of the four rows and the port at the top
    for row in range(4):
        via(cell, -2.36, TAILS + 8 * row - 0.47, 1, 4)
    box(cell, "Metal4", -2.56, TAILS - 0.66, -2.16, TAILS + 32.8)

    # Supply lines
    box(cell, "Metal3", -48.6, VCC_LINE - 0.2, 48.6, VCC_LINE + 0.2)


# ==============================================================================
# Top cell
# ==============================================================================

def main(folder):
    top = layout.create_cell("tapsum")
    tap_cell, tia_cell = layout.create_cell("tapsum_tap"), layout.create_cell("tapsum_tia")
    tap(tap_cell)
    tia(tia_cell)
    centres = [(k - 2) * TAP_PITCH for k in range(5)]
    for x in centres:
        top.insert(pya.DCellInstArray(tap_cell.cell_index(), pya.DTrans(x, 0.0)))
    top.insert(pya.DCellInstArray(tia_cell.cell_index(), pya.DTrans(0.0, 0.0)))

    # Ports
    for k, x in enumerate(centres):
        label(top, f"d{k}p", "Metal4", x - 6.65, 0.2)
        label(top, f"d{k}n", "Metal4", x + 6.65, 0.2)
        label(top, f"c{k}p", "Metal4", x - 0.8, 0.2)
        label(top, f"c{k}n", "Metal4", x + 0.8, 0.2)
        label(top, f"iref{k}", "Metal4", x, 0.2)
    label(top, "outp", "Metal3", -30.5, 72.0)
    label(top, "outn", "Metal3", 30.5, 72.0)
    label(top, "ireft", "Metal4", -2.36, 116.5)
    label(top, "vcasc", "Metal3", -20.0, VCASC_LINE)
    label(top, "vcc", "Metal3", 0.0, 25.2)
    label(top, "vss", "Metal1", 0.0, 0.4)

    # vdd has no device in the tap summer, so its port is a bare pad
    box(top, "Metal3", 19.5, VCASC_LINE - 0.5, 20.5, VCASC_LINE + 0.5)
    label(top, "vdd", "Metal3", 20.0, VCASC_LINE)

    os.makedirs(folder, exist_ok=True)
    top.write(os.path.join(folder, "tapsum.gds"))
    picture(os.path.join(folder, "tapsum.png"))


def picture(path):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 600, 440)


# Inside KLayout (klayout -zz -r layout/tapsum.py -rd outdir=DIR) the folder
# comes as a global, since KLayout keeps the command line to itself.
if __name__ == "__main__":
    main(globals().get("outdir") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
