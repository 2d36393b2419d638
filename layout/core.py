import hashlib
import json
import math
import os
import subprocess
import sys

import gdstk
import numpy as np
from scipy import ndimage

# KIT
# the kit's PCells need KLayout's Python
PYTHON_EXE = os.environ['PYTHON_EXE']
LAYERS = {
    'Activ': 1, 'GatPoly': 5, 'Cont': 6, 'Metal1': 8, 'Metal2': 10, 'Via1': 19, 'Via2': 29, 'Metal3': 30,
    'NWell': 31, 'ThickGateOx': 44, 'Via3': 49, 'Metal4': 50, 'Via4': 66, 'Metal5': 67, 'TopVia1': 125,
    'TopMetal1': 126,
}
PIN, TEXT = 2, 25
VIA = 0.19

# Each PCell is generated alone in the kit's KLayout Python, flattened and written to build/
GEN = r'''
import os, sys, json
P = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [P, P + '/pycell4klayout-api/source/python']
import pya, sg13g2_pycell_lib
name, params, cellname, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
ly = pya.Layout(); ly.dbu = 0.001; ly.technology_name = 'sg13g2'
top = ly.create_cell(cellname)
pc = ly.create_cell(name, 'SG13_dev', params)
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)
ly.write(out)
'''

_pcells = {}


def generate(name, params, cellname, build_dir):
    out = os.path.join(build_dir, cellname + '.gds')
    if not os.path.exists(out):
        os.makedirs(build_dir, exist_ok=True)
        subprocess.run([PYTHON_EXE, '-c', GEN, name, json.dumps(params), cellname, out], check=True)
    return [c for c in gdstk.read_gds(out).cells if c.name == cellname][0]


def pcell(name, build_dir, **params):
    """A kit PCell, with its parameters as strings such as w='0.6u'."""
    params = {k: str(v) for k, v in params.items()}
    key = name + '_' + hashlib.sha1(json.dumps(params, sort_keys=True).encode()).hexdigest()[:8]
    if key not in _pcells:
        _pcells[key] = generate(name, params, key, build_dir)
    return _pcells[key]


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYERS[layer],
                             datatype=datatype))


# OTA
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4']
CONT = 0.16
CONT_PITCH = 0.36

# PLACEMENT (um, activ origins)
PAIR = (3.21, 3.4)
TAIL_TIE = (12.6, 3.9)
MIRROR = (15.0, 4.0)
OUTPUT_N = (3.5, 15.0)
SOURCES_P = (3.5, 22.0)
RESISTOR = (50.8, 14.0)
CAPACITOR = (0.6, 1.6)

# pin stubs on the bottom edge
OTA_PINS = [('out', 1.5), ('inn', 5.5), ('inp', 7.5), ('ib', 33.5), ('vssa', 35.5), ('vdda', 37.5)]


def ota_via(cell, x, y, low, high):
    """A via stack from Metal<low> to Metal<high>, centred at (x, y), with pads on every level."""
    for level in range(low, high):
        h = VIA / 2
        rect(cell, VIAS[level - 1], x - h, y - h, x + h, y + h)
        for metal in (level, level + 1):
            p = 0.16 if metal == 1 else 0.2
            rect(cell, METALS[metal - 1], x - p, y - p, x + p, y + p)


def contacts(cell, x0, x1, y):
    """A row of contacts between x0 and x1 (centres at least half a pitch inside), centred on y."""
    n = int((x1 - x0 - CONT) / CONT_PITCH + 1e-6) + 1
    start = (x0 + x1) / 2 - (n - 1) * CONT_PITCH / 2
    for i in range(n):
        cx = round((start + i * CONT_PITCH) * 200) / 200
        rect(cell, 'Cont', cx - CONT / 2, y - CONT / 2, cx + CONT / 2, y + CONT / 2)


def place_device(cell, device, x, y, rotation=0):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation))


def strip(x0, pitch, k):
    """Centre of source/drain strip k of a multi-finger PCell whose Activ starts at x0."""
    return round((x0 + k * pitch + 0.15) * 1000) / 1000


def gate(x0, pitch, length, k):
    """Poly extent (x) of gate k (1-based) of a multi-finger PCell."""
    left = x0 + 0.34 + (k - 1) * pitch
    return left, left + length


def gate_bar(cell, x0, y, pitch, length, fingers, bar_low, bar_high):
    """Every gate of a multi-finger PCell run 0.6 um below its diffusion at y and joined by a poly bar."""
    for k in range(1, fingers + 1):
        left, right = gate(x0, pitch, length, k)
        rect(cell, 'GatPoly', left, y - 0.6, right, y)
    rect(cell, 'GatPoly', gate(x0, pitch, length, 1)[0], y - bar_low, gate(x0, pitch, length, fingers)[1], y - bar_high)


