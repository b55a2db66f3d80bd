import klayout.db as db

CAP_UNIT = 16.13   # split capacitor unit side (um), XCS*
CMFB_CAP = 63.25   # CMFB capacitor side (um), XCCC

SCHEMATIC = 'cells/ppf_stage3.spice'
GDS = 'build/gds/ppf_stage3.gds'  # doc/ppf_stage3_layout.py draws the PNG from it

GRID = 0.005
UNIT_GAP = 0.7     # between units of a row
ROW_GAP = 0.6
WELL_GAP = 2.0     # between an NMOS row and the NWell of a PMOS row
LANE = 0.2         # signal lane width, M2
POWER_LANE = 0.6
LANE_SPACE = 0.25
WIDE_SPACE = 0.45  # rows with split, copy and output nodes, see below
STRAP = 0.3        # signal strap width, M3
POWER_STRAP = 1.0
RAILS = ('vdd', 'vss')


# SCHEMATIC

def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split(';')[0].strip()
        if not line.startswith('X'):
            continue
        words = line.split()
        nodes = [word for word in words[1:] if '=' not in word]
        params = dict(word.split('=') for word in words[1:] if '=' in word)
        devices[words[0]] = dict(nodes=nodes[:-1], model=nodes[-1], params=params)
    return devices


def um(text):
    return float(text.rstrip('u'))


def snap(value):
    return round(value / GRID) * GRID


# PLACEMENT ORDER
# Rows run bottom to top. DUMMY takes the size of its nearest named neighbour.
# A resistor split into series segments is named X.1, X.2, ...

SEGMENTS = {'XRSI': 4, 'XRSQ': 4, 'XRLIP': 2, 'XRLIN': 2, 'XRLQP': 2, 'XRLQN': 2,
            'XBRN': 6, 'XBRP': 6}

