import sys

sys.path.insert(0, 'layout')

from placement import Block, snap  # noqa: E402

SCHEMATIC = 'cells/ppf_bias.spice'
GDS = 'build/gds/ppf_bias.gds'  # doc/layout_plots.py draws the PNG from it


# PLACEMENT ORDER
# Rows run bottom to top. The core's mirror units are in common centroid about the row's
# middle, the trim string runs from its top (trim_top, left) to vss (right) above its switches.

CORE = -45.0  # centre of the core's rows, towards the base resistor

TRIM_STRING = (['XRT4' + letter for letter in 'ABCDEFGHIJKLMNOP']
               + ['XRT3' + letter for letter in 'ABCDEFGH']
               + ['XRT2' + letter for letter in 'ABCD']
               + ['XRT1A', 'XRT1B', 'XRT0'])

ROWS = [
    # trim switches under the string's low end
    dict(kind='nmos', units=['XMT4', 'XMT3', 'XMT2', 'XMT1', 'XMT0'], shift=48.0,
         top=['vss', 'trim_top', 's3', 's2', 's1', 's0'],
         bottom=['trim4 trim3 trim2 trim1 trim0']),

    # base resistor and trim string, one row of units between dummies
    # The base resistor is one unit, because each extra pair of heads would add its contact
    # resistance to R_bias.
    dict(kind='res', units=['DUMMY', 'XR~'] + TRIM_STRING + ['DUMMY'], joined=True,
         top=['resistor', 'vss'],
         bottom=['trim_top s3 s2 s1 s0', 'vss']),

    # gm units with the core diode and the replica diode, ABBA about the middle
    dict(kind='nmos', units=['DUMMY', 'XMN14', 'XMN2', 'XMN3', 'XMN10', 'XMN4', 'XMN5',
                             'XMN6', 'XMN7', 'XMN11', 'XMN8', 'XMN9', 'XMN12', 'DUMMY'],
         shift=CORE,
         top=['vss', 'replica', 'resistor', 'wide', 'nbias', 'pcas'],
         bottom=['nbias', 'replica']),

    # NMOS cascode and its replica, start-up pull-down and injector apart at the right
    dict(kind='nmos', units=['XMN13', '|', 'XMN1', '|8', 'XMN15', 'XMN16'], shift=CORE + 4.0,
         top=['vss', 'replica', 'wide', 'ncas', 'start', 'pbias', 'nbias'],
         bottom=['ncas nbias', 'start']),

    # PMOS cascodes and their bias, start-up pull-up apart at the right
    dict(kind='pmos', units=['DUMMY', 'XMP13', 'XMP3', 'XMP16', 'XMP6', 'XMP19', 'DUMMY', '|',
                             'XMP7', '|8', 'XMP10'], shift=CORE + 29.0,
         top=['vdd', 'top1', 'top_a', 'top2', 'top_b', 'top3', 'iref1', 'pbias', 'iref2',
              'nbias', 'iref3', 'pcas', 'start'],
         bottom=['pcas', 'vss']),

    # PMOS mirror units, each output's pair about the replica unit XMP8
    dict(kind='pmos', units=['DUMMY', 'XMP11', 'XMP14', 'XMP17', 'XMP1', 'XMP4', 'XMP8', 'XMP5',
                             'XMP2', 'XMP18', 'XMP15', 'XMP12', 'DUMMY'], shift=CORE,
         top=['vdd', 'top1', 'top2', 'top3', 'top_a', 'top_b', 'ncas'],
         bottom=['pbias']),
]

STRAPS = {
    'resistor': [-78.5], 'trim_top': [-76.5], 'replica': [-54.0], 'ncas': [-52.5], 'top1': [-51.0],
    'top_a': [-48.0], 'top2': [-45.0], 'top_b': [-42.0], 'wide': [-41.0], 'top3': [-39.0],
    'pbias': [-36.0], 'nbias': [-34.5], 'pcas': [-31.0], 'start': [-26.5], 's3': [3.0],
    's2': [43.0], 's1': [63.0], 's0': [73.0],
}

# The string's taps and the base resistor's foot carry the reference current, so their lanes,
# straps and vias are wide.
WIDE = {'resistor': 1.5, 'trim_top': 2.0, 's3': 1.5, 's2': 1.5, 's1': 1.5, 's0': 1.5}


# LAYOUT

block = Block('ppf_bias', SCHEMATIC, power_strap=2.0, wide_lanes=WIDE)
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
block.label_ports(['vdd', 'vss', 'iref1', 'iref2', 'iref3', 'trim0', 'trim1', 'trim2', 'trim3',
                   'trim4'])
block.write(GDS)
