# dfe_core layout: the summer's two rppd loads and four StrongARM slicers, drawn from the
# kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1, via_stack); every wire is a rectangle
# placed by this script.  Run from the project root (PDK=ihp-sg13g2):
#     $PYTHON_EXE layout/dfe_core.py            -> build/layout/dfe_core.gds, top cell dfe_core
# The port mirror drawn is the committed cut of circuits/dfe_core_strongarm.spice (checked at start).
#
# Floorplan of one slicer, bottom to top (x = 0 is its axis; the p side, which carries inp, xpi, ap, bp,
# s, xp, nbp, is on the left; the right half is its mirror image with each p net renamed to its n twin):
#   bus   (M4)  inn, inp, shield: sump/sumn under the input gates, below N0's vss rail
#   N0    NMOS  xnd1 tail  ring[ D A B | A B D ]ring  tail xnd2      (input gates down, 3 um fingers)
#   chan A      shield, t, nbp|nbn, shield, xpi, xni, shield          (the top shield over N1's vss rail)
#   N1    NMOS  xd2 xk2 xsd xic2 : xns1 - xia2 D [m3 m4 | m3 m4] D xib2 - xns2 : xic1.. (mirrored)
#         gap   1.7 um: the gate poly, ap (Metal4) 0.75 um below its middle, an 0.75 um above, cp|cn
#   P1    PMOS  xd1 xk1 xsu xic1 : xr1 xr3 xia1 D [m5 m6 | m5 m6] D xib1 xr4 xr2 : ..  (gates down)
#   chan B      -, clk, -, shield, bp, shield, bn, shield, s, shield, sb, shield   (over P1's devices)
#   chan C      qd|q, shield, nbp|nbn, shield, xp|xn
#   P2    PMOS  xpd1+xpm1 (one 16-finger PCell) | xpd2+xpm2, vdd rail on the top edge (gates down)
#   (a|b: a on the left, b on the right of the same level; '-': an empty place; ':' the tails' clk
#   risers at |x| = 12 um between the core (columns 1 to 6, |x| < 10.7 um) and the output stage; MIMs
#   xcd1/xcd2 over the outer N0 devices and channel A; 'ring': the ptap1 guard ring of the input pair)
# N1 and P1 (CORE): each column holds an NMOS under a PMOS with their gate sides facing across the gap.
# In the inverter columns (xm3/xm5, xm4/xm6, xia, xic, xk, xd) one poly line joins the two gates and one
# contact at mid-gap takes it up (Via1..Via3) to its net's track; the two drains meet on a Metal2
# vertical across the gap with a stack on its net's track, or on one riser to a channel.  So ap and an
# are each a Metal4 track of 10.6 um in the gap plus a few um of Metal2; no other wire runs along the
# gap within the core (xia's bp and xib's bn risers cross under ap and an alike; the risers of xr1..xr4,
# xns1/xns2 cross it outside their span), and cp|cn run on ap's level beyond it.  The input pair's
# islands sit directly under m4 and m3 with their drains under those sources: one straight Metal3 riser
# joins each pair and drops a via on the xpi (xni) track of channel A, which joins the other side and
# xns1 + xr1 (column 6, one riser for both drains).  Elsewhere each device's gate fingers are joined by
# a poly bar with a Metal1 bar on the gate side; the fingers of its rail terminal run on Metal1 to the
# row's rail; every other terminal is a Metal2 strap across its fingers at the end facing its channel,
# and a Metal3 riser takes it to the Metal4 track of its net.  The only clock track is channel B's clk:
# the reset PMOS reach it from the gap, the tails through a riser each at |x| = 12 um.
#
# Why (matching and capacitance; unequal capacitance on xpi/xni or ap/an is an offset, a few fF matter):
# - The first cut ran every net on a Metal4 track across the whole slicer (47 um) and put N1 and P1 7 um
#   apart: ap/an 16.45 fF each (4.70 fF between them), xpi/xni 12.6 fF, s/sb 23.3, bp/bn 17.3 fF, against
#   the 1 fF on each of ap, an, xpi, xni the schematic was sized for.  This cut (Magic, capacitance only,
#   2026-12-20): ap 4.79 / an 4.81 fF (0.89 fF between them), xpi / xni 7.94 / 7.95 fF (0.97 fF between
#   them; a shield there cost more to vss than it saved), bp / bn 15.5, s / sb 19.7, cp / cn 1.45 fF.
#   What is left of ap-an is mostly Metal2: each column's drain vertical beside its gate stub; the
#   regeneration devices have their drains on the outer strip, so the centre columns' drains (ap, an)
#   lie 2.2 um apart, and the two tracks lie 1.5 um apart.  A vss shield between the tracks took 0.44 fF
#   off the coupling but put 1.8 fF more on each to vss, so there is none (a coupling counts twice in
#   regeneration, a capacitance to vss once).
# - Input pair xm1/xm2 (drawn as 2 fingers of 3 um each, W and L as in the schematic): islands A B | A B
#   with a dummy at each end, each under the core column that it feeds.  The mirror maps the pattern onto
#   itself with A and B exchanged, so both see the same neighbours; their centroids lie one finger pitch
#   (1.71 um) apart (interdigitated; the previous 3 x 2 um islands, 1/3 pitch, needed channel A risers).
# - Regeneration pairs xm3/xm4 and xm5/xm6 (2 fingers): islands A B | A B, dummies at both ends, with the
#   same 0.9 um gap everywhere; xr1 is drawn as 2 x 1.5 um (one row height in the core).
# - Dummies have gate, source and drain on the rail, so LVS drops them.
# - The port diode and its copy (xpd/xpm) share gate and source: one PCell a side with the drains in the
#   order A B B A A B B A (common centroid); the n side's PCell is the mirror image of the p side's.
# - The slicer is its own mirror image except where a p net crosses the axis (the core's cross-coupling,
#   keeper, xsd/xsbd gates): there the p and n nets take two levels with the same kind of neighbour on
#   each side and every riser runs on to its twin's level; in the core, ap and an lie symmetric about the
#   gap's middle, every gate contact sits at mid-gap, and the shields of K lie 1.25 um beyond both tracks.
#   Extracted: xpi/xni, ap/an, bp/bn, s/sb, cp/cn, nbp/nbn agree within 0.03 fF.
# - sump/sumn reach the input gates from below and never meet a clock wire: the clock stays in channel B
#   and in the tails' risers above N0; between them and the input gates lie the N0 vss rail with a ptap1
#   every 2.5 um and a ptap1 guard ring around the input pair and its dummies.  The feeds of both inputs
#   run to the same depth; sump's runs on across the shield that sumn's crosses (then sump and sumn agree
#   within 0.06 fF, as in the first cut).
#
# Block: four slicers in a row at one pitch; 1 and 3 are mirrored, so each slicer has a clock gap on one
# side; the centre gap and the row ends carry the same wires tied to vss (dummy feeds), so each slicer has
# the same neighbours on both sides.  clke enters from the top edge in the gap between slicers 0 and 1 and
# runs the same way to each, clko between 2 and 3.  sump/sumn run as an H tree (the loads at the root in
# the block's centre -> the gaps 0|1 and 2|3 -> each slicer's input bus), so each slicer's input gates see
# the same length and the same neighbours; vss shields lie 0.71 um beside each tree track, so sump and
# sumn barely couple (a coupling counts twice for a differential signal).  The loads xrlp/xrln sit side
# by side in the same orientation.  jNp/jNn and qN leave at the top edge on Metal4/Metal3; vdd and vss
# are Metal1 rails along the rows and edges, joined by Metal2 straps at every slicer edge.  The smaller
# slicer (44.3 x 30.5 um against 47.1 x 37.2 um) and one clock track a slicer instead of two lower
# sump/sumn and clke/clko.
import sys, os
K = os.environ['PDK_ROOT'] + '/ihp-sg13g2'
sys.path += [K + '/libs.tech/klayout/python',
             K + '/libs.tech/klayout/python/pycell4klayout-api/source/python']
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
L = lambda l, d=0: ly.layer(l, d)
ACT, POLY, CONT, M1, V1, M2, V2, M3, V3, M4 = (L(1), L(5), L(6), L(8), L(19), L(10), L(29), L(30),
                                              L(49), L(50))
