"""latch_pair layout by coordinates: $PYTHON_EXE layout/latch_pair.py OUT.gds"""
import math
import os
import sys

import klayout.db as db

# kit pycells expect the GUI module name
sys.modules["pya"] = db
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path[:0] = [os.path.join(KIT, "libs.tech/klayout/python"),
                os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layers
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
POLY = (5, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METAL = {1: M1, 2: M2, 3: M3, 4: M4}
VIA = {1: V1, 2: V2, 3: V3}

# npn13G2 cell grid, rings shared
PX, PY = 5.8, 6.21
RING_X, RING_Y0, RING_Y1 = 2.9, -2.88, 3.33   # ring centre lines
C_BAR, B_BAR = 1.13, -1.14                    # collector and base bars
RISER = 1.5                                   # M2 risers beside the emitter
RISER_W = 1.6                                 # wide risers, clear of the emitter pad

# kit limits at 105 C: 0.4 mA per via, Metal1 1 mA/um, Metal2 to Metal4 2 mA/um
N_BRANCH, W_BRANCH = 4, 0.6   # 1.2 mA DC: a tail's full current
N_HOLD, W_HOLD = 2, 0.4       # 0.6 mA DC per hold device
END = 0.8                     # track ends past four vias

# track heights, per row
C_LOW, C_HIGH = 1.45, 2.35
E_UP, E_DOWN = 0.45, -0.45
TAIL_W = 0.8               # 1.2 mA, 0.4 spare
B_HIGH, B_LOW = -1.4, -2.1

Y1 = 0.0                   # row 1: track, hold, mux input pairs
Y2 = Y1 - PY               # row 2: clock, hold, select pairs
CENTRE = 5.5 * PX          # mirror axis
EDGE_L, EDGE_R = -3.6, 11 * PX + 3.6

# channel under row 2: each differential pair between gnd shields
CH = {"ckp": Y2 - 4.3, "ckn": Y2 - 4.9, "selp": Y2 - 6.1, "seln": Y2 - 6.7, "ibias": Y2 - 7.9}
SHIELDS = (Y2 - 3.7, Y2 - 5.5, Y2 - 7.3)
YM = Y2 - 16.5             # tail nMOS origin
YR = Y1 + 5.0              # load resistor origin
VCC_Y = (Y1 + 7.4, Y1 + 12.4)
GND_Y = (YM - 5.3, YM - 0.3)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("latch_pair")


def grid(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(ly.layer(*layer)).insert(
        db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(layer, x1, x2, y, w):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vwire(layer, x, y1, y2, w):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def via(n, x, y, count=1, pad=True):
    """Via n (Metal n to n+1); count vias side by side in x, 0.41 apart."""
    xs = [x + (i - (count - 1) / 2) * 0.41 for i in range(count)]
    for xv in xs:
        box(VIA[n], xv - 0.095, y - 0.095, xv + 0.095, y + 0.095)
    if pad:
        half = max(0.2, (xs[-1] - xs[0]) / 2 + 0.145)
        for m in (n, n + 1):
            box(METAL[m], x - half, y - 0.2, x + half, y + 0.2)


def stack(x, y, lo, hi, count=1):
    for n in range(lo, hi):
        via(n, x, y, count)


def via_quad(n, x, y):
    """Four vias n in a square, 0.41 apart, with pads on both metals."""
    for i in (-1, 1):
        for j in (-1, 1):
            box(VIA[n], x + i * 0.205 - 0.095, y + j * 0.205 - 0.095,
                x + i * 0.205 + 0.095, y + j * 0.205 + 0.095)
    for m in (n, n + 1):
        box(METAL[m], x - 0.35, y - 0.35, x + 0.35, y + 0.35)


def label(layer, x, y, text, w=0.3):
    pin = (layer[0], 2)
    box(pin, x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    name(layer, x, y, text)


def name(layer, x, y, text):
    """A net name, no pin."""
    txt = (layer[0], 25)
    top.shapes(ly.layer(*txt)).insert(db.Text(text, db.Trans(grid(x), grid(y))))


# kit cells
pr = db.Layout()
pr.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = ly.create_cell("npn13G2")
npn.copy_tree(pr.cell("npn13G2"))


def pcell(name, **params):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


# lengths on the 5 nm grid, as in the schematic
r_latch = pcell("rppd", w="2u", l="0.665u")
r_mux = pcell("rppd", w="2u", l="1.595u")
tail = pcell("nmos", w="30u", l="0.5u", ng=4)

rings = set()


def place_npn(x, y, mirror):
    rot = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans(rot, grid(x), grid(y))))
    for k in (-1, 1):
        rings.add(("v", round(x + k * RING_X, 3), round(y + RING_Y0, 3), round(y + RING_Y1, 3)))
    rings.add(("h", round(y + RING_Y0, 3), round(x - RING_X, 3), round(x + RING_X, 3)))
    rings.add(("h", round(y + RING_Y1, 3), round(x - RING_X, 3), round(x + RING_X, 3)))


def draw_rings():
    """Metal1 and contacts on the npn rings' p+ diffusion: the substrate tie."""
    for kind, at, a, b in rings:
        n = int((b - a - 0.8) / 0.4)
        for i in range(n + 1):
            c = a + 0.4 + i * 0.4 + (b - a - 0.8 - n * 0.4) / 2
            x, y = (at, c) if kind == "v" else (c, at)
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if kind == "v":
            vwire(M1, at, a - 0.15, b + 0.15, 0.3)
        else:
            hwire(M1, a - 0.15, b + 0.15, at, 0.3)


class Half:
    """One latch and its half of the mux; side -1 is the mirror image."""

    def __init__(self, side, nets):
        self.s = side
        self.n = nets

    def x(self, x):
        return x if self.s > 0 else 2 * CENTRE - x

    def cx(self, c, dx=0.0):
        return self.x(c * PX) + self.s * dx

    def hw(self, layer, x1, x2, y, w):
        hwire(layer, self.x(x1), self.x(x2), y, w)

    def collector_stub(self, c, y_row, y_track):
        x = self.cx(c)
        box(M1, x - 0.925, y_row + 1.01, x + 0.925, y_row + y_track + 0.105)   # bar wide
        via(1, x, y_row + y_track, N_BRANCH)
        via(2, x, y_row + y_track, N_BRANCH)

    def base_stub(self, c, y_row, y_track):
        x = self.cx(c)
        box(M1, x - 0.2, y_row + y_track - 0.2, x + 0.2, y_row - 1.02)
        stack(x, y_row + y_track, 1, 3)

    def emitter(self, c, y_row, y_track, count=N_BRANCH):
        via(2, self.cx(c), y_row + y_track, count, pad=False)

    def collector_bar(self, c, y_row, dx, w_strip):
        """Via1 along a collector bar, Metal2 strip out to the riser at dx."""
        x0 = self.cx(c)
        yb = y_row + C_BAR
        for k in range(N_BRANCH):
            xv = x0 + (k - (N_BRANCH - 1) / 2) * 0.41
            box(V1, xv - 0.095, yb - 0.095, xv + 0.095, yb + 0.095)
        x_in = x0 - self.s * math.copysign(0.765, dx)
        x_out = self.cx(c, dx)
        box(M2, x_in, y_row + 1.03, x_out, y_row + 1.03 + w_strip)   # clear of the emitter pad

    def bar_via(self, c, y_row, bar, side):
        """Via1 on a base bar carried out to the riser."""
        x0 = self.cx(c)
        xr = self.cx(c, side * RISER)
        yb = y_row + bar
        out = 1 if xr > x0 else -1
        box(M1, x0, yb - 0.12, xr + out * 0.145, yb + 0.12)
        box(V1, xr - 0.095, yb - 0.095, xr + 0.095, yb + 0.095)

    def riser(self, c, dx, y_lo, y_hi, w=W_HOLD, end=0.145):
        vwire(M2, self.cx(c, dx), y_lo - end, y_hi + end, w)

    def draw(self):
        n = self.n
        mir = self.s < 0
        for c in range(6):
            place_npn(self.cx(c), Y1, mir)
        for c in (0, 1, 2, 3, 5):
            place_npn(self.cx(c), Y2, mir)

        # row 1 tracks
        x_jog_p, x_jog_n = 3.5 * PX - 0.45, 3.5 * PX + 0.45
        self.hw(M3, -RISER - 0.3, x_jog_n + 0.3, Y1 + C_LOW, W_BRANCH)    # qn
        self.hw(M3, -RISER - 0.3, x_jog_p + 0.3, Y1 + C_HIGH, W_BRANCH)   # qp
        self.hw(M3, -END, 3 * PX + END, Y1 + E_DOWN, W_HOLD)              # eh
        self.hw(M3, PX - END, 2 * PX + END, Y1 + E_UP, W_BRANCH)          # et
        self.hw(M3, EDGE_L, PX + 1.5, Y1 + B_HIGH, 0.3)               # a p, stub for the load of a n
        self.hw(M3, EDGE_L, 2 * PX + 0.3, Y1 + B_LOW, 0.3)            # a n
        self.hw(M3, x_jog_p - 0.3, 5 * PX + 0.3, Y1 + B_HIGH, 0.3)    # qp to mux, as long as qn
        self.hw(M3, x_jog_n - 0.3, 5 * PX + 0.3, Y1 + B_LOW, 0.3)     # qn to mux
        self.hw(M3, 4 * PX - END, 5 * PX + END, Y1 + E_DOWN, W_BRANCH)    # em
        q = "qa" if self.s > 0 else "qb"
        name(M3, self.x(0.5 * PX), Y1 + C_HIGH, q + "p")
        name(M3, self.x(0.5 * PX), Y1 + C_LOW, q + "n")

        # track, hold and mux input pairs
        self.collector_stub(0, Y1, C_LOW)
        self.collector_stub(1, Y1, C_LOW)
        self.collector_stub(2, Y1, C_HIGH)
        self.collector_stub(3, Y1, C_HIGH)
        self.collector_stub(4, Y1, C_HIGH)   # outn
        self.collector_stub(5, Y1, C_LOW)    # outp
        self.base_stub(1, Y1, B_HIGH)
        self.base_stub(2, Y1, B_LOW)
        self.base_stub(4, Y1, B_HIGH)
        self.base_stub(5, Y1, B_LOW)
        for c in (0, 3):
            self.emitter(c, Y1, E_DOWN, N_HOLD)
        for c in (1, 2):
            self.emitter(c, Y1, E_UP)
        for c in (4, 5):
            self.emitter(c, Y1, E_DOWN)

        # qp, qn into the mux
        for x, y_hi, y_lo in ((x_jog_p, C_HIGH, B_HIGH), (x_jog_n, C_LOW, B_LOW)):
            xx = self.x(x)
            via(3, xx, Y1 + y_hi)
            via(3, xx, Y1 + y_lo)
            vwire(M4, xx, Y1 + y_lo - 0.2, Y1 + y_hi + 0.2, 0.4)

        # column 0: qp riser (hold collector, hold base), qn riser
        self.collector_bar(0, Y2, -RISER, W_HOLD)
        self.bar_via(0, Y1, B_BAR, -1)
        self.riser(0, -RISER, Y2 + C_BAR, Y1 + C_HIGH)
        via(2, self.cx(0, -RISER), Y1 + C_HIGH, N_HOLD)
        self.bar_via(0, Y2, B_BAR, 1)
        self.riser(0, RISER, Y2 + B_BAR, Y1 + C_LOW)
        via(2, self.cx(0, RISER), Y1 + C_LOW, 2)
        # column 3: the same, qn and qp exchanged
        self.collector_bar(3, Y2, RISER, W_HOLD)
        self.bar_via(3, Y1, B_BAR, 1)
        self.riser(3, RISER, Y2 + C_BAR, Y1 + C_LOW)
        via(2, self.cx(3, RISER), Y1 + C_LOW, N_HOLD)
        self.bar_via(3, Y2, B_BAR, -1)
        self.riser(3, -RISER, Y2 + B_BAR, Y1 + C_HIGH)
        via(2, self.cx(3, -RISER), Y1 + C_HIGH, 2)

        # clock pair collectors up to the track and hold emitters, 0.7 um for four vias
        self.collector_bar(1, Y2, RISER_W, W_BRANCH)
        self.riser(1, RISER_W, Y2 + C_BAR, Y1 + E_UP, 0.7, 0.35)
        via_quad(2, self.cx(1, RISER_W), Y1 + E_UP)
        self.collector_bar(2, Y2, -RISER_W, W_BRANCH)
        self.riser(2, -RISER_W, Y2 + E_UP, Y1 + E_DOWN, 0.7, 0.35)
        via(2, self.cx(2, -RISER_W), Y2 + E_UP, N_HOLD)      # 0.6 mA down
        via(2, self.cx(2, -RISER_W), Y1 + E_DOWN, N_HOLD)    # 0.6 mA up
        # select device collector up to the mux emitters
        self.collector_bar(5, Y2, -RISER_W, W_BRANCH)
        self.riser(5, -RISER_W, Y2 + C_BAR, Y1 + E_DOWN, 0.7, 0.35)
        via_quad(2, self.cx(5, -RISER_W), Y1 + E_DOWN)

        # row 2 emitters
        self.hw(M3, -END, 3 * PX + END, Y2 + E_UP, W_HOLD)         # eh
        self.hw(M3, PX - END, 2 * PX + END, Y2 + E_DOWN, TAIL_W)   # tail
        for c in (0, 3):
            self.emitter(c, Y2, E_UP, N_HOLD)
        for c in (1, 2, 5):
            self.emitter(c, Y2, E_DOWN)

        # clock and select bases down to the channel, both of a pair to its lower track
        for c, net, low in ((1, "ckp", "ckn"), (2, "ckn", "ckn"), (5, n["sel"], "seln")):
            x = self.cx(c)
            box(V1, x - 0.095, Y2 + B_BAR - 0.095, x + 0.095, Y2 + B_BAR + 0.095)
            vwire(M2, x, CH[low] - 0.2, Y2 + B_BAR + 0.1, 0.3)
            via(2, x, CH[net])

        # tail nMOS under the clock pair, drain up to the emitters
        self.tail(self.x(1.5 * PX), Y2 + E_DOWN)

        # loads
        self.load(r_latch, self.cx(1, -RISER), Y1 + C_LOW)
        self.load(r_latch, self.cx(2, RISER), Y1 + C_HIGH)
        self.load(r_mux, self.cx(5, -RISER), Y1 + n["mux_load_track"])

        # ring ties down to the gnd rail, clear of the nMOS
        for c in (-0.5, 0.5, 2.5, 3.5):
            vwire(M1, self.x(c * PX), GND_Y[1] - 0.1, Y2 + RING_Y0, 0.3)

    def tail(self, xc, y_emit):
        ox = xc - 1.91
        top.insert(db.CellInstArray(tail.cell_index(), db.Trans(grid(ox), grid(YM))))
        # gate bar
        box(POLY, ox + 0.34, YM + 7.68, ox + 3.48, YM + 8.18)
        for i in range(7):
            x = ox + 0.56 + i * 0.45
            box(CONT, x - 0.08, YM + 7.85, x + 0.08, YM + 8.01)
        box(M1, ox + 0.43, YM + 7.78, ox + 3.39, YM + 8.08)
        box(V1, xc - 0.095, YM + 7.835, xc + 0.095, YM + 8.025)
        vwire(M2, xc, YM + 7.78, CH["ibias"] + 0.2, 0.4)
        via(2, xc, CH["ibias"])
        # sources to the rail, full length: the middle one carries 0.6 mA
        for dx in (0.15, 1.91, 3.67):
            box(M1, ox + dx - 0.35, GND_Y[1] - 0.1, ox + dx + 0.35, YM + 7.5)
        # drains: Metal2 over both strips, joined across the middle
        for dx in (1.03, 2.79):
            x = ox + dx
            for k in range(6):
                y = YM + 1.2 + k * 1.0
                box(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            vwire(M2, x, YM + 0.9, YM + 6.5, 0.4)
        box(M2, ox + 0.83, YM + 3.3, ox + 2.99, YM + 4.3)
        for k in (-1, 1):
            for j in (-1, 1):
                x, y = xc + k * 0.205, YM + 3.8 + j * 0.205
                box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(M3, xc - 0.4, YM + 3.4, xc + 0.4, YM + 4.2)
        vwire(M4, xc, YM + 3.4, y_emit + TAIL_W / 2, 0.8)
        box(M4, xc - 0.65, y_emit - TAIL_W / 2, xc + 0.65, y_emit + TAIL_W / 2)
        for k in (-1, 0, 1):
            for j in (-1, 1):
                x, y = xc + k * 0.41, y_emit + j * 0.205
                box(V3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def load(self, cell, xc, y_track):
        ox = xc - 1.0
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(ox), grid(YR))))
        yt = YR - 0.28
        via(1, xc, yt, N_BRANCH, pad=False)
        box(M2, xc - 0.765, yt - 0.15, xc + 0.765, yt + 0.15)
        vwire(M2, xc, Y1 + y_track, yt + 0.15, 0.7)
        via_quad(2, xc, Y1 + y_track)   # clear of the collector's vias
        top_term = cell.bbox().top / 1000.0 - 0.18   # upper contact bar
        box(M1, ox + 0.02, YR + top_term - 0.3, ox + 1.98, VCC_Y[0] + 0.1)


HALVES = [Half(1, {"sel": "selp", "mux_load_track": C_HIGH}),
          Half(-1, {"sel": "seln", "mux_load_track": C_LOW})]
for half in HALVES:
    half.draw()

# mux outputs, equal lengths
hwire(M3, 4 * PX - END, 7 * PX + END, Y1 + C_HIGH, W_BRANCH)   # outn
hwire(M3, 4 * PX - END, 7 * PX + END, Y1 + C_LOW, W_BRANCH)    # outp
# mux tail
hwire(M3, 5 * PX - END, 6 * PX + END, Y2 + E_DOWN, TAIL_W)
HALVES[0].tail(CENTRE, Y2 + E_DOWN)
for x in (4.5 * PX, 6.5 * PX):
    vwire(M1, x, GND_Y[1] - 0.1, Y2 + RING_Y0, 0.3)

# channel: clocks and bias full width, select over the mux
for net in ("ckp", "ckn", "ibias"):
    hwire(M3, EDGE_L, EDGE_R, CH[net], 0.3)
for net in ("selp", "seln"):
    hwire(M3, 4 * PX - 0.5, 7 * PX + 0.5, CH[net], 0.3)
for y in SHIELDS:
    hwire(M3, EDGE_L, EDGE_R, y, 0.3)
    for c in (-0.5, 0.5, 2.5, 3.5, 4.5):
        for x in (c * PX, 2 * CENTRE - c * PX):
            stack(x, y, 1, 3)

draw_rings()

# rails
box(M1, EDGE_L, VCC_Y[0], EDGE_R, VCC_Y[1])
box(M1, EDGE_L, GND_Y[0], EDGE_R, GND_Y[1])
# substrate tie along the gnd rail
box(ACTIV, EDGE_L + 0.5, GND_Y[0] + 1.0, EDGE_R - 0.5, GND_Y[1] - 1.0)
box(PSD, EDGE_L + 0.3, GND_Y[0] + 0.8, EDGE_R - 0.3, GND_Y[1] - 0.8)
n_cont = int((EDGE_R - EDGE_L - 1.4) / 0.5)
for i in range(n_cont):
    for y in (GND_Y[0] + 1.5, (GND_Y[0] + GND_Y[1]) / 2, GND_Y[1] - 1.5):
        x = EDGE_L + 0.9 + i * 0.5
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

# ports
label(M1, EDGE_L + 1.0, sum(VCC_Y) / 2, "vcc")
label(M1, EDGE_L + 1.0, sum(GND_Y) / 2, "gnd")
label(M3, EDGE_L + 0.3, Y1 + B_HIGH, "ap")
label(M3, EDGE_L + 0.3, Y1 + B_LOW, "an")
label(M3, EDGE_R - 0.3, Y1 + B_HIGH, "bp")
label(M3, EDGE_R - 0.3, Y1 + B_LOW, "bn")
label(M3, CENTRE, Y1 + C_HIGH, "outn")
label(M3, CENTRE, Y1 + C_LOW, "outp")
for net in ("ckp", "ckn", "ibias"):
    label(M3, EDGE_L + 0.3, CH[net], net)
label(M3, 4 * PX - 0.3, CH["selp"], "selp")
label(M3, 4 * PX - 0.3, CH["seln"], "seln")

opts = db.SaveLayoutOptions()
opts.write_context_info = False
ly.write(sys.argv[1], opts)