ROWS = [
    # tails, ABBA over BAAB
    dict(kind='nmos', units=['DUMMY', 'XTLIP1', 'XTLQP1', 'XTLIN1', 'XTLQN1',
                             'XTLQN2', 'XTLIN2', 'XTLQP2', 'XTLIP2', 'DUMMY'],
         top=['vss', 'sip', 'sqp', 'sin', 'sqn'],
         bottom=['iref']),
    dict(kind='nmos', units=['DUMMY', 'XTLQN3', 'XTLIN3', 'XTLQP3', 'XTLIP3',
                             'XTLIP4', 'XTLQP4', 'XTLIN4', 'XTLQN4', 'DUMMY'],
         top=['vss', 'sqn', 'sin', 'sqp', 'sip'],
         bottom=['iref']),

    # input quad, reference diode and current sinks, CMFB pair
    dict(kind='nmos', units=['DUMMY', 'XINIP1', 'XINQP1', 'XININ1', 'XINQN1',
                             'XINQN2', 'XININ2', 'XINQP2', 'XINIP2', 'DUMMY', '|',
                             'XRD1', 'XRD2', 'XRD3', 'XRD4', 'XBS', 'XBCS', 'XBOS', 'XCET', '|',
                             'XCEA', 'XCEB'],
         top=['vss', 'sip iref vbp ctail', 'dip vbpc cda', 'sqp ctl', 'dqp xs', 'sin', 'din', 'sqn',
              'dqn'],
         bottom=['in_ip iref vcm', 'in_qp cm_in', 'in_in', 'in_qn']),

    # split diodes with low-pass and high-pass copies
    dict(kind='nmos', units=['DUMMY', 'XHNQP1', 'XHNIP1', 'XLPQN1', 'XLPIN1', 'XHNQN1', 'XHNIN1',
                             'XLPQP1', 'XLPIP1', 'XHNQN2', 'XHNIN2', 'XLPQN2', 'XLPIN2',
                             'XSDIP1', 'XSDQP1', 'XSDQN1', 'XSDIN1',
                             'XLPIP2', 'XLPQP2', 'XHNIP2', 'XHNQP2', 'XLPIP3', 'XLPQP3',
                             'XHNIN3', 'XHNQN3', 'XLPIN3', 'XLPQN3', 'XHNIP3', 'XHNQP3', 'DUMMY',
                             '|', 'XSDCIP', 'XSDCQP'],
         top=['vss', 'wqp', 'wip', 'uqn', 'uin', 'wqn', 'win', 'uqp', 'uip', 'zip', 'zqp', 'zqn',
              'zin', 'nip', 'nqp'],
         bottom=['nqp', '', 'nip', '', 'nqn', '', 'nin', '', 'vbnc'],
         wide=True),
    dict(kind='nmos', units=['DUMMY', 'XHNQN4', 'XHNIN4', 'XLPQP4', 'XLPIP4', 'XHNQP4', 'XHNIP4',
                             'XLPQN4', 'XLPIN4', 'XLPQN5', 'XHNQP5', 'XLPIN5', 'XHNIP5',
                             'DUMMY',
                             'XHNIN5', 'XLPIP5', 'XHNQN5', 'XLPQP5', 'XLPIN6', 'XLPQN6',
                             'XHNIP6', 'XHNQP6', 'XLPIP6', 'XLPQP6', 'XHNIN6', 'XHNQN6', 'DUMMY',
                             '|', 'XBCN', 'XBOC'],
         top=['vss', 'wqn zc xs', 'win', 'uqp', 'uip vbpo', 'wqp', 'wip', 'uqn', 'uin', 'vbnc'],
         bottom=['nqn', '', 'nin', '', 'nqp', '', 'nip', '', 'vbnc'],
         wide=True),
    dict(kind='nmos', units=['DUMMY', 'XLPQP7', 'XLPIP7', 'XHNQP7', 'XHNIP7', 'XLPQN7', 'XLPIN7',
                             'XLPQP8', 'XHNQN7', 'XHNIN7', 'XLPIP8', 'XHNIP8', 'XHNQP8',
                             'XSDIN2', 'XSDQN2', 'XSDQP2', 'XSDIP2',
                             'XHNQN8', 'XHNIN8', 'XLPIN8', 'XHNIN9', 'XHNQN9', 'XLPQN8',
                             'XLPIN9', 'XLPQN9', 'XHNIP9', 'XHNQP9', 'XLPIP9', 'XLPQP9', 'DUMMY',
                             '|', 'XSDCIN', 'XSDCQN'],
         top=['vss', 'uqp', 'uip', 'wqp', 'wip', 'uqn', 'uin', 'wqn', 'win', 'zin', 'zqn', 'zqp',
              'zip', 'nin', 'nqn'],
         bottom=['nqp', '', 'nip', '', 'nqn', '', 'nin', '', 'vbnc'],
         wide=True),

    # NMOS cascodes
    dict(kind='nmos', units=['XLPCIP', '|', 'XHNCIP'],
         top=['uip wip', 'out_in', 'out_qn'],
         bottom=['vbnc'],
         wide=True),
    dict(kind='nmos', units=['XLPCIN', '|', 'XHNCIN'],
         top=['uin win', 'out_ip', 'out_qp'],
         bottom=['vbnc'],
         wide=True),
    dict(kind='nmos', units=['XLPCQP', '|', 'XHNCQP'],
         top=['uqp wqp', 'out_qn', 'out_ip'],
         bottom=['vbnc'],
         wide=True),
    dict(kind='nmos', units=['XLPCQN', '|', 'XHNCQN'],
         top=['uqn wqn', 'out_qp', 'out_in'],
         bottom=['vbnc'],
         wide=True),

    # loads, degeneration and bias resistors
    dict(kind='res', units=['DUMMY', 'XRSI.1', 'XRSQ.1', 'XRSQ.2', 'XRSI.2',
                            'XRSQ.3', 'XRSI.3', 'XRSI.4', 'XRSQ.4', 'DUMMY', '|',
                            'DUMMY', 'XRLIP.1', 'XRLQP.1', 'XRLIN.1', 'XRLQN.1',
                            'XRLQN.2', 'XRLIN.2', 'XRLQP.2', 'XRLIP.2', 'DUMMY', '|',
                            'XCRZ', '|',
                            'XBRN.1', 'XBRN.2', 'XBRN.3', 'XBRN.4', 'XBRN.5', 'XBRN.6', '|',
                            'XBRP.1', 'XBRP.2', 'XBRP.3', 'XBRP.4', 'XBRP.5', 'XBRP.6'],
         top=['vss', 'xrsi_1 xrsq_3 xrlip_1 czc xbrn_1 xbrn_3 xbrn_5 xbrp_1 xbrp_3 xbrp_5',
              'xrsq_1 xrsi_3 xrlqp_1', 'xrlin_1', 'xrlqn_1'],
         bottom=['vss', 'sip out_ip cm_in', 'sqp out_qp zc xbrp_4 yc',
                 'xrsq_2 out_in xbrn_2 xbrn_4 xbrp_2', 'xrsi_2 out_qn', 'sin cm_sense', 'sqn',
                 'vdd']),

    # output sources, PMOS references, CMFB loads
    dict(kind='pmos', units=['XOFIP', 'XOGIP', 'XOFQP', 'XOGQP', 'XOFIN', 'XOGIN', 'XOFQN', 'XOGQN',
                             '|', 'XBP', 'XBCP', 'XBOD', 'XCLA', 'XCLB'],
         top=['vdd', 'fip xo', 'gip', 'fqp cda', 'gqp', 'fin', 'gin', 'fqn', 'gqn', 'vbp',
              'vbnc', 'ctl'],
         bottom=['vbpo cda', 'ctl', 'vbp']),

    # input diodes with split and high-pass copies, PMOS cascodes at the right
    dict(kind='pmos', units=['DUMMY', 'XHPIN1', 'XDIQN1', 'XHPIP1', 'XDIQP1', 'XHPQN1', 'XDIIN1',
                             'XHPQP1', 'XDIIP1', 'XHPQN2', 'XHPIN2', 'DUMMY', 'XHPIP2', 'XHPQP2',
                             'XDIIP2', 'XHPQP3', 'XDIIN2', 'XHPQN3', 'XDIQP2', 'XHPIP3', 'XDIQN2',
                             'XHPIN3', 'DUMMY', '|',
                             'XDICIP', 'XDICQP', 'XDICIN', 'XDICQN', '|',
                             'XSCCIP', 'XSCCQP', 'XSCCIN', 'XSCCQN', '|', 'XBCQ', 'XBODC'],
         top=['vdd', 'vin yc', 'xqn xo', 'vip vbpc', 'xqp', 'vqn vbpo', 'xin', 'vqp', 'xip',
              'dip', 'dqp', 'din', 'dqn', 'yip', 'nip', 'yqp', 'nqp', 'yin', 'nin', 'yqn', 'nqn'],
         bottom=['din vbpc', 'dqn', 'dip', 'dqp'],
         wide=True),
    dict(kind='pmos', units=['DUMMY', 'XSCQN', 'XHPIN4', 'XDIQP3', 'XHPIP4', 'XSCIN', 'XHPQN4',
                             'XDIIP3', 'XHPQP4', 'XHPQP5', 'XHPIN5', 'DUMMY', 'XHPIP5', 'XHPQP6',
                             'XHPQN5', 'XSCIP', 'XHPQN6', 'XDIIN3', 'XHPIP6', 'XSCQP', 'XHPIN6',
                             'XDIQN3', 'DUMMY', '|',
                             'XHPCIP', 'XHPCQP', 'XHPCIN', 'XHPCQN'],
         top=['vdd', 'yqn', 'vin', 'xqp', 'vip', 'yin', 'vqn', 'xip', 'vqp', 'yip', 'xin', 'yqp',
              'xqn', 'out_qn', 'out_ip', 'out_qp', 'out_in'],
         bottom=['dqn vbpc', 'din', 'dqp', 'dip'],
         wide=True),
    dict(kind='pmos', units=['DUMMY', 'XDIIP4', 'XHPQP7', 'XDIIN4', 'XHPQN7', 'XDIQP4', 'XHPIP7',
                             'XDIQN4', 'XHPIN7', 'XHPIP8', 'XHPQN8', 'DUMMY', 'XHPQP8', 'XHPIN8',
                             'XHPIN9', 'XDIQN5', 'XHPIP9', 'XDIQP5', 'XHPQN9', 'XDIIN5', 'XHPQP9',
                             'XDIIP5', 'DUMMY', '|',
                             'XOFCIP', 'XOGCIP', 'XOFCQP', 'XOGCQP', 'XOFCIN', 'XOGCIN',
                             'XOFCQN', 'XOGCQN'],
         top=['vdd', 'xip', 'vqp', 'xin', 'vqn', 'xqp', 'vip', 'xqn', 'vin', 'fip', 'out_ip',
              'gip', 'fqp', 'out_qp', 'gqp', 'fin', 'out_in', 'gin', 'fqn', 'out_qn', 'gqn'],
         bottom=['dip vbpc', 'dqp', 'din', 'dqn'],
         wide=True),
]