def draw_ota(lib, pcell_dir):
    cell = gdstk.Cell('ota')

    # DEVICES
    pair = pcell('pmosHV', pcell_dir, w='37.2u', l='1u', ng='6')
    mirror = pcell('nmosHV', pcell_dir, w='8u', l='3u', ng='2')
    output_n = pcell('nmosHV', pcell_dir, w='32u', l='3u', ng='8')
    sources_p = pcell('pmosHV', pcell_dir, w='26.4u', l='2u', ng='11')
    resistor = pcell('rhigh', pcell_dir, w='1u', l='18u')
    capacitor = pcell('cmim', pcell_dir, w='51.5u', l='51.5u')
    tail_tie = pcell('ntap1', pcell_dir, w='1u', l='5.2u')
    vdda_tie = pcell('ntap1', pcell_dir, w='27u', l='1u')
    mirror_tie = pcell('ptap1', pcell_dir, w='7u', l='1u')
    output_tie = pcell('ptap1', pcell_dir, w='27.7u', l='1u')
    for device in (pair, mirror, output_n, sources_p, resistor, capacitor, tail_tie, vdda_tie, mirror_tie,
                   output_tie):
        if device not in lib.cells:
            lib.add(device)

    place_device(cell, pair, *PAIR)
    place_device(cell, mirror, *MIRROR)
    place_device(cell, output_n, *OUTPUT_N)
    place_device(cell, sources_p, *SOURCES_P)
    place_device(cell, resistor, *RESISTOR, rotation=math.pi / 2)
    place_device(cell, capacitor, *CAPACITOR)
    place_device(cell, tail_tie, *TAIL_TIE)
    place_device(cell, vdda_tie, 3.3, 25.2)
    place_device(cell, mirror_tie, MIRROR[0], 1.9)
    place_device(cell, output_tie, 3.3, 12.5)

    # WELLS AND OXIDE
    # The gate contacts lie outside the PCells' wells and oxide, so both are drawn over them
    rect(cell, 'NWell', PAIR[0] - 0.62, 2.35, TAIL_TIE[0] + 1.62, 10.6)
    rect(cell, 'NWell', 2.68, 20.6, 30.92, 26.82)
    rect(cell, 'ThickGateOx', 2.3, 1.5, 31.5, 27.0)

    # INPUT PAIR
    # D A B B A D in one diffusion: A = XM1 (inn), B = XM2 (inp), D = end dummies tied to left.
    # Strips 2 and 4 are tail, 3 is first, the rest left.
    px, py = PAIR
    pitch = 1.38
    top = py + 6.2
    tail_y, left_y, first_y = 10.0, 10.7, 11.45
    for k in (2, 3, 4, 5):
        g0, g1 = gate(px, pitch, 1.0, k)
        rect(cell, 'GatPoly', g0, py - 0.8, g1, py)
    inp0, _ = gate(px, pitch, 1.0, 3)
    _, inp1 = gate(px, pitch, 1.0, 4)
    inp_x = (inp0 + inp1) / 2
    rect(cell, 'GatPoly', inp0, py - 0.8, inp1, py - 0.4)
    contacts(cell, inp0 + 0.05, inp1 - 0.05, py - 0.6)
    rect(cell, 'Metal1', inp0 + 0.05, py - 0.76, inp1 - 0.05, py - 0.44)
    rect(cell, 'Metal1', inp_x - 0.15, 1.25, inp_x + 0.15, py - 0.44)
    ota_via(cell, inp_x, 1.5, 1, 3)
    inn_x = []
    for k in (2, 5):
        g0, g1 = gate(px, pitch, 1.0, k)
        contacts(cell, g0 + 0.1, g1 - 0.1, py - 0.6)
        rect(cell, 'Metal1', g0 + 0.1, py - 0.76, g1 - 0.1, py - 0.44)
        gx = (g0 + g1) / 2
        inn_x.append(gx)
        ota_via(cell, gx, py - 0.6, 1, 2)
        rect(cell, 'Metal2', gx - 0.15, 2.0, gx + 0.15, py - 0.6)
    rect(cell, 'Metal2', inn_x[0] - 0.15, 2.0, inn_x[1] + 0.15, 2.3)
    ota_via(cell, 5.5, 2.15, 2, 3)

    # dummies: gate contacted above the diffusion and strapped to both neighbouring strips
    for k in (1, 6):
        g0, g1 = gate(px, pitch, 1.0, k)
        rect(cell, 'GatPoly', g0, top, g1, top + 0.75)
        contacts(cell, g0 + 0.1, g1 - 0.1, top + 0.5)
        rect(cell, 'Metal1', strip(px, pitch, k - 1) - 0.08, top + 0.35, strip(px, pitch, k) + 0.08, top + 0.7)
    for k in (2, 4):
        sx = strip(px, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, top, sx + 0.08, tail_y)
        ota_via(cell, sx, tail_y, 1, 2)
    for k in (0, 1, 5, 6):
        sx = strip(px, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, top, sx + 0.08, left_y)
        ota_via(cell, sx, left_y, 1, 2)
    sx = strip(px, pitch, 3)
    rect(cell, 'Metal1', sx - 0.08, top, sx + 0.08, first_y)
    ota_via(cell, sx, first_y, 1, 2)

    # tail well tie
    tie_x = TAIL_TIE[0] + 0.5
    rect(cell, 'Metal1', tie_x - 0.15, 8.9, tie_x + 0.15, tail_y)
    ota_via(cell, tie_x, tail_y, 1, 2)

    # MIRROR LOAD
    # XM3 | XM4 on a shared vssa strip; both gates on one poly bar, contacted over XM3 only
    mx, my = MIRROR
    pitch = 3.38
    g0, _ = gate(mx, pitch, 3.0, 1)
    _, g1 = gate(mx, pitch, 3.0, 2)
    for k in (1, 2):
        a, b = gate(mx, pitch, 3.0, k)
        rect(cell, 'GatPoly', a, my + 4.0, b, my + 4.6)
    rect(cell, 'GatPoly', g0, my + 4.4, g1, my + 4.85)
    contacts(cell, g0 + 0.15, mx + 2.8, my + 4.625)
    rect(cell, 'Metal1', mx, my + 4.465, mx + 3.0, my + 4.785)
    sx = strip(mx, pitch, 0)
    rect(cell, 'Metal1', sx - 0.08, my + 4.0, sx + 0.08, left_y)
    ota_via(cell, sx, left_y, 1, 2)
    sx = strip(mx, pitch, 2)
    rect(cell, 'Metal1', sx - 0.08, my + 4.0, sx + 0.08, first_y)
    ota_via(cell, sx, first_y, 1, 2)
    sx = strip(mx, pitch, 1)
    rect(cell, 'Metal1', sx - 0.08, 2.8, sx + 0.08, my)
    ota_via(cell, mx + 6.5, 2.45, 1, 2)

    # pair and mirror bars
    rect(cell, 'Metal2', strip(px, 1.38, 2) - 0.15, tail_y - 0.15, 25.27, tail_y + 0.15)
    rect(cell, 'Metal2', px - 0.05, left_y - 0.15, mx + 0.35, left_y + 0.15)
    rect(cell, 'Metal2', strip(px, 1.38, 3) - 0.2, first_y - 0.15, 32.67, first_y + 0.15)

    # OUTPUT NMOS
    # Sources come down over the gate bar into the substrate tie, drains go up to the out bar
    nx, ny = OUTPUT_N
    pitch = 3.38
    gate_bar(cell, nx, ny, pitch, 3.0, 8, 0.95, 0.5)
    gate_x = strip(mx, 3.38, 2)
    contacts(cell, gate_x - 2.5, gate_x + 0.2, ny - 0.725)
    rect(cell, 'Metal1', gate_x - 2.6, ny - 0.885, gate_x + 0.3, ny - 0.565)
    ota_via(cell, gate_x, ny - 0.725, 1, 2)
    rect(cell, 'Metal2', gate_x - 0.15, first_y, gate_x + 0.15, ny - 0.725)
    for k in range(0, 9, 2):
        sx = strip(nx, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, 13.3, sx + 0.08, ny)
    out_y = 20.1
    out_drains = [strip(nx, pitch, k) for k in range(1, 9, 2)]
    for k in range(1, 9, 2):
        sx = strip(nx, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, ny + 4.0, sx + 0.08, out_y)
        ota_via(cell, sx, out_y, 1, 2)

    # PMOS CURRENT SOURCES
    # One diffusion of 2.4/2 unit fingers on vdda: strips 1, 3, 5, 7 XM7 (out), 9 XM5 (tail), 11 XMB (ib)
    sx0, sy = SOURCES_P
    pitch = 2.38
    gate_bar(cell, sx0, sy, pitch, 2.0, 11, 1.0, 0.55)
    a, b = gate(sx0, pitch, 2.0, 11)
    contacts(cell, a + 0.4, b - 0.1, sy - 0.775)
    ib_x = strip(sx0, pitch, 11)
    rect(cell, 'Metal1', a + 0.3, sy - 0.93, ib_x + 0.08, sy - 0.62)
    rect(cell, 'Metal1', ib_x - 0.08, sy - 0.93, ib_x + 0.08, sy)
    ota_via(cell, a + 0.9, sy - 0.775, 1, 2)
    rect(cell, 'Metal2', a + 0.7, sy - 0.95, 33.65, sy - 0.6)
    ota_via(cell, 33.5, sy - 0.775, 2, 3)
    # a drain right beside an output NMOS drain shares its via
    for k in (1, 3, 5, 7):
        sx = strip(sx0, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, out_y, sx + 0.08, sy)
        near = [x for x in out_drains if abs(x - sx) < 0.6]
        if near:
            rect(cell, 'Metal1', min(sx, near[0]) - 0.08, out_y - 0.16, max(sx, near[0]) + 0.08, out_y + 0.16)
        else:
            ota_via(cell, sx, out_y, 1, 2)
    tail_x = strip(sx0, pitch, 9)
    rect(cell, 'Metal1', tail_x - 0.08, 19.3, tail_x + 0.08, sy)
    ota_via(cell, tail_x, 19.3, 1, 3)
    rect(cell, 'Metal3', tail_x - 0.15, tail_y, tail_x + 0.15, 19.3)
    ota_via(cell, tail_x, tail_y, 2, 3)
    for k in range(0, 11, 2):
        sx = strip(sx0, pitch, k)
        rect(cell, 'Metal1', sx - 0.08, sy + 2.4, sx + 0.08, 25.4)
    ota_via(cell, 29.9, 25.7, 1, 3)
    rect(cell, 'Metal2', 29.7, 25.55, 37.65, 25.85)
    ota_via(cell, 37.5, 25.7, 2, 3)

    # OUT
    rect(cell, 'Metal2', 1.3, out_y - 0.2, 27.51, out_y + 0.2)
    ota_via(cell, 1.5, out_y, 2, 3)
    rect(cell, 'Metal3', 1.35, 1.6, 1.65, 26.3)
    for y in (25.9, 26.5):
        ota_via(cell, 1.5, y, 3, 5)
    rect(cell, 'Metal3', 1.3, 25.7, 1.7, 26.7)
    rect(cell, 'Metal4', 1.3, 25.7, 1.7, 26.7)

    # VSSA AND SHIELD
    # The devices sit under the capacitor. A Metal4 plane on vssa keeps its bottom plate (out) off the
    # inputs, first and left; it stops short of the current sources, the resistor and the trunks,
    # where it would only load out.
    rect(cell, 'Metal4', 2.3, 1.0, 33.2, 19.6)
    ota_via(cell, 30.5, 13.0, 1, 4)
    rect(cell, 'Metal4', 30.3, 12.85, 35.65, 13.15)
    ota_via(cell, 35.5, 13.0, 3, 4)
    rect(cell, 'Metal2', mx + 6.3, 2.3, 35.65, 2.6)
    ota_via(cell, 35.5, 2.45, 2, 3)

    # ZERO RESISTOR AND CAPACITOR TOP PLATE
    rect(cell, 'Metal2', 32.37, first_y, 32.67, 14.5)
    ota_via(cell, 32.52, 14.5, 1, 2)
    # the top plate leaves over the right edge of the bottom plate to a Metal5 island
    ota_via(cell, 51.08, 14.5, 1, 3)
    rect(cell, 'Metal3', 50.93, 14.35, 53.9, 14.65)
    ota_via(cell, 53.9, 14.5, 3, 5)
    rect(cell, 'Metal5', 53.4, 13.5, 55.4, 15.5)
    for y in (13.79, 14.79):
        rect(cell, 'TopVia1', 54.19, y, 54.61, y + 0.42)
    rect(cell, 'TopMetal1', 50.8, 13.3, 55.4, 15.7)

    # TRUNKS AND OTA_PINS
    stub_tops = {'out': 1.6, 'inn': 2.295, 'inp': 1.645, 'ib': 1.6, 'vssa': 1.6, 'vdda': 1.6}
    trunk_tops = {'ib': sy - 0.6, 'vssa': 13.15, 'vdda': 25.85}
    for net, x in OTA_PINS:
        rect(cell, 'Metal3', x - 0.1, 0, x + 0.1, stub_tops[net])
        if net in trunk_tops:
            rect(cell, 'Metal3', x - 0.15, 1.6, x + 0.15, trunk_tops[net])
    return cell, OTA_PINS


