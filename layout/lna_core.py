import re
from pathlib import Path

import pya

# SCHEMATIC SIZES
# Every device size is read by instance name from the block files, so the drawing follows the schematic.
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}


def number(text):
    match = re.fullmatch(r'([-+0-9.e]+)([fpnumk]?)', text.lower())
    return float(match[1]) * SCALE.get(match[2], 1)


def read_schematic(top_file):
    """Devices by block and name (enable.xmn1), and by name alone where no other block uses it, since a
    shared name would take the sizes of the last block read."""
    devices, shared = {}, set()
    for block in re.findall(r'^\.include\s+(\S+)', top_file.read_text(), re.M):
        text = re.sub(r';.*', '', (top_file.parent / block).read_text())
        for line in re.sub(r'\n\+', ' ', text).splitlines():
            words = line.split()
            if words and words[0].lower() == '.subckt':
                subckt = words[1].lower()
            if not words or not words[0].lower().startswith('x'):
                continue
            plain = [word for word in words if '=' not in word]
            sizes = dict(word.split('=') for word in words if '=' in word)
            name = plain[0].lower()
            if name in devices:
                shared.add(name)
            devices[name] = devices[f'{subckt}.{name}'] = dict(model=plain[-1], **{k: number(v) for k, v in sizes.items()})
    for name in shared:
        del devices[name]
    return devices


DEV = read_schematic(Path(__file__).resolve().parent.parent / 'ip' / 'lna_core.spice')

# DRAWING PRIMITIVES
LAYERS = {'Activ': 1, 'GatPoly': 5, 'Cont': 6, 'M1': 8, 'V1': 19, 'M2': 10, 'V2': 29, 'M3': 30,
          'V3': 49, 'M4': 50, 'V4': 66, 'M5': 67, 'TV1': 125, 'TM1': 126, 'TV2': 133, 'TM2': 134,
          'NWell': 31}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
# Via arrays at a 0.5 um pitch also clear the wider spacing of large arrays (V1.b1)
CUTS = {'M1': ('V1', 0.19, 0.31, 0.06), 'M2': ('V2', 0.19, 0.31, 0.06), 'M3': ('V3', 0.19, 0.31, 0.06),
        'M4': ('V4', 0.19, 0.31, 0.06), 'M5': ('TV1', 0.42, 0.42, 0.42), 'TM1': ('TV2', 0.9, 1.06, 0.5)}

layout = pya.Layout()
layout.technology_name = 'sg13g2'
top = layout.create_cell('lna_core')


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, datatype=0):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(LAYERS[layer], datatype)).insert(shape)


