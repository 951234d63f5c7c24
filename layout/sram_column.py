import sys

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# COLUMN, nm
HALF_WIDTH = 1840       # 3.68 um pitch, 8 met2 tracks of 0.46 um
CELL_HEIGHT = 3220      # 7 met2 tracks
ROWS = 16
BLTP_X = (-1670, -1440)  # rails on met1, T side; F mirrors
BLTN_X = (-1300, -1070)
VSS_X = (-1000, -600)   # straps on met3
VDDA_X = (600, 1000)
LINE_X = 1475           # centre of the met3 runs carrying f (right) and t (left) to the latch

# DEVICES, W and L as in cells/*.spice
CELL_N = (840, 150)         # XNT, XNF
CELL_P = (1260, 250)        # XPT, XPF
CELL_AX = (420, 800)
CORE_N = (3500, 150)        # IOcell XNT, XNF
CORE_P = (3500, 250)        # IOcell XPT, XPF
CORE_AX = (3000, 300)
CLAMP = (3000, 150)         # XWF, XWT
LOAD_N = (840, 1000)        # XLTN, XLFN
LOAD_P = (2500, 350)        # XLTP, XLFP
PULL_UP = (420, 250)        # XOAP, XOBP
OPPOSE = (420, 4000)        # XOAE, XOBE
SWITCH = (420, 150)         # XOAD, XOBD
GATE = 150                  # every periphery gate below
DRIVER_FINGER = 1680        # XI2, XI3 as two fingers each, XI1P
DIN_N = 840                 # XI1N
LOGIC = 420                 # sense, enable, latch and keeper devices
BUFFER_1 = (1000, 500)      # XBP1, XBN1
BUFFER_2 = (1500, 750)      # XBP2, XBN2, each as two fingers


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))

    def place(self, other, y=0, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, 0, y)
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