# SWITCH FIELD
# COLUMN PLAN
# Tgates as (name, left terminal, right terminal, en, enb), left to right. The tgate is symmetric, so
# XLAk is drawn mirrored to put its strip terminal beside the one of XLBk. Neighbouring terminals are
# of nets that may couple: cc_bot stands far from cl_top and s2, and cl_top away from the p2e and
# p2d inverters, whose edges would leave charge on it for integrator 2 each period. in_top stands
# beside the p1e inverter, with 0.22 fF to p1eb against 0.09 fF for the other top plates.
LEFT = [
    ('inv', 'rst'),
    ('tg', 'XRST1', 's1', 'v1', 'rst', 'rstb'),
    ('tg', 'XCT1', 'v1', 'ct_bot', 'p1d', 'p1db'),
    ('tg', 'XCL1', 'v1', 'cl_bot', 'p1d', 'p1db'),
    ('tg', 'XCT2', 'ct_bot', 'vcm', 'p2d', 'p2db'),
    ('tg', 'XCL2', 'cl_bot', 'vcm', 'p2d', 'p2db'),
    ('inv', 'p1e'),
    ('tg', 'XIN4', 'in_top', 's1', 'p1e', 'p1eb'),
    ('tg', 'XIN3', 'in_top', 'vcm', 'p2e', 'p2eb'),
    ('tg', 'XIN1', 'vin', 'in_bot', 'p2d', 'p2db'),
    ('tg', 'XIN2', 'in_bot', 'vcm', 'p1d', 'p1db'),
]
RIGHT = [
    ('tg', 'XCT3', 'ct_top', 's1', 'p1e', 'p1eb'),
    ('tg', 'XCT4', 'ct_top', 'vcm', 'p2e', 'p2eb'),
    ('tg', 'XCC3', 'cc_top', 's1', 'p1e', 'p1eb'),
    ('tg', 'XCC4', 'cc_top', 'vcm', 'p2e', 'p2eb'),
    ('inv', 'p2e'),
    ('tg', 'XCC2', 'vcm', 'cc_bot', 'p2d', 'p2db'),
    ('tg', 'XCC1', 'cc_bot', 'v2', 'p1d', 'p1db'),
    ('tg', 'XRST2', 'v2', 's2', 'rst', 'rstb'),
    ('tg', 'XCL4', 's2', 'cl_top', 'p2e', 'p2eb'),
    ('tg', 'XCL3', 'cl_top', 'vcm', 'p1e', 'p1eb'),
    ('inv', 'p2d'),
    ('inv', 'p1d'),
]
LADDER = []
for k in range(1, 16):
    LADDER += [('inv', f'th{k}'),
               ('tg', f'XLA{k}', 'in_bot', f'strip{k}', f'th{k}', f'th{k}b'),
               ('tg', f'XLB{k}', f'strip{k}', 'vcm', f'th{k}b', f'th{k}')]
COLUMNS = LEFT + LADDER + RIGHT

# Joined nets: only these terminals reach the top edge, the others end on the net's Metal4 line
JOINED_STUBS = {'in_bot': {('XIN1', 1), ('XLA8', 0)},
                'vcm': {('XCT2', 1), ('XIN3', 1), ('XLB8', 1), ('XCC4', 1), ('XCL3', 1)}}

TGATE_WIDTH = 2.0
INVERTER_WIDTH = 3.0
FIRST_COLUMN = 1.5
EDGE_MARGIN = 1.5

# VERTICAL PLAN
SWITCH_HEIGHT = 19.0
BUS_PITCH = 0.6
A_NETS = ['vssa', 'p1e', 'p1d', 'p2e', 'p2d', 'rst', 'th', 'thb']
C_NETS = ['th', 'thb', 'p1eb', 'p1db', 'p2eb', 'p2db', 'rstb', 'vdda']
TRACK_A = {n: 2.0 + BUS_PITCH * i for i, n in enumerate(A_NETS)}
TRACK_C = {n: 11.6 + BUS_PITCH * i for i, n in enumerate(C_NETS)}
NMOS_Y = 7.4
PMOS_Y = 9.3
NMOS_GATE_Y = NMOS_Y - 0.45
VIA1_GAP_Y = 8.35
VIA2_GAP_Y = 8.9
IN_BOT_Y = 16.6
VCM_Y = 17.4
SWITCH_WIRE = 0.2


def via_stack(build_dir, bottom, top):
    """The kit's via_stack with one via a level, centred at the origin. Its column and row counts
    must reach the PCell as integers."""
    name = f'switches_via_{bottom}_{top}'
    if name not in _pcells:
        _pcells[name] = generate('via_stack', dict(b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), name, build_dir)
    return _pcells[name]


def track_net(net, local):
    """A track name in a bus region resolved to the net it carries in a ladder group."""
    if local and net.startswith('th'):
        return 'thb' if net.endswith('b') else 'th'
    return net


def switch_plan():
    """Columns with their x origins, and the block width."""
    placed, x = [], FIRST_COLUMN
    for column in COLUMNS:
        placed.append((x, column))
        x += TGATE_WIDTH if column[0] == 'tg' else INVERTER_WIDTH
    return placed, x + EDGE_MARGIN


def switch_inputs():
    """Input stubs on the bottom edge: (net, x centre)."""
    placed, _ = switch_plan()
    return [(c[1], x + 0.5) for x, c in placed if c[0] == 'inv']


