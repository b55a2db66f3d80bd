import sys

import klayout.db as db

sys.path.insert(0, 'layout')

from placement import VIA_PITCH, Block, snap  # noqa: E402

SCHEMATIC = 'cells/ppf_bias.spice'
GDS = 'build/gds/ppf_bias.gds'  # doc/layout_plots.py draws the PNG from it


# PLACEMENT ORDER
# Rows run bottom to top. The core's mirror units are in common centroid about the row's
# middle, the trim string runs from its top (trim_top, left) to its foot (right) above its switches.

CORE = -45.0  # centre of the core's rows, towards the base resistor

SEGMENTS = {'XRZ': 2}

TRIM_STRING = (['XRT4' + letter for letter in 'ABCDEFGHIJKLMNOP']
               + ['XRT3' + letter for letter in 'ABCDEFGH']
               + ['XRT2' + letter for letter in 'ABCD']
               + ['XRT1A', 'XRT1B', 'XRT0', 'XRF'])

ROWS = [
    # trim switches, each under the middle of the segment that it shorts
    dict(kind='nmos', units=['XMT4', '|57.47', 'XMT3', '|25.94', 'XMT2', '|3.63', 'XMT1', 'XMT0'],
         shift=25.095,
         top=['trim_top', 's3', 's2', 's1', 's0', 'foot'],
         bottom=['trim4 trim3 trim2 trim1 trim0']),

    # trim string, one row of units between dummies
    dict(kind='res', units=['DUMMY'] + TRIM_STRING + ['DUMMY'], joined=True, shift=3.0,
         top=['foot', 'vss'],
         bottom=['trim_top s3 s2 s1 s0', 'vss']),

    # base resistor, one unit, so that the string's taps stay short, and the follower's load
    # beside it in two segments
    # Each extra pair of heads would add its contact resistance to R_bias. XRZ is halved to fit
    # under the base resistor's height; its extra pair adds about 70 ohm to 12.5 kohm.
    dict(kind='res', units=['DUMMY', 'XR~', 'DUMMY', 'XRZ.1~', 'XRZ.2', 'DUMMY'], joined=True,
         shift=-74.5,
         top=['resistor', 'zc', 'vss'],
         bottom=['trim_top', 'vss']),

    # gm units and the core diode, W W D W W D W W about the row's middle, with XMN12 at the right
    # and a second dummy in its place at the left
    dict(kind='nmos', units=['DUMMY', 'DUMMY', 'XMN2', 'XMN3', 'XMN10', 'XMN4', 'XMN5', 'XMN11',
                             'XMN6', 'XMN7', 'XMN12', 'DUMMY'],
         shift=CORE,
         top=['vss', 'resistor', 'wide', 'nbias', 'pcas'],
         bottom=['nbias']),

    # NMOS cascode and its bias, start-up pull-down and injector, the cascode bias's follower at
    # the right, mode switches at the left under their PMOS partners
    # The gaps and the shift hold the mode switches under their partners and the other devices
    # next to their straps.
    dict(kind='nmos', units=['XMS1', '|3.01', 'XMS6', '|1.92', 'XMS3', '|6.29', 'XMN13', '|8.02',
                             'XMN1', '|4.96', 'XMN15', 'XMN16', '|2', 'XMFL'], shift=CORE + 10.62,
         top=['vss', 'vdd', 'zc mode_n gate3m gate1m', 'wide', 'ncas', 'start', 'pbias', 'nbias',
              'pcas'],
         bottom=['mode ncas nbias', 'mode_n start']),

    # PMOS cascodes and their bias, start-up pull-up apart at the right, mode switches and
    # inverter apart at the left
    dict(kind='pmos', units=['XMS2', '|1.5', 'XMS8', 'XMS7', '|1.5', 'XMS4', 'XMS5', '|3',
                             'DUMMY', 'XMP13', 'XMP21', 'XMP3', 'XMP16', 'XMP6', 'XMP23', 'XMP19',
                             'DUMMY', '|', 'XMP7', '|8', 'XMP10'], shift=CORE + 20.345,
         top=['vdd', 'top1', 'top_a top1m top3m', 'top2', 'top_b', 'top3', 'iref1', 'pbias',
              'iref2', 'nbias', 'iref3', 'pcas', 'start mode_n gate3m gate1m'],
         bottom=['pcas', 'gate3m', 'vss', 'mode', 'mode_n gate1m']),

    # PMOS mirror units, each output's pair about the cascode bias unit XMP8, the switched units
    # next to the core pairs
    # A unit's w sets its height, not its pitch, so resizing a switched unit or XMP18 leaves the
    # row symmetric and the straps in place.
    dict(kind='pmos', units=['DUMMY', 'XMP11', 'XMP14', 'XMP17', 'XMP20', 'XMP1', 'XMP4', 'XMP8',
                             'XMP5', 'XMP2', 'XMP22', 'XMP18', 'XMP15', 'XMP12', 'DUMMY'],
         shift=CORE,
         top=['vdd', 'top1', 'top2', 'top3', 'top_a', 'top_b', 'ncas top1m top3m'],
         bottom=['pbias']),
]