STRAPS = {
    'sip': [-16.8], 'sqp': [-16.1], 'sin': [-14.9], 'sqn': [-14.1], 'iref': [14.3],
    'dip': [-24.2], 'dqp': [-22.6], 'din': [-20.9], 'dqn': [-19.3], 'vbp': [45.4],
    'vbpc': [49.8], 'xs': [53.0], 'cda': [64.1], 'ctl': [30.0], 'cm_in': [47.9], 'wqp': [32.7],
    'wip': [33.3], 'uqn': [-36.0], 'uin': [-35.4], 'wqn': [32.1], 'win': [33.9], 'uqp': [-36.6],
    'uip': [-34.8], 'zip': [34.8], 'zqp': [42.1], 'zqn': [42.7], 'zin': [35.4], 'nip': [4.4],
    'nqp': [6.4], 'nqn': [7.3], 'nin': [5.3], 'vbnc': [30.6], 'zc': [40.4], 'vbpo': [31.4],
    'out_in': [10.1], 'out_qn': [8.0], 'out_ip': [3.7], 'out_qp': [9.0], 'czc': [18.0],
    'yc': [58.0], 'fip': [-16.4], 'gip': [-1.2], 'fqp': [2.6], 'gqp': [20.3], 'fin': [25.9],
    'gin': [41.7], 'fqn': [49.1], 'gqn': [63.2], 'xo': [66.0], 'vin': [11.6], 'xqn': [14.8],
    'vip': [-6.1], 'xqp': [-2.0], 'vqn': [21.1], 'xin': [12.3], 'vqp': [1.6], 'xip': [-5.4],
    'yip': [32.3], 'yqp': [38.6], 'yin': [22.9], 'yqn': [19.7],
}