def draw_switches(lib, pcell_dir):
    cell = gdstk.Cell('switches')
    placed, width = switch_plan()
    nmos = pcell('nmosHV', pcell_dir, w='0.6u', l='0.45u', ng='1')
    pmos = pcell('pmosHV', pcell_dir, w='1.2u', l='0.45u', ng='1')
    nmos_inv = pcell('nmosHV', pcell_dir, w='0.5u', l='0.45u', ng='1')
    pmos_inv = pcell('pmosHV', pcell_dir, w='1u', l='0.45u', ng='1')
    ptap = pcell('ptap1', pcell_dir, w='0.5u', l='0.5u')
    ntap = pcell('ntap1', pcell_dir, w='1u', l='1u')
    contact = via_stack(pcell_dir, 'GatPoly', 'Metal1')
    via1 = via_stack(pcell_dir, 'Metal1', 'Metal2')
    via2 = via_stack(pcell_dir, 'Metal2', 'Metal3')
    via3 = via_stack(pcell_dir, 'Metal3', 'Metal4')
    for c in (nmos, pmos, nmos_inv, pmos_inv, ptap, ntap, contact, via1, via2, via3):
        if c.name not in [k.name for k in lib.cells]:
            lib.add(c)

    def put(c, x, y):
        cell.add(gdstk.Reference(c, (round(x, 3), round(y, 3))))

    def vline(layer, x, y0, y1, w=SWITCH_WIRE):
        rect(cell, layer, x - w / 2, y0, x + w / 2, y1)

    def hline(layer, y, x0, x1, w=SWITCH_WIRE):
        rect(cell, layer, x0, y - w / 2, x1, y + w / 2)

    top_pins = []

    def top_stub(net, x):
        top_pins.append((net, x))

    # WELLS AND OXIDE
    rect(cell, 'NWell', 0, PMOS_Y - 0.62, width, PMOS_Y + 1.2 + 0.62)
    rect(cell, 'ThickGateOx', 0, NMOS_GATE_Y - 0.5, width, PMOS_Y + 1.2 + 0.9)

    # GLOBAL BUSES
    x0, x1 = 0.3, width - 0.3
    for net in ('vssa', 'p1e', 'p1d', 'p2e', 'p2d', 'rst'):
        hline('Metal2', TRACK_A[net], x0, x1)
    for net in ('p1eb', 'p1db', 'p2eb', 'p2db', 'rstb', 'vdda'):
        hline('Metal2', TRACK_C[net], x0, x1)

    joined_x = {'in_bot': [], 'vcm': []}
    for x, column in placed:
        if column[0] == 'inv':
            name = column[1]
            ladder = name.startswith('th')
            gate_x, drain_x, source_x = x + 2.165, x + 2.58, x + 1.75

            # inverter devices and ties
            put(nmos_inv, x + 1.6, NMOS_Y)
            put(pmos_inv, x + 1.6, PMOS_Y)
            put(ptap, x + 0.35, NMOS_Y)
            put(ntap, x + 0.1, PMOS_Y + 0.05)
            rect(cell, 'GatPoly', x + 1.94, NMOS_Y + 0.5, x + 2.39, PMOS_Y)
            rect(cell, 'GatPoly', x + 1.94, NMOS_GATE_Y - 0.15, x + 2.39, NMOS_Y)
            put(contact, gate_x, NMOS_GATE_Y)

            # sources to the rails
            rect(cell, 'Metal1', x + 0.5, TRACK_A['vssa'] - 0.1, x + 0.7, NMOS_Y + 0.4)
            rect(cell, 'Metal1', x + 0.5, NMOS_Y + 0.1, source_x + 0.08, NMOS_Y + 0.4)
            put(via1, x + 0.6, TRACK_A['vssa'])
            rect(cell, 'Metal1', x + 0.5, PMOS_Y + 0.5, x + 0.7, TRACK_C['vdda'] + 0.1)
            rect(cell, 'Metal1', x + 1.0, PMOS_Y + 0.2, source_x + 0.08, PMOS_Y + 0.8)
            put(via1, x + 0.6, TRACK_C['vdda'])

            # gate and output
            in_track = TRACK_A['th' if ladder else name]
            out_track = TRACK_C['thb' if ladder else name + 'b']
            vline('Metal1', gate_x, in_track, NMOS_GATE_Y)
            put(via1, gate_x, in_track)
            rect(cell, 'Metal1', drain_x - 0.08, NMOS_Y + 0.5, drain_x + 0.08, PMOS_Y)
            vline('Metal1', drain_x, PMOS_Y + 0.5, out_track, 0.16)
            put(via1, drain_x, out_track)

            # input stub, and the ladder line pair
            if ladder:
                vline('Metal3', x + 0.5, 0, TRACK_C['th'] + 0.1)
                put(via2, x + 0.5, TRACK_A['th'])
                put(via2, x + 0.5, TRACK_C['th'])
                vline('Metal3', x + 1.5, TRACK_A['thb'] - 0.1, TRACK_C['thb'] + 0.1)
                put(via2, x + 1.5, TRACK_A['thb'])
                put(via2, x + 1.5, TRACK_C['thb'])
                for track in (TRACK_A['th'], TRACK_A['thb'], TRACK_C['th'], TRACK_C['thb']):
                    hline('Metal2', track, x + 0.3, x + INVERTER_WIDTH + 2 * TGATE_WIDTH - 0.75)
            else:
                vline('Metal3', x + 0.5, 0, in_track + 0.1)
                put(via2, x + 0.5, in_track)
                vline('Metal3', x + 0.5, TRACK_C['vdda'] - 0.1, SWITCH_HEIGHT)
                put(via2, x + 0.5, TRACK_C['vdda'])
                top_stub('vdda', x + 0.5)
                vline('Metal3', x + 2.5, TRACK_A['vssa'] - 0.1, SWITCH_HEIGHT)
                put(via2, x + 2.5, TRACK_A['vssa'])
                top_stub('vssa', x + 2.5)
            continue

        _, name, left, right, en, enb = column
        ladder = name.startswith('XL')
        device_x = x + 0.435
        put(nmos, device_x, NMOS_Y)
        put(pmos, device_x, PMOS_Y)

        # gates to their buses
        gate_x = x + 1.0
        rect(cell, 'GatPoly', device_x + 0.34, NMOS_GATE_Y - 0.15, device_x + 0.79, NMOS_Y)
        put(contact, gate_x, NMOS_GATE_Y)
        en_track = TRACK_A[track_net(en, ladder)]
        vline('Metal1', gate_x, en_track, NMOS_GATE_Y)
        put(via1, gate_x, en_track)
        pmos_gate_y = PMOS_Y + 1.2 + 0.45
        rect(cell, 'GatPoly', device_x + 0.34, PMOS_Y + 1.2, device_x + 0.79, pmos_gate_y + 0.15)
        put(contact, gate_x, pmos_gate_y)
        enb_track = TRACK_C[track_net(enb, ladder)]
        vline('Metal1', gate_x, pmos_gate_y, enb_track)
        put(via1, gate_x, enb_track)

        # terminals up to the top
        for side, net in enumerate((left, right)):
            strip_x = device_x + (0.15 if side == 0 else 0.98)
            rect(cell, 'Metal1', strip_x - 0.08, NMOS_Y + 0.6, strip_x + 0.08, PMOS_Y)
            put(via1, strip_x, VIA1_GAP_Y)
            if net.startswith('strip'):
                if side == 1:
                    continue
                rect(cell, 'Metal2', x - 0.73, VIA1_GAP_Y - 0.1, strip_x + 0.145, VIA1_GAP_Y + 0.1)
            stub_x = x + 0.5 + side
            rect(cell, 'Metal2', min(stub_x, strip_x) - 0.145, VIA1_GAP_Y - 0.1,
                 max(stub_x, strip_x) + 0.145, VIA1_GAP_Y + 0.1)
            rect(cell, 'Metal2', stub_x - 0.145, VIA1_GAP_Y, stub_x + 0.145, VIA2_GAP_Y + 0.1)
            put(via2, stub_x, VIA2_GAP_Y)
            if net in JOINED_STUBS and (name, side) not in JOINED_STUBS[net]:
                line_y = IN_BOT_Y if net == 'in_bot' else VCM_Y
                vline('Metal3', stub_x, VIA2_GAP_Y - 0.1, line_y + 0.1)
                put(via3, stub_x, line_y)
                joined_x[net].append(stub_x)
                continue
            vline('Metal3', stub_x, VIA2_GAP_Y - 0.1, SWITCH_HEIGHT)
            if net in JOINED_STUBS:
                line_y = IN_BOT_Y if net == 'in_bot' else VCM_Y
                put(via3, stub_x, line_y)
                joined_x[net].append(stub_x)
            top_stub(net, stub_x)

    # JOINED LINES
    for net, line_y in (('in_bot', IN_BOT_Y), ('vcm', VCM_Y)):
        hline('Metal4', line_y, min(joined_x[net]) - 0.145, max(joined_x[net]) + 0.145)

    top_pins.sort(key=lambda p: p[1])
    return cell, top_pins