M5, TM1, NW, V4 = L(67), L(126), L(31), L(66)
TXT = {M1: L(8, 25), M2: L(10, 25), M3: L(30, 25), M4: L(50, 25)}

# ---------------------------------------------------------------- geometry constants (um)
RAIL_D = 1.3      # rail centre from the activ edge on the rail side
GB_H = 0.55       # gate poly bar height beyond the finger ends
GA = 0.40         # gate contact / access height above the finger ends
LEV = 0.50        # track pitch (Metal4 0.29 + 0.21)
TW = 0.21         # track width (the via sits 0.01 inside it across, 0.05 along it)
RW = 0.21         # riser width (Metal3; the vias sit 0.01 inside it across)
WIN = 3.0         # the input pair's finger width (xm1, xm2: 2 x 3 um each)
FEED_X = 1.97     # the summing-node feeds' distance from the slicer's axis


def R(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, layer, x, y):
    R(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


_pc = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pc:
        _pc[key] = ly.create_cell(name, 'SG13_dev', params)
    return _pc[key]


def shapes_of(cell, layer):
    r = db.Region(cell.begin_shapes_rec(layer))
    r.merge()
    return [p.bbox().to_dtype(ly.dbu) for p in r.each()]


_mos = {}


def mos_geom(kind, wf, l, nf):
    """PCell and its geometry: region (S/D strip) centres, gate boxes, activ top, poly top."""
    key = (kind, wf, l, nf)
    if key not in _mos:
        c = pcell(kind, {'w': '%gu' % (wf * nf), 'l': '%gu' % l, 'ng': str(nf)})
        strips = sorted(shapes_of(c, M1), key=lambda b: b.left)
        gates = sorted(shapes_of(c, POLY), key=lambda b: b.left)
        act = db.Region(c.begin_shapes_rec(ACT)).bbox().to_dtype(ly.dbu)
        assert len(strips) == nf + 1 and len(gates) == nf, (key, strips, gates)
        _mos[key] = dict(cell=c, rx=[b.center().x for b in strips], strips=strips, gates=gates,
                         atop=act.top, aright=act.right, ptop=max(g.top for g in gates))
    return _mos[key]


class Dev:
    """One transistor (or one island of a split device) in local coordinates: activ from y = 0 up,
    gate side up, rail side down.  regions: the net of each S/D strip; rail: the net drawn to the rail."""

    def __init__(self, name, kind, wf, l, nf, regions, gate, rail, chans, rx=None, dummy=False, rail_ext=0.0):
        self.name, self.kind, self.wf, self.l, self.nf = name, kind, wf, l, nf
        self.regions, self.gate, self.rail, self.chans = regions, gate, rail, chans
        self.rx, self.dummy, self.rail_ext = rx or {}, dummy, rail_ext
        self.g = mos_geom(kind, wf, l, nf)
        self.width = self.g['aright']


def build_dev(d):
    """Draw d's wiring into a new cell; return (cell, accesses).  An access is (net, x, y, side,
    channels) in local coordinates; side +1 = the gate side, -1 = the rail side."""
    g = d.g
    c = ly.create_cell('w_' + d.name)
    c.insert(db.DCellInstArray(g['cell'].cell_index(), db.DTrans()))
    py = g['ptop']
    acc = []
    # gate: poly bar, contacts at each finger, Metal1 bar over the device
    x0 = min(g['gates'][0].left, g['gates'][0].center().x - 0.16)
    x1 = max(g['gates'][-1].right, g['gates'][-1].center().x + 0.16)
    # the core (one finger): the contact sits 0.2 um toward the source strip, so that the gate's poly
    # and Metal1 keep away from the drain strip (a column's gate and drain are ap and an)
    dxc = -GC_OFF if d.rx.get('gcore') else 0.0
    if d.rx.get('gcore'):
        x0, x1 = g['gates'][0].center().x + dxc - 0.15, g['gates'][0].right
    gj = d.rx.get('gjoin')      # an inverter column of the core: Slicer.place_core draws the gate
    if not gj:
        R(c, POLY, x0, py - 0.01, x1, py + GB_H)
        for gb in g['gates']:
            xc = gb.center().x + dxc
            R(c, CONT, xc - 0.08, py + GA - 0.08, xc + 0.08, py + GA + 0.08)
    rx = g['rx']
    if gj:
        pass
    elif d.rx.get('gin'):       # from the contact across the drain strip to GIN beyond it
        R(c, M1, g['gates'][0].center().x - 0.13, py + GA - 0.13, rx[1] + GIN + 0.145, py + GA + 0.13)
    elif d.rx.get('gcore'):     # only from the contact to the Via1 over the source strip
        R(c, M1, rx[0] - GOFF - 0.145, py + GA - 0.13, g['gates'][0].center().x + dxc + 0.13, py + GA + 0.13)
    else:
        R(c, M1, rx[0] - 0.25, py + 0.27, rx[-1] + 0.25, py + 0.53)
    ybar = -RAIL_D - d.rail_ext       # the core aligns its devices at the gate side: longer rail fingers
    if d.dummy:
        for x in rx:
            R(c, M1, x - 0.08, ybar, x + 0.08, py + 0.3)
        return c, acc
    nets = []
    for n in d.regions:
        if n != d.rail and n not in nets:
            nets.append(n)
    if 'first' in d.rx:         # this strip's net takes the strap nearest the fingers' end
        nets.remove(d.regions[d.rx['first']])
        nets.insert(0, d.regions[d.rx['first']])
    smax = g['atop'] + 0.045
    for i, x in enumerate(rx):
        if d.regions[i] == d.rail:
            R(c, M1, x - 0.08, ybar, x + 0.08, 0.05)
    up_x = []
    kside = {+1: 0, -1: 0}
    for n in nets:
        # a strap lies at the end of the fingers that faces its riser's channel (shorter risers)
        side = d.chans[n][1]
        s = (g['atop'] - 0.15 - kside[side] * LEV) if side > 0 else 0.15 + kside[side] * LEV
        kside[side] += 1
        assert 0.15 - 1e-9 <= s <= smax + 1e-9, ('no room for strap', d.name, n)
        idx = [i for i, m in enumerate(d.regions) if m == n]
        for i in idx:
            R(c, M1, rx[i] - 0.105, s - 0.225, rx[i] + 0.105, s + 0.225)
            via(c, V1, rx[i], s)
        hx = 0.105 if n in ('ap', 'an') and not d.chans[n][0] else 0.25   # narrow on the core's verticals
        R(c, M2, rx[idx[0]] - hx, s - 0.145, rx[idx[-1]] + hx, s + 0.145)
        i = d.rx.get(n, idx[0])
        acc.append((n, rx[i], s, side, d.chans[n][0]))
        if side > 0:
            up_x.append(rx[i])
    # gate access: a region x that no gate-side strap riser uses ('gx': the finger strip given)
    cand = sorted(rx, key=lambda x: abs(x - (rx[0] + rx[-1]) / 2))
    if 'gx' in d.rx:
        cand = [rx[d.rx['gx']]]
    yg = py + GA
    if gj:
        return c, acc
    if d.rx.get('gin'):
        # xsd: its gate riser beyond the drain strip, so xsu above it keeps its own gate stack
        xg = rx[1] + GIN
        via(c, V1, xg, yg)
        R(c, M2, xg - 0.105, yg - 0.35, xg + 0.105, yg + 0.35)
        acc.append((d.gate, xg, yg, +1, d.chans['G']))
        return c, acc
    if d.rx.get('gcore'):
        # the core: the gate's Via1 sits GOFF beyond the source strip (rx[0]), 0.81 um from the drain's
        # vertical (less coupling between a column's gate and drain, which are ap and an)
        xg = rx[0] - GOFF
        via(c, V1, xg, yg)
        R(c, M2, xg - 0.105, yg - 0.35, xg + 0.105, yg + 0.35)
        acc.append((d.gate, xg, yg, +1, d.chans['G']))
        return c, acc
    xg = next(x for x in cand if all(abs(x - u) > 0.45 for u in up_x))
    via(c, V1, xg, yg)
    R(c, M2, xg - 0.25, yg - 0.145, xg + 0.25, yg + 0.145)
    acc.append((d.gate, xg, yg, +1, d.chans['G']))
    return c, acc


SWAP = {}
for a, b in [('inp', 'inn'), ('xpi', 'xni'), ('xp', 'xn'), ('dp', 'dn'), ('nbp', 'nbn'), ('ap', 'an'),
             ('bp', 'bn'), ('cp', 'cn'), ('s', 'sb'), ('q', 'qd')]:
    SWAP[a], SWAP[b] = b, a
sw = lambda n: SWAP.get(n, n)


def mirror_dev(d):
    """The device's twin on the right half: the same cell, drawn mirrored, with its nets renamed."""
    return Dev(d.name + '_m', d.kind, d.wf, d.l, d.nf, [sw(n) for n in d.regions], sw(d.gate), d.rail,
               {sw(k) if k != 'G' else k: v for k, v in d.chans.items()},
               {sw(k): v for k, v in d.rx.items()}, d.dummy, d.rail_ext)


# ---------------------------------------------------------------- the slicer
def N(name, wf, l, nf, regions, gate, chans, rail='vss', **kw):
    return Dev(name, 'nmos', wf, l, nf, regions, gate, rail, chans, **kw)


def P(name, wf, l, nf, regions, gate, chans, rail='vdd', **kw):
    return Dev(name, 'pmos', wf, l, nf, regions, gate, rail, chans, **kw)


def dummy(name, kind, wf, l, rail, rail_ext=0.0):
    return Dev(name, kind, wf, l, 1, [rail, rail], rail, rail, {}, dummy=True, rail_ext=rail_ext)


# The port mirror drawn is the committed cut of circuits/dfe_core_strongarm.spice (read here): xpd/xpm 16u
# (8 x 2u) L 0.13u into the NMOS diode xnd (nbp), the sink xns on the integration node.
_sch = open(os.environ.get('DFE_SLICER_SPICE') or os.path.join(
    os.path.dirname(os.path.abspath(__file__)), '..', 'circuits', 'dfe_core_strongarm.spice')).read()
assert ('xpd1 xp xp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8' in _sch and '\nxa1 ' not in _sch
        and 'xnd1 nbp nbp vss vss sg13_lv_nmos w=4u l=0.3u ng=2' in _sch), 'unknown port mirror'


def abba(nf_pairs, a, b):
    """Regions of a shared-gate, shared-source PCell: rail, then drains in the order A B B A A B B A ..."""
    r = ['vdd']
    for k in range(nf_pairs):
        r += [a if k % 4 in (0, 3) else b, 'vdd']
    return r


# Rows: the left half, listed from the axis outward; the right half is drawn as its mirror image.
# Each item: (device, gap before it in um or a place code (see Slicer.place_row), flipped = gate on the
# row's rail side).  chans: net -> (channels its riser reaches, side +1 gate side / -1 rail side); 'G' ->
# the gate's channel; channel '' = wired inside the core.  rx: which finger carries a net's riser, 'gx':
# the gate's finger strip, 'first': the strip whose net takes the strap nearest the fingers' end, 'src':
# the source strip; 'gcore' / 'gjoin' / 'gin': the core's gate styles (build_dev, Slicer.place_core).
ROWS = {
    'N0': [
        # the input pair: two single-finger islands of 3 um a device, each directly under the core column
        # whose source is its drain (inB under m4, inA under m3): one straight riser joins the two
        (N('inB', WIN, 0.15, 1, ['t', 'xni'], 'inn', {'t': ('A', -1), 'xni': ('A', -1), 'G': 'S'},
           rx={'first': 1}),
         'C1', True),
        (N('inA', WIN, 0.15, 1, ['t', 'xpi'], 'inp', {'t': ('A', -1), 'xpi': ('A', -1), 'G': 'S'},
           rx={'first': 1}),
         'C2', True),
        (dummy('dN0', 'nmos', WIN, 0.15, 'vss'), 0.9, True),   # its fingers run up into the guard ring
        # the tail: its gate riser ('T': placed at clk_x, beside the core) runs up to channel B's clk,
        # the only clock track
        (N('tail', 2, 0.13, 3, ['vss', 't', 'vss', 't'], 'clk', {'t': ('A', +1), 'G': 'B'},
           rx={'t': 3, 'gx': 2}), 'T', False),
        (N('xnd1', 2, 0.3, 2, ['vss', 'nbp', 'vss'], 'nbp', {'nbp': ('A', +1), 'G': 'A'}), 1.2, False),
    ],
    'P2': [
        (P('pm', 2.0, 0.13, 16, abba(8, 'xp', 'nbp'), 'xp', {'xp': ('C', +1), 'nbp': ('C', +1), 'G': 'C'},
           rx={'xp': 9, 'nbp': 7}), 0.9, False),
    ],
}

# Rows N1 and P1 (left half, from the axis outward; the right half is its mirror image): columns of an
# NMOS (gate up) under a PMOS (gate down), their gate sides facing across a gap of CORE_GAP, both aligned
# at the gate side; columns 1 to 6 are the core.  Each entry: (gap before the column, NMOS or None, PMOS
# or None).  Channel '' marks a net wired inside the rows (ap, an, cp, cn): see Slicer.place_core.
WPC = 1.9          # the core's PMOS activ height (xr3)
CORE_GAP = 1.7     # N activ top to P activ bottom: two gate bars 0.24 um apart, the ap/an tracks between
CG = 0.9          # the core's column gap (activ to activ)
AXG = 0.45        # half the gap between the two centre columns
GOFF = 0.3        # the core's gate Via1: this far beyond the source strip, away from the drain
GC_OFF = 0.2      # the core's gate contact: this far from the finger's centre toward the source
GIN = 0.45        # xsd's gate Via1: this far beyond its drain strip
TRK_D = 0.75      # the core's ap / an tracks: this far below / above the gap's centre
OUT_GAP = 2.7     # core to output stage: room for the tails' clk riser (at 1.35 um)
CORE = [
    (AXG, N('m4', 1.5, 0.13, 1, ['an', 'xni'], 'ap', {'xni': ('A', -1), 'an': ('', +1), 'G': ''},
           rx={'gjoin': 1, 'src': 1}),
     P('m6', 1.5, 0.13, 1, ['an', 'vdd'], 'ap', {'an': ('', +1), 'G': ''},
       rx={'gjoin': 1, 'src': 1}, rail_ext=WPC - 1.5)),
    (CG, N('m3', 1.5, 0.13, 1, ['ap', 'xpi'], 'an', {'xpi': ('A', -1), 'ap': ('', +1), 'G': ''},
           rx={'gjoin': 1, 'src': 1}),
     P('m5', 1.5, 0.13, 1, ['ap', 'vdd'], 'an', {'ap': ('', +1), 'G': ''},
       rx={'gjoin': 1, 'src': 1}, rail_ext=WPC - 1.5)),
    (CG, dummy('dN1', 'nmos', 1.5, 0.13, 'vss'), dummy('dP1', 'pmos', 1.5, 0.13, 'vdd', rail_ext=WPC - 1.5)),
    (CG, N('xia2', 0.5, 0.13, 1, ['vss', 'bp'], 'ap', {'bp': ('B', +1), 'G': ''},
       rx={'gjoin': 1}, rail_ext=1.0),
     P('xia1', 1.0, 0.13, 1, ['vdd', 'bp'], 'ap', {'bp': ('B', +1), 'G': ''},
       rx={'gjoin': 1}, rail_ext=WPC - 1.0)),
    (CG, None, P('xr3', 1.9, 0.13, 1, ['vdd', 'ap'], 'clk', {'ap': ('', +1), 'G': 'B'}, rx={'gcore': 1})),
    # xns1 (the sink, gate nbp to channel A and on to C) under xr1: their drains meet on one riser
    (CG, N('xns1', 2, 0.3, 2, ['vss', 'xpi', 'vss'], 'nbp', {'xpi': ('A', +1), 'G': 'AC'}, rx={'gx': 0},
           rail_ext=-0.5),
     P('xr1', 1.5, 0.13, 2, ['vdd', 'xpi', 'vdd'], 'clk', {'xpi': ('A', +1), 'G': 'B'}, rx={'gx': 2},
       rail_ext=WPC - 1.5)),
    # the output stage in the same two rows, beyond the tails' clk risers (OUT_GAP): xic, then xsd under
    # xsu (their gates differ: xsd's riser stands beyond its drain), the keeper half xk, the output (dummy)
    # inverter xd
    (OUT_GAP, N('xic2', 0.5, 0.13, 1, ['vss', 'cp'], 'bp', {'cp': ('', +1), 'G': 'B'}, rx={'gjoin': 1},
                rail_ext=1.0),
     P('xic1', 1.0, 0.13, 1, ['vdd', 'cp'], 'bp', {'cp': ('', +1), 'G': 'B'}, rx={'gjoin': 1},
       rail_ext=WPC - 1.0)),
    (1.0, N('xsd', 1.0, 0.13, 1, ['vss', 's'], 'bn', {'s': ('B', +1), 'G': 'B'}, rx={'gin': 1},
            rail_ext=0.5),
     P('xsu', 1.0, 0.13, 1, ['vdd', 's'], 'cp', {'s': ('B', -1), 'G': ''}, rx={'gcore': 1},
       rail_ext=WPC - 1.0)),
    (1.0, N('xk2', 0.3, 0.2, 1, ['vss', 's'], 'sb', {'s': ('B', +1), 'G': 'B'}, rx={'gjoin': 1},
            rail_ext=1.2),
     P('xk1', 0.3, 0.2, 1, ['vdd', 's'], 'sb', {'s': ('B', -1), 'G': 'B'}, rx={'gjoin': 1},
       rail_ext=WPC - 0.3)),
    (1.0, N('xd2', 1.0, 0.13, 1, ['vss', 'qd'], 's', {'qd': ('C', +1), 'G': 'B'}, rx={'gjoin': 1},
            rail_ext=0.5),
     P('xd1', 2.0, 0.13, 1, ['vdd', 'qd'], 's', {'qd': ('C', -1), 'G': 'B'}, rx={'gjoin': 1},
       rail_ext=WPC - 2.0)),
]
N_CORE = 6         # columns 1..6: the core proper (ap, an, xpi, xni); the rest: the output stage

# track levels of each channel, from the bottom up; 'a|b' = a on the left, b on the right
CHANS = {
    'S': ['inn', '-', 'inp', '-', 'vss'],
    'A': ['vss', 't', 'nbp|nbn', 'vss', 'xpi', 'xni', 'vss'],
    'K': ['vss', '-', '-', '-', '-', '-', '-', '-', 'vss'],   # the core's gap; ap, an are drawn by place_core
    'B': ['-', 'clk', '-', 'vss', 'bp', 'vss', 'bn', 'vss', 's', 'vss', 'sb', 'vss'],
    'C': ['qd|q', 'vss', 'nbp|nbn', 'vss', 'xp|xn'],
}
# '-' is an empty level.  The p and n nets of a pair have the same kind of neighbour on each side (vss or
# each other), so their capacitances stay equal; sump/sumn have no shield between them (no clock is near).
FULL = {'vss', 'vdd'}             # tracks that span the whole slicer (and join at block level)
# clk spans the whole slicer too: nbp and nbn (the sinks' gates, held only by their MIMs, whose risers
# cross channel B) must see it alike, or the clock edge kicks one sink more than the other (an offset);
# run out to the feed side alone, it coupled 0.12 fF to nbp against 0.55 fF to nbn (an earlier cut)
FULL_CH = {('B', 'clk')}
TO_EDGE = {'clk', 'q'}            # tracks that run out to the slicer's right edge (its feed gap)


class Slicer:
    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.risers = []   # (x, y1, y2, net, device)
        self.acc = []      # (net, x, y, channels, device): each terminal's riser foot
        self.extra_span = {}
        # the summing-node feeds: between the input gates' risers; both input tracks reach both feeds
        self.inn_feed_dx = -FEED_X
        self.extra_span[('S', 'inp')], self.extra_span[('S', 'inn')] = FEED_X, -FEED_X
        self.pre = []
        self.xpos = {}
        self.place_rows()
        self.guard_ring()
        self.place_mims()
        self.draw_channels()
        self.edge_straps()
        self.exits()

    def place_core(self):
        """Rows N1 and P1 (CORE): each column's NMOS with its gate side at g0, its PMOS with its gate side
        at g0 + CORE_GAP.  Inverter columns ('gjoin'): one poly line joins the two gates, one contact at
        mid-gap carries a stack (Via1..Via3) to the net's Metal4 track in the gap (ap below the middle,
        an above it, cp|cn on ap's level) or a riser to its channel.  A drain pair of a net of the gap
        meets on a Metal2 vertical from strap to strap that reaches both tracks' levels, with a stack on
        its own; nets of the channels take the channels' risers (both devices' at one x).  Returns the
        rows' half width."""
        c = self.cell
        g0 = self.g0
        y1, y3 = g0 + CORE_GAP / 2 - TRK_D, g0 + CORE_GAP / 2 + TRK_D
        assert abs((y1 + y3) / 2 - (g0 + CORE_GAP / 2)) < 1e-6
        ytr = {'ap': y1, 'an': y3, 'cp': y1, 'cn': y1}     # cp|cn: beside the core, on ap's level
        yvs = []
        cur = 0.0
        stacks = []                    # (net, x) of each Via2/Via3 stack
        self.col_edge = {}
        for k, (gap, dn, dp) in enumerate(CORE):
            cur += gap
            w = max(d.width for d in (dn, dp) if d)
            for side in (-1, 1):
                loc = {}               # net -> [(x, y, 'N'|'P', is_gate)]
                tr = {}
                for d, pm in ((dn, False), (dp, True)):
                    if d is None:
                        continue
                    dv = d if side < 0 else mirror_dev(d)
                    cc, acc = build_dev(dv)
                    W = dv.g['atop']
                    ce = cur + (w - dv.width) / 2         # centred in its column
                    tx = -ce - dv.width if side < 0 else ce + dv.width
                    ty = g0 + CORE_GAP + W if pm else g0 - W
                    t = db.DTrans(2 if side > 0 else 0, (side > 0) != pm, tx, ty)
                    c.insert(db.DCellInstArray(cc.cell_index(), t))
                    tr[pm] = (dv, t)
                    for j, (n, x, y, sd, ch) in enumerate(acc):
                        p = t * db.DPoint(x, y)
                        if ch:
                            self.acc.append((n, p.x, p.y, ch, dv.name))
                            self.pre.append(self.riser_span(n, p.x, p.y, ch, dv.name))
                        else:
                            loc.setdefault(n, []).append((p.x, p.y, pm, j == len(acc) - 1))
                    self.xpos[dv.name] = tx if side > 0 else tx
                if dn is not None and dn.rx.get('gjoin'):
                    # one poly line from the NMOS finger to the PMOS finger; a single contact 0.2 um
                    # toward the sources, at the height of the gate net's track, carries the stack
                    (dN, tN), (dP, tP) = tr[False], tr[True]
                    gn = dN.gate
                    xcl = dN.g['gates'][0].center().x
                    pn = tN * db.DPoint(xcl, dN.g['ptop'])
                    pp = tP * db.DPoint(dP.g['gates'][0].center().x, dP.g['ptop'])
                    assert abs(pn.x - pp.x) < 1e-6
                    xf = pn.x
                    xsrc = (tN * db.DPoint(dN.g['rx'][dN.rx.get('src', 0)], 0)).x     # the source strip
                    sdir = 1 if xsrc > xf else -1
                    yc = g0 + CORE_GAP / 2        # the contact at mid-gap for ap and an alike
                    xct, xg = xf + sdir * GC_OFF, xsrc + sdir * GOFF
                    R(c, POLY, xf - 0.065, pn.y - 0.01, xf + 0.065, pp.y + 0.01)
                    R(c, POLY, min(xct - 0.15, xf - 0.065), yc - 0.15, max(xct + 0.15, xf + 0.065), yc + 0.15)
                    R(c, CONT, xct - 0.08, yc - 0.08, xct + 0.08, yc + 0.08)
                    R(c, M1, min(xg - 0.145, xct - 0.13), yc - 0.13, max(xg + 0.145, xct + 0.13), yc + 0.13)
                    via(c, V1, xg, yc)
                    if dN.chans['G']:             # a gate net of the channels: its riser from mid-gap
                        R(c, M2, xg - 0.105, yc - 0.35, xg + 0.105, yc + 0.35)
                        self.acc.append((gn, xg, yc, dN.chans['G'], dN.name))
                        self.pre.append(self.riser_span(gn, xg, yc, dN.chans['G'], dN.name))
                    else:
                        loc.setdefault('gate:' + gn, []).append((xg, yc))
                for gk in [k_ for k_ in loc if k_.startswith('gate:')]:
                    gn = gk[5:]
                    xg, yc = loc.pop(gk)[0]
                    yt = ytr[gn]
                    R(c, M2, xg - 0.105, min(yc, yt) - 0.145, xg + 0.105, max(yc, yt) + 0.145)
                    via(c, V2, xg, yt)
                    R(c, M3, xg - 0.33, yt - 0.115, xg + 0.33, yt + 0.115)
                    via(c, V3, xg, yt)
                    stacks.append((gn, xg))
                    for lst in (self.pre, self.risers):
                        lst.append((xg, yt - 0.115, yt + 0.115, gn, 'core', 0.33))
                for n, pts in loc.items():
                    x = pts[0][0]
                    assert all(abs(q[0] - x) < 1e-6 for q in pts), (n, pts)
                    ys = [q[1] for q in pts]
                    if pts[0][3]:                       # a gate: from its pads to its own level
                        ya, yb = min(ys + [ytr[n]]), max(ys + [ytr[n]])
                    else:                               # a drain: strap to strap, reaching both levels
                        ya, yb = min(ys + [y1]), max(ys + [y3])
                    R(c, M2, x - 0.105, ya - 0.145, x + 0.105, yb + 0.145)
                    yt = ytr[n]
                    via(c, V2, x, yt)
                    R(c, M3, x - 0.33, yt - 0.115, x + 0.33, yt + 0.115)    # along the track: less fringe
                    via(c, V3, x, yt)
                    stacks.append((n, x))
                    self.pre.append((x, yt - 0.115, yt + 0.115, n, 'core', 0.33))
                    self.risers.append((x, yt - 0.115, yt + 0.115, n, 'core', 0.33))
            self.col_edge['C%d' % (k + 1)] = cur + w          # outer edge of column k+1
            cur += w
            if k + 1 == N_CORE:
                self.xcore = cur
                self.clk_x = cur + OUT_GAP / 2   # the tails' clk risers: between the core and xic
        self.core_tracks = {}
        for n, yt in ytr.items():
            xs = [x for m, x in stacks if m == n]
            if xs:
                R(c, M4, min(xs) - 0.25, yt - TW / 2, max(xs) + 0.25, yt + TW / 2)
                self.core_tracks[n] = (min(xs), max(xs))
        return cur

    def place_row(self, key, y0, pmos, avoid=False):
        """Place the left half outward from the axis and its mirror image; return the x extent.
        A gap is in um, or a place code: 'T' the tail with its gate at clk_x, 'C1'/'C2' an input island
        under core column 1/2 (its drain strip under the column's source strip).
        avoid: slide a device outward in 0.1 um steps until its risers clear those already placed
        (the rows above and below share a channel, so their risers must not meet)."""
        items = ROWS[key]
        cur = 0.0
        xmax = 0.0
        for k, (d, gap, flipped) in enumerate(items):
            prev = cur
            if gap == 'T':                   # the tail's gate (rx[2]) at clk_x, just outside the core
                cur = self.clk_x - (d.width - d.g['rx'][2])
            elif gap in ('C1', 'C2'):          # its drain strip under the core column's source strip
                kk = 1 - d.regions.index('t')
                dc = CORE[int(gap[1]) - 1][1]
                cur = self.col_edge[gap] - d.width + (d.g['rx'][kk] - dc.g['rx'][kk])
            else:
                cur += gap / 2 if k == 0 else gap
            built = [(side, dv) + build_dev(dv) for side, dv in ((-1, d), (+1, mirror_dev(d)))]
            for attempt in range(80):
                placed = []
                for side, dv, c, acc in built:
                    w = dv.width
                    flip_y = pmos != flipped            # local gate side points down
                    W = dv.g['atop']
                    if side < 0:                        # left: the device's right edge at -cur
                        tx, mx = -cur - w, False
                    else:                               # right: mirrored, its right edge at +cur
                        tx, mx = cur + w, True
                    if pmos:                            # activ top at y0 (rail side up)
                        ty = y0
                    elif flipped:                       # NMOS row, gate down: activ [y0, y0+W]
                        ty = y0 + W
                    else:
                        ty = y0
                    t = db.DTrans(2 if mx else 0, mx != flip_y, tx, ty)
                    pts = [(n, t * db.DPoint(x, y), ch) for (n, x, y, sd, ch) in acc]
                    placed.append((c, t, [(n, p.x, p.y, ch, dv.name) for n, p, ch in pts]))
                new = [self.riser_span(*a) for _, _, accs in placed for a in accs]
                if not avoid or not any(self.clash(r, q) for r in new for q in self.pre):
                    break
                cur += 0.1
            else:
                raise RuntimeError('no place for ' + d.name)
            for c, t, accs in placed:
                self.cell.insert(db.DCellInstArray(c.cell_index(), t))
                self.acc += accs
            self.pre += new
            if attempt:
                print('  %s %s moved out %.1f um to clear the risers below' % (key, d.name, attempt * 0.1))
            self.xpos[d.name] = -cur - d.width
            if d.name == 'xnd1':
                self.xgap_ns_nd = max((prev + cur) / 2, cur - 0.6)
            cur += d.width
            xmax = max(xmax, cur)
        return xmax

    @staticmethod
    def clash(a, b):
        dx = abs(a[0] - b[0])
        hw = (a[5] if len(a) > 5 else RW / 2) + (b[5] if len(b) > 5 else RW / 2)
        return ((a[3] != b[3] or dx > 0.001) and dx < hw + 0.21 and a[1] < b[2] + 0.21
                and b[1] < a[2] + 0.21)

    def riser_span(self, n, x, y, chs, who):
        """A riser runs from its terminal to its net's track, and on to the track of the net's twin
        (without a via) when that lies further: so a p net and its n twin, whose tracks take two levels,
        cross the same tracks and carry the same length of riser."""
        ys = [self.track_y(ch, n) for ch in chs]
        for ch in chs:
            if sw(n) != n:
                try:
                    ys.append(self.track_y(ch, sw(n)))
                except KeyError:
                    pass
        y1, y2 = min(ys + [y]), max(ys + [y])
        y2 = max(y2, y1 + 0.41)          # Metal3 minimum area (0.21 x 0.7)
        return (x, y1 - 0.145, y2 + 0.145, n, who)

    def place_rows(self):
        c = self.cell
        # vertical plan (y of activ rail-side edges and channel bases)
        self.yS = -2.2 - LEV * (len(CHANS['S']) - 1)   # bus bottom level
        self.yN0 = 0.0
        self.yA = WIN + 0.2                           # just over the input pair: shorter risers from N0
        self.yN1 = self.yA + LEV * (len(CHANS['A']) - 1) + RAIL_D     # A's top shield over N1's rail
        self.g0 = self.yN1 + 1.5                     # the core's NMOS activ top (gate side)
        self.yK = self.g0 - 1.15                      # the core's shields (ap, an at K's levels 3 and 5)
        self.yB = self.yK + LEV * len(CHANS['K'])       # channel B starts one level above the shields
        self.yP1 = self.g0 + CORE_GAP + WPC      # the PMOS row's rail-side edge (its rail above)
        self.yC = self.yB + LEV * len(CHANS['B'])
        self.yP2 = self.yC + LEV * (len(CHANS['C']) - 1) + 0.65 + ROWS['P2'][0][0].wf + 0.73
        self.ytop = self.yP2 + RAIL_D + 0.7
        self.base = {'S': self.yS, 'A': self.yA, 'K': self.yK, 'B': self.yB, 'C': self.yC}
        ext = {}
        ext['core'] = self.place_core()
        ext['N0'] = self.place_row('N0', self.yN0, False, avoid=True)
        ext['P2'] = self.place_row('P2', self.yP2, True, avoid=True)
        self.ext = ext
        pm_out = ext['P2']
        self.hw = max(ext['P2'] + 0.6, ext['N0'] + 0.3, ext['core'] + 0.6)
        self.hr = self.hw + 1.9       # the slicer's footprint edge: rails and shields reach it
        # row n-well: P1, channel C and P2 in one well (vdd)
        xnw = pm_out + 0.6
        R(c, NW, -xnw, self.g0 + CORE_GAP / 2, xnw, self.yP2 + RAIL_D + 0.6)
        self.xnw1 = max(xnw, ext['core'] + 0.6)      # the PMOS row reaches further out
        R(c, NW, -self.xnw1, self.g0 + CORE_GAP / 2, self.xnw1, self.yP1 + RAIL_D + 0.6)
        print('row extents', {k: round(v, 2) for k, v in ext.items()}, 'xnw', round(xnw, 2))
        # rails and taps
        hw = self.hr
        self.rails = {'N0': (self.yN0 - RAIL_D, 'vss'), 'N1': (self.yN1 - RAIL_D, 'vss'),
                      'P1': (self.yP1 + RAIL_D, 'vdd'), 'P2': (self.yP2 + RAIL_D, 'vdd')}
        for key, (yr, net) in self.rails.items():
            rh = 0.64 if net == 'vss' else 0.94
            R(c, M1, -hw, yr - rh / 2, hw, yr + rh / 2)
            if net == 'vss':
                lim, pitch, tap, tw = self.hw - 0.6, 2.5, 'ptap1', 0.78
                params = {}
            else:
                lim, pitch, tap, tw = (self.xnw1 if key == 'P1' else xnw) - 0.8, 3.0, 'ntap1', 1.0
                params = {'w': '1u', 'l': '1u'}
            n = int(lim // pitch)
            for i in range(-n, n + 1):
                x = i * pitch
                if abs(x) + tw / 2 > lim:
                    continue
                c.insert(db.DCellInstArray(pcell(tap, params).cell_index(),
                                           db.DTrans(x - tw / 2, yr - tw / 2)))

    def guard_ring(self):
        """A ptap1 ring around the input pair and its dummies: the N0 rail's taps below, a strip on each
        side and one above, between the input gates (sump/sumn) and channel A."""
        c = self.cell
        xin = -self.xpos['dN0'] + 0.45                  # inner edge of the side strips
        ytop = self.yN0 + WIN + 0.45                   # the top strip's activ bottom
        ysb = self.yN0 - 0.5                           # the side strips' activ bottom
        hs = ytop - 0.45 - ysb
        for sgn in (-1, 1):
            x0 = -xin - 0.78 if sgn < 0 else xin
            c.insert(db.DCellInstArray(pcell('ptap1', {'w': '0.78u', 'l': '%gu' % hs}).cell_index(),
                                       db.DTrans(x0, ysb)))
            R(c, M1, x0 + 0.14, self.rails['N0'][0], x0 + 0.64, ytop + 0.4)   # side to rail and top
        wt = 2 * (xin + 0.78)
        c.insert(db.DCellInstArray(pcell('ptap1', {'w': '%gu' % wt, 'l': '0.78u'}).cell_index(),
                                   db.DTrans(-wt / 2, ytop)))

    def place_mims(self):
        """xcd1/xcd2 (8 x 8 um, nbp/nbn to vss) over the outer N0 devices and channel A: the Metal5
        bottom plate is vss; the TopMetal1 plate reaches the nbp track of channel A through a stack just
        beyond the plate's outer edge (clear of t), and the plate shields channel A from above."""
        c = self.cell
        xo = self.ext['N0']
        yA_n = self.track_y('A', 'nbp')
        for s in (-1, 1):
            x0 = s * (xo - 0.6) - (8.0 if s > 0 else 0.0)     # MIM's lower-left corner
            y0 = -1.6
            c.insert(db.DCellInstArray(pcell('cmim', {'w': '8u', 'l': '8u'}).cell_index(),
                                       db.DTrans(x0, y0)))
            outer = x0 - 0.6 if s < 0 else x0 + 8.6            # Metal5 edge away from the axis
            xs = outer + s * 0.95                              # the stack beside it (clear of t in A)
            c.insert(db.DCellInstArray(pcell('via_stack', {'b_layer': 'Metal5', 't_layer': 'TopMetal1'})
                                       .cell_index(), db.DTrans(xs, yA_n)))
            via(c, V4, xs, yA_n)
            xin = x0 + 4.0
            R(c, TM1, xin, yA_n - 0.82, xs, yA_n + 0.82)
            self.extra_span[('A', 'nbp' if s < 0 else 'nbn')] = xs
            # bottom plate to the N0 vss rail, in the gap between the tail and xnd
            xv = s * self.xgap_ns_nd
            c.insert(db.DCellInstArray(pcell('via_stack', {'b_layer': 'Metal1', 't_layer': 'Metal5'})
                                       .cell_index(), db.DTrans(xv, self.yN0 - RAIL_D)))

    def edge_straps(self):
        """Supply straps on Metal2 at both edges: vss (joins the N rails and every vss shield track)
        and vdd (joins the P rails).  At block level every gap holds the straps of its two slicers."""
        c = self.cell
        y1, y2 = self.yS - 0.6, self.ytop
        for s in (-1, 1):
            xv, xd = s * (self.hw + 0.55), s * (self.hw + 1.35)
            R(c, M2, xv - 0.25, y1, xv + 0.25, y2)
            R(c, M2, xd - 0.25, y1, xd + 0.25, y2)
            for key, (yr, net) in self.rails.items():
                x = xv if net == 'vss' else xd
                via(c, V1, x, yr)
            for ch, levs in CHANS.items():
                for i, lev in enumerate(levs):
                    if lev == 'vss':
                        y = self.base[ch] + LEV * i
                        via(c, V2, xv, y)
                        via(c, V3, xv, y)
                        R(c, M3, xv - 0.2, y - 0.2, xv + 0.2, y + 0.2)

    def exits(self):
        """xp/xn (the jk ports) leave upward on Metal4 from the top track of channel C."""
        c = self.cell
        self.port_x = {}
        for n in ('xp', 'xn'):
            x1, x2 = self.spans[('C', n)]
            x = (x1 + x2) / 2
            y = self.track_y('C', n)
            R(c, M4, x - 0.3, y, x + 0.3, self.ytop)
            self.port_x[n] = (x, self.ytop - 0.3)

    def track_y(self, ch, net):
        for i, lev in enumerate(CHANS[ch]):
            if net in lev.split('|'):
                return self.base[ch] + (LEV * i if ch != 'S' else LEV * i)
        raise KeyError((ch, net))

    def draw_channels(self):
        c = self.cell
        spans = {}
        for (n, x, y, chs, who) in self.acc:
            r = self.riser_span(n, x, y, chs, who)
            self.risers.append(r)
            R(c, M3, x - RW / 2, r[1], x + RW / 2, r[2])
            via(c, V2, x, y)
            for ch in chs:
                via(c, V3, x, self.track_y(ch, n))
                spans.setdefault((ch, n), []).append(x)
        hw = self.hr
        for k, x in self.extra_span.items():
            spans.setdefault(k, []).append(x)
        self.spans = {}
        for (ch, n), xs in spans.items():
            if n in FULL or (ch, n) in FULL_CH:
                x1, x2 = -hw, hw
            elif n in TO_EDGE:
                x1, x2 = min(xs) - 0.25, hw
            else:
                x1, x2 = min(xs) - 0.25, max(xs) + 0.25
            if x2 - x1 < 0.7:                          # Metal4 minimum area at this width
                x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
            self.spans[(ch, n)] = (x1, x2)
        for ch, levs in CHANS.items():
            for lev in levs:
                for n in lev.split('|'):
                    if n in FULL and (ch, n) not in self.spans:
                        self.spans[(ch, n)] = (-hw, hw)
        for (ch, n), (x1, x2) in self.spans.items():
            for i, lev in enumerate(CHANS[ch]):
                if n in lev.split('|') and (i == CHANS[ch].index(lev) or n in FULL):
                    y = self.base[ch] + LEV * i
                    R(c, M4, x1, y - TW / 2, x2, y + TW / 2)
        self.check()

    def check(self):
        bad = 0
        rs = sorted(self.risers)
        for i, a in enumerate(rs):
            for b in rs[i + 1:]:
                if b[0] - a[0] >= 1.0:       # the widest (a core pad) plus space
                    break
                if self.clash(a, b):
                    print('M3 conflict', a, b)
                    bad += 1
        by = {}
        for (ch, n), (x1, x2) in self.spans.items():
            by.setdefault((ch, self.track_y(ch, n)), []).append((x1, x2, n))
        for k, v in by.items():
            v.sort()
            for a, b in zip(v, v[1:]):
                if b[0] < a[1] + 0.21:
                    print('M4 overlap', k, a, b)
                    bad += 1
        assert bad == 0, '%d conflicts' % bad


ROOT = 0.8         # the tree's root: sump at -ROOT, sumn at +ROOT (the loads' heads), as its feeds at m -/+ ROOT
GAP = 3.0          # between slicer footprints: a clock feed in the middle, the two q feeds beside it
# the H tree (Metal4), top down: a vss shield between each two tree tracks, 0.71 um from each, so that
# sump and sumn barely couple (their coupling would count twice for a differential signal)
HLEV = ['sump_h1', '-', 'vss', '-', 'sumn_h1', '-', 'vss', '-', 'sump_h2', '-', 'vss', '-', 'sumn_h2']


def block(s):
    """dfe_core: four slicers in a row (1 and 3 mirrored), the H tree of sump/sumn below them, the loads at
    its root, rails and feeds.  Port names as in the .subckt line of circuits/dfe_core.spice."""
    top = ly.create_cell('dfe_core')
    hr = s.hr
    pitch = 2 * hr + GAP
    cx = [(k - 1.5) * pitch for k in range(4)]
    mirrored = [False, True, False, True]
    labels = []
    for k in range(4):
        t = db.DTrans(2, True, cx[k], 0) if mirrored[k] else db.DTrans(0, False, cx[k], 0)
        top.insert(db.DCellInstArray(s.cell.cell_index(), t))
        for n, net in (('xp', 'j%dp' % k), ('xn', 'j%dn' % k)):
            p = t * db.DPoint(*s.port_x[n])
            labels.append((M4, net, p.x, p.y))
    xl, xr = cx[0] - hr - GAP, cx[3] + hr + GAP      # a gap's width beyond each end slicer
    # rails and the full-width shields
    for key, (yr, net) in s.rails.items():
        rh = 0.64 if net == 'vss' else 0.94
        R(top, M1, xl, yr - rh / 2, xr, yr + rh / 2)
    for ch, levs in CHANS.items():
        for i, lev in enumerate(levs):
            y = s.base[ch] + LEV * i
            if lev == 'vss':
                R(top, M4, xl, y - TW / 2, xr, y + TW / 2)
    # clocks: one feed from the top edge in each clock gap, joining channel B's clk of both slicers
    yb = s.track_y('B', 'clk')
    yq = s.track_y('C', 'q')
    for pair, net in (((0, 1), 'clke'), ((2, 3), 'clko')):
        m = (cx[pair[0]] + cx[pair[1]]) / 2
        R(top, M4, m - GAP / 2 - 0.1, yb - TW / 2, m + GAP / 2 + 0.1, yb + TW / 2)
        via(top, V3, m, yb)
        R(top, M3, m - 0.2, yb - 0.2, m + 0.2, s.ytop)
        labels.append((M3, net, m, s.ytop - 0.3))
        # q of each slicer: its track runs out to a feed beside the clock feed, then up to the top edge
        for k, sgn in ((pair[0], -1), (pair[1], +1)):
            x1, x2 = s.spans[('C', 'q')]
            xq = m + sgn * 1.0
            xe = cx[k] + (x2 if not mirrored[k] else -x2)
            R(top, M4, min(xe, xq) - 0.2, yq - TW / 2, max(xe, xq) + 0.2, yq + TW / 2)
            via(top, V3, xq, yq)
            R(top, M3, xq - 0.2, yq - 0.2, xq + 0.2, s.ytop)
            labels.append((M3, 'q%d' % k, xq, s.ytop - 0.3))
    # dummy feeds: the centre gap and both row ends get the clock gaps' wires (clk and q feeds with their
    # Metal4 stubs), tied to vss, so each slicer has the same wires beside both of its sides
    yvb = [s.base['C'] + LEV * i for i, lev in enumerate(CHANS['C']) if lev == 'vss']
    for m in (0.0, cx[0] - hr - GAP / 2, cx[3] + hr + GAP / 2):
        # stop 0.4 um short of the slicers' clk tracks
        R(top, M4, m - GAP / 2 + 0.4, yb - TW / 2, m + GAP / 2 - 0.4, yb + TW / 2)
        via(top, V3, m, yb)
        R(top, M3, m - 0.2, yb - 0.2, m + 0.2, s.ytop)
        via(top, V3, m, yvb[0])
        for sgn in (-1, 1):
            xq = m + sgn * 1.0
            x1, x2 = sorted((m + sgn * (GAP / 2 + 0.1), xq - sgn * 0.2))
            R(top, M4, x1, yq - TW / 2, x2, yq + TW / 2)
            via(top, V3, xq, yq)
            R(top, M3, xq - 0.2, yq - 0.2, xq + 0.2, s.ytop)
            via(top, V3, xq, min(y for y in yvb if y > yq))
    # H tree of sump/sumn below the slicers' bus
    y0 = s.yS - 2 * LEV
    hy = {n: y0 - LEV * i for i, n in enumerate(HLEV) if n != '-'}
    vss_h = [y0 - LEV * i for i, n in enumerate(HLEV) if n == 'vss']
    ybot_h = y0 - LEV * (len(HLEV) - 1)
    ysp, ysn = s.track_y('S', 'inp'), s.track_y('S', 'inn')
    dx_inn = s.inn_feed_dx              # inn's feed left of the axis, inp's at its mirror image
    for pair in ((0, 1), (2, 3)):
        m = (cx[pair[0]] + cx[pair[1]]) / 2
        for k in pair:
            # sump's feed runs on down across the shield under its level (no via), as sumn's does
            xq_ = cx[k] - (dx_inn if not mirrored[k] else -dx_inn)
            R(top, M3, xq_ - 0.2, hy['sump_h1'] - 2 * LEV - 0.2, xq_ + 0.2, hy['sump_h1'])
            xp_ = cx[k] - (dx_inn if not mirrored[k] else -dx_inn)
            xn_ = cx[k] + (dx_inn if not mirrored[k] else -dx_inn)
            for x, ys, yh in ((xp_, ysp, hy['sump_h1']), (xn_, ysn, hy['sumn_h1'])):
                R(top, M3, x - 0.2, yh - 0.2, x + 0.2, ysp + 0.2)     # both feeds from the same height
                via(top, V3, x, ys)
                via(top, V3, x, yh)
        xa_, xb_ = cx[pair[0]] + dx_inn, cx[pair[1]] - dx_inn
        # sump's feeds sit on the inner sides and sumn's on the outer: sump's track runs on to the same
        # ends as sumn's (open stubs), so both nets carry the same length of tree
        for n in ('sump_h1', 'sumn_h1'):
            R(top, M4, xa_ - 0.2, hy[n] - TW / 2, xb_ + 0.2, hy[n] + TW / 2)
        for x, y1, y2 in ((m - ROOT, hy['sump_h1'], hy['sump_h2']), (m + ROOT, hy['sumn_h1'], hy['sumn_h2'])):
            R(top, M3, x - 0.2, hy['sumn_h2'] - 0.2, x + 0.2, hy['sump_h1'] + 0.2)
            via(top, V3, x, y1)
            via(top, V3, x, y2)
    m01, m23 = (cx[0] + cx[1]) / 2, (cx[2] + cx[3]) / 2
    R(top, M4, m01 - ROOT - 0.2, hy['sump_h2'] - TW / 2, m23 - ROOT + 0.2, hy['sump_h2'] + TW / 2)
    R(top, M4, m01 + ROOT - 0.2, hy['sumn_h2'] - TW / 2, m23 + ROOT + 0.2, hy['sumn_h2'] + TW / 2)
    for y in vss_h:
        R(top, M4, xl, y - TW / 2, xr, y + TW / 2)
    # the loads at the root: side by side, same orientation; top head to the tree, bottom head to vdd
    ylo = ybot_h - 0.6 - 4.21
    for x0, net in ((-2.6, 'sump'), (0.6, 'sumn')):
        top.insert(db.DCellInstArray(pcell('rppd', {'w': '2u', 'l': '3.6u', 'b': '0'}).cell_index(),
                                     db.DTrans(x0, ylo)))
        xh, yh = (-ROOT if net == 'sump' else ROOT), ylo + 3.88      # the tree's root: equal arms
        via(top, V1, xh, yh)
        R(top, M2, xh - 0.25, yh - 0.145, xh + 0.25, yh + 0.145)
        via(top, V2, xh, yh)
        R(top, M3, xh - 0.2, yh - 0.2, xh + 0.2, hy['sump_h2'] + 0.2)
        via(top, V3, xh, hy[net + '_h2'])
        labels.append((M4, net, xh, hy[net + '_h2']))
    y_vdd_b = ylo - 0.28
    R(top, M1, m01 - 2.5, y_vdd_b - 0.32, m23 + 2.5, y_vdd_b + 0.32)
    # the bottom vss rail with its substrate taps (the block has no bias input)
    y_vss_b = y_vdd_b - 1.6
    R(top, M1, xl, y_vss_b - 0.32, xr, y_vss_b + 0.32)
    for i in range(int((xr - xl) // 2.5)):
        x = xl + 1.5 + i * 2.5
        top.insert(db.DCellInstArray(pcell('ptap1', {}).cell_index(), db.DTrans(x - 0.39, y_vss_b - 0.39)))
    # supply straps down to the bottom rails, at the block ends and the clock gaps (not in the centre gap,
    # where the loads sit); each joins its own rails and the vss shields of the tree
    ybot = y_vss_b - 0.5
    for k in range(4):
        for side in (-1, 1):
            if (k, side) in ((1, 1), (2, -1)):
                continue
            for off, net in ((s.hw + 0.55, 'vss'), (s.hw + 1.35, 'vdd')):
                x = cx[k] + side * off
                R(top, M2, x - 0.25, ybot, x + 0.25, s.yS - 0.5)
                if net == 'vss':
                    via(top, V1, x, y_vss_b)
                    for y in vss_h:
                        via(top, V2, x, y)
                        via(top, V3, x, y)
                        R(top, M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                elif abs(x) < m23 + 2.3:
                    via(top, V1, x, y_vdd_b)
    labels += [(M1, 'vdd', xl + 0.5, s.rails['P2'][0]), (M1, 'vss', xl + 0.5, s.rails['N0'][0])]
    for layer, n, x, y in labels:
        top.shapes(TXT[layer]).insert(db.DText(n, db.DTrans(x, y)))
    return top


def write(top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    print('wrote', path, top.dbbox())


if __name__ == '__main__':
    write(block(Slicer('slicer')), 'build/layout/dfe_core.gds')
