import sys

sys.path.insert(0, 'layout')

from placement import Block, snap  # noqa: E402

CAP_UNIT = 14.36   # split capacitor unit side (um), XCS*
CMFB_CAP = 63.25   # CMFB capacitor side (um), XCCC

SCHEMATIC = 'cells/ppf_stage3.spice'
GDS = 'build/gds/ppf_stage3.gds'  # doc/layout_plots.py draws the PNG from it


# PLACEMENT ORDER
# Rows run bottom to top. DUMMY takes the size of its nearest named neighbour.
# A resistor split into series segments is named X.1, X.2, ...

SEGMENTS = {'XRSI': 4, 'XRSQ': 4, 'XRLIP': 2, 'XRLIN': 2, 'XRLQP': 2, 'XRLQN': 2}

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

    # input quad, reference with its replica of the input devices, current sinks, CMFB pair
    dict(kind='nmos', units=['DUMMY', 'XINIP1', 'XINQP1', 'XININ1', 'XINQN1',
                             'XINQN2', 'XININ2', 'XINQP2', 'XINIP2', 'DUMMY', '|',
                             'XRD1', 'XRD2', 'XRD3', 'XRD4', 'XRR', 'XBS', 'XBCS', 'XBOS', 'XCET', '|',
                             'XCEA', 'XCEB'],
         top=['vss', 'sip sref vbp ctail', 'dip iref vbpc cda', 'sqp ctl', 'dqp xs', 'sin', 'din',
              'sqn', 'dqn'],
         bottom=['in_ip iref', 'in_qp cm_in', 'in_in vcm', 'in_qn']),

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
                             '|7.76', 'XBCN', '|3', 'XBOC'],
         top=['vss', 'wqn xs', 'win zc', 'uqp', 'uip vbpo', 'wqp', 'wip', 'uqn', 'uin', 'vbnc'],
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
                            'XCRZ', '|14',
                            'XBRN'],
         top=['vss', 'xrsi_1 xrsq_3 xrlip_1 czc',
              'xrsq_1 xrsi_3 xrlqp_1', 'xrlin_1', 'xrlqn_1'],
         bottom=['vss', 'sip out_ip cm_in', 'sqp out_qp zc',
                 'xrsq_2 out_in', 'xrsi_2 out_qn', 'sin cm_sense', 'sqn']),

    # output sources, PMOS references, CMFB loads
    dict(kind='pmos', units=['XOFIP', 'XOGIP', 'XOFQP', 'XOGQP', 'XOFIN', 'XOGIN', 'XOFQN', 'XOGQN',
                             '|', 'XBP', 'XBCP', 'XBOD', 'XCLA', 'XCLB'],
         top=['vdd', 'fip xo', 'gip', 'fqp cda', 'gqp', 'fin', 'gin', 'fqn', 'gqn', 'vbp',
              'vbnc', 'ctl'],
         bottom=['vbpo', 'ctl', 'vbp cda']),

    # input diodes with split and high-pass copies, PMOS cascodes at the right
    dict(kind='pmos', units=['DUMMY', 'XHPIN1', 'XDIQN1', 'XHPIP1', 'XDIQP1', 'XHPQN1', 'XDIIN1',
                             'XHPQP1', 'XDIIP1', 'XHPQN2', 'XHPIN2', 'DUMMY', 'XHPIP2', 'XHPQP2',
                             'XDIIP2', 'XHPQP3', 'XDIIN2', 'XHPQN3', 'XDIQP2', 'XHPIP3', 'XDIQN2',
                             'XHPIN3', 'DUMMY', '|',
                             'XDICIP', 'XDICQP', 'XDICIN', 'XDICQN', '|',
                             'XSCCIP', 'XSCCQP', 'XSCCIN', 'XSCCQN', '|', 'XBCQ', 'XBODC'],
         top=['vdd', 'vin', 'xqn xo', 'vip vbpc', 'xqp', 'vqn vbpo', 'xin', 'vqp', 'xip',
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
    'fip': [-16.4], 'gip': [-1.2], 'fqp': [2.6], 'gqp': [20.3], 'fin': [25.9],
    'gin': [41.7], 'fqn': [49.1], 'gqn': [63.2], 'xo': [66.0], 'vin': [11.6], 'xqn': [14.8],
    'vip': [-6.1], 'xqp': [-2.0], 'vqn': [21.1], 'xin': [12.3], 'vqp': [1.6], 'xip': [-5.4],
    'yip': [32.3], 'yqp': [38.6], 'yin': [22.9], 'yqn': [19.7],
}

# Lanes and straps of the four halves of a signal run over the same length, so that
# their wiring capacitance matches.
MATCHED = [[stem + half for half in ('ip', 'in', 'qp', 'qn')]
           for stem in ('n', 'd', 'x', 'v', 'u', 'w', 's', 'y', 'z', 'f', 'g', 'out_')]


# LAYOUT

block = Block('ppf_stage3', SCHEMATIC, SEGMENTS, MATCHED)
rect, square, via, place, pcell, drop = (block.rect, block.square, block.via, block.place,
                                         block.pcell, block.drop)
rows = block.add_rows(ROWS)


# STRAPS AND ROW STACK

half = max(row.width for row in rows) / 2
# The right-hand inner pair sits 1 um further in, clear of the ctl strap.
POWER = {'vss': [-half + 0.5, -half / 3, half / 3 + 0.5],
         'vdd': [-half / 3 - 1.5, half / 3 - 1.0, half - 0.5]}
straps = dict(STRAPS)
for net, xs in POWER.items():
    straps[net] = [snap(x) for x in xs]
block_top = block.stack(straps)
block.draw_rows()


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


# LANES, STRAPS AND PORTS

block.draw_lanes()
block.label_ports(['vdd', 'vss', 'in_ip', 'in_in', 'in_qp', 'in_qn', 'out_ip', 'out_in', 'out_qp',
                   'out_qn', 'vcm', 'iref', 'cm_sense', 'cm_in'])
block.write(GDS)