# CAPACITOR ARRAY
# UNIT GRID
# The cmim unit has its MIM at 0..3.3, its Metal5 plate at -0.6..3.9 and its TopMetal1 plate at
# 0.39..2.91. Each unit's top plate is tapped below the plate: a TopMetal1 finger down to a Metal5
# island, stacked vias to a Metal3 jog and a Via2 onto the net's Metal2 line.
# Top nets run on Metal2 in the left part of a column under a Metal3 vssa shield; bottom nets run
# on Metal4 in the right part, under the plates. A summing-node line left open to the driven
# plates above it would add to each ratio by the make-up of its column, not by the unit count.
UNIT = 3.3
PITCH_X = 5.25
PITCH_Y = 6.4
STRIP_PITCH_Y = 8.9
FINGER = (0.43, -1.85, 2.07, 0.5)
ISLAND = (0.94, -1.47, 1.56, -0.85)
TOPVIA = (1.04, -1.37, 1.46, -0.95)
TAP_X, TAP_Y = 1.25, -1.16
PAD = (0.2, 0.72)
JOG_H = 0.3
SHIELD_X = (-0.85, 1.75)
SHIELD_GAP = 0.25
# the shield runs on under the bottom lines, unbroken from row to row, so no bottom line sees a top line
SHIELD_RIGHT = 4.15
# a patch of Metal4 covers the Metal2 lines where the Metal3 shield opens for a tap
COVER = (-0.85, -1.75, 0.94, -0.35)
# The first bottom slot, which faces the tap pads, carries vssa in every column, so that no unit's
# tap couples to a driven line and every unit of every branch keeps the same share of parasitic
# A vssa strip on Metal5 between each row's taps and the plates below, with a tooth that covers
# the bottom lines where the tap finger crosses them
GUARD_ROW = (-2.25, -1.72)
GUARD_TOOTH = (1.81, -0.85)
LINE = 0.2
BUS = 0.3

TOP_SLOTS = {'s1': -0.55, 'ct_top': -0.55, 'cc_top': -0.14, 'in_top': 0.27, 'vssa': 1.35,
             's2': -0.55, 'cl_top': -0.14}
BOTTOM_SLOTS = {'vssa': 2.115, 'v1': 2.525, 'cc_bot': 2.525, 'in_bot': 2.935, 'ct_bot': 3.345, 'strip': 3.755,
                'v2': 2.525, 'cl_bot': 2.525}
# risers between two columns' Metal2 lines, as the range of centres in the unit frame
RISER_ZONE = (1.76, 4.39)

# Capacitors as (top net, bottom net); dummies have both plates on vssa
CAPS = {
    'CF1': ('s1', 'v1'), 'CC': ('cc_top', 'cc_bot'), 'CT': ('ct_top', 'ct_bot'),
    'CIN': ('in_top', 'in_bot'), 'CF2': ('s2', 'v2'), 'CL': ('cl_top', 'cl_bot'),
    'D': ('vssa', 'vssa'),
}

# Bus levels below the arrays, Metal3, top to bottom: top nets, a vssa bus as a shield, then
# bottom nets; a summing-node bus beside a driven one would add to that branch's ratio
BUS_TOP = 19.8
BUS_STEP = 0.7
BUS_LEVEL = {
    'vssa': 0, 's1': 1, 'cc_top': 2, 'in_top': 3, 'shield': 4, 'cc_bot': 5, 'in_bot': 6, 'ct_bot': 7,
    'v1': 8, 's2': 1, 'cl_top': 2, 'cl_bot': 5, 'v2': 6,
}
JOG_TOP = 13.5
ROW0_Y = 22.5
STUB_TOP = 2.0
# plate to plate between the two integrators, with the vssa wall in the middle
GAP = 14.0

STRIP_L = [2.89, 3.30, 3.30, 3.30, 3.71, 3.71, 4.13, 4.13, 4.13, 4.54, 4.54, 4.95, 4.95, 5.36, 5.78]


def snap(v):
    return round(v / 0.005) * 0.005


def bus_y(net):
    return snap(BUS_TOP - BUS_STEP * BUS_LEVEL[net])


def cut(cell, layer, x, y):
    h = VIA / 2
    rect(cell, layer, snap(x - h), snap(y - h), snap(x + h), snap(y + h))


# COMMON-CENTROID ASSIGNMENT
# A driven bottom plate couples to the top plates of its neighbours. Into a unit of its own
# integrator's input branches that charge adds to its branch, but into a summing node it leaves
# again in the other phase and acts on the damping. Each integrator's input units therefore never
# neighbour its feedback units: in integrator 1 a column of dummies stands between them, and in
# integrator 2 every column stands between columns of dummies. Every unit then has neighbours of
# its own kind, so each branch gets about the same share of coupling a unit.
ROWS1 = range(-13, 14)
ROWS2 = range(-3, 4)


def integrator1_map():
    """21 x 27 ratio units about (0, 0): CC, CIN and CT in the three centre columns, a column of
    dummies either side, and CF1 in the eight columns beyond each, with four dummies a side."""
    grid = {}
    for j in ROWS1:
        grid[(-2, j)] = grid[(2, j)] = 'D'
        for i in range(3, 11):
            grid[(i, j)] = grid[(-i, -j)] = 'CF1'
    for i, j in ((3, 13), (3, -13), (10, 13), (10, -13)):
        grid[(i, j)] = grid[(-i, -j)] = 'D'
    # centre column: CT in the middle, CIN every fourth row out, CC elsewhere
    for j in ROWS1:
        grid[(0, j)] = 'CT' if abs(j) <= 1 else 'CIN' if abs(j) % 4 == 0 else 'CC'
    # side columns, mirrored through the centre
    for j in ROWS1:
        net = 'CIN' if j in (-12, -9, -5, -2, 1, 4, 8, 11) else 'CC'
        grid[(1, j)] = grid[(-1, -j)] = net
    return grid


def integrator2_map():
    """Nine columns of seven ratio units about (0, 0), each between columns of dummies: CL in the
    centre column and CF2 in the other eight, with three dummies."""
    grid = {}
    for j in ROWS2:
        for i in range(-8, 9):
            grid[(i, j)] = 'CL' if i == 0 else 'CF2' if i % 2 == 0 else 'D'
    for p in ((4, 3), (-2, -3), (-2, 0)):
        grid[p] = 'D'
    return grid


def check_counts(grid, expected):
    counts = {}
    for net in grid.values():
        counts[net] = counts.get(net, 0) + 1
    assert counts == expected, counts
    for cap in expected:
        sx = sum(p[0] for p, n in grid.items() if n == cap)
        sy = sum(p[1] for p, n in grid.items() if n == cap)
        assert sx == 0 and sy == 0, (cap, sx, sy)


# DRAWING