def cuts(lower, x0, y0, x1, y1):
    """Fill a rectangle with the via array between lower and the metal above it."""
    via, size, space, margin = CUTS[lower]
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = grid((x0 + x1 - columns * pitch + space) / 2)
    bottom = grid((y0 + y1 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            box(via, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def stack(x0, y0, x1, y1, lower, upper):
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        box(metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cuts(metal, x0, y0, x1, y1)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def port(name, layer, x0, y0, x1, y1):
    box(layer, x0, y0, x1, y1)
    box(layer, x0, y0, x1, y1, datatype=2)
    text = pya.DText(name, pya.DTrans(pya.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
    top.shapes(layout.layer(LAYERS[layer], 2)).insert(text)


def tie(kind, x, y, width, height=1.0):
    """A ptap1 or ntap1 strip; returns its Metal1 span."""
    cell = pcell(kind, x, y, w=f'{width:.3f}u', l=f'{height:.3f}u')
    span = pya.DBox()
    for shape in cell.each_shape(layout.layer(8, 0)):
        span += shape.dbbox()
    return x + span.left, y + span.bottom, x + span.right, y + span.top


def cap(name, x, y):
    """A cmim with its MIM corner at x, y; the top plate (TopMetal1) is the schematic's first node."""
    device = DEV[name]
    pcell('cmim', x, y, w=f'{device["w"] * 1e6:.3f}u', l=f'{device["l"] * 1e6:.3f}u')
    return x, y, x + device['w'] * 1e6, y + device['l'] * 1e6


def resistor(name, x, y):
    """A straight rsil or rhigh, body upwards from x, y; returns the Metal1 heads (bottom, top)."""
    device = DEV[name]
    w, l = device['w'] * 1e6, device['l'] * 1e6
    params = dict(w=f'{w:.3f}u', l=f'{l:.3f}u')
    if device['model'] == 'rhigh':
        params['b'] = '0'
    pcell(device['model'], x, y, **params)
    head = (0.07, 0.33) if device['model'] == 'rsil' else (0.15, 0.41)
    return (x + 0.02, y - head[1], x + w - 0.02, y - head[0]), (x + 0.02, y + l + head[0], x + w - 0.02, y + l + head[1])


class Fet:
    """A MOS PCell with its finger columns found from its Metal1; x, y is its active corner."""

    def __init__(self, name, x, y, parts=1):
        device = DEV[name]
        kind = 'pmos' if 'pmos' in device['model'] else 'nmos'
        if round(device['ng']) % parts:
            raise ValueError(f"{name}: {round(device['ng'])} fingers do not split into {parts} equal PCells")
        fingers = round(device['ng']) // parts
        width = device['w'] * 1e6 / parts
        self.finger = width / fingers
        cell = pcell(kind, x, y, w=f'{width:.4f}u', l=f'{device["l"] * 1e6:.4f}u', ng=str(fingers))
        stripes = sorted({(s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layout.layer(8, 0))})
        gates = sorted({(s.dbbox().left, s.dbbox().right) for s in cell.each_shape(layout.layer(5, 0))})
        self.columns = [(x + a, x + b) for a, b in stripes]
        self.gates = [(x + a, x + b) for a, b in gates]
        self.x, self.y = x, y
        self.x1 = self.columns[-1][1] + 0.07
        self.y1 = y + self.finger

    def strap(self, side, reach=()):
        """Poly strap with contacts and a Metal1 bar across the gate ends, the bar stretched to
        the x values in reach; returns the bar's y span."""
        if side == 'below':
            poly, cont, metal = [(self.y - a, self.y - b) for a, b in ((0.50, 0.16), (0.42, 0.26), (0.47, 0.21))]
        else:
            poly, cont, metal = [(self.y1 + a, self.y1 + b) for a, b in ((0.16, 0.50), (0.26, 0.42), (0.21, 0.47))]
        centres = [(a + b) / 2 for a, b in self.gates]
        box('GatPoly', centres[0] - 0.18, poly[0], centres[-1] + 0.18, poly[1])
        for c in centres:
            box('Cont', c - 0.08, cont[0], c + 0.08, cont[1])
        ends = [centres[0] - 0.18, centres[-1] + 0.18, *reach]
        box('M1', min(ends), metal[0], max(ends), metal[1])
        return metal

    def band(self, parity, y0, y1):
        """Metal2 band joined by Via1 to every other finger column (0 source, 1 drain)."""
        for a, b in self.columns[parity::2]:
            c = (a + b) / 2
            if y1 > self.y1:
                box('M1', a, self.y1 - 0.1, b, y1)
            if y0 < self.y:
                box('M1', a, y0, b, self.y + 0.1)
            box('M1', c - 0.105, y0, c + 0.105, y1)
            cuts('M1', c - 0.105, y0, c + 0.105, y1)
        box('M2', self.x, y0, self.x1, y1)

    def bands(self, lower, upper, height=None):
        """Bands at both finger ends, the lower one on the given parity; without a height they
        split the finger length between them."""
        height = height or self.finger / 2 - 0.25
        spans = (self.y + 0.1, self.y + 0.1 + height), (self.y1 - 0.1 - height, self.y1 - 0.1)
        self.band(lower, *spans[0])
        self.band(upper, *spans[1])
        return spans


def decap(name, x, y, columns, reach, span=None, upper='TM2'):
    """A MOS capacitor in rows of two-finger PCells from x, y upwards, the bottom row taking the
    remainder. Each row has its gate strap below, joined out to reach, and its channel band and
    N-well tie at the top, the band stacked up to upper and out to span. Each tie is as wide as the
    wider of its two rows, so every finger end lies within 20 um of one (LU.a). Returns the rows as
    (x0, x1, band bottom, band top, strap bottom, strap top) and the top of the last tie."""
    device = DEV[name]
    span = x if span is None else span
    fingers = round(device['ng'])
    if fingers % 2:
        raise ValueError(f"{name}: {fingers} fingers do not split into two-finger PCells")
    count = fingers // 2
    rows = -(-count // columns)
    sizes = [count - (rows - 1) * columns] + [columns] * (rows - 1)
    finger = device['w'] * 1e6 / fingers
    pitch_y = 0.7 + finger + 0.8 + 1.0
    placed = []
    for row, size in enumerate(sizes):
        y0 = y + row * pitch_y
        top_y = y0 + finger
        units = [Fet(name, x, y0, parts=count)]
        width = units[0].x1 - x
        pitch_x = width + 0.3  # the pSD of neighbours merges
        units += [Fet(name, x + i * pitch_x, y0, parts=count) for i in range(1, size)]
        if row == 0:
            tie('ntap1', x, y0 - 1.7, size * pitch_x - 0.3)
            box('NWell', x - 0.31, y0 - 1.94, x + size * pitch_x + 0.01, y0)
        band = (top_y - 2.3, top_y - 0.1)
        for unit in units:
            bar = unit.strap('below')
            unit.band(0, *band)
            unit.band(1, *band)
        x1 = units[-1].x1
        box('M1', min(x, reach), bar[0], max(x1, reach), bar[1])
        wider = max(sizes[row:row + 2])
        strip = tie('ntap1', x, top_y + 0.8, wider * pitch_x - 0.3)
        box('M2', x, band[0], max(x1, strip[2]), strip[3])
        cuts('M1', *strip)
        stack(min(x, span), band[0], max(x1, span), band[1], 'M2', upper)
        box('NWell', x - 0.31, y0 - 0.5, x1 + 0.31, top_y + 0.8)
        box('NWell', x - 0.31, top_y + 0.5, x + wider * pitch_x + 0.01, top_y + 2.04)
        placed.append((x, x1, *band, *bar))
    return placed, top_y + 1.8


def gate_pair(n_name, p_name, x, yn, yp, ntap):
    """An nMOS under a pMOS, their gates joined on Metal1 left of them, the pMOS sources up to the N-well tie at
    ntap and its drain on a Metal2 band at the foot; returns both."""
    n, p = Fet(n_name, x, yn), Fet(p_name, x, yp)
    n.strap('above', reach=[x - 1.2])
    p.strap('below', reach=[x - 1.2])
    box('M1', x - 1.2, n.y1 + 0.21, x - 0.9, p.y - 0.21)
    for a, b in p.columns[0::2]:
        box('M1', a, p.y1 - 0.1, b, ntap)
    p.band(1, p.y + 0.1, p.y + 0.9)
    box('M2', p.x1, p.y + 0.1, p.x1 + 0.9, p.y + 0.9)
    return n, p


def riser(n, p):
    """Joins the drains of a gate pair on a Metal2 riser right of them; returns its x."""
    n.band(1, n.y + 0.05, n.y + 0.45)
    box('M2', n.x1, n.y + 0.05, n.x1 + 0.9, n.y + 0.45)
    box('M2', n.x1 + 0.5, n.y + 0.05, n.x1 + 0.9, p.y + 0.9)
    return n.x1 + 0.5


def inverter(n_name, p_name, x, yn, yp, tie, ntap):
    """A gate pair with the nMOS sources down to the substrate tie at tie; returns the output riser's x."""
    n, p = gate_pair(n_name, p_name, x, yn, yp, ntap)
    for a, b in n.columns[0::2]:
        box('M1', a, tie, b, n.y + 0.1)
    return riser(n, p)


def tap(x, y, line, metal='M3'):
    """A Metal1 stub at x from a gate strap at y to a control line (y span) on metal."""
    box('M1', x, min(y, line[0]), x + 0.3, max(y, line[1]))
    stack(x - 0.05, line[0], x + 0.35, line[1], 'M1', metal)


# FLOOR PLAN
# The core column from x=103 stacks the S bus, M1, M2, the D bus and M3, with shared bands between
# neighbours. Cb with the core decoupling above it and the bias corridor are to its left, the tank and
# bias devices above it, Cg2 under Cbias and the output plates to its right, with the follower's
# decoupling under Cg2 and Cbias, and the PMOS mirror bank along the top under the VDD rail.
W = 327.0
X0 = 103.0
Y1, Y2, Y3 = 5.6, 12.6, 20.6
XD = 163.06  # drain riser, right of M2
BAND = 0.6  # short bands put less Metal2 over the fingers, so less drain coupling

# INPUT CAPACITOR
cb = cap('xcb', 3, 3)
port('G', 'TM1', 30, 0, 45, 3.5)

# CASCODE
m1 = Fet('xm1', X0, Y1)
m2 = Fet('xm2', X0, Y2)
m1.strap('below', reach=[98.3])
m2.strap('below', reach=[98.3, 175])
s_band, middle_low = m1.bands(0, 1, height=BAND)
middle_high, d_band = m2.bands(0, 1, height=BAND)
box('M2', X0, middle_low[0], m1.x1, middle_high[1])
box('M2', X0, d_band[0], XD + 5, Y3 - 0.2)
box('M3', X0, 16.5, XD + 5, 18.9)
cuts('M2', X0, d_band[0], XD - 0.5, 18.9)
# S drops from its band straight to Metal3, so no Metal2 lies over the gate strap.
box('M3', X0, 0, m1.x1, s_band[1])
cuts('M2', X0, s_band[0], m1.x1, s_band[1])
port('S', 'M4', X0, 0, m1.x1, 4.6)
cuts('M3', X0, 0, m1.x1, 4.6)

# CASCODE TIES
# Strips on all four sides of M1 and M2. The side strips break where the M2 gate strap crosses them,
# and the top strip runs under the D bus, so it is wired through the side strips.
bottom_tie = tie('ptap1', X0, 2.0, m1.x1 - X0 - 0.1, 0.8)
cuts('M1', *bottom_tie)
box('M2', X0, 0.5, m1.x1 - 0.1, 2.8)
top_tie = tie('ptap1', X0 - 0.4, Y3 - 1.6, m1.x1 - X0 + 0.84, 0.8)
for x in (X0 - 1.2, m1.x1 + 0.44):
    low = tie('ptap1', x, Y1 + 0.3, 0.8, 5.95)
    high = tie('ptap1', x, Y2 + 0.05, 0.8, Y3 - 0.8 - Y2 - 0.05)
    cuts('M1', *low)
    cuts('M1', high[0], high[1], high[2], Y2 + 2.6)
    box('M2', x + 0.2, low[1], x + 0.8, Y2 + 2.6)
box('M2', X0 - 1.0, Y2 + 2.6, X0 - 0.4, 26.2)
box('M1', X0 - 1.0, top_tie[1], m1.x1 + 1.03, top_tie[3])

# GATE FEEDS
# G1 goes left on Metal5 to the bottom plate of Cb, G2 right on TopMetal1 to the top plate of Cg2.
stack(98.3, 4.6, 101.7, 5.9, 'M1', 'M5')
box('M5', cb[2] - 1, 4.6, 101.7, 5.9)
stack(98.3, 11.4, 101.7, 13.1, 'M1', 'TM1')
box('TM1', 98.3, 11.4, 101.7, 65.6)
stack(170, 11.4, 175, 13.1, 'M1', 'TM1')
cg2 = cap('xcg2', 186, 3)
box('TM1', 170, 11.4, cg2[0] + 1.5, 13.1)
stack(195, 0.5, 205, 2.9, 'M2', 'M5')

# M1 GATE STRAP
# A thin strap fed from one end puts ohms in series with every gate of M1, so the strap is widened
# and fed from its right end too, on TopMetal1 over the S bus, where it adds least capacitance to S.
box('M1', 98.3, Y1 - 2.21, 165.5, Y1 - 0.21)
stack(162.9, 2.0, 165.5, Y1 - 0.21, 'M1', 'TM1')
box('M5', 101.7, 4.6, 104.5, 5.9)
stack(102.0, 1.0, 104.5, 5.9, 'M5', 'TM1')
box('TM1', 102.0, 1.0, 165.5, 4.0)

# FOLLOWER
m3 = Fet('xm3', X0, Y3)
m3.strap('below')
cuts('M1', X0 + 0.5, Y3 - 0.47, m2.x1 - 0.5, Y3 - 0.21)
follower_band, vdd_band = (Y3 + 0.1, Y3 + 2.3), (m3.y1 - 0.1 - BAND, m3.y1 - 0.1)
m3.band(0, *follower_band)
m3.band(1, *vdd_band)
for metal in ('M2', 'M3', 'M4'):
    box(metal, X0, follower_band[0], 182.5, follower_band[1])
cuts('M2', X0, follower_band[0], 182.5, follower_band[1])
cuts('M3', X0, follower_band[0], 182.5, follower_band[1])
# The follower runs on to the output plates on Metal4 under Cg2.
box('M4', 177.5, follower_band[0], 258, follower_band[0] + 5)
stack(252, follower_band[0], 258, follower_band[0] + 5, 'M4', 'M5')
box('M5', 252, follower_band[0], 264.5, follower_band[0] + 5)
core_tie = tie('ptap1', 101, 26.2, 75.5)
box('M2', X0, vdd_band[0], m3.x1, 29.5)
for metal in ('M3', 'M4'):
    box(metal, X0, 27, 168, 29.5)
    box(metal, 170, 31, 175, 142)
cuts('M2', X0, 27, 168, 29.5)
cuts('M3', X0, 27, 168, 29.5)
cuts('M3', 170, 31, 175, 142)


# FOLLOWER SUPPLY
# VDD_BUF rises on TopMetal2 from the drain bus, left to its pin and right to its capacitors under Cg2
# and Cbias.
stack(104, 27, 148.5, 29.5, 'M3', 'TM2')  # clear of the band capacitor
box('TM2', 104, 27, 114, 124)

# TANK RETURN
# VDD_TANK leaves on TopMetal2 to the right edge, between Cg2 and Cbias and over the lower output plate.
stack(170.5, 53.5, 175, 58.5, 'M3', 'TM2')
box('TM2', 170.5, 53.5, W, 58.5)
port('VDD_TANK', 'TM2', W - 2, 53.5, W, 58.5)

# DRAIN RISER AND TANK
stack(XD, 15.8, XD + 5, 19.45, 'M2', 'TM2')
box('TM2', XD, 0, XD + 5, 56.93)
port('D', 'TM2', XD, 0, XD + 5, 2)
rlg_low, rlg_high = resistor('xrlg', 144, 57)
rd_low, rd_high = resistor('xrd', 166, 57)
stack(143.5, 54.6, 148.5, rd_low[3], 'M1', 'TM2')
stack(165.5, 54.6, 168.5, rd_low[3], 'M1', 'TM2')
box('TM2', 143.5, 54.6, 168.5, rd_low[3])
stack(165.5, rd_high[1] - 0.5, 169, rd_high[3] + 0.9, 'M1', 'M4')
for metal in ('M3', 'M4'):
    box(metal, 165.5, rd_high[1] - 0.5, 175, rd_high[3] + 0.9)

# BAND CAPACITOR
# The plate hangs on the D riser by TopVia2, so D gains no wiring. The switch sits under the plate with its
# drain band stacked straight up into the bottom plate, and its source band joins the bias ground bar.
band = cap('xcband', 150.5, 27.0)
cuts('TM1', XD, 33, XD + 5, 37)
band_switch = Fet('xmband', 150.5, 42.0)
band_switch.strap('below', reach=[149.0])
plate_band, band_vss = band_switch.bands(1, 0)
stack(band_switch.x, plate_band[0], band_switch.x1, plate_band[1], 'M2', 'M5')
box('M2', 148.0, band_vss[0], band_switch.x, band_vss[1])
band_tie = tie('ptap1', 150.5, 47.6, band_switch.x1 - 150.5, 0.8)
cuts('M1', *band_tie)
box('M2', 150.5, band_vss[0], band_switch.x1, band_tie[3])
# Hold resistor between the plate and the VDD_TANK riser
hold_low, hold_high = resistor('xrhold', 176.1, 30.0)
stack(176.1, hold_low[1] - 0.1, 176.6, hold_low[3] + 0.1, 'M1', 'M5')
box('M5', band[2], hold_low[1] - 0.1, 176.6, hold_low[3] + 0.1)
box('M2', 172.5, hold_high[1] - 0.15, 176.6, hold_high[3] + 0.15)
cuts('M1', *hold_high)
cuts('M2', 172.5, hold_high[1] - 0.15, 175, hold_high[3] + 0.15)

# REPLICA
# M2 of the replica stands 0.5 um higher than the core's, so the gate straps of the dummies above
# M1 of the replica clear its own strap.
XR, YR = 94.4, Y2 + 0.5
r1 = Fet('xm1replica', XR, Y1)
r2 = Fet('xm2replica', XR, YR)
r1.strap('below', reach=[91.0])
r2.strap('below', reach=[91.6])
source_band, _ = r1.bands(0, 1)
middle_band, replica_band = r2.bands(0, 1)
box('M2', 84, source_band[0], XR, source_band[1])
box('M2', 89, replica_band[0], XR, replica_band[1])
box('M2', 93.2, 8.75, 97.9, middle_band[1] - 0.5)
box('M1', 91.0, Y1 - 0.47, 91.3, replica_band[0] + 0.7)
cuts('M1', 91.0, replica_band[0], 91.3, replica_band[0] + 0.7)
stack(91.6, YR - 0.7, 92.3, YR, 'M1', 'M3')
box('M3', 91.6, YR - 0.7, 94.0, YR)
box('M3', 92.5, YR - 0.7, 94.0, 146)

# Off dummies at both ends of both replica devices, each on the source of its device
box('M2', r1.x1, source_band[0], 97.9, source_band[1])
for name, fet, band in (('xm1replica_dummy', r1, source_band), ('xm2replica_dummy', r2, (middle_band[0], middle_band[1] - 0.5))):
    for side, x in (('1', XR - 1.16), ('2', fet.x1 + 0.3)):
        dummy = Fet(name + side, x, fet.y)
        bar = dummy.strap('above', reach=[dummy.columns[0][0]])
        box('M1', dummy.columns[0][0], dummy.y1 - 0.1, dummy.columns[0][1], bar[1])
        dummy.band(0, *band)
        dummy.band(1, *band)
box('M3', 89.0, replica_band[0], 90.5, 146)
cuts('M2', 89.0, replica_band[0], 90.5, replica_band[1])
bottom, top_head = resistor('xrreplica', 84, 9)
box('M2', 84, source_band[0], 88, 9.0)
cuts('M1', *bottom)
box('M2', 79.6, 25.3, 102.6, top_head[3] + 0.15)
cuts('M1', *top_head)
cuts('M1', core_tie[0], core_tie[1], 102.5, core_tie[3])

# GROUND TRUNK
for metal in ('M2', 'M3', 'M4'):
    box(metal, 79.6, 0.5, 82.6, 58)
cuts('M2', 79.6, 0.5, 82.6, 58)
cuts('M3', 79.6, 0.5, 82.6, 58)
# The pin is wide enough for every VSS current; its vias keep clear of the trunk's grid.
for metal in ('M2', 'M3', 'M4'):
    box(metal, 79.6, 0.5, 92, 4.2)
cuts('M2', 83.2, 0.5, 92, 4.2)
cuts('M3', 83.2, 0.5, 92, 4.2)
port('VSS', 'M4', 79.6, 0, 92, 2)

# OUTPUT COUPLING
# Cbias stands on Cg2, its bottom plate joined to Cg2's on VSS, and the two output plates stack in the
# right-hand column, joined plate to plate.
cbias = cap('xcbias', 186, 55)
box('M5', 186, 53, 236, 55)
cout1 = cap('xcout1', 264, 3)
cout2 = cap('xcout2', 264, 65)
box('M5', 264, 63, 324, 65)
box('TM1', 270, 62, 318, 66)
cuts('TM1', 300, 95, 310, 105)
box('TM2', 300, 95, W, 105)
port('RF_OUT', 'TM2', W - 2, 95, W, 105)

# SINK
# M4 is two halves with the diode between them, each small device flanked by off dummies. The diode
# joins its drain to the shared gate strap on Metal1 beside it, and B4 leaves at the strap's right end.
m4 = Fet('xm4', 186, 134, parts=2)
dummies = [Fet('xmdiode_dummy1', m4.x1 + 0.3, 134)]
diode = Fet('xmdiode', dummies[0].x1 + 0.3, 134)
dummies.append(Fet('xmdiode_dummy2', diode.x1 + 1.3, 134))
m4_right = Fet('xm4', dummies[1].x1 + 0.3, 134, parts=2)
m4.strap('above', reach=[m4_right.x + 1])
diode.strap('above')
m4_right.strap('above', reach=[m4_right.x1 + 1.2])
m4_follower, m4_vss = m4.bands(1, 0, height=BAND)
m4_right.bands(1, 0, height=BAND)
b4_band, diode_vss = diode.bands(1, 0, height=BAND)
for half in (m4, m4_right):
    box('M2', half.x, 132.2, half.x1, m4_follower[1])
    stack(half.x + 2, 132.2, half.x1 - 2, 133.8, 'M2', 'M5')
# Half the sink current crosses under the diode, so the strip is Metal3 to Metal5 all along.
for metal in ('M3', 'M4', 'M5'):
    box(metal, 188, 132.2, m4_right.x1 - 2, 133.8)
box('M5', 264, cout2[3], 284, 133.8)
box('M2', diode.x, b4_band[0], diode.x1 + 1.0, b4_band[1])
box('M1', diode.x1 + 0.3, b4_band[0], diode.x1 + 1.0, 140.47)
cuts('M1', diode.x1 + 0.3, b4_band[0], diode.x1 + 1.0, b4_band[1])

# Off dummies, gate strapped below to the source, every column on the VSS bus
for dummy in dummies:
    bar = dummy.strap('below', reach=[dummy.columns[0][0]])
    box('M1', dummy.columns[0][0], bar[0], dummy.columns[0][1], 134.1)
    dummy.band(0, *m4_vss)
    dummy.band(1, *m4_vss)

# One strip above the left half and one from there to the ring
sink_tie = tie('ptap1', 185, 141, m4.x1 + 0.5 - 185)
diode_tie = tie('ptap1', m4.x1 + 1.0, 141, W - 2.0 - m4.x1 - 1.0)
# The bus runs unbroken on Metal2 to Metal4, so B4 crosses it on Metal1 and Metal5.
for metal in ('M2', 'M3', 'M4'):
    box(metal, 186, m4_vss[0], W - 0.5, 142)
cuts('M1', 186, sink_tie[1], sink_tie[2], sink_tie[3])
cuts('M1', *diode_tie)
cuts('M2', 186, m4_vss[0], W - 0.5, 142)
cuts('M3', 186, m4_vss[0], W - 0.5, 142)
box('M4', W - 7, 135.6, W, 142)
port('VSS', 'M4', W - 2, 135.6, W, 142)

# SINK BYPASS
XB = m4_right.x1 + 0.5  # B4 riser from the gate strap
# B4 reaches the top plate of Cbias on TopMetal1 over the sink.
box('M1', XB, 133.2, XB + 0.7, 140.47)
cuts('M1', XB, 133.2, XB + 0.7, 135)
box('M2', XB, 133.2, 300, 135)
stack(XB + 1.5, 133.2, XB + 5, 135, 'M2', 'TM1')
box('M5', XB + 1.5, 133.2, XB + 5, 146)
stack(XB + 1.5, 142.6, XB + 5, 146, 'M3', 'M5')
box('TM1', 252, 133.2, XB + 5, 135)
box('TM1', 252, 126, 258, 135)

# GAIN SWITCH
# The switch sits above the top head of R_LG, so a longer R_LG moves it up.
YS = max(80.0, rlg_high[3] + 4.7)
YT2 = YS + 6.2
switch = Fet('xmsw', 103, YS)
switch.strap('below')
branch_band, _ = switch.bands(1, 0, height=BAND)
# The band short stands above the switch on the VDD_TANK side, lg_return on the bands between them.
short = Fet('xmshort', 103, YT2)
short.strap('below')
short.bands(1, 0, height=BAND)
box('NWell', 102.5, YS - 1.4, 153.3, YT2 + 7.0)
ntap = tie('ntap1', 103, YT2 + 5.4, 49.5)
box('M2', 103, short.y1 - 0.7, short.x1, ntap[3])
cuts('M1', *ntap)
# A gap in the lg_return bar lets BAND_LO_B reach the gate strap of the short.
box('M2', 103, switch.y1 - 0.7, 104.2, YT2 + 0.1 + BAND)
box('M2', 105.45, switch.y1 - 0.7, switch.x1, YT2 + 0.1 + BAND)
stack(104.55, YT2 - 0.49, 105.05, YT2 - 0.19, 'M1', 'M3')
# Band-40 resistor above the pair, away from Rd
return_low, return_high = resistor('xrlg_band', 144.5, 96.0)
box('M2', 144.5, return_low[1] - 0.2, 152.5, return_low[3] + 0.2)
cuts('M1', *return_low)
cuts('M2', 149, return_low[1] - 0.2, 152, return_low[3] + 0.2)
box('M3', 149, switch.y1 - 0.7, 152, return_low[3] + 0.2)
cuts('M2', 149, switch.y1 - 0.7, 152, YT2 + 0.1 + BAND)
box('M2', 144.5, return_high[1] - 0.2, 175, return_high[3] + 0.2)
cuts('M1', *return_high)
cuts('M2', 170, return_high[1] - 0.2, 175, return_high[3] + 0.2)
box('M2', switch.x1, ntap[1], 175, ntap[3])
cuts('M2', 170, ntap[1], 175, ntap[3])
# The branch rises on Metal3, so a shorter R_LG does not cross the Metal2 VDD bars.
head = (144, rlg_high[1] - 0.15, 148, rlg_high[3] + 0.15)
box('M2', *head)
cuts('M1', *rlg_high)
cuts('M2', *head)
box('M3', 144, head[1], 148, branch_band[1])
cuts('M2', 144, branch_band[0], 148, branch_band[1])

# MODE BUFFER
high_n, high_p = gate_pair('gain_switch.xmn1', 'gain_switch.xmp1', 105, 59.5, 69.5, 74.5)
enable_n, enable_p = gate_pair('gain_switch.xmn1_enable', 'gain_switch.xmp1_enable', 108.5, 59.5, 69.5, 74.5)
switch_x = inverter('gain_switch.xmn2', 'gain_switch.xmp2', 112, 59.5, 69.5, 57.5, 74.5)
gain_lo_x = riser(high_n, high_p)
# NAND nMOS in series, joined under them
box('M1', enable_n.columns[1][0], 57.5, enable_n.columns[1][1], enable_n.y + 0.1)
for a, b in (high_n.columns[0], enable_n.columns[0]):
    box('M1', a, 58.3, b, high_n.y + 0.1)
box('M1', high_n.columns[0][0], 58.3, enable_n.columns[0][1], 58.6)
box('M2', enable_p.x1 + 0.5, 65, enable_p.x1 + 0.9, enable_p.y + 0.9)
box('M2', gain_lo_x, 65, enable_p.x1 + 0.9, 65.4)
box('M1', enable_p.x1 + 0.5, 65, 111.1, 65.4)
cuts('M1', enable_p.x1 + 0.5, 64.9, enable_p.x1 + 0.9, 65.5)
box('M2', switch_x, 59.5, switch_x + 0.4, switch.y - 0.16)
cuts('M1', switch_x, switch.y - 0.47, switch_x + 0.4, switch.y - 0.21)
box('NWell', 103.5, 66.5, 118, 76.2)
mode_ntap = tie('ntap1', 104, 74.3, 14)
box('M2', switch_x + 0.9, mode_ntap[1], 122.5, mode_ntap[3])
cuts('M1', switch_x + 0.9, mode_ntap[1], mode_ntap[2], mode_ntap[3])
stack(119, mode_ntap[1], 122, mode_ntap[3], 'M2', 'M4')
stack(103.6, 64, 104.5, 65, 'M1', 'M4')
box('M4', 103.6, 64, 104.5, 81)
box('M4', 0, 79.5, 104.5, 81)
port('GAIN_HI', 'M4', 0, 79.5, 2, 81)
mode_tie = tie('ptap1', 103, 57, 16.5)

# BAND SELECT
# A NOR of BAND_HI and EN_B and two inverters, right of the mode buffer above the M2 gate level, the nMOS
# on the level's tie and the pMOS in an N-well of their own. EN_B comes down from its Metal4 line at x 136.3.
YBN, YBP, YBT = 66.2, 70.8, 74.5
tie('ptap1', 134.5, 63.7, 4.8)
box('M1', 133.5, 63.73, 135.0, 64.67)
band_ntap = tie('ntap1', 123.0, 74.3, 16.3)
box('NWell', 121.7, 69.6, 140.1, 76.2)
box('M2', 119, band_ntap[1], band_ntap[2], band_ntap[3])
cuts('M1', *band_ntap)
band_lo_x = inverter('band_select.xmn3', 'band_select.xmp3', 124.0, YBN, YBP, 64.5, YBT)
band_lo_b_x = inverter('band_select.xmn2', 'band_select.xmp2', 127.8, YBN, YBP, 64.5, YBT)
# NOR: nMOS in parallel on a Metal2 bar at their feet, pMOS in series through a Metal2 bar
hi_n = Fet('band_select.xmn1', 134.0, YBN)
hi_p = Fet('band_select.xmp1', 134.0, YBP)
off_n = Fet('band_select.xmn1_enable', 137.5, YBN)
off_p = Fet('band_select.xmp1_enable', 137.5, YBP)
for n, p in ((hi_n, hi_p), (off_n, off_p)):
    n.strap('above', reach=[n.x - 1.2])
    p.strap('below', reach=[n.x - 1.2])
    box('M1', n.x - 1.2, n.y1 + 0.21, n.x - 0.9, p.y - 0.21)
    a, b = n.columns[0]
    box('M1', a, 64.5, b, n.y + 0.1)
    n.band(1, n.y + 0.05, n.y + 0.45)
    p.band(1, p.y + 0.1, p.y + 0.9)
box('M2', hi_n.x, YBN + 0.05, off_n.x1, YBN + 0.45)
box('M2', hi_p.x, YBP + 0.1, off_p.x1, YBP + 0.9)
a, b = off_p.columns[0]
box('M1', a, off_p.y1 - 0.1, b, YBT)
stack(136.3, 68.7, 136.8, 69.2, 'M1', 'M4')
# band_lo_weak rises from the nMOS bar to the free end of the pMOS pair and runs left to the first inverter
c = sum(hi_p.columns[0]) / 2
stack(c - 0.105, YBP + 1.2, c + 0.105, YBP + 1.95, 'M1', 'M3')
box('M3', c - 0.15, YBN + 0.05, c + 0.15, YBP + 1.95)
cuts('M2', c - 0.105, YBN + 0.05, c + 0.105, YBN + 0.45)
box('M3', 126.6, 68.5, c + 0.15, 68.9)
stack(126.6, 68.5, 127.0, 68.9, 'M1', 'M3')
# Antenna protection of the pin's gates, as on GAIN_HI
band_antenna = Fet('xantenna_band', 130.2, YBN)
band_antenna.strap('below', reach=[band_antenna.columns[0][0]])
box('M1', band_antenna.columns[0][0], 64.5, band_antenna.columns[0][1], YBN + 0.1)
box('M1', band_antenna.columns[1][0], band_antenna.y1 - 0.1, band_antenna.columns[1][1], 67.9)
box('M1', band_antenna.columns[1][0], 67.6, hi_n.x - 0.9, 67.9)
stack(130.9, 67.4, 131.4, 67.9, 'M1', 'M4')
# BAND_HI enters on Metal4 above ENABLE and bridges the VDD riser on Metal5.
port('BAND_HI', 'M4', 0, 87.0, 2, 88.5)
box('M4', 0, 87.0, 117.5, 88.5)
stack(116.5, 87.0, 117.5, 88.5, 'M4', 'M5')
box('M5', 116.5, 87.0, 123.5, 88.5)
stack(122.5, 87.0, 123.5, 88.5, 'M4', 'M5')
box('M4', 122.5, 87.0, 131.4, 88.5)
box('M4', 130.9, 67.4, 131.4, 88.5)
# BAND_LO_B to the second inverter and up to the gate strap of the short
cuts('M2', band_lo_b_x, 69.3, band_lo_b_x + 0.4, 69.7)
box('M3', 122.8, 69.3, band_lo_b_x + 0.4, 69.7)
stack(122.8, 69.3, 123.2, 69.7, 'M1', 'M3')
box('M3', band_lo_b_x, 69.3, band_lo_b_x + 0.4, 77.4)
box('M3', 104.6, 77.0, band_lo_b_x + 0.4, 77.4)
box('M3', 104.6, 77.0, 105.0, YT2 - 0.19)
# BAND_LO to the band switch, on Metal4 past the reference riser
box('M2', band_lo_x, 65.3, band_lo_x + 0.4, YBN + 0.45)
cuts('M2', band_lo_x, 65.3, band_lo_x + 0.4, 65.7)
box('M3', band_lo_x, 65.3, 139.4, 65.7)
stack(138.9, 65.3, 139.4, 65.7, 'M3', 'M4')
box('M4', 138.9, 65.3, 149.6, 65.7)
box('M4', 149.0, 41.2, 149.6, 65.7)
stack(149.0, 41.2, 149.6, 41.9, 'M1', 'M4')
# Antenna protection of the pin's gates: an off nMOS, gate and source on VSS, its drain diffusion on
# GAIN_HI. The kit's dantenna stalls ngspice transients at 85 C (note on the drawn core).
tie_off = Fet('xantenna_gain', 101.9, 59.5)
bar = tie_off.strap('below', reach=[tie_off.columns[0][0]])
box('M1', tie_off.columns[0][0], 57.2, tie_off.columns[0][1], tie_off.y + 0.1)
box('M1', tie_off.columns[0][0] - 0.1, 57.2, tie_off.columns[0][0] + 0.6, 57.8)
cuts('M1', tie_off.columns[0][0] - 0.1, 57.2, tie_off.columns[0][0] + 0.6, 57.8)
box('M1', tie_off.columns[1][0], tie_off.y1 - 0.1, tie_off.columns[1][1], 61.4)
box('M1', tie_off.columns[1][0], 60.75, 104.1, 61.15)

# REFERENCE MIRROR
YB = 41.5
reference = Fet('xmreference', X0, YB)
multiply = Fet('xmmultiply', reference.x1 + 0.6, YB)
reference.strap('below', reach=[X0, multiply.gates[0][1]])
multiply.strap('below')
for fet in (reference, multiply):
    drain_band, vss_band = fet.bands(1, 0)
box('M2', 101.8, YB - 0.6, X0 + 0.5, drain_band[1])
box('M3', 101.8, YB - 0.6, 103.3, 83.5)
cuts('M2', 101.8, YB - 0.6, 103.3, drain_band[1])
box('M4', 0, 82, 103.3, 83.5)
port('IBIAS', 'M4', 0, 82, 2, 83.5)
cuts('M3', 101.8, 82, 103.3, 83.5)
box('M3', 140, drain_band[0], 143, 146)
cuts('M2', 140, drain_band[0], 143, drain_band[1])
bias_tie = tie('ptap1', 102, 48.5, 47)
box('M2', bias_tie[0], vss_band[0], bias_tie[2], 49.5)
cuts('M1', *bias_tie)

# CASCODE LEVEL
level = Fet('xmlevel', 126, 51)
level_stack = Fet('xmstack', 124.5, 58)
level.strap('below', reach=[124.0])
level_drain, _ = level.bands(1, 0)
box('M2', 124.0, 50.4, level.x1, level_drain[1])
cuts('M1', 124.1, 50.53, 125.5, 50.79)
level_stack.strap('below')
_, stack_vss = level_stack.bands(1, 0)
box('M2', 124.5, 54.15, level_stack.x1, 60.35)
cuts('M1', 125.3, 57.53, 132.3, 57.79)
stack_tie = tie('ptap1', 119, 63.7, 15)
box('M2', 124.5, stack_vss[0], stack_tie[2], 64.7)
cuts('M1', 124.5, stack_tie[1], stack_tie[2], stack_tie[3])
box('M2', 119, 57, 120.5, 64.7)
box('M2', 119, stack_tie[1], 124.5, stack_tie[3])
stack(124, 51, 125.5, 52.5, 'M2', 'M4')
box('M4', 92.5, 51, 125.5, 52.5)
cuts('M3', 92.5, 51, 94, 52.5)

# FEED RESISTORS
feed1_low, feed1_high = resistor('xrfeed1', 85.75, 65)
box('M5', cb[2] - 1, 62, 87.5, 64)
stack(85, 62, 87.5, 64, 'M1', 'M5')
box('M1', feed1_low[0], 63, feed1_low[2], feed1_low[3])
box('M2', feed1_high[0], feed1_high[1] - 0.1, 90.5, feed1_high[3] + 0.1)
cuts('M1', *feed1_high)
cuts('M2', 89, feed1_high[1] - 0.1, 90.5, feed1_high[3] + 0.1)
feed2_low, feed2_high = resistor('xrfeed2', 95.5, 65)
stack(95.2, 63.8, 97.3, 65.6, 'M1', 'TM1')
box('TM1', 95.2, 63.8, 101.7, 65.6)
box('M1', feed2_low[0], 64.2, feed2_low[2], feed2_low[3])
box('M2', 92.5, feed2_high[1] - 0.15, feed2_high[2], feed2_high[3] + 0.15)
cuts('M1', *feed2_high)
cuts('M2', 92.5, feed2_high[1] - 0.15, 94, feed2_high[3] + 0.15)

# GROUND TIES TO THE TRUNK
for y0, y1, x1 in ((48.5, 49.5, X0), (57, 58, 119)):
    box('M2', 82.6, y0, x1, y1)
cuts('M1', *mode_tie)
box('M2', mode_tie[0], 57, mode_tie[2], 58)

# POWER-DOWN
# The enable buffer, the reference switches and the mirror's pull-up stand in one row under the reference
# mirror, the nMOS on the core tie and the pMOS in one N-well below the reference strap. EN_B and EN cross
# the row on Metal3.
YN, YP, YT = 30.5, 35.0, 39.7
EN_B_LINE, EN_LINE = (32.4, 32.8), (33.4, 33.8)
well_tie = tie('ntap1', 104, YT, 35)
box('NWell', 103.4, 33.5, 139.5, YT + 1.24)
box('M3', 102.0, EN_B_LINE[0], 136.8, EN_B_LINE[1])
box('M3', 105.9, EN_LINE[0], 138.1, EN_LINE[1])

# Reference switches
pass_n, pass_p = Fet('xnreference', 103.8, YN), Fet('xpreference', 103.8, YP)
ibias_x, reference_x = pass_n.x - 0.9, pass_n.x1 + 0.5
pass_bands = pass_n.bands(0, 1, height=0.29), pass_p.bands(0, 1)
for fet, (ibias_band, reference_band) in zip((pass_n, pass_p), pass_bands):
    box('M2', ibias_x, ibias_band[0], fet.x, ibias_band[1])
    box('M2', fet.x1, reference_band[0], reference_x + 0.4, reference_band[1])
reference_band = pass_bands[0][1]
box('M2', ibias_x, YN + 0.1, ibias_x + 0.4, YB)
box('M2', reference_x, reference_band[0], reference_x + 0.4, YB - 0.21)
cuts('M1', reference_x, YB - 0.47, reference_x + 0.4, YB - 0.21)
tap(106.0, pass_n.strap('above', reach=[106.3])[0], EN_LINE)
tap(103.6, pass_p.strap('below', reach=[103.6])[1], EN_B_LINE)
off_reference = Fet('xoffreference', 107.0, YN)
off_reference.band(1, *reference_band)
box('M2', pass_n.x1, reference_band[0], off_reference.x1, reference_band[1])
box('M1', off_reference.columns[0][0], 27.0, off_reference.columns[0][1], YN + 0.1)
tap(off_reference.gates[0][0] - 0.115, off_reference.strap('above')[0], EN_B_LINE)

# Enable buffer
antenna = Fet('xantenna_enable', 110.0, YN)
antenna.strap('below', reach=[antenna.columns[0][0]])
box('M1', antenna.columns[0][0], 27.0, antenna.columns[0][1], YN + 0.1)
box('M1', antenna.columns[1][0], antenna.y1 - 0.1, antenna.columns[1][1], 32.0)
box('M1', antenna.columns[1][0], 31.7, 111.6, 32.0)
en_b_x = inverter('enable.xmn1', 'enable.xmp1', 112.5, YN, YP, 27.0, YT + 0.1)
en_x = inverter('enable.xmn2', 'enable.xmp2', 116.0, YN, YP, 27.0, YT + 0.1)
box('M1', en_b_x, 33.0, 115.1, 33.4)
cuts('M1', en_b_x, 32.9, en_b_x + 0.4, 33.5)
cuts('M2', en_b_x, EN_B_LINE[0], en_b_x + 0.4, EN_B_LINE[1])
cuts('M2', en_x, EN_LINE[0], en_x + 0.4, EN_LINE[1])
# ENABLE comes in on Metal4 above IBIAS and drops on Metal5, over the Metal4 lines of GAIN_HI, IBIAS and the
# cascode level.
port('ENABLE', 'M4', 0, 84.5, 2, 86)
box('M4', 0, 84.5, 96, 86)
stack(95, 84.5, 96, 86, 'M4', 'M5')
box('M5', 95, 77, 96, 86)
box('M5', 95, 77, 111.6, 78)
box('M5', 111.0, 29.75, 111.6, 78)
stack(111.0, 29.75, 111.6, 30.35, 'M1', 'M5')
box('M1', 111.3, 30.0, 111.6, 31.21)
# Supply from the mode buffer's riser
box('M3', 119, YT, 122, mode_ntap[3])
box('M2', 119, well_tie[1], 122, well_tie[3])
cuts('M1', 119, well_tie[1], 122, well_tie[3])
cuts('M2', 119, well_tie[1], 122, well_tie[3])
# EN to the NAND
box('M3', en_x, EN_LINE[0], en_x + 0.4, 63.2)
box('M3', enable_n.x - 1.25, 62.6, en_x + 0.4, 63.2)
stack(enable_n.x - 1.25, 62.6, enable_n.x - 0.85, 63.2, 'M1', 'M3')

# Mirror pull-up
pull_up = Fet('xoffmirror', 137.5, YP)
tap(137.75, pull_up.strap('below')[1], EN_LINE)
box('M1', pull_up.columns[0][0], pull_up.y1 - 0.1, pull_up.columns[0][1], YT + 0.1)
pull_up.band(1, YP + 0.5, pull_up.y1 - 0.5)
box('M2', pull_up.x1, YP + 0.5, 143, pull_up.y1 - 0.5)
cuts('M2', 140, YP + 0.5, 143, pull_up.y1 - 0.5)
box('M3', 140, YP + 0.5, 143, drain_band[0] + 0.5)

# Replica and level pulldowns
stack(102.0, EN_B_LINE[0], 102.5, EN_B_LINE[1], 'M2', 'M3')
box('M2', 87.6, EN_B_LINE[0], 102.5, EN_B_LINE[1])
for name, x, drain, riser_x in (('xoffreplica', 87.5, 1, (89, 90.5)), ('xofflevel', 95.5, 0, (92.5, 94))):
    fet = Fet(name, x, 36.0)
    tap(fet.gates[0][0] - 0.115, fet.strap('below')[1], EN_B_LINE, 'M2')
    fet.band(drain, fet.y + 0.05, fet.y + 0.45)
    box('M2', min(fet.x, riser_x[0]), fet.y + 0.05, max(fet.x1, riser_x[1]), fet.y + 0.45)
    cuts('M2', riser_x[0], fet.y + 0.05, riser_x[1], fet.y + 0.45)
    a, b = fet.columns[1 - drain]
    box('M1', a, fet.y1 - 0.1, b, 40.6)
    box('M1', a - 0.07, 40.0, b + 0.07, 40.6)
    cuts('M1', a - 0.07, 40.0, b + 0.07, 40.6)
tie('ptap1', 86.5, 38.3, 10.5, 0.8)  # on both sources

# EN_B riser
# The band select taps it on its way up, so it stands apart from the sink's pull-down.
cuts('M3', 136.3, EN_B_LINE[0], 136.8, EN_B_LINE[1])
box('M4', 136.3, EN_B_LINE[0], 136.8, 149.6)

# Sink pulldown
# EN_B reaches it on Metal4 over the mirror bank, since a way under the output capacitors would cross the
# follower and RF_OUT.
box('M4', 136.3, 149.0, 295.0, 149.6)
stack(294.0, 149.0, 295.0, 149.6, 'M4', 'M5')
box('M5', 294.0, 135.6, 294.6, 149.6)
stack(294.0, 135.6, 294.6, 136.2, 'M1', 'M5')
pull_down = Fet('xoffbuffer', 296.0, 136.3)
pull_down.strap('below', reach=[294.0])
b4_span, vss_span = pull_down.bands(1, 0, height=0.6)
box('M2', pull_down.x, 134.5, pull_down.x1, b4_span[1])
box('M2', pull_down.x, vss_span[0], pull_down.x1, m4_vss[0] + 0.2)

# CORE SUPPLY DECOUPLING
# Two rows of up to 22 units left of the bias corridor, its damping resistor right of the short bottom
# row, returned to the ground trunk. The bands reach the VDD rail on TopMetal2 up the left edge.
vdd_rows, _ = decap('xcvdd', 3, 89, 22, reach=87.8)
box('M1', 87.0, 86.0, 87.8, vdd_rows[-1][5])
for _, x1, low, high, _, _ in vdd_rows:
    box('TM2', 0, low - 1.9, x1, high + 1.9)
damp_low, damp_high = resistor('xrvdd', vdd_rows[0][1] + 2.3, 84)
box('M1', damp_high[0], damp_high[1], 87.8, damp_high[3])
box('M2', damp_low[0], damp_low[1] - 0.1, 80.2, damp_low[3] + 0.1)
cuts('M1', *damp_low)
for metal in ('M2', 'M3'):
    box(metal, 79.6, 58, 82.6, damp_low[3] + 0.1)
cuts('M2', 79.6, 58, 82.6, damp_low[1] - 0.2)

# FOLLOWER DECOUPLING
# Three rows under Cbias and one row of long fingers under Cg2, both bottom plates on VSS. Their bands
# stop at Metal3 under the plates and join a Metal3 riser left of them, fed from the VDD_BUF column on
# TopMetal2. The gate straps join on Metal1 beside the riser, and the damping resistor stands right of
# the row under Cg2, returned to the ring.
buf_rows, _ = decap('xcbuf_left', 187, 58.5, 22, reach=185, span=181, upper='M3')
centre_rows, _ = decap('xcbuf_centre', 190, 8, 10, reach=185, span=181, upper='M3')
box('M3', 181, centre_rows[0][2], 184, buf_rows[-1][3])
stack(178.5, 118, 184, 124, 'M3', 'TM2')
box('TM2', 104, 118, 184, 124)
box('M1', 185, centre_rows[0][4], 185.8, buf_rows[-1][5])
damp_low, damp_high = resistor('xrbuf', centre_rows[0][1] + 2.5, 4.5)
box('M1', centre_rows[0][1], centre_rows[0][4], damp_high[2], centre_rows[0][5])
box('M1', damp_high[0], damp_high[1], damp_high[2], centre_rows[0][5])
box('M1', damp_low[0], 1.0, damp_low[2], damp_low[3])

# VDD_BUF pin, above the control pins
box('TM2', 0, 89.5, 104, 95.5)
port('VDD_BUF', 'TM2', 0, 89.5, 2, 95.5)

# GROUND LINK
# The trunk and the sink bus are joined on wide Metal2, so either VSS pin can carry the whole current.
for metal in ('M2', 'M3'):
    box(metal, 97.6, 40, 101.5, 142)
cuts('M2', 97.6, 40, 101.5, 142)
box('M2', 82.6, 40, 97.6, 49.5)
box('M2', 97.6, 130, 185.3, 142)
box('M2', 185.3, m4_vss[0], 186, 142)
box('M3', 175.7, 130, 186.5, 142)
cuts('M2', 175.7, 130, 185.3, 142)
box('M2', 82.6, 57, 97.6, 61.5)

# PMOS MIRROR BANK
# One N-well holds four rows of four slots, each slot a column of four units with its drain on one half
# (Metal3 strips, down to the loads) and VDD on the other half (up to the rail). The diode fills the
# middle slot. The replica and the buffer share the two slots either side of it in a cross-coupled
# order, replica-buffer-buffer-replica up the left slot and the reverse up the right one, so all three
# have their centroid at the middle of the diode's slot in both directions. The cascode level's
# source, a quarter of their size and only a bias for the M2 gate level, stands at the left end.
YP = 146.5
R, B = 'xpreplica', 'xpbuffer'
slots = [(8, 'left', ['xpcascode'] * 4), (31.58, 'left', [R, B, B, R]), (116, 'left', ['xpdiode'] * 4),
         (200.42, 'right', [B, R, R, B])]
H = YP + 29.5
RAIL = (YP + 17, YP + 24.5)  # clear of the Metal5 joins across the diode's slot
box('NWell', 6.5, YP - 3.6, 283.5, YP + 27)
box('M4', 119, mode_ntap[1], 122, RAIL[1])
stack(119, RAIL[0], 122, RAIL[1], 'M4', 'TM2')

strips = {}
for x, drain_side, names in slots:
    units = [Fet(name, x, YP + 6.5 * row, parts=4) for row, name in enumerate(names)]
    x1 = units[0].x1
    half = (x + x1) / 2
    drain = (x + 0.5, half - 0.5) if drain_side == 'left' else (half + 0.5, x1 - 0.5)
    supply = (half + 0.5, x1 - 0.5) if drain_side == 'left' else (x + 0.5, half - 0.5)
    split = (supply[0] + supply[1]) / 2
    plates = [(supply[0], split - 0.6), (split + 0.6, supply[1])]  # two plates keep Metal3 under 30 um
    if x == 31.58:
        plates = [(supply[0], 88.0), (95.0, supply[1])]  # clear of the replica and cascode risers below
    # One drain strip per device in the slot, the replica's on the left, so the buffer's meets B4 at the right end
    order = sorted(set(names), key=lambda n: n != R)
    width = (drain[1] - drain[0] - 1.2 * (len(order) - 1)) / len(order)
    for i, name in enumerate(order):
        strips.setdefault(name, []).append((drain[0] + i * (width + 1.2), drain[0] + i * (width + 1.2) + width))
    for unit, name in zip(units, names):
        low, high = unit.bands(0, 1)
        unit.strap('below', reach=[x - 1.5, x1 + 1.5])
        for a, b in plates:
            cuts('M2', a, low[0], b, low[1])
        a, b = strips[name][-1]
        cuts('M2', a, high[0], b, high[1])
        if name == 'xpdiode':
            box('M2', drain[0], unit.y - 0.52, drain[1], unit.y - 0.16)
            cuts('M1', drain[0], unit.y - 0.47, drain[1], unit.y - 0.21)
            cuts('M2', drain[0], unit.y - 0.52, drain[1], unit.y - 0.16)
    for name in order:
        a, b = strips[name][-1]
        box('M3', a, YP - 3.1 if name != 'xpdiode' else YP - 1.5, b, YP + 24.6)
    for y in (YP - 3, YP + 25.5):
        strip = tie('ntap1', x, y, x1 - x)
        box('M2', supply[0], strip[1], supply[1], strip[3])
        cuts('M1', supply[0], strip[1], supply[1], strip[3])
        for a, b in plates:
            box('M3', a, YP - 3.1, b, H - 1.5)
            cuts('M2', a, strip[1], b, strip[3])
    for a, b in plates:
        stack(a, RAIL[0], b, RAIL[1], 'M3', 'M4')
    stack(plates[0][0], RAIL[0], plates[-1][1], RAIL[1], 'M4', 'TM2')
# Replica and cascode drains reach their Metal3 risers at x 89 and 92.5 on Metal4 below the bank
for (a, b), riser, (y0, y1) in ((strips[R][0], (89, 90.5), (143.5, 144.9)),
                                 (strips['xpcascode'][0], (92.5, 94), (145.2, 146.0))):
    box('M4', a, y0, riser[1], y1)
    cuts('M3', a + 0.5, y0, b - 0.5, y1)
    cuts('M3', riser[0], y0, riser[1], y1)
# The two halves of the replica and of the buffer join across the diode's slot on Metal5
for name, (y0, y1) in ((R, (155, 157)), (B, (159, 161))):
    (a0, b0), (a1, b1) = strips[name]
    box('M5', a0, y0, b1, y1)
    stack(a0 + 0.5, y0, b0 - 0.5, y1, 'M3', 'M5')
    stack(a1 + 0.5, y0, b1 - 0.5, y1, 'M3', 'M5')
box('M3', 279.5, 142.6, XB + 5, YP)
box('TM2', 0, RAIL[0], W, H)
box('TM2', 0, vdd_rows[0][2] - 1.9, 6, H)
port('VDD', 'TM2', 150, H - 2, 190, H)

# SUBSTRATE RING
for x, y, w, h in [(0.5, 0.5, W - 1, 1), (0.5, H - 1.5, W - 1, 1), (0.5, 2, 1, H - 4), (W - 1.5, 2, 1, H - 4)]:
    stack(*tie('ptap1', x, y, w, h), 'M1', 'M2')
for x in (0.5, W - 1.5):
    for y in (1.0, H - 2.5):
        box('M1', x + 0.1, y, x + 0.9, y + 1.5)
        box('M2', x + 0.1, y, x + 0.9, y + 1.5)

layout.write(gds)
