import klayout.db as db

GRID = 0.005
UNIT_GAP = 0.7     # between units of a row
RES_GAP = 1.0
ROW_GAP = 0.6
WELL_GAP = 2.0     # between an NMOS row and the NWell of a PMOS row
LANE = 0.2         # signal lane width, M2
POWER_LANE = 0.6
LANE_SPACE = 0.25
WIDE_SPACE = 0.45  # rows with wide=True, see Row.place_lanes
STRAP = 0.3        # signal strap width, M3
VIA_PITCH = 0.48
RAILS = ('vdd', 'vss')

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0),
              via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), tm1=(126, 0), nwell=(31, 0),
              m2_text=(10, 25), m2_pin=(10, 2), m3_text=(30, 25), m3_pin=(30, 2))


# SCHEMATIC

def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split(';')[0].split('$')[0].strip()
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


class Unit:
    def __init__(self, cell, width, height, top_pins, bottom_pins, gate=None):
        self.cell = cell
        self.width = width
        self.height = height
        self.top_pins = top_pins        # (dx, net) reached from above
        self.bottom_pins = bottom_pins  # (dx, net) reached from below
        self.gate = gate                # poly fingers to join


# BLOCK
# Rows run bottom to top. DUMMY takes the size of its nearest named neighbour. A resistor
# split into series segments is named X.1, X.2, ... In a joined resistor row a unit is turned
# over when that puts the net it shares with its left neighbour on the same side, so a string
# of units meets head to head.