class Array:
    """One integrator's array: units by column, and the vias that the column lines collect."""

    def __init__(self, cell, x_origin, first_column, last_column):
        self.cell = cell
        self.last_column = last_column
        self.x_origin = x_origin
        self.first_column = first_column
        self.top_vias = {}
        self.bottom_vias = {}
        self.guard_span = {}
        self.top_bus = {}
        self.top_lines = set()

    def column_x(self, i):
        return self.x_origin + (i - self.first_column) * PITCH_X

    def top_x(self, i, net):
        return snap(self.column_x(i) + TOP_SLOTS[net])

    def bottom_x(self, i, net):
        return snap(self.column_x(i) + BOTTOM_SLOTS['strip' if net.startswith('strip') else net])

    def place(self, device, i, y, top, bottom, height, next_y):
        c, x = self.cell, self.column_x(i)
        c.add(gdstk.Reference(device, (x, y)))
        # top-plate tap
        rect(c, 'TopMetal1', x + FINGER[0], y + FINGER[1], x + FINGER[2], y + FINGER[3])
        rect(c, 'TopVia1', x + TOPVIA[0], y + TOPVIA[1], x + TOPVIA[2], y + TOPVIA[3])
        rect(c, 'Metal5', x + ISLAND[0], y + ISLAND[1], x + ISLAND[2], y + ISLAND[3])
        tx, ty = x + TAP_X, y + TAP_Y
        cut(c, 'Via4', tx, ty)
        rect(c, 'Metal4', tx - PAD[0] / 2, ty - PAD[1] / 2, tx + PAD[0] / 2, ty + PAD[1] / 2)
        cut(c, 'Via3', tx, ty)
        line_x = self.top_x(i, top)
        jog_right = max(line_x, tx) + 0.145
        jog_left = min(min(line_x, tx) - 0.145, jog_right - 0.5)
        rect(c, 'Metal3', jog_left, ty - JOG_H / 2, jog_right, ty + JOG_H / 2)
        # the shield closes over the lines left of the jog, so a bottom line sees only the lines under it
        if jog_left - 0.21 - (x + SHIELD_X[0]) >= 0.2:
            rect(c, 'Metal3', x + SHIELD_X[0], ty - JOG_H / 2 - SHIELD_GAP, jog_left - 0.21, ty + JOG_H / 2 + SHIELD_GAP)
        self.top_vias.setdefault((i, top), []).append(snap(ty))
        # shield over the Metal2 lines, tied to the vssa line
        shield_top = next_y + TAP_Y - JOG_H / 2 - SHIELD_GAP if next_y else y + height + 0.3
        rect(c, 'Metal3', x + SHIELD_X[0], ty + JOG_H / 2 + SHIELD_GAP, x + SHIELD_X[1], shield_top)
        rect(c, 'Metal3', x + SHIELD_X[1], ty - JOG_H / 2 - SHIELD_GAP, x + SHIELD_RIGHT, shield_top)
        self.top_vias.setdefault((i, 'vssa'), []).append(snap(y + height / 2))
        rect(c, 'Metal4', x + COVER[0], y + COVER[1], x + COVER[2], y + COVER[3])
        # the cover patch lands on the shield above the gap
        cut(c, 'Via3', x, y - 0.55)
        # vssa guard below the tap, tied to the cover patch
        right = PITCH_X - 0.6 if i < self.last_column else 3.9
        rect(c, 'Metal5', x - 0.6, y + GUARD_ROW[0], x + right, y + GUARD_ROW[1])
        rect(c, 'Metal5', x + GUARD_TOOTH[0], y + GUARD_ROW[1], x + right, y + GUARD_TOOTH[1])
        gx, gy = x - 0.3, y + (GUARD_ROW[0] + GUARD_ROW[1]) / 2
        cut(c, 'Via4', gx, gy)
        rect(c, 'Metal4', gx - PAD[0] / 2, gy - PAD[1] / 2, gx + PAD[0] / 2, gy + PAD[1] / 2)
        low, high = self.guard_span.get(i, (gy, gy))
        self.guard_span[i] = (min(low, gy), max(high, gy))
        # bottom plate
        if bottom == 'vssa':
            bx, by = x - 0.3, y + height / 2
            cut(c, 'Via4', bx, by)
            rect(c, 'Metal4', bx - PAD[0] / 2, by - PAD[1] / 2, bx + PAD[0] / 2, by + PAD[1] / 2)
            cut(c, 'Via3', bx, by)
        else:
            for by in (y - 0.355, y + height + 0.345):
                self.bottom_vias.setdefault((i, bottom), []).append(snap(by))

    def draw_lines(self, ends):
        """Metal2 top lines and Metal4 bottom lines, from their highest via down to ends(i, net)."""
        # vssa in the first bottom slot of every column
        for i, (low, high) in self.guard_span.items():
            x = self.column_x(i) + BOTTOM_SLOTS['vssa']
            for y in (low, high):
                cut(self.cell, 'Via4', x, y)
            rect(self.cell, 'Metal4', x - LINE / 2, low - 0.145, x + LINE / 2, high + 0.145)
        self.lines = []
        for vias, layer, via_layer, xfun in ((self.top_vias, 'Metal2', 'Via2', self.top_x),
                                             (self.bottom_vias, 'Metal4', 'Via4', self.bottom_x)):
            for (i, net), ys in sorted(vias.items()):
                x = xfun(i, net)
                for y in ys:
                    cut(self.cell, via_layer, x, y)
                top, bottom = max(ys) + 0.145, min(ys) - 0.145
                low = ends(i, net)
                if low is not None:
                    bottom = low - 0.145
                if (i, net) in self.top_lines:
                    top = self.top_bus[net] + 0.145
                rect(self.cell, layer, x - LINE / 2, snap(bottom), x + LINE / 2, snap(top))
                self.lines.append((i, net, layer, x))


def riser_points(arrays, x_from, x_to):
    """Pin centres on the 1.0 um grid (k + 0.5) that fall between two columns' Metal2 lines."""
    points = []
    x = math.floor(x_from) + 0.5
    while x <= x_to:
        for a, columns in arrays:
            for i in columns:
                u = x - a.column_x(i)
                if RISER_ZONE[0] <= u <= RISER_ZONE[1]:
                    points.append(x)
        x += 1.0
    return sorted(set(points))