# LAYOUT

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('ppf_stage3')

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0),
              via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), tm1=(126, 0), nwell=(31, 0),
              m2_text=(10, 25), m2_pin=(10, 2), m3_text=(30, 25), m3_pin=(30, 2))
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, 'SG13_dev', params)
    return pcells[key]


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu,
                   box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in region.each()))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


# UNITS

devices = read_schematic(SCHEMATIC)


class Unit:
    def __init__(self, cell, width, height, top_pins, bottom_pins, gate=None):
        self.cell = cell
        self.width = width
        self.height = height
        self.top_pins = top_pins        # (dx, net) reached from above
        self.bottom_pins = bottom_pins  # (dx, net) reached from below
        self.gate = gate                # poly fingers to join


# Strips alternate source and drain from the left. The PCell leaves the gate fingers
# apart, and a poly bar below the active joins them.
def mos_unit(kind, params, drain, gate, source):
    cell = pcell(kind, w=params['w'], l=params['l'], ng=params['ng'])
    activ = shapes_of(cell, 'activ')[-1]
    strips = sorted({round((x1 + x2) / 2, 3) for x1, y1, x2, y2 in shapes_of(cell, 'm1')})
    fingers = [(x1, x2) for x1, y1, x2, y2 in shapes_of(cell, 'poly')]
    top_pins = [(x, source if index % 2 == 0 else drain) for index, x in enumerate(strips)]
    middle = fingers[len(fingers) // 2]
    return Unit(cell, activ[2], activ[3], top_pins, [((middle[0] + middle[1]) / 2, gate)], fingers)


def resistor_unit(w, l, bottom, top_net):
    cell = pcell('rppd', w=w, l='%gu' % l, b='0')
    width = um(w)
    return Unit(cell, width, l, [(width / 2, top_net)], [(width / 2, bottom)])


def segment_length(name, index):
    total = um(devices[name]['params']['l'])
    count = SEGMENTS[name]
    piece = snap(total / count)
    return piece if index < count else snap(total - piece * (count - 1))


def make_unit(name, rail, like):
    if name == 'DUMMY':
        name, dummy = like, True
    else:
        dummy = False
    base, _, index = name.partition('.')
    device = devices[base]
    params = device['params']
    if device['model'] == 'rppd':
        a, b = device['nodes'][:2]
        if index:
            index = int(index)
            count = SEGMENTS[base]
            nodes = [a] + ['%s_%d' % (base.lower(), k) for k in range(1, count)] + [b]
            low, high = nodes[index - 1], nodes[index]
            if index % 2 == 0:
                low, high = high, low
            length = segment_length(base, index)
        else:
            low, high, length = a, b, um(params['l'])
        if dummy:
            low = high = rail
        return resistor_unit(params['w'], length, low, high)
    drain, gate, source = device['nodes'][:3]
    if dummy:
        drain = gate = source = rail
    kind = 'nmos' if device['model'].endswith('nmos') else 'pmos'
    return mos_unit(kind, params, drain, gate, source)


# ROWS

class Row:
    def __init__(self, spec, index):
        self.index = index
        self.spec = spec
        self.kind = spec['kind']
        self.rail = 'vdd' if self.kind == 'pmos' else 'vss'
        self.with_tap = self.kind != 'res'
        named = [(position, name) for position, name in enumerate(spec['units'])
                 if name not in ('|', 'DUMMY')]
        gap = 1.0 if self.kind == 'res' else UNIT_GAP
        self.units = []
        x = 0.0
        for position, name in enumerate(spec['units']):
            if name == '|':
                x += 2.0
                continue
            like = min(named, key=lambda item: abs(item[0] - position))[1]
            unit = make_unit(name, self.rail, like)
            self.units.append((x, unit))
            x += unit.width + gap
        self.width = x - gap
        self.units = [(snap(x - self.width / 2), unit) for x, unit in self.units]
        self.height = max(unit.height for x, unit in self.units)
        self.pins = {side: [(x + dx, net) for x, unit in self.units
                            for dx, net in getattr(unit, side + '_pins')]
                     for side in ('top', 'bottom')}

    def extent(self):
        return self.units[0][0] - 1.0, self.units[-1][0] + self.units[-1][1].width + 1.0

    def tapped(self, side, net):
        return self.with_tap and side == 'bottom' and net == self.rail

    def place_lanes(self, straps):
        self.lanes = {}
        for side in ('top', 'bottom'):
            self.lanes[side] = [lane.split() for lane in self.spec[side]]  # '' is a spacer
        self.lane_y = {}
        # At 0.25 um the coupling between the copy and split node lanes cost the
        # stage about 2.5 dB of image rejection at its null, so those rows are wider.
        space = WIDE_SPACE if self.spec.get('wide') else LANE_SPACE
        y = self.height + (0.5 if self.kind != 'res' else 0.95)
        for nets in self.lanes['top']:
            width = lane_width(nets)
            for net in nets:
                self.lane_y[('top', net)] = (y + width / 2, width)
            y += width + space
        self.top = y - space
        y = -0.9
        for nets in self.lanes['bottom']:
            width = lane_width(nets)
            for net in nets:
                self.lane_y[('bottom', net)] = (y - width / 2, width)
            y -= width + space
        self.bottom = y + space
        if self.with_tap:
            tap_top = self.bottom - 0.45
            self.tap = (tap_top - 1.0, tap_top)
            self.lane_y[('bottom', self.rail)] = (tap_top - 0.5, POWER_LANE)
            self.bottom = tap_top - 1.0 - (0.3 if self.kind == 'pmos' else 0.1)

    def span(self, side, net, straps):
        group = [other for other in matched(net) if any(pin == other for x, pin in self.pins[side])]
        xs = [x for x, pin in self.pins[side] if pin in group]
        xs += [x for other in group for x in straps.get(other, [])]
        return min(xs) - 0.35, max(xs) + 0.35


# Lanes and straps of the four halves of a signal run over the same length, so that
# their wiring capacitance matches.
MATCHED = [[stem + half for half in ('ip', 'in', 'qp', 'qn')]
           for stem in ('n', 'd', 'x', 'v', 'u', 'w', 's', 'y', 'z', 'f', 'g', 'out_')]


def matched(net):
    for group in MATCHED:
        if net in group:
            return group
    return [net]


def lane_width(nets):
    return POWER_LANE if any(net in RAILS for net in nets) else LANE


rows = [Row(spec, index) for index, spec in enumerate(ROWS)]


# STRAPS AND ROW STACK

half = max(row.width for row in rows) / 2
POWER = {'vss': [-half + 0.5, -half / 3, half / 3 + 1.5],
         'vdd': [-half / 3 - 1.5, half / 3, half - 0.5]}
straps = dict(STRAPS)
for net, xs in POWER.items():
    straps[net] = [snap(x) for x in xs]

for row in rows:
    row.place_lanes(straps)

y = 0.0
previous = None
for row in rows:
    gap = ROW_GAP
    if previous is not None and previous.kind != row.kind and 'pmos' in (previous.kind, row.kind):
        gap = WELL_GAP
    row.y = snap(y + gap - row.bottom if previous is not None else -row.bottom)
    y = row.y + row.top
    previous = row
block_top = y


# DEVICES, TAPS AND PIN WIRING

lane_vias = {}


def via1(x, y):
    square('via1', x, y, 0.19)


def via2(x, y):
    square('via2', x, y, 0.19)


for row in rows:
    for x, unit in row.units:
        place(unit.cell, x, row.y)
        if unit.gate:
            left, right = unit.gate[0][0], unit.gate[-1][1]
            rect('poly', x + left, row.y - 0.64, x + right, row.y - 0.18)
            rect('m1', x + left, row.y - 0.54, x + right, row.y - 0.28)
            for x1, x2 in unit.gate:
                square('cont', x + (x1 + x2) / 2, row.y - 0.41, 0.16)
    for side in ('top', 'bottom'):
        for x, net in row.pins[side]:
            lane_y, width = row.lane_y[(side, net)]
            if side == 'top':
                unit_top = max(u.height for ux, u in row.units if ux <= x <= ux + u.width)
                start = unit_top + (0.3 if row.kind == 'res' else -0.1)
                rect('m1', x - 0.105, row.y + start, x + 0.105, row.y + lane_y + 0.145)
            elif row.tapped(side, net):
                # dummy gates land on the tap's Metal1, clear of the tap's own vias
                rect('m1', x - 0.13, row.y - 0.5, x + 0.13, row.y + row.tap[1] - 0.3)
                continue
            else:
                start = -0.3 if row.kind == 'res' else -0.5
                rect('m1', x - 0.13, row.y + start, x + 0.13, row.y + lane_y - 0.145)
            via1(x, row.y + lane_y)
            lane_vias.setdefault((row.index, side, net), []).append(x)
    if row.with_tap:
        left, right = row.extent()
        tap_bottom, tap_top = row.tap
        name = 'ntap1' if row.kind == 'pmos' else 'ptap1'
        place(pcell(name, w='%gu' % snap(right - left), l='1u'), left, row.y + tap_bottom)
        x = left + 0.6
        while x < right - 0.6:
            via1(x, row.y + tap_bottom + 0.5)
            lane_vias.setdefault((row.index, 'bottom', row.rail), []).append(x)
            x += 1.5
        if row.kind == 'pmos':
            rect('nwell', left - 0.5, row.y + tap_bottom - 0.5,
                 right + 0.5, row.y + row.height + 0.4)


# SPLIT CAPACITOR ARRAY
# The four capacitors sit in a Latin square inside a ring of dummy units, so each has
# one unit in every row and column. Each unit's top plate leaves east on an equal
# TopMetal1 tab, drops to an M5 bar and an M4 strap in the gap, and the straps run
# south to four M5 buses of equal length. The strap order turns by one place from
# gap to gap, so every capacitor sees each bar length once.

CAP_NETS = {'ip': 'nip', 'in': 'nin', 'qp': 'nqp', 'qn': 'nqn'}
CAP_SQUARE = [['ip', 'in', 'qp', 'qn'],
              ['qp', 'qn', 'ip', 'in'],
              ['in', 'ip', 'qn', 'qp'],
              ['qn', 'qp', 'in', 'ip']]
STRAP_ORDER = ['ip', 'in', 'qp', 'qn']
CAP_GAP = 4.8          # between bottom plates of neighbouring columns
CAP_STRAP_PITCH = 1.0
RING = 1               # dummy units around the square

drops = []             # (net, x, y) where a strap meets Metal4


def via(name, x, y):
    square(name, x, y, 0.42 if name == 'topvia1' else 0.19)


def top_plate_tab(unit_x, unit_y, side, floating):
    """Tab from a cmim top plate east to an M5 island; returns the island's centre."""
    mid = unit_y + side / 2
    edge = unit_x + side + 0.6
    tv_x = edge + 0.61
    rect('tm1', unit_x + side - 1.0, mid - 0.82, tv_x + 0.63, mid + 0.82)
    via('topvia1', tv_x, mid)
    if floating:
        rect('m5', edge + 0.3, mid - 0.31, tv_x + 0.31, mid + 0.31)
    else:
        rect('m5', edge - 0.1, mid - 0.31, tv_x + 0.31, mid + 0.31)
    return edge, mid


def capacitor_array(x0, y0):
    side = CAP_UNIT
    size = len(CAP_SQUARE) + 2 * RING
    pitch_x = side + 1.2 + CAP_GAP
    pitch_y = side + 1.8  # top plates 1.64 um apart, Metal5 filled between the rows
    unit = pcell('cmim', w='%gu' % side, l='%gu' % side)
    bus_y = {net: y0 - 1.0 - 1.8 * k for k, net in enumerate(STRAP_ORDER)}
    strap_bottom = min(bus_y.values()) - 0.35
    for row in range(size):
        for column in range(size):
            unit_x = x0 + 0.6 + column * pitch_x
            unit_y = y0 + 0.6 + row * pitch_y
            place(unit, unit_x, unit_y)
            if row:
                rect('m5', unit_x - 0.6, unit_y - 1.2, unit_x + side + 0.6, unit_y - 0.6)
            inner = RING <= row < size - RING and RING <= column < size - RING
            edge, mid = top_plate_tab(unit_x, unit_y, side, inner)
            if not inner:
                continue
            gap = column - RING
            cap = CAP_SQUARE[row - RING][gap]
            offset = (STRAP_ORDER.index(cap) + gap) % len(STRAP_ORDER)
            strap_x = edge + 1.2 + CAP_STRAP_PITCH * offset
            rect('m5', edge + 0.3, mid - 0.31, strap_x + 0.2, mid + 0.31)
            via('via4', strap_x, mid)
            rect('m4', strap_x - 0.15, strap_bottom, strap_x + 0.15, mid + 0.25)
            via('via4', strap_x, bus_y[cap])
    right = x0 + size * pitch_x
    for cap, y in bus_y.items():
        rect('m5', x0, y - 0.25, right, y + 0.25)
    top = y0 + size * pitch_y
    rect('m5', x0, top - 0.6, right, top + 1.0)
    return bus_y, (x0, right), top + 0.45


def cmfb_capacitor(x0, y0):
    side = CMFB_CAP
    place(pcell('cmim', w='%gu' % side, l='%gu' % side), x0 + 0.6, y0 + 0.6)
    return top_plate_tab(x0 + 0.6, y0 + 0.6, side, True)


def drop(net, x, y, top='m4'):
    """Stack from M5 (or M4) down to the M3 strap of a net at x."""
    if top == 'm5':
        via('via4', x, y)
    rect('m4', x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    via('via3', x, y)
    drops.append((net, x, y))


array_size = len(CAP_SQUARE) + 2 * RING
array_x = -array_size / 2 * (CAP_UNIT + 1.2 + CAP_GAP)
array_y = snap(block_top - array_size * (CAP_UNIT + 1.8) - 1.5)
bus_y, (array_left, array_right), north_y = capacitor_array(array_x, array_y)
for cap, net in CAP_NETS.items():
    drop(net, straps[net][0], bus_y[cap], 'm5')
for x in straps['vss']:
    if array_left < x < array_right:
        drop('vss', x, north_y, 'm5')



# CMFB CAPACITOR
# It lies over the lower rows. Its bottom plate reaches the leftmost vss strap through
# a ladder of Metal4 bars.

cmfb_x = -half + 1.5
cmfb_y = 2.0
edge, mid = cmfb_capacitor(cmfb_x, cmfb_y)
rect('m5', edge + 0.3, mid - 0.31, edge + 1.5, mid + 0.31)
via('via4', edge + 1.3, mid)
drop('czc', straps['czc'][0], mid)
rect('m4', edge + 1.1, mid - 0.25, straps['czc'][0], mid + 0.25)
for k in range(8):
    y = cmfb_y + 4 + 7.5 * k
    via('via4', cmfb_x + 0.3, y)
    rect('m4', straps['vss'][0] - 0.25, y - 0.25, cmfb_x + 0.5, y + 0.25)
    via('via3', straps['vss'][0], y)


# LANES AND STRAPS

strap_span = {}
for row in rows:
    for (side, net), (lane_y, width) in row.lane_y.items():
        for x in straps.get(net, []):
            low, high = strap_span.get((net, x), (1e9, -1e9))
            strap_span[(net, x)] = (min(low, row.y + lane_y), max(high, row.y + lane_y))
            lane_vias.setdefault((row.index, side, net), []).append(x)
            if net in RAILS:
                for dx in (-0.25, 0.25):
                    via2(x + dx, row.y + lane_y)
            else:
                via2(x, row.y + lane_y)
for net, x, y in drops:
    low, high = strap_span[(net, x)]
    strap_span[(net, x)] = (min(low, y), max(high, y))

drawn = {}
overlaps = []
for row in rows:
    for (side, net), (lane_y, width) in row.lane_y.items():
        if not lane_vias.get((row.index, side, net)):
            continue
        if net in RAILS:
            xs = lane_vias[(row.index, side, net)]
            low, high = min(xs) - 0.35, max(xs) + 0.35
        else:
            low, high = row.span(side, net, straps)
        if high - low < 0.8:
            low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
        # shared lanes must not touch, or two nets short here
        for other, other_low, other_high in drawn.get((row.index, lane_y), []):
            if low < other_high + 0.3 and high > other_low - 0.3:
                overlaps.append('row %d: %s and %s' % (row.index, net, other))
        drawn.setdefault((row.index, lane_y), []).append((net, low, high))
        rect('m2', low, row.y + lane_y - width / 2, high, row.y + lane_y + width / 2)

if overlaps:
    raise RuntimeError('lanes overlap in ' + ', '.join(overlaps))

for (net, x), (low, high) in list(strap_span.items()):
    group = [span for (other, other_x), span in strap_span.items() if other in matched(net)]
    strap_span[(net, x)] = (min(a for a, b in group), max(b for a, b in group))
for (net, x), (low, high) in strap_span.items():
    width = POWER_STRAP if net in RAILS else STRAP
    rect('m3', x - width / 2, low - 0.35, x + width / 2, high + 0.35)


# PORTS

PORTS = ['vdd', 'vss', 'in_ip', 'in_in', 'in_qp', 'in_qn', 'out_ip', 'out_in', 'out_qp', 'out_qn',
         'vcm', 'iref', 'cm_sense', 'cm_in']
lane_places = {}
for row in rows:
    for (side, net), (lane_y, width) in row.lane_y.items():
        xs = lane_vias.get((row.index, side, net))
        if xs and net not in lane_places:
            lane_places[net] = (snap(min(xs)), snap(row.y + lane_y))

for net in PORTS:
    spans = [(x, low, high) for (name, x), (low, high) in strap_span.items() if name == net]
    if spans:
        x, low, high = spans[0]
        x, y, pin, text = snap(x), snap((low + high) / 2), 'm3_pin', 'm3_text'
    else:
        (x, y), pin, text = lane_places[net], 'm2_pin', 'm2_text'
    square(pin, x, y, 0.2)
    top.shapes(layer[text]).insert(db.DText(net, db.DTrans(x, y)))

box = top.dbbox()
print('ppf_stage3 %.1f x %.1f um' % (box.width(), box.height()))
layout.write(GDS)