STRAPS = {
    'resistor': [-78.5], 'trim_top': [-75.5], 'zc': [-54.0], 'ncas': [-52.5], 'top1': [-51.0],
    'top_a': [-48.0], 'top2': [-45.0], 'top_b': [-42.0], 'wide': [-41.0], 'top3': [-39.0],
    'pbias': [-36.0], 'nbias': [-34.5], 'pcas': [-31.0], 'start': [-26.5], 's3': [3.0],
    's2': [43.0], 's1': [63.0], 's0': [73.0], 'foot': [78.0],
    'top1m': [-56.0], 'top3m': [-33.0], 'gate1m': [-58.6], 'gate3m': [-65.1], 'mode_n': [-67.5],
    'mode': [-70.5],
}

# The base resistor's foot and the string's taps carry the reference current, so their lanes,
# straps and vias are wide. A switch's tap wiring is part of its on-resistance, so the taps narrow
# towards the top of the string, where the switches are larger, and the wiring grows about as the
# bit's weight.
TAPS = ['trim_top', 's3', 's2', 's1', 's0', 'foot']
WIDE = {'resistor': 1.5, 'trim_top': 1.5, 's3': 2.0, 's2': 2.0, 's1': 3.0, 's0': 3.0, 'foot': 3.0}


# Kit's typical sheet and via resistances (Magic extraction deck), ohm/sq and ohm
SHEET = {'m2': 0.088, 'm3': 0.088}
VIA = 9.0

SWITCHES = ['XMT4', 'XMT3', 'XMT2', 'XMT1', 'XMT0']


def tap_vias(block, rows):
    """More via rows on every tap pin of the switches and the string, inside its lane."""
    for row in rows[:2]:
        for side in ('top', 'bottom'):
            for x, net in row.pins[side]:
                if net not in TAPS:
                    continue
                lane_y, width = row.lane_y[(side, net)]
                reach = row.reach.get((side, x), 0.105)
                y = row.y + lane_y
                rows_each_side = int((width / 2 - 0.3) / VIA_PITCH)
                span = rows_each_side * VIA_PITCH + 0.145
                block.rect('m1', x - reach, y - span, x + reach, y + span)
                for step in range(1, rows_each_side + 1):
                    for dy in (-step * VIA_PITCH, step * VIA_PITCH):
                        block.via_grid('via1', x, y + dy, 2 * reach, 0.19)


def count(block, name, box):
    shapes = db.Region(block.top.begin_shapes_rec(block.layer[name]))
    return (shapes & db.Region(db.DBox(*box).to_itype(block.layout.dbu))).count()


def tap_wiring(block, rows):
    """Resistance of each switch's path to its two string taps, from the drawn shapes.

    Each side runs from the switch's strips (via1) along its Metal2 lane to the strap, up the
    strap (via2, Metal3, via2), along the string row's lane to the heads (via1). A lane's
    resistance is taken from the middle of the switch or the nearest head to the strap.
    """
    switches, string = rows[0], rows[1]
    paths = {}
    names = [name for name in switches.spec['units'] if not name.startswith('|')]
    for name in SWITCHES:
        x0, unit = switches.units[names.index(name)]
        total = 0.0
        for net in sorted({net for dx, net in unit.top_pins}):
            lane_y, lane_w = switches.lane_y[('top', net)]
            head_y, head_w = string.lane_y[('bottom' if net != 'foot' else 'top', net)]
            y_low, y_high = switches.y + lane_y, string.y + head_y
            heads = [x for x, pin in string.pins['bottom' if net != 'foot' else 'top'] if pin == net]
            strap_w = block.strap_width(net)
            ohms = 0.0
            strips = count(block, 'via1', (x0, y_low - lane_w / 2, x0 + unit.width,
                                           y_low + lane_w / 2))
            ohms += VIA / strips
            parallel = []
            for x in block.straps[net]:
                leg = SHEET['m2'] * abs(x - (x0 + unit.width / 2)) / lane_w
                for y in (y_low, y_high):
                    leg += VIA / count(block, 'via2', (x - strap_w / 2, y - lane_w / 2,
                                                       x + strap_w / 2, y + lane_w / 2))
                leg += SHEET['m3'] * (y_high - y_low) / strap_w
                leg += SHEET['m2'] * min(abs(x - head) for head in heads) / head_w
                parallel.append(leg)
            ohms += 1 / sum(1 / leg for leg in parallel)
            reach = max(string.reach.get((side, head), 0.105) for side in ('top', 'bottom')
                        for head in heads)
            vias = sum(count(block, 'via1', (head - reach, y_high - head_w / 2, head + reach,
                                             y_high + head_w / 2)) for head in heads)
            ohms += VIA / vias
            total += ohms
        paths[name] = total
    print('tap wiring, ohm: ' + ', '.join('%s %.2f' % item for item in paths.items()))
    return paths


# LAYOUT

block = Block('ppf_bias', SCHEMATIC, SEGMENTS, power_strap=2.0, wide_lanes=WIDE)
rows = block.add_rows(ROWS)


# RAILS
# vss and vdd straps stand in pairs at the two sides, so each row's rails are fed from both ends.

half = max(row.width for row in rows) / 2
straps = dict(STRAPS)
straps['vss'] = [snap(-half - 2.0), snap(half + 2.0)]
straps['vdd'] = [snap(-half - 5.0), snap(half + 5.0)]
block.stack(straps)
block.draw_rows()
block.draw_lanes()
tap_vias(block, rows)
tap_wiring(block, rows)
block.label_ports(['vdd', 'vss', 'iref1', 'iref2', 'iref3', 'trim0', 'trim1', 'trim2', 'trim3',
                   'trim4', 'mode'])
block.write(GDS)