def draw_array(lib, pcell_dir):
    cell = gdstk.Cell('caparray')
    unit = pcell('cmim', pcell_dir, w='3.3u', l='3.3u')
    lib.add(unit)
    strips = {}
    for l in sorted(set(STRIP_L)):
        strips[l] = unit if l == UNIT else pcell('cmim', pcell_dir, w='3.3u', l='%.2fu' % l)
        if l != UNIT:
            lib.add(strips[l])

    map1, map2 = integrator1_map(), integrator2_map()
    check_counts(map1, {'CF1': 424, 'CC': 56, 'CT': 3, 'CIN': 22, 'D': 62})
    check_counts(map2, {'CF2': 53, 'CL': 7, 'D': 59})

    # INTEGRATOR 1
    # rows from the bottom: dummy ring, strip row, 27 ratio rows, dummy ring
    a1 = Array(cell, 0.85, -11, 11)
    row_y = [ROW0_Y, ROW0_Y + PITCH_Y]
    row_y.append(row_y[1] + STRIP_PITCH_Y)
    for _ in ROWS1:
        row_y.append(row_y[-1] + PITCH_Y)
    row_y = [snap(y) for y in row_y]
    a1.top_bus = {'v1': snap(row_y[-1] + 5.4), 'cc_top': snap(row_y[-1] + 6.8), 'in_top': snap(row_y[-1] + 7.5)}
    a1.top_lines = {(i, 'v1') for i in range(-10, 11)} | {(i, net) for i in (-1, 0, 1) for net in ('cc_top', 'in_top')}
    for i in range(-11, 12):
        for r, y in enumerate(row_y):
            next_y = row_y[r + 1] if r + 1 < len(row_y) else None
            if r == 1 and -7 <= i <= 7:
                k = i + 8
                a1.place(strips[STRIP_L[k - 1]], i, y, 'in_top', 'strip%d' % k, STRIP_L[k - 1], next_y)
                continue
            cap = (map1.get((i, r - 15)) if 2 <= r <= 28 else None) or 'D'
            top, bottom = CAPS[cap]
            a1.place(unit, i, y, top, bottom, UNIT, next_y)

    # INTEGRATOR 2
    x_right1 = a1.column_x(11) + 3.9
    a2 = Array(cell, snap(x_right1 + GAP + 0.6), -9, 9)
    a2.top_bus = {'s2': snap(ROW0_Y + 8 * PITCH_Y + 5.4)}
    a2.top_lines = {(i, 's2') for i in range(-8, 9)}
    for i in range(-9, 10):
        for r in range(9):
            y = snap(ROW0_Y + r * PITCH_Y)
            next_y = snap(y + PITCH_Y) if r < 8 else None
            cap = map2.get((i, r - 4), 'D')
            top, bottom = CAPS[cap]
            a2.place(unit, i, y, top, bottom, UNIT, next_y)

    # PINS
    # Integrator 1's pins end in the centre column's riser gap, ct_top's beside its own line and a
    # vssa pin after it, and CT's bottom pin lies a column further on, so that the two risers of CT
    # stand apart in the channel; the rest fill the gaps leftwards. Integrator 2's CL pins lie left of
    # its centre column and the others right of it, so that no bus of s2 passes under CL's lines.
    # Wherever a summing-node riser meets a driven one, a vssa riser without a stub stands between them.
    tops = {'s1', 'cc_top', 'in_top', 'ct_top', 's2', 'cl_top'}
    order1 = (['v1', 's1', 'in_top', 'in_bot'] + ['strip%d' % k for k in range(1, 16)]
              + ['cc_top', 'cc_bot', 'ct_top', 'vssa', 'ct_bot'])
    order2 = ['cl_bot', 'cl_top']
    order3 = ['s2', 'v2', 'v2', 'vssa']

    def with_guards(order):
        out = [order[0]]
        for net in order[1:]:
            if 'vssa' not in (net, out[-1]) and (net in tops) != (out[-1] in tops):
                out.append('guard')
            out.append(net)
        return out

    order1, order2, order3 = with_guards(order1), with_guards(order2), with_guards(order3)
    points = riser_points([(a1, range(-11, 12))], 0, a1.column_x(1) - 0.85)
    risers = list(zip(order1[:-1], points[-len(order1) + 1:]))
    # CT's bottom pin one column further on, away from its top pin
    risers.append((order1[-1], riser_points([(a1, [1])], a1.column_x(1), a1.column_x(2) - 0.85)[-1]))
    shield_x = snap(x_right1 + GAP / 2)
    risers.append(('vssa', math.floor(shield_x) + 0.5))
    points = riser_points([(a2, range(-9, 10))], a2.column_x(-9), a2.column_x(0) - 0.85)
    risers += list(zip(order2, points[-len(order2):]))
    points = riser_points([(a2, range(-9, 10))], a2.column_x(1), a2.column_x(9))
    risers += list(zip(order3, points))
    pins = [(net, x) for net, x in risers if net != 'guard']
    guards = [x for net, x in risers if net == 'guard']

    # jogs: ct_top first, then the strips, each from its line to its pin
    jog_nets = ['ct_top'] + ['strip%d' % k for k in range(1, 16)]
    jog_y = {net: snap(JOG_TOP - BUS_STEP * n) for n, net in enumerate(jog_nets)}

    # Lines on a top bus end at their lowest via, but for one column that carries the net down. The
    # centre columns' top nets go round by the top, so that CT's bottom line crosses no bus of theirs,
    # and so does s2, so that CL's bottom line crosses none of it.
    def ends1(i, net):
        if net in jog_y:
            return jog_y[net]
        if (net == 'v1' and i > -2) or (net in ('cc_top', 'in_top') and i in (0, 1)):
            return None
        return bus_y('shield' if net == 'vssa' else net)

    def ends2(i, net):
        if net == 's2' and i != 2:
            return None
        return bus_y('shield' if net == 'vssa' else net)

    a1.draw_lines(ends1)
    a2.draw_lines(ends2)

    # TOP BUSES
    for array in (a1, a2):
        for bus, y in array.top_bus.items():
            lines = [(x, layer) for i, net, layer, x in array.lines if net == bus and (i, net) in array.top_lines]
            xs = [x for x, _ in lines]
            rect(cell, 'Metal3', min(xs) - 0.15, y - BUS / 2, max(xs) + 0.15, y + BUS / 2)
            for x, layer in lines:
                cut(cell, 'Via2' if layer == 'Metal2' else 'Via3', x, y)

    # BOTTOM BUSES
    pin_x = {}
    for net, x in pins:
        pin_x.setdefault(net, []).append(x)
    spans = {}
    for array, ends in ((a1, ends1), (a2, ends2)):
        for i, net, layer, x in array.lines:
            if net in jog_y or ends(i, net) is None:
                continue
            bus = 'shield' if net == 'vssa' else net
            spans.setdefault(bus, []).append(x)
            cut(cell, 'Via2' if layer == 'Metal2' else 'Via3', x, bus_y(bus))
            if net == 'vssa':
                spans.setdefault('vssa', []).append(x)
                cut(cell, 'Via2', x, bus_y('vssa'))
    for net, xs in pin_x.items():
        if net not in jog_y:
            spans[net].extend(xs)
    spans['vssa'].extend(guards)
    shield = (shield_x - 1.0, shield_x + 1.0)
    spans['vssa'].extend(shield)
    for net, xs in spans.items():
        y = bus_y(net)
        rect(cell, 'Metal3', min(xs) - 0.15, y - BUS / 2, max(xs) + 0.15, y + BUS / 2)

    # JOGS
    for net in jog_nets:
        ((x_line, layer),) = [(x, layer) for i, n, layer, x in a1.lines if n == net]
        (x_pin,) = pin_x[net]
        y = jog_y[net]
        rect(cell, 'Metal3', min(x_line, x_pin) - 0.15, y - BUS / 2, max(x_line, x_pin) + 0.15, y + BUS / 2)
        cut(cell, 'Via2' if layer == 'Metal2' else 'Via3', x_line, y)

    # RISERS AND STUBS
    for net, x in pins:
        y = jog_y.get(net, bus_y(net) if net in BUS_LEVEL else None)
        cut(cell, 'Via2', x, y)
        rect(cell, 'Metal2', x - LINE / 2, STUB_TOP - 0.3, x + LINE / 2, y + 0.145)
        cut(cell, 'Via2', x, STUB_TOP - 0.155)
        rect(cell, 'Metal3', x - LINE / 2, 0, x + LINE / 2, STUB_TOP)
    for x in guards:
        cut(cell, 'Via2', x, bus_y('vssa'))
        rect(cell, 'Metal2', x - LINE / 2, STUB_TOP + 0.6, x + LINE / 2, bus_y('vssa') + 0.145)

    # SHIELD
    # A vssa wall on Metal3 to Metal5 between the integrators, standing on the vssa bus
    y0, y1 = bus_y('vssa') - BUS / 2, a1.top_bus['v1'] + BUS / 2
    for layer in ('Metal3', 'Metal4', 'Metal5'):
        rect(cell, layer, shield[0], y0, shield[1], y1)
    y = y0 + 0.4
    while y < y1 - 0.4:
        for x in (shield_x - 0.5, shield_x, shield_x + 0.5):
            cut(cell, 'Via3', x, y)
            cut(cell, 'Via4', x, y)
        y = snap(y + 1.0)

    return cell, pins


# CHANNEL
# One Metal5 track for each net, Metal3 risers from the stubs, and a via stack wherever a riser meets
# a track of its own net. A Metal4 plane on vssa lies between the risers and the tracks, so a riser
# crosses the other nets' tracks shielded. Stubs below the channel lie on whole microns and stubs
# above it on half microns, so risers never meet. A net's track runs only between its outermost
# risers, or to the core's edge for a port, and the script refuses a riser of v1, v2 or ct_top that
# crosses a track it must keep apart from, since the plane does not cover a riser's own stack.
TRACK = 0.3
TRACK_SPACE = 0.3
EDGE_CLEAR = 0.6
WIDE = {'vssa': 1.0, 'vdda': 1.0, 'vcm': 0.6}
STACK_PAD = 0.4
PLANE_CLEAR = 0.3
HOLE_X = STACK_PAD / 2 + PLANE_CLEAR
GRID = 0.25
STITCH = 4.0
# top to bottom: the summing-node side nets nearest the array, then on a vssa shield the quiet and
# the driven nets, v1 and v2 nearest the switches
ORDER = (['vssa', 's1', 'in_top', 'cc_top', 'ct_top', 'cl_top', 's2', 'vssa', 'vcm', 'vdda', 'ib1', 'ib2', 'vin',
          'in_bot'] + [f'strip{k}' for k in range(1, 16)] + ['cc_bot', 'ct_bot', 'cl_bot', 'v1', 'v2', 'vssa'])