class Block:
    def __init__(self, name, schematic, segments=None, matched=(), power_strap=1.0,
                 wide_lanes=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}
        self.devices = read_schematic(schematic)
        self.segments = segments or {}
        self.matched_groups = matched
        self.power_strap = power_strap
        self.wide_lanes = wide_lanes or {}  # net: lane width, for nets that carry current
        self.lane_vias = {}
        self.drops = []  # (net, x, y) where a strap meets Metal4

    # SHAPES

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                                         snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y):
        self.square(name, x, y, 0.42 if name == 'topvia1' else 0.19)

    def via_grid(self, name, x, y, width, height):
        """As many vias as fit a width by height box centred at x, y."""
        columns = max(1, int((width - 0.3) / VIA_PITCH) + 1)
        rows = max(1, int((height - 0.3) / VIA_PITCH) + 1)
        for column in range(columns):
            for row in range(rows):
                self.via(name, x + (column - (columns - 1) / 2) * VIA_PITCH,
                         y + (row - (rows - 1) / 2) * VIA_PITCH)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.pcells[key]

    def shapes_of(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
        dbu = self.layout.dbu
        return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                      for box in (polygon.bbox() for polygon in region.each()))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def drop(self, net, x, y, top='m4'):
        """Stack from M5 (or M4) down to the M3 strap of a net at x."""
        if top == 'm5':
            self.via('via4', x, y)
        self.rect('m4', x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.via('via3', x, y)
        self.drops.append((net, x, y))

    # UNITS

    # Strips alternate source and drain from the left. The PCell leaves the gate fingers
    # apart, and a poly bar below the active joins them.
    def mos_unit(self, kind, params, drain, gate, source):
        cell = self.pcell(kind, w=params['w'], l=params['l'], ng=params.get('ng', '1'))
        activ = self.shapes_of(cell, 'activ')[-1]
        strips = sorted({round((x1 + x2) / 2, 3) for x1, y1, x2, y2 in self.shapes_of(cell, 'm1')})
        fingers = [(x1, x2) for x1, y1, x2, y2 in self.shapes_of(cell, 'poly')]
        top_pins = [(x, source if index % 2 == 0 else drain) for index, x in enumerate(strips)]
        middle = fingers[len(fingers) // 2]
        return Unit(cell, activ[2], activ[3], top_pins, [((middle[0] + middle[1]) / 2, gate)],
                    fingers)

    def resistor_unit(self, w, l, bottom, top_net):
        cell = self.pcell('rppd', w=w, l='%gu' % l, b='0')
        width = um(w)
        return Unit(cell, width, l, [(width / 2, top_net)], [(width / 2, bottom)])

    def segment_length(self, name, index):
        total = um(self.devices[name]['params']['l'])
        count = self.segments[name]
        piece = snap(total / count)
        return piece if index < count else snap(total - piece * (count - 1))

    def make_unit(self, name, rail, like, previous=None):
        if name == 'DUMMY':
            name, dummy = like, True
        else:
            dummy = False
        turned = name.endswith('~')  # a resistor drawn with its second node at the bottom
        base, _, index = name.rstrip('~').partition('.')
        device = self.devices[base]
        params = device['params']
        if device['model'] == 'rppd':
            a, b = device['nodes'][:2]
            if index:
                index = int(index)
                count = self.segments[base]
                nodes = [a] + ['%s_%d' % (base.lower(), k) for k in range(1, count)] + [b]
                low, high = nodes[index - 1], nodes[index]
                if index % 2 == 0:
                    low, high = high, low
                length = self.segment_length(base, index)
            else:
                low, high, length = a, b, um(params['l'])
            if turned:
                low, high = high, low
            if dummy:
                low = high = rail
            elif previous and (low == previous.top_pins[0][1] or high == previous.bottom_pins[0][1]):
                low, high = high, low
            return self.resistor_unit(params['w'], length, low, high)
        drain, gate, source = device['nodes'][:3]
        if dummy:
            drain = gate = source = rail
        kind = 'nmos' if device['model'].endswith('nmos') else 'pmos'
        return self.mos_unit(kind, params, drain, gate, source)

    def lane_width(self, nets):
        if any(net in RAILS for net in nets):
            return POWER_LANE
        return max([LANE] + [self.wide_lanes.get(net, LANE) for net in nets])

    def strap_width(self, net):
        if net in RAILS:
            return self.power_strap
        return self.wide_lanes.get(net, STRAP)

    def matched(self, net):
        for group in self.matched_groups:
            if net in group:
                return group
        return [net]

    # ROWS AND STACK

    def add_rows(self, specs):
        self.rows = [Row(self, spec, index) for index, spec in enumerate(specs)]
        return self.rows

    def stack(self, straps):
        """Lanes of every row, rows stacked bottom to top; returns the block's top."""
        self.straps = straps
        for row in self.rows:
            row.place_lanes()
        y = 0.0
        previous = None
        for row in self.rows:
            gap = ROW_GAP
            if previous is not None and previous.kind != row.kind and 'pmos' in (previous.kind,
                                                                                 row.kind):
                gap = WELL_GAP
            row.y = snap(y + gap - row.bottom if previous is not None else -row.bottom)
            y = row.y + row.top
            previous = row
        return y

    # DEVICES, TAPS AND PIN WIRING

    def draw_rows(self):
        lane_vias = self.lane_vias
        for row in self.rows:
            for x, unit in row.units:
                self.place(unit.cell, x, row.y)
                if unit.gate:
                    # fingers narrower than a contact and its enclosure get a wider bar
                    pad = max(0.0, (0.3 - (unit.gate[0][1] - unit.gate[0][0])) / 2)
                    left, right = unit.gate[0][0] - pad, unit.gate[-1][1] + pad
                    self.rect('poly', x + left, row.y - 0.64, x + right, row.y - 0.18)
                    self.rect('m1', x + left, row.y - 0.54, x + right, row.y - 0.28)
                    for x1, x2 in unit.gate:
                        self.square('cont', x + (x1 + x2) / 2, row.y - 0.41, 0.16)
            for side, net, left, right in row.bridges:
                (x1, unit1), (x2, unit2) = row.units[left], row.units[right]
                head = -0.13 if side == 'bottom' else unit1.height + 0.13
                if side == 'top' and unit1.height != unit2.height:
                    raise RuntimeError('row %d: %s joins heads at two heights' % (row.index, net))
                outer = head - 0.62 if side == 'bottom' else head + 0.62
                self.rect('m1', x1 + 0.02, row.y + head, x2 + unit2.width - 0.02, row.y + outer)
            bridged = {(side, net) for side, net, left, right in row.bridges}
            for side in ('top', 'bottom'):
                for x, net in row.pins[side]:
                    if (side, net) in bridged and (side, net) not in row.lane_y:
                        continue
                    lane_y, width = row.lane_y[(side, net)]
                    reach = row.reach.get((side, x))
                    if reach:
                        # a resistor head that carries current drops on a row of vias
                        unit_top = row.height if side == 'top' else 0.0
                        start = unit_top + 0.13 if side == 'top' else -0.13
                        self.rect('m1', x - reach, row.y + start, x + reach,
                                  row.y + lane_y + (0.145 if side == 'top' else -0.145))
                        self.via_grid('via1', x, row.y + lane_y, 2 * reach, 0.19)
                        lane_vias.setdefault((row.index, side, net), []).append(x)
                        continue
                    if side == 'top':
                        unit_top = max(u.height for ux, u in row.units if ux <= x <= ux + u.width)
                        start = unit_top + (0.3 if row.kind == 'res' else -0.1)
                        self.rect('m1', x - 0.105, row.y + start, x + 0.105,
                                  row.y + lane_y + 0.145)
                    elif row.tapped(side, net):
                        # dummy gates land on the tap's Metal1, clear of the tap's own vias
                        self.rect('m1', x - 0.13, row.y - 0.5, x + 0.13, row.y + row.tap[1] - 0.3)
                        continue
                    else:
                        start = -0.3 if row.kind == 'res' else -0.5
                        self.rect('m1', x - 0.13, row.y + start, x + 0.13, row.y + lane_y - 0.145)
                    self.via('via1', x, row.y + lane_y)
                    lane_vias.setdefault((row.index, side, net), []).append(x)
            if row.with_tap:
                left, right = row.extent()
                tap_bottom, tap_top = row.tap
                name = 'ntap1' if row.kind == 'pmos' else 'ptap1'
                self.place(self.pcell(name, w='%gu' % snap(right - left), l='1u'), left,
                           row.y + tap_bottom)
                x = left + 0.6
                while x < right - 0.6:
                    self.via('via1', x, row.y + tap_bottom + 0.5)
                    lane_vias.setdefault((row.index, 'bottom', row.rail), []).append(x)
                    x += 1.5
                if row.kind == 'pmos':
                    self.rect('nwell', left - 0.5, row.y + tap_bottom - 0.5,
                              right + 0.5, row.y + row.height + 0.4)

    # LANES AND STRAPS

    def draw_lanes(self):
        lane_vias = self.lane_vias
        strap_span = {}
        for row in self.rows:
            for (side, net), (lane_y, width) in row.lane_y.items():
                for x in self.straps.get(net, []):
                    low, high = strap_span.get((net, x), (1e9, -1e9))
                    strap_span[(net, x)] = (min(low, row.y + lane_y), max(high, row.y + lane_y))
                    lane_vias.setdefault((row.index, side, net), []).append(x)
                    if net in RAILS:
                        for dx in (-0.25, 0.25):
                            self.via('via2', x + dx, row.y + lane_y)
                    elif net in self.wide_lanes:
                        self.via_grid('via2', x, row.y + lane_y, self.strap_width(net),
                                      min(width, self.strap_width(net)))
                    else:
                        self.via('via2', x, row.y + lane_y)
        for net, x, y in self.drops:
            low, high = strap_span[(net, x)]
            strap_span[(net, x)] = (min(low, y), max(high, y))

        drawn = {}
        overlaps = []
        for row in self.rows:
            for (side, net), (lane_y, width) in row.lane_y.items():
                if not lane_vias.get((row.index, side, net)):
                    continue
                if net in RAILS:
                    xs = lane_vias[(row.index, side, net)]
                    low, high = min(xs) - 0.35, max(xs) + 0.35
                else:
                    low, high = row.span(side, net)
                if high - low < 0.8:
                    low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
                # shared lanes must not touch, or two nets short here
                for other, other_low, other_high in drawn.get((row.index, lane_y), []):
                    if low < other_high + 0.3 and high > other_low - 0.3:
                        overlaps.append('row %d: %s and %s' % (row.index, net, other))
                drawn.setdefault((row.index, lane_y), []).append((net, low, high))
                self.rect('m2', low, row.y + lane_y - width / 2, high, row.y + lane_y + width / 2)
        if overlaps:
            raise RuntimeError('lanes overlap in ' + ', '.join(overlaps))

        for (net, x), (low, high) in list(strap_span.items()):
            group = [span for (other, other_x), span in strap_span.items()
                     if other in self.matched(net)]
            strap_span[(net, x)] = (min(a for a, b in group), max(b for a, b in group))
        for (net, x), (low, high) in strap_span.items():
            width = self.strap_width(net)
            end = max(0.35, self.wide_lanes.get(net, 0) / 2)
            self.rect('m3', x - width / 2, low - end, x + width / 2, high + end)
        self.strap_span = strap_span

    # PORTS

    def label_ports(self, ports):
        lane_places = {}
        for row in self.rows:
            for (side, net), (lane_y, width) in row.lane_y.items():
                xs = self.lane_vias.get((row.index, side, net))
                if xs and net not in lane_places:
                    lane_places[net] = (snap(min(xs)), snap(row.y + lane_y))
        for net in ports:
            spans = [(x, low, high) for (name, x), (low, high) in self.strap_span.items()
                     if name == net]
            if spans:
                x, low, high = spans[0]
                x, y, pin, text = snap(x), snap((low + high) / 2), 'm3_pin', 'm3_text'
            else:
                (x, y), pin, text = lane_places[net], 'm2_pin', 'm2_text'
            self.square(pin, x, y, 0.2)
            self.top.shapes(self.layer[text]).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, path):
        box = self.top.dbbox()
        print('%s %.1f x %.1f um' % (self.name, box.width(), box.height()))
        self.layout.write(path)


class Row:
    def __init__(self, block, spec, index):
        self.block = block
        self.index = index
        self.spec = spec
        self.kind = spec['kind']
        self.rail = 'vdd' if self.kind == 'pmos' else 'vss'
        self.with_tap = self.kind != 'res'
        named = [(position, name) for position, name in enumerate(spec['units'])
                 if name != 'DUMMY' and not name.startswith('|')]
        gap = RES_GAP if self.kind == 'res' else UNIT_GAP
        self.units = []
        x = 0.0
        previous = None
        neighbours = []
        for position, name in enumerate(spec['units']):
            if name.startswith('|'):
                x += float(name[1:] or 2.0)  # '|' is a 2 um gap, '|12' a 12 um one
                previous = None
                continue
            like = min(named, key=lambda item: abs(item[0] - position))[1]
            unit = block.make_unit(name, self.rail, like, previous if spec.get('joined') else None)
            if previous is not None:
                neighbours.append((len(self.units) - 1, len(self.units)))
            self.units.append((x, unit))
            previous = unit if name != 'DUMMY' else None
            x += unit.width + gap
        self.width = x - gap
        shift = spec.get('shift', 0.0)  # off the block's centre line
        self.units = [(snap(x - self.width / 2 + shift), unit) for x, unit in self.units]
        self.height = max(unit.height for x, unit in self.units)
        # In a joined row, neighbouring resistor units that share a net meet head to head on
        # Metal1.
        self.bridges = []
        if spec.get('joined'):
            for left, right in neighbours:
                for side in ('top', 'bottom'):
                    net = getattr(self.units[left][1], side + '_pins')[0][1]
                    if net == getattr(self.units[right][1], side + '_pins')[0][1]:
                        self.bridges.append((side, net, left, right))
        self.pins = {side: [(x + dx, net) for x, unit in self.units
                            for dx, net in getattr(unit, side + '_pins')]
                     for side in ('top', 'bottom')}
        self.reach = {}  # half width of a resistor pin that lands on a row of vias
        if self.kind == 'res':
            for x, unit in self.units:
                for side in ('top', 'bottom'):
                    dx, net = getattr(unit, side + '_pins')[0]
                    if net in block.wide_lanes:
                        self.reach[(side, x + dx)] = unit.width / 2 - 0.02

    def extent(self):
        return self.units[0][0] - 1.0, self.units[-1][0] + self.units[-1][1].width + 1.0

    def tapped(self, side, net):
        return self.with_tap and side == 'bottom' and net == self.rail

    def place_lanes(self):
        self.lanes = {}
        for side in ('top', 'bottom'):
            self.lanes[side] = [lane.split() for lane in self.spec[side]]  # '' is a spacer
        self.lane_y = {}
        # At 0.25 um the coupling between stage 3's copy and split node lanes cost it about
        # 2.5 dB of image rejection at its null, so those rows are wider.
        space = WIDE_SPACE if self.spec.get('wide') else LANE_SPACE
        y = self.height + (0.5 if self.kind != 'res' else 0.95)
        for nets in self.lanes['top']:
            width = self.block.lane_width(nets)
            for net in nets:
                self.lane_y[('top', net)] = (y + width / 2, width)
            y += width + space
        self.top = y - space
        y = -0.9
        for nets in self.lanes['bottom']:
            width = self.block.lane_width(nets)
            for net in nets:
                self.lane_y[('bottom', net)] = (y - width / 2, width)
            y -= width + space
        self.bottom = y + space
        if self.with_tap:
            tap_top = self.bottom - 0.45
            self.tap = (tap_top - 1.0, tap_top)
            self.lane_y[('bottom', self.rail)] = (tap_top - 0.5, POWER_LANE)
            self.bottom = tap_top - 1.0 - (0.3 if self.kind == 'pmos' else 0.1)

    def span(self, side, net):
        straps = self.block.straps
        group = [other for other in self.block.matched(net)
                 if any(pin == other for x, pin in self.pins[side])]
        pins = [(x, self.reach.get((side, x), 0.0)) for x, pin in self.pins[side] if pin in group]
        pins += [(x, self.block.wide_lanes.get(other, 0.0) / 2) for other in group
                 for x in straps.get(other, [])]
        return (min(x - reach for x, reach in pins) - 0.35,
                max(x + reach for x, reach in pins) + 0.35)