class Frame:
    """Draws into a sheet in a block's own coordinates, moved by y and mirrored about x if asked."""

    def __init__(self, sheet, y=0, mirror=False):
        self.sheet = sheet
        self.trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, 0, y)

    def region(self, layer, region):
        self.sheet.region(layer, region.transformed(self.trans))

    def box(self, layer, x0, y0, x1, y1):
        self.region(layer, rect(x0, y0, x1, y1))

    def both(self, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x0, y0, -x1, y1)

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def column(self, layer, x, y0, y1, side=170, space=170, end=60):
        """As many cuts as fit in [y0, y1], centred; returns the bottom of the first and the top of the last."""
        count = max(1, (y1 - y0 - 2 * end + space) // (side + space))
        first = (y0 + y1) // 2 - (count * side + (count - 1) * space) // 2
        for index in range(count):
            bottom = first + index * (side + space)
            self.box(layer, x - side // 2, bottom, x + side // 2, bottom + side)
        return first, bottom + side


def rect(x0, y0, x1, y1):
    return db.Region(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def strip(c, x_left, sides, widths, edge, up, cuts=None):
    """One diffusion strip of a periphery row, its gates GATE long, grown from its edge on the gap.

    sides are the source and drain widths from the left, widths each gate's W. Where two gates
    differ in W, the region steps 0.075 from the narrower gate, so that gate's poly end keeps
    its spacing, and its contacts sit 0.04 past the step. cuts counts contacts from the gap.
    Returns the gates' x ranges and each region's contact x.
    """
    sign = 1 if up else -1
    gates, contacts = [], []
    x = x_left
    for index, side in enumerate(sides):
        left = widths[index - 1] if index else None
        right = widths[index] if index < len(widths) else None
        tall = max(w for w in (left, right) if w)
        if left and right and left != right:
            short = min(left, right)
            step = x + 75 if left < right else x + side - 75
            c.box(DIFF, x if left < right else step, edge, step if left < right else x + side, edge + sign * short)
            c.box(DIFF, step if left < right else x, edge, x + side if left < right else step, edge + sign * tall)
            cx = x + 200 if left < right else x + side - 200
        else:
            c.box(DIFF, x, edge, x + side, edge + sign * tall)
            cx = x + side - 140 if index == 0 else x + 140 if index == len(sides) - 1 else x + side // 2
        contacts.append(cx)
        if cuts is None:
            c.column(LICON, cx, *sorted((edge, edge + sign * tall)))
        else:
            for k in range(cuts[index]):
                c.square(LICON, cx, edge + sign * (145 + 340 * k), 170)
        x += side
        if index < len(widths):
            c.box(DIFF, x, edge, x + GATE, edge + sign * widths[index])
            gates.append((x, x + GATE))
            x += GATE
    return gates, contacts


def tap_row(c, y, half=1400):
    c.box(TAP, -half, y - 145, half, y + 145)
    for x in range(-half + 210, half - 209, 340):
        c.square(LICON, x, y, 170)
    c.box(LI, -half + 45, y - 85, half - 45, y + 85)


# ARRAY CELL
# y = 0 is shared with the mirrored cell below (p-bands, ptaps, vss strap), CELL_HEIGHT with
# the one above (n-bands, ntap, vdda strap). Shapes on those lines are drawn whole by both.
# The halves are mirrored except for the cross-coupling, where f crosses the gap in poly and
# li and t above it on met1.
CELL_P_BAND = 260           # bottom of the n diffusion
CELL_N_BAND = 1695          # bottom of the p diffusion; gap contacts 0.19 from ndiff, 0.235 from pdiff
CELL_WELL = 1515


def portless_cell(layout):
    sheet = Sheet(layout, "portless_cell")
    c = Frame(sheet)
    h = CELL_HEIGHT
    bar_top = CELL_P_BAND + CELL_AX[0]
    p_top = CELL_P_BAND + CELL_N[0]
    n_top = CELL_N_BAND + CELL_P[0]
    inner = 725             # gates' inner edge; 0.25 of drain beyond each, then 0.075 to XAX's poly

    # WELLS AND IMPLANTS
    c.box(NWELL, -HALF_WIDTH, CELL_WELL, HALF_WIDTH, h)
    ntap_implant = rect(-270, h - 525, 270, h + 525)
    c.region(NSDM, ntap_implant)
    c.region(PSDM, rect(-HALF_WIDTH, CELL_WELL, HALF_WIDTH, h) - ntap_implant)
    c.box(NSDM, -1305, 0, 1305, CELL_WELL)
    c.both(PSDM, 1305, -330, 1805, 330)

    # DIFFUSION: XAX's bar between the two n drains, XPT and XPF above
    c.box(DIFF, -1160, CELL_P_BAND, 1160, bar_top)
    c.both(DIFF, 475, CELL_P_BAND, 1160, p_top)
    c.both(DIFF, 440, CELL_N_BAND, 1260, n_top)

    # POLY
    c.box(POLY, -CELL_AX[1] // 2, CELL_P_BAND - 130, CELL_AX[1] // 2, bar_top + 130)
    c.box(POLY, -365, bar_top + 130, -35, 1090)
    for sign in (-1, 1):
        c.box(POLY, sign * inner, CELL_P_BAND - 130, sign * (inner + CELL_N[1]), CELL_N_BAND - 130)
        c.box(POLY, sign * inner, CELL_N_BAND - 130, sign * (inner + CELL_P[1]), n_top + 130)
    c.box(POLY, -875, 1300, 140, 1450)                      # f's branch across the gap
    c.box(POLY, 140, 1210, 440, 1540)
    c.box(POLY, 650, 1210, 975, CELL_N_BAND - 130)          # t's contact pad
    c.region(NPC, rect(-385, 770, 450, 1190) + rect(120, 1190, 1000, 1560))

    # CONTACTS
    for x in (-1015, 1015):
        for y in (515, 855):
            c.square(LICON, x, y, 170)
    for x in (-1115, -585, 585, 1115):
        for y in (1985, 2325, 2665):
            c.square(LICON, x, y, 170)
    for x, y in ((-585, 470), (585, 470), (-200, 955), (305, 1375), (815, 1375)):
        c.square(LICON, x, y, 170)

    # LOCAL INTERCONNECT
    c.box(LI, -670, 305, -500, 2830)                        # t, drain to drain
    c.region(LI, rect(220, 305, 670, 635) + rect(220, 305, 390, 1885)
             + rect(220, 1715, 670, 1885) + rect(500, 1715, 670, 2830))
    c.box(LI, -285, 785, -115, 1125)
    c.box(LI, 730, 1205, 900, 1545)
    c.both(LI, -1270, 350, -930, 1020)                      # sources out to the rails
    c.both(LI, -1640, 1820, -1030, 2830)

    # RAILS, t ACROSS THE GAP, axs UP TO ITS LINE
    for x0, x1 in (BLTP_X, BLTN_X):
        c.both(MET1, x0, 0, x1, h)
    for x, y in ((-1185, 485), (-1185, 845), (-1555, 2085), (-1555, 2445)):
        c.square(MCON, x, y, 170)
        c.square(MCON, -x, y, 170)
    c.square(MCON, -585, 1375, 170)
    c.square(MCON, 815, 1375, 170)
    c.box(MET1, -700, 1230, 930, 1520)
    c.square(MCON, -200, 955, 170)
    c.box(MET1, -360, 820, -40, 1085)
    c.square(VIA1, -200, 955, 150)
    c.box(MET2, -HALF_WIDTH, 825, HALF_WIDTH, 1085)

    # PTAPS under the outer rails, joined along the line to the vss strap
    c.both(TAP, 1430, -205, 1680, 205)
    c.square(LICON, 1555, 0, 170)
    c.square(LICON, -1555, 0, 170)
    c.box(LI, -1720, -85, 1720, 85)
    c.square(MCON, 0, 0, 170)
    c.box(MET1, -160, -170, 160, 170)
    c.square(VIA1, 0, 0, 150)
    c.box(MET2, -HALF_WIDTH, -150, HALF_WIDTH, 150)
    c.square(VIA2, (VSS_X[0] + VSS_X[1]) // 2, 0, 200)

    # NTAP between the two p drains, to the vdda strap
    c.box(TAP, -125, h - 400, 125, h + 400)
    c.square(LICON, 0, h, 170)
    c.box(LI, -85, h - 175, 85, h + 175)
    c.square(MCON, 0, h, 170)
    c.box(MET1, -160, h - 170, 160, h + 170)
    c.square(VIA1, 0, h, 150)
    c.box(MET2, -HALF_WIDTH, h - 150, HALF_WIDTH, h + 150)
    c.square(VIA2, (VDDA_X[0] + VDDA_X[1]) // 2, h, 200)

    c.box(MET3, VSS_X[0], 0, VSS_X[1], h)
    c.box(MET3, VDDA_X[0], 0, VDDA_X[1], h)
    return sheet


# FOOT, from the array down: load nfets, IOcell core, load pfets and pull-ups in the core's
# n-well, opposing paths, write clamps, din drivers, then the IOcell's sense, latch and buffer.

CORE_TOP = -1835            # the core is drawn like the array cell and placed mirrored from here
CORE_P_BAND = 260
CORE_N_BAND = 4355
IO_AXS_Y = CORE_P_BAND + CORE_AX[0] + 275   # XAX's gate contact, 0.19 past its diffusion


def load_nfets(sheet):
    """XLTN and XLFN under the array's last ptap line, gates joined and tied to the vdda strap."""
    c = Frame(sheet)
    top = -475
    c.both(DIFF, -1715, top - LOAD_N[0], -145, top)
    c.both(POLY, -1430, top - LOAD_N[0] - 130, -1430 + LOAD_N[1], top + 130)
    c.box(POLY, -1430, -1620, 1430, -1445)
    c.box(POLY, 575, -1755, 905, -1445)
    c.square(LICON, 740, -1590, 170)
    c.box(NPC, 475, -1855, 1005, -1405)
    for x in (-1570, -290, 290, 1570):
        c.column(LICON, x, top - LOAD_N[0], top)
    c.both(LI, -1655, -1230, -1100, -560)                   # drains to bltn and blfn
    c.both(LI, -375, -1230, -205, -85)                      # sources up to the ptap line
    c.both(MCON, -1270, -1150, -1100, -980)
    c.both(MCON, -1270, -790, -1100, -620)
    c.box(LI, 655, -1755, 825, -1425)
    c.square(MCON, 740, -1590, 170)
    c.box(MET1, 600, -1750, 880, -1430)
    c.square(VIA1, 740, -1590, 150)
    c.box(MET2, 580, -1740, 985, -1440)
    c.square(VIA2, 800, -1590, 200)


def iocell_core(sheet):
    """XNT and XNF either side of XAX's bar, XPT and XPF in the n band, in the array cell's frame.

    Each side's nfet and pfet share one poly line, which steps from the nfet's length to the
    pfet's at a pad in the gap. XAX is narrower than the pull-downs, and its gate is contacted
    between their drains.
    """
    c = Frame(sheet, CORE_TOP, mirror=True)
    p_band = CORE_P_BAND
    p_top = p_band + CORE_N[0]
    bar_top = p_band + CORE_AX[0]
    n_top = CORE_N_BAND + CORE_P[0]
    inner = 540

    # DIFFUSION AND POLY
    c.box(DIFF, -275, p_band, 275, bar_top)
    c.both(DIFF, 275, p_band, 1175, p_top)
    c.both(DIFF, 255, CORE_N_BAND, 1175, n_top)
    c.box(POLY, -CORE_AX[1] // 2, p_band - 130, CORE_AX[1] // 2, bar_top + 130)
    c.box(POLY, -165, bar_top + 130, 165, IO_AXS_Y + 135)
    c.both(POLY, inner, p_band - 130, inner + CORE_N[1], 3870)
    c.both(POLY, inner, 3870, 905, 4200)                    # gate pads
    c.both(POLY, inner, 4200, inner + CORE_P[1], n_top + 130)
    c.box(POLY, -inner, 3900, 30, 4050)                     # f's branch across the gap
    c.box(POLY, 0, 3900, 330, 4170)
    # one npc for both poly contacts, which sit closer than its spacing
    c.region(NPC, rect(-185, IO_AXS_Y - 185, 185, 4220) + rect(185, 3850, 925, 4220))

    # CONTACTS AND INTERCONNECT
    for x in (-1030, -400, 400, 1030):
        low, high = c.column(LICON, x, p_band, p_top)
        c.column(LICON, x, CORE_N_BAND, n_top)
    c.box(LI, -485, low - 80, -315, n_top - 55)             # t, drain to drain
    c.box(LI, 315, low - 80, 485, n_top - 55)
    c.box(LI, 45, 3870, 485, 4200)
    for x, y in ((0, IO_AXS_Y), (165, 4035), (740, 4035)):
        c.square(LICON, x, y, 170)
    c.box(LI, -85, IO_AXS_Y - 165, 85, IO_AXS_Y + 165)
    c.box(LI, 655, 3870, 825, 4200)
    c.both(LI, -1270, low - 80, -945, high + 80)            # sources out to the rails
    c.both(LI, -1640, n_top - (high - p_band) - 80, -945, n_top - (low - p_band) + 80)
    for x in (-1185, 1185):
        c.column(MCON, x, p_band, p_top, space=190)
    for x in (-1555, 1555):
        c.column(MCON, x, CORE_N_BAND, n_top, space=190)

    # t ACROSS THE GAP, io_axs UP TO ITS LINE
    c.square(MCON, -400, 4035, 170)
    c.square(MCON, 740, 4035, 170)
    c.box(MET1, -515, 3890, 855, 4180)
    c.square(MCON, 0, IO_AXS_Y, 170)
    c.box(MET1, -160, IO_AXS_Y - 145, 160, IO_AXS_Y + 145)
    c.square(VIA1, 0, IO_AXS_Y, 150)
    c.box(MET2, -HALF_WIDTH, IO_AXS_Y - 130, HALF_WIDTH, IO_AXS_Y + 130)

    # f AND t DOWN TO THE SENSE ROW ON MET3
    c.both(MCON, 315, 6085, 485, 6255)
    c.both(MET1, 270, 6005, 530, 6335)
    c.both(VIA1, 325, 6095, 475, 6245)
    c.both(MET2, 240, 6030, 1660, 6310)
    c.both(VIA2, LINE_X - 100, 6070, LINE_X + 100, 6270)


def load_pfets(sheet):
    """XLTP, XLFP and the pull-ups XOAP, XOBP in the core's n-well, under its ntap row."""
    c = Frame(sheet)

    # NTAP ROW, vdda
    c.box(TAP, -1415, -10250, 1415, -9960)
    for x in range(-1190, 1191, 340):
        c.square(LICON, x, -10105, 170)
    c.box(LI, -1355, -10190, 1355, -10020)
    c.square(MCON, 760, -10105, 170)
    c.box(MET1, 600, -10250, 920, -9960)
    c.square(VIA1, 760, -10105, 150)
    c.box(MET2, 600, -10250, 985, -9960)
    c.square(VIA2, 800, -10105, 200)

    # DEVICES: each side one gate, tied to vss below
    top = -10520
    pull_up_top = top - LOAD_P[0] - 270
    c.both(DIFF, 255, top - LOAD_P[0], 1175, top)
    c.both(DIFF, 255, pull_up_top - PULL_UP[0], 1075, pull_up_top)
    c.both(POLY, 540, -13150, 540 + LOAD_P[1], top + 130)
    c.both(POLY, 540, pull_up_top - PULL_UP[0] - 130, 540 + PULL_UP[1], -13150)
    for x in (-1030, -400, 400, 1030):
        c.column(LICON, x, top - LOAD_P[0], top)
    for x in (-930, -400, 400, 930):
        c.square(LICON, x, -13500, 170)
    c.both(LI, 315, -12955, 485, -10190)                    # sources up to the ntap row
    c.both(LI, 845, -13665, 1640, -10585)                   # drains to bltp and blfp
    for x in (-1555, 1555):
        c.column(MCON, x, -13665, -10585, space=190)

    c.box(POLY, -790, -13990, 790, -13840)
    c.box(POLY, 575, -14195, 905, -13840)
    c.square(LICON, 740, -14030, 170)
    c.box(NPC, 475, -14295, 1005, -13795)
    c.box(LI, 655, -14195, 825, -13865)
    c.square(MCON, 740, -14030, 170)
    c.box(MET1, 600, -14190, 880, -13870)
    c.square(VIA1, 740, -14030, 150)
    c.box(MET2, VSS_X[0], -14170, 900, -13890)
    c.square(VIA2, (VSS_X[0] + VSS_X[1]) // 2, -14030, 200)


def opposing_paths(sheet):
    """XOAE, XOBE as vertical strips under one oppose gate, each ending in its switch and rail.

    The left strip is path b and the right one path a, so the paths cross once, above the
    strips: oa1 on li, ob1 on met1.
    """
    c = Frame(sheet)
    c.both(LI, 315, -13665, 485, -13335)
    c.box(LI, -485, -14535, -315, -13335)
    c.box(LI, -485, -14535, 875, -14365)
    c.box(LI, 705, -14810, 875, -14365)
    c.square(MCON, 400, -13500, 170)
    c.box(MET1, -905, -13645, 515, -13355)
    c.box(MET1, -905, -14790, -675, -13355)
    c.square(MCON, -790, -14645, 170)
    c.box(LI, -875, -14810, -705, -14480)

    # STRIPS: oa1, oppose, oa2, d, blfn from the top, and the mirror for path b
    gate_top = -14785
    switch_top = gate_top - OPPOSE[1] - 280
    c.both(DIFF, 1000 - OPPOSE[0], switch_top - SWITCH[1] - 285, 1000, gate_top + 285)
    c.box(POLY, -1130, gate_top - OPPOSE[1], 1130, gate_top)
    c.both(LICON, 705, -14730, 875, -14560)
    c.square(LICON, 0, -16785, 170)
    c.box(NPC, -185, -16970, 185, -16600)
    c.box(LI, -85, -16950, 85, -16620)
    c.square(MCON, 0, -16785, 170)
    c.box(MET1, -160, -16930, 160, -16640)
    c.square(VIA1, 0, -16785, 150)
    c.box(MET2, -185, -16945, 185, -16625)
    c.square(VIA2, 0, -16785, 200)
    c.box(MET3, -300, -17000, 300, -16570)                  # oppose pin

    # SWITCHES, gates d and db contacted toward the centre
    c.both(POLY, 450, switch_top - SWITCH[1], 1130, switch_top)
    c.both(POLY, 140, -19275, 470, -19005)
    c.both(LICON, 220, -19225, 390, -19055)
    c.box(NPC, -490, -19325, 490, -18955)
    c.both(LICON, 705, -19440, 875, -19270)
    c.both(LI, 705, -19520, 1270, -19190)                   # blfn, bltn to the rails
    c.both(MCON, 1100, -19440, 1270, -19270)


def write_clamps(sheet):
    """XWF (f to d) and XWT (t to db) on one io_we gate, and the ptap before the drivers."""
    c = Frame(sheet)
    top = -19770
    c.both(DIFF, 440, top - CLAMP[0], 1160, top)
    c.both(POLY, 725, -23050, 725 + CLAMP[1], top + 130)
    c.box(POLY, -875, -23050, 875, -22900)
    c.box(POLY, -165, -23140, 165, -22810)
    c.square(LICON, 0, -22975, 170)
    c.box(NPC, -185, -23160, 185, -22790)
    c.box(LI, -85, -23140, 85, -22810)
    c.square(MCON, 0, -22975, 170)
    c.box(MET1, -160, -23120, 160, -22830)
    c.square(VIA1, 0, -22975, 150)
    c.box(MET2, -HALF_WIDTH, -23105, HALF_WIDTH, -22845)
    for x in (-1015, -580, 580, 1015):
        c.column(LICON, x, top - CLAMP[0], top)

    # f AND t FROM THEIR MET3 RUNS
    c.both(LI, 930, -22785, 1100, -19755)
    c.both(MCON, 930, -20085, 1100, -19915)
    c.both(MET1, 885, -20165, 1145, -19835)
    c.both(VIA1, 940, -20075, 1090, -19925)
    c.both(MET2, 855, -20140, 1660, -19860)
    c.both(VIA2, LINE_X - 100, -20100, LINE_X + 100, -19900)

    # d AND db: switch gate, clamp and driver
    c.both(LI, 220, -19870, 390, -18975)
    c.both(LI, 220, -19870, 665, -19700)
    c.both(LI, 495, -23930, 665, -19700)

    # PTAP, vss
    c.box(TAP, -205, -23650, 205, -23360)
    c.square(LICON, 0, -23505, 170)
    c.box(LI, -165, -23590, 165, -23420)
    c.square(MCON, 0, -23505, 170)
    c.box(MET1, -160, -23650, 160, -23360)
    c.square(VIA1, 0, -23505, 150)
    c.box(MET2, VSS_X[0], -23645, 160, -23365)
    c.square(VIA2, (VSS_X[0] + VSS_X[1]) // 2, -23505, 200)


# PERIPHERY ROWS: an n strip and a p strip on shared gates, with contacts in the gap between
DRIVER_N = -25600
DRIVER_P = -26195           # gap contacts sit 0.19 from ndiff and 0.235 from pdiff
DRIVER_TAP = -28290         # vddp ntap row shared with the sense row
SENSE_P = -29125
SENSE_N = -30220
PTAP_Y = -31055
LATCH_N = -32170
LATCH_P = -33250
NTAP_Y = -34410
BUFFER_P = -36325
BUFFER_N = -37460
BOTTOM_TAP_Y = -38625
BOTTOM = -38900
LOW = -45                   # the latch and buffer rows move down so their outer gate contacts clear the ptap by 0.235


def din_drivers(sheet):
    """XI1 (din to dinb), then XI2 (dinb to d) and XI3 (d to db) in two fingers each."""
    c = Frame(sheet)
    sides = [285, 280, 280, 280, 340, 285]
    gates, sd = strip(c, -1250, sides, [DRIVER_FINGER] * 4 + [DIN_N], DRIVER_N, True, cuts=[4, 5, 4, 5, 4, 2])
    _, p_sd = strip(c, -1250, sides, [DRIVER_FINGER] * 5, DRIVER_P, False)
    (g5, g4, g3, g2, g1) = gates
    supply, d_col, db_col, dinb_col = (sd[0], sd[2], sd[4]), sd[3], sd[1], sd[5]
    n_far, p_far = DRIVER_N + DRIVER_FINGER, DRIVER_P - DRIVER_FINGER

    # GATES: d and dinb joined across the gap, din contacted above its short nfet
    for x0, x1 in (g5, g4, g3, g2):
        c.box(POLY, x0, p_far - 130, x1, n_far + 130)
    c.box(POLY, g1[0], p_far - 130, g1[1], -24350)
    c.box(POLY, g3[0], -25950, g2[1], -25800)
    c.box(POLY, 20, -26010, 350, -25740)
    c.box(POLY, g5[0], -25950, g4[1], -25800)
    c.box(POLY, -1295, -26010, -965, -25740)
    c.box(POLY, 850, -24620, 1180, -24350)
    for x, y in ((185, -25875), (-1130, -25875), (1015, -24485)):
        c.square(LICON, x, y, 170)
    c.box(NPC, -1320, -26060, 370, -25690)                # 0.1 past the dinb poly contact (licon.15)
    c.box(NPC, 830, -24670, 1200, -24300)

    # dinb: drain of XI1 to the gates of XI2
    c.box(LI, dinb_col - 85, -27880, dinb_col + 85, DRIVER_N + 650)
    c.box(LI, 20, -25960, dinb_col + 85, -25790)

    # d: drains of XI2 up to the clamp, and over the gap on met1 to the gates of XI3
    c.box(LI, 100, -23930, 665, -23760)
    c.box(LI, d_col - 85, -25620, d_col + 85, -23760)
    c.box(LI, d_col - 85, -27880, d_col + 85, -26190)
    c.box(LI, -1300, -25960, -965, -25790)
    for y in (-25455, -26355):
        c.square(MCON, d_col, y, 170)
    c.square(MCON, -1130, -25875, 170)
    c.box(MET1, d_col - 115, -26500, d_col + 115, -25310)
    c.box(MET1, -1245, -26020, d_col + 115, -25730)

    # db: drains of XI3 straight up to the clamp
    c.box(LI, -760, -23930, -495, -23760)
    c.box(LI, db_col - 85, -27880, db_col + 85, -23760)

    # SUPPLIES: n sources up to a vss bar on met1, p sources down to the ntap row
    for x in supply:
        c.box(LI, x - 85, DRIVER_N - 20, x + 85, DRIVER_N + 1330)
        c.square(MCON, x, DRIVER_N + 1165, 170)
    for x in (p_sd[0], p_sd[2], p_sd[4]):
        c.box(LI, x - 85, DRIVER_TAP, x + 85, -26190)
    c.box(MET1, -1280, -24580, 730, -24290)
    c.square(VIA1, -800, -24435, 150)
    c.box(MET2, -985, -24580, -615, -24290)
    c.square(VIA2, -800, -24435, 200)

    # din PIN on met2
    c.box(LI, 930, -24650, 1100, -24320)
    c.square(MCON, 1015, -24485, 170)
    c.box(MET1, 885, -24655, 1145, -24315)
    c.square(VIA1, 1015, -24485, 150)
    c.box(MET2, 615, -24630, 1175, -24340)

    # NTAP ROW, vddp
    c.box(TAP, -1350, DRIVER_TAP - 145, 1350, DRIVER_TAP + 145)
    for x in range(-1110, 1111, 370):
        c.square(LICON, x, DRIVER_TAP, 170)
    c.box(LI, -1275, DRIVER_TAP - 85, 1275, DRIVER_TAP + 85)
    c.square(MCON, 0, DRIVER_TAP, 170)
    c.box(MET1, -160, DRIVER_TAP - 145, 160, DRIVER_TAP + 145)
    c.square(VIA1, 0, DRIVER_TAP, 150)
    c.box(MET2, -185, DRIVER_TAP - 160, 185, DRIVER_TAP + 160)
    c.square(VIA2, 0, DRIVER_TAP, 200)


def sense_row(sheet):
    """XEN/XEM (q_en to q_enb), the dummy pair on t, and XSP/XSN (f to fb)."""
    c = Frame(sheet)
    sides = [285, 400, 400, 285]
    gates, sd = strip(c, -910, sides, [LOGIC] * 3, SENSE_N, False, cuts=[1] * 4)
    strip(c, -910, sides, [LOGIC] * 3, SENSE_P, True, cuts=[1] * 4)
    p_y, n_y = SENSE_P + 145, SENSE_N - 145
    for x0, x1 in gates:
        c.box(POLY, x0, SENSE_N - LOGIC - 130, x1, SENSE_P + LOGIC + 130)
    c.box(POLY, -560, -29610, -290, -29280)                 # q_en, offset from the q_enb strap
    c.box(POLY, 290, -29610, 560, -29280)                   # f, offset from the fb strap
    c.box(POLY, -135, -30090, 135, -29760)                  # t
    contacts = ((-425, -29445), (425, -29445), (0, -29925))
    for x, y in contacts:
        c.square(LICON, x, y, 170)
    c.box(NPC, -610, -30110, 610, -29260)

    # q_enb AND fb STRAPS, SUPPLIES OUT TO THE TAP ROWS
    c.box(LI, sd[0] - 85, n_y - 165, sd[0] + 85, p_y + 165)
    c.box(LI, sd[3] - 85, n_y - 165, sd[3] + 85, p_y + 165)
    for x in (sd[1], sd[2]):
        c.box(LI, x - 165, p_y - 85, x + 165, DRIVER_TAP)
        c.box(LI, x - 165, PTAP_Y, x + 165, n_y + 85)
    for x, y in contacts:
        c.box(LI, x - 85, y - 165, x + 85, y + 165)
        c.square(MCON, x, y, 170)

    # f AND t IN FROM MET3, q_en DOWN TO ITS LINE
    c.box(MET1, 295, -29615, 555, -29275)
    c.square(VIA1, 425, -29445, 150)
    c.box(MET2, 265, -29585, 1660, -29305)
    c.square(VIA2, LINE_X, -29445, 200)
    c.box(MET1, -1605, -30095, 130, -29755)
    c.square(VIA1, -LINE_X, -29925, 150)
    c.box(MET2, -1660, -30065, -1290, -29785)
    c.square(VIA2, -LINE_X, -29925, 200)
    c.box(MET1, -555, -29615, -295, -29275)
    c.square(VIA1, -425, -29445, 150)
    c.box(MET2, -585, -29585, -115, -29305)
    c.box(MET2, -285, -31650, -115, -29305)

    # q_enb DOWN TO THE KEEPER, fb OUT TO THE RIGHT LANE
    c.square(MCON, sd[0], n_y, 170)
    c.box(MET1, sd[0] - 145, n_y - 115, sd[0] + 145, n_y + 115)
    c.box(MET1, sd[0] - 115, -31665, sd[0] + 115, n_y)
    c.box(MET1, sd[0] - 115, -31665, 365, -31375)
    c.square(MCON, sd[3], n_y, 170)
    c.box(MET1, sd[3] - 115, n_y - 145, 1415, n_y + 145)
    c.box(MET1, 1185, -32215, 1415, n_y + 145)

    # PTAP ROW, vss, and the q_en line under it
    tap_row(c, PTAP_Y)
    c.square(MCON, -1190, PTAP_Y, 170)
    c.box(MET1, -1320, PTAP_Y - 170, -1060, PTAP_Y + 170)
    c.square(VIA1, -1190, PTAP_Y, 150)
    c.box(MET2, -1350, PTAP_Y - 140, -615, PTAP_Y + 140)
    c.square(VIA2, -800, PTAP_Y, 200)
    c.box(MET2, -HALF_WIDTH, -31650, HALF_WIDTH, -31390)


def latch_row(sheet):
    """The transmission gate, the clocked keeper and XLP/XLN; q_enb crosses the gap in poly."""
    c = Frame(sheet, LOW)
    sides = [285, 400, 280, 330, 285]
    gates, sd = strip(c, -1090, sides, [LOGIC] * 4, LATCH_N, True, cuts=[1, 1, 0, 1, 1])
    strip(c, -1090, sides, [LOGIC] * 4, LATCH_P, False, cuts=[1, 1, 0, 1, 1])
    (c4, c3, c2, c1) = gates
    n_y, p_y = LATCH_N + 145, LATCH_P - 145
    n_far, p_far = LATCH_N + LOGIC + 130, LATCH_P - LOGIC - 130

    # GATES: mb and m straight; c1p and c2n joined for q_enb, c1n and c2p contacted outside for q_en
    c.box(POLY, c4[0], p_far, c4[1], n_far)
    c.box(POLY, c3[0], p_far, c3[1], n_far)
    c.box(POLY, c1[0], p_far, c1[1], -32635)
    c.box(POLY, c2[0], -32785, c1[1], -32635)
    c.box(POLY, c2[0], -32785, c2[1], -31310)
    c.box(POLY, c1[0], LATCH_N - 130, c1[1], -31310)
    c.box(POLY, c2[0], -33825, c2[1], LATCH_P + 130)
    c.box(POLY, 115, -31640, 385, -31310)
    c.box(POLY, 595, -31640, 865, -31310)
    c.box(POLY, 115, -34155, 385, -33825)
    c.box(POLY, -315, -32610, -45, -32280)                  # mb
    c.box(POLY, -740, -33095, -470, -32765)                 # m, offset from the mb strap
    outside = ((250, -31475), (730, -31475), (250, -33990))
    for x, y in outside + ((-180, -32445), (-605, -32930)):
        c.square(LICON, x, y, 170)
    c.box(NPC, 65, -31660, 915, -31290)
    c.box(NPC, -790, -33115, 5, -32260)
    c.box(NPC, 65, -34175, 435, -33805)

    # STRAPS AND RUNS: fb, m and mb across the gap, then m and mb to their gates
    for x in (sd[0], sd[3], sd[4]):
        c.box(LI, x - 85, p_y - 165, x + 85, n_y + 165)
    c.box(LI, sd[0] - 85, -32530, -15, -32360)
    c.box(LI, -690, -33095, -520, -32765)
    c.box(LI, -690, -33015, sd[3] + 85, -32845)
    c.box(LI, sd[1] - 165, n_y - 85, sd[1] + 165, PTAP_Y)
    c.box(LI, sd[1] - 165, NTAP_Y, sd[1] + 165, p_y + 85)
    for x, y in outside:
        c.box(LI, x - 85, y - 165, x + 85, y + 165)
        c.square(MCON, x, y, 170)

    # q_en UP TO ITS LINE FROM BOTH OUTER CONTACTS, fb IN FROM THE RIGHT LANE
    c.box(MET1, 600, -31645, 860, -31305)
    c.square(VIA1, 730, -31475, 150)
    c.box(MET1, 120, -34150, 380, -33830)
    c.square(VIA1, 250, -33990, 150)
    c.box(MET2, 90, -34120, 410, -31345)
    c.square(MCON, sd[4], n_y, 170)
    c.box(MET1, sd[4] - 115, n_y - 145, 1415, n_y + 145)

    # mb DOWN TO THE BUFFER
    c.square(MCON, sd[0], p_y, 170)
    c.box(MET1, sd[0] - 115, -36760, sd[0] + 115, p_y + 145)

    # NTAP ROW, vddp
    tap_row(c, NTAP_Y)
    c.square(MCON, -450, NTAP_Y, 170)
    c.box(MET1, -580, NTAP_Y - 170, -320, NTAP_Y + 170)
    c.square(VIA1, -450, NTAP_Y, 150)
    c.box(MET2, -610, NTAP_Y - 140, 185, NTAP_Y + 140)
    c.square(VIA2, 0, NTAP_Y, 200)


def buffer_row(sheet):
    """XBP1/XBN1 (mb to ob) and XBP2/XBN2 (ob to dout)."""
    c = Frame(sheet, LOW)
    sides = [285, 525, 280, 285]
    gates, sd = strip(c, -1100, sides, [BUFFER_1[0]] + [BUFFER_2[0]] * 2, BUFFER_P, True)
    _, n_sd = strip(c, -1100, sides, [BUFFER_1[1]] + [BUFFER_2[1]] * 2, BUFFER_N, False)
    (c1, c2, c3) = gates
    c.box(POLY, c1[0], BUFFER_N - BUFFER_1[1] - 130, c1[1], BUFFER_P + BUFFER_1[0] + 130)
    for x0, x1 in (c2, c3):
        c.box(POLY, x0, BUFFER_N - BUFFER_2[1] - 130, x1, BUFFER_P + BUFFER_2[0] + 130)
    c.box(POLY, -750, -36810, -480, -36480)                 # mb, offset from the ob strap
    c.box(POLY, -455, -37260, c3[1], -37110)                # ob gates joined below
    c.box(POLY, -455, -37350, -125, -37020)
    c.square(LICON, -615, -36645, 170)
    c.square(LICON, -290, -37185, 170)
    c.box(NPC, -800, -37370, -105, -36460)

    # ob STRAP AND RUN, dout STRAP, SUPPLIES
    c.box(LI, sd[0] - 85, -37875, sd[0] + 85, -35240)
    c.box(LI, sd[0] - 85, -37270, -125, -37100)
    c.box(LI, sd[2] - 85, -38170, sd[2] + 85, -34900)
    for x in (sd[1], sd[3]):
        c.box(LI, x - 165, -36170, x + 165, NTAP_Y)
    for x in (n_sd[1], n_sd[3]):
        c.box(LI, x - 165, BOTTOM_TAP_Y, x + 165, -37580)
    c.box(LI, -700, -36810, -530, -36480)
    c.square(MCON, -615, -36645, 170)
    c.box(MET1, -1060, -36760, -470, -36530)

    # dout PIN on met2
    c.square(MCON, sd[2], -36915, 170)
    c.box(MET1, sd[2] - 130, -37090, sd[2] + 130, -36740)
    c.square(VIA1, sd[2], -36915, 150)
    c.box(MET2, sd[2] - 185, -37055, sd[2] + 185, -36775)

    # BOTTOM PTAP ROW, vss
    tap_row(c, BOTTOM_TAP_Y)
    c.square(MCON, -800, BOTTOM_TAP_Y, 170)
    c.box(MET1, -930, BOTTOM_TAP_Y - 170, -670, BOTTOM_TAP_Y + 170)
    c.square(VIA1, -800, BOTTOM_TAP_Y, 150)
    c.box(MET2, -985, BOTTOM_TAP_Y - 140, -615, BOTTOM_TAP_Y + 140)
    c.square(VIA2, -800, BOTTOM_TAP_Y, 200)


def foot_wells(c):
    """n-wells and implants of the foot, as bands across the column from the array down."""
    core_well = CORE_TOP - CORE_N_BAND + 180
    well_bottom = -13890
    bands = [
        (NSDM, -330, 0, 1305), (NSDM, core_well, -330, HALF_WIDTH),
        (NWELL, well_bottom, core_well, HALF_WIDTH),
        (PSDM, -9835, core_well, HALF_WIDTH), (NSDM, -10375, -9835, HALF_WIDTH), (PSDM, well_bottom, -10375, HALF_WIDTH),
        (NSDM, -23235, well_bottom, HALF_WIDTH), (PSDM, -23775, -23235, 330),
        (NSDM, DRIVER_P + 180, -23775, HALF_WIDTH),
        (NWELL, SENSE_P - 180, DRIVER_P + 180, HALF_WIDTH),
        (PSDM, DRIVER_TAP + 270, DRIVER_P + 180, HALF_WIDTH), (NSDM, DRIVER_TAP - 270, DRIVER_TAP + 270, HALF_WIDTH),
        (PSDM, SENSE_P - 180, DRIVER_TAP - 270, HALF_WIDTH),
        (NSDM, PTAP_Y + 270, SENSE_P - 180, HALF_WIDTH), (PSDM, PTAP_Y - 270, PTAP_Y + 270, HALF_WIDTH),
        (NSDM, LATCH_P + 180 + LOW, PTAP_Y - 270, HALF_WIDTH),
        (NWELL, BUFFER_P - 180 + LOW, LATCH_P + 180 + LOW, HALF_WIDTH),
        (PSDM, NTAP_Y + 270 + LOW, LATCH_P + 180 + LOW, HALF_WIDTH),
        (NSDM, NTAP_Y - 270 + LOW, NTAP_Y + 270 + LOW, HALF_WIDTH),
        (PSDM, BUFFER_P - 180 + LOW, NTAP_Y - 270 + LOW, HALF_WIDTH),
        (NSDM, BOTTOM_TAP_Y + 270 + LOW, BUFFER_P - 180 + LOW, HALF_WIDTH),
        (PSDM, BOTTOM + LOW, BOTTOM_TAP_Y + 270 + LOW, HALF_WIDTH),
    ]
    for layer, y0, y1, half in bands:
        c.box(layer, -half, y0, half, y1)
    # the clamp row's ptap is narrow, so implant either side of it stays n
    c.box(NSDM, -HALF_WIDTH, -23775, -330, -23235)
    c.box(NSDM, 330, -23775, HALF_WIDTH, -23235)


def column(layout):
    top = Sheet(layout, "sram_column")
    cell = portless_cell(layout)
    for row in range(ROWS):
        if row % 2:
            top.place(cell, (row + 1) * CELL_HEIGHT, mirror=True)
        else:
            top.place(cell, row * CELL_HEIGHT)

    iocell = Sheet(layout, "iocell")
    for part in (iocell_core, write_clamps, sense_row, latch_row, buffer_row):
        part(iocell)
    driver = Sheet(layout, "column_driver")
    for part in (load_nfets, load_pfets, opposing_paths, din_drivers):
        part(driver)
    top.place(iocell)
    top.place(driver)

    # FOOT WELLS, RAILS AND STRAPS
    c = Frame(top)
    foot_wells(c)
    c.both(MET1, BLTP_X[0], -13700, BLTP_X[1], 0)
    c.both(MET1, BLTN_X[0], -19550, BLTN_X[1], 0)
    height = ROWS * CELL_HEIGHT + 300
    c.box(MET3, VSS_X[0], BOTTOM + LOW, VSS_X[1], height)
    # vdda runs on beside f as far as vss runs beside t, so the IOcell's two nodes see equal wiring
    c.box(MET3, VDDA_X[0], -29615, VDDA_X[1], height)
    c.box(MET3, LINE_X - 165, -29615, LINE_X + 165, CORE_TOP - 6000)
    c.box(MET3, -LINE_X - 165, -30095, -LINE_X + 165, CORE_TOP - 6000)
    c.box(MET3, -165, NTAP_Y - 200 + LOW, 165, DRIVER_TAP + 300)

    # PORTS
    for row in range(ROWS):
        pair = row // 2 * 2 * CELL_HEIGHT
        y = pair + 955 if row % 2 == 0 else pair + 2 * CELL_HEIGHT - 955
        top.label(MET2, f"axs{row}", -HALF_WIDTH + 100, y)
    top.label(MET2, "io_axs", -HALF_WIDTH + 100, CORE_TOP - IO_AXS_Y)
    top.label(MET2, "io_we", -HALF_WIDTH + 100, -22975)
    top.label(MET2, "q_en", -HALF_WIDTH + 100, -31520)
    top.label(MET3, "oppose", 0, -16785)
    top.label(MET2, "din", 790, -24485)
    top.label(MET2, "dout", 150, -36915 + LOW)
    top.label(MET3, "vdda", (VDDA_X[0] + VDDA_X[1]) // 2, ROWS * CELL_HEIGHT + 200)
    top.label(MET3, "vss", (VSS_X[0] + VSS_X[1]) // 2, ROWS * CELL_HEIGHT + 200)
    top.label(MET3, "vddp", 0, NTAP_Y + LOW)
    return top


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    column(layout)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sram_column.gds")