LEFT_PORTS = ['vin', 'v1', 'ib1', 'vcm', 'vdda', 'vssa']
RIGHT_PORTS = ['v2', 'ib2', 'vcm', 'vdda', 'vssa']
APART = {('v2', 's1'), ('s1', 'v2'), ('v1', 's2'), ('s2', 'v1'), ('v1', 'ct_top'), ('ct_top', 'v1')}


def track_levels(y_bottom):
    """(net, centre, width) of each track from the bottom up, and the channel's top."""
    y, tracks = y_bottom + EDGE_CLEAR, []
    for net in reversed(ORDER):
        width = WIDE.get(net, TRACK)
        tracks.append((net, y + width / 2, width))
        y += width + TRACK_SPACE
    return tracks, y - TRACK_SPACE + EDGE_CLEAR


def channel_height(y_bottom):
    return track_levels(y_bottom)[1]


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def channel(cell, below, above, y_bottom, x_left, x_right):
    """Tracks, risers and the plane for the stubs below and above, each (net, x, y of the stub's
    end). Returns the tracks and every riser that crosses a track it must keep apart from."""
    tracks, y_top = track_levels(y_bottom)
    levels = {}
    for net, y, _ in tracks:
        levels.setdefault(net, []).append(y)
    xs = {}
    for net, x, _ in below + above:
        if net not in levels:
            raise SystemExit(f'no track for {net}')
        xs.setdefault(net, []).append(x)
    span = {net: [min(v), max(v)] for net, v in xs.items()}
    for net in LEFT_PORTS:
        span[net][0] = x_left
    for net in RIGHT_PORTS:
        span[net][1] = x_right

    # TRACKS
    for net, y, width in tracks:
        rect(cell, 'Metal5', span[net][0] - 0.3, y - width / 2, span[net][1] + 0.3, y + width / 2)

    # RISERS
    crossings, holes = [], []
    for pins, upward in ((below, True), (above, False)):
        for net, x, y_edge in pins:
            y_end = max(levels[net]) if upward else min(levels[net])
            low, high = min(y_edge, y_end), max(y_edge, y_end)
            rect(cell, 'Metal3', x - 0.1, low - (0 if upward else 0.145), x + 0.1, high + (0.145 if upward else 0))
            for y in levels[net]:
                if low <= y <= high:
                    square(cell, 'Via3', x, y, VIA / 2)
                    square(cell, 'Metal4', x, y, STACK_PAD / 2)
                    square(cell, 'Via4', x, y, VIA / 2)
                    holes.append(((x - HOLE_X, y - STACK_PAD / 2 - PLANE_CLEAR), (x + HOLE_X, y + STACK_PAD / 2 + PLANE_CLEAR)))
            for other, y, _ in tracks:
                if (net, other) in APART and low < y < high and span[other][0] - 0.3 <= x <= span[other][1] + 0.3:
                    crossings.append((net, other, x))

    # PLANE
    # The plane is drawn on a grid of GRID: holes closer than two cells merge, and no part of the
    # plane is narrower than two cells, so it keeps the widths and spaces of Metal4.
    x0, y0 = x_left, y_bottom + PLANE_CLEAR
    columns, rows = int((x_right - x0) / GRID), int((y_top - PLANE_CLEAR - y0) / GRID)
    hole = np.zeros((rows, columns), bool)
    for (hx0, hy0), (hx1, hy1) in holes:
        hole[max(0, math.floor((hy0 - y0) / GRID)):math.ceil((hy1 - y0) / GRID),
             max(0, math.floor((hx0 - x0) / GRID)):math.ceil((hx1 - x0) / GRID)] = True
    element, margin = np.ones((3, 3), bool), 3
    hole = np.pad(hole, margin, mode='edge')
    hole = ndimage.binary_closing(hole, element)
    plane = ndimage.binary_opening(~hole, element)[margin:-margin, margin:-margin]
    for row in range(rows):
        column = 0
        while column < columns:
            if plane[row, column]:
                start = column
                while column < columns and plane[row, column]:
                    column += 1
                rect(cell, 'Metal4', x0 + start * GRID, y0 + row * GRID, x0 + column * GRID, y0 + (row + 1) * GRID)
            else:
                column += 1

    # stitches to the vssa tracks where the plane is whole around them
    for net, y, width in tracks:
        if net != 'vssa':
            continue
        x = x_left + 1.0
        while x < x_right - 1.0:
            rows_near = slice(math.floor((y - 0.3 - y0) / GRID), math.ceil((y + 0.3 - y0) / GRID))
            columns_near = slice(math.floor((x - 0.3 - x0) / GRID), math.ceil((x + 0.3 - x0) / GRID))
            if plane[rows_near, columns_near].all():
                square(cell, 'Via4', x, y, VIA / 2)
            x += STITCH
    return tracks, crossings


# CORE
# The switch field lies under the channel and the OTAs and the array over it, OTA 2 mirrored so that
# its output is at the right edge. Offsets are whole microns, which keeps every stub on its grid.
PORT_LENGTH = 1.0
SWITCH_X = 25.0
ARRAY_X = 58.0
OTA1_NETS = {'out': 'v1', 'inn': 's1', 'inp': 'vcm', 'ib': 'ib1', 'vssa': 'vssa', 'vdda': 'vdda'}
OTA2_NETS = {'out': 'v2', 'inn': 's2', 'inp': 'vcm', 'ib': 'ib2', 'vssa': 'vssa', 'vdda': 'vdda'}


def port(cell, layer, net, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1, datatype=PIN)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LAYERS[layer], texttype=TEXT))


def draw_core(lib, pcell_dir):
    top = lib.new_cell('core')
    switches, switch_pins = draw_switches(lib, pcell_dir)
    ota, ota_pins = draw_ota(lib, pcell_dir)
    array, array_pins = draw_array(lib, pcell_dir)
    for block in (switches, ota, array):
        lib.add(block)
    (_, _), (_, switch_height) = switches.bounding_box()
    (_, _), (ota_width, _) = ota.bounding_box()
    (_, _), (array_width, _) = array.bounding_box()
    ota2_x = math.ceil(ARRAY_X + array_width + 2.0 + ota_width) - ota_width
    right = ota2_x + ota_width

    # CHANNEL AND BLOCKS
    below = [(net, SWITCH_X + x, switch_height) for net, x in switch_pins]
    above = ([(OTA1_NETS[net], x) for net, x in ota_pins] + [(net, ARRAY_X + x) for net, x in array_pins]
             + [(OTA2_NETS[net], ota2_x + ota_width - x) for net, x in ota_pins])
    channel_top = channel_height(switch_height)
    tracks, crossings = channel(top, below, [(net, x, channel_top) for net, x in above], switch_height,
                                0.3, right - 0.3)
    if crossings:
        raise SystemExit('critical crossings: ' + ', '.join(f'{a} over {b} at x = {x}' for a, b, x in crossings))
    top.add(gdstk.Reference(switches, (SWITCH_X, 0)))
    top.add(gdstk.Reference(ota, (0, channel_top)))
    top.add(gdstk.Reference(array, (ARRAY_X, channel_top)))
    top.add(gdstk.Reference(ota, (right, channel_top), rotation=math.pi, x_reflection=True))

    # PORTS
    for net, x in switch_inputs():
        port(top, 'Metal3', net, SWITCH_X + x - 0.1, 0, SWITCH_X + x + 0.1, PORT_LENGTH)
    labelled = set()
    for net, y, width in tracks:
        if net in labelled or net not in LEFT_PORTS + RIGHT_PORTS:
            continue
        labelled.add(net)
        x0 = 0.0 if net in LEFT_PORTS else right - PORT_LENGTH
        port(top, 'Metal5', net, x0, y - width / 2, x0 + PORT_LENGTH, y + width / 2)
    return top


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/core.gds'
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    draw_core(library, os.path.join(os.path.dirname(out), 'pcells'))
    library.write_gds(out)
