import itertools
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

try:
    import klayout.db as db
except ImportError:
    sys.exit("layout/tia_core.py: this Python has no klayout module; set PYTHON_EXE to one that has it")

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUTPUT = ROOT / "build" / "gds" / "tia_core.gds"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# STEERING AND INVERTER
FINGER_W = 10.0
STEER_L = 1.0
FINGER_PITCH = 2.0
N_FINGERS = 4  # per NMOS steering device, 10 um each
P_FINGERS = 8  # per PMOS steering device
M1_FINGERS, M1_W = 12, 96.0
M2_FINGERS, M2_W = 24, 240.0
INVERTER_L = 0.5
TRACK = 1.0  # Metal2 track pitch

# DIVIDERS
UNITS = [8.16, 7.3, 6.53, 5.83, 5.23]
SPLITS = [(11, 3), (9, 5), (7, 7), (5, 9), (3, 11)]  # Cin : Cout
GAP = 6.0
# b and vss are never in the same gap and share a slot. in and ca_in are kept apart to limit their coupling.
COLUMN_TRACKS = {"ca_in": 1.35, "b": 2.45, "vss": 2.45, "in": 4.65}
BRANCH_GAP = 4  # column gap that takes the branch net down

# COUPLING CAPACITORS
C_UNIT = 18.25  # four of these make the 36.5 um square of the schematic
C_GAP = 4.0


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tia_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def pcell(self, name, params, x, y, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, level, x, y):
        """One cut between METALS[level] and METALS[level + 1], with pads on both."""
        if VIAS[level] == "TopVia1":
            self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("Metal5", x - 0.35, y - 0.35, x + 0.35, y + 0.35)
            self.box("TopMetal1", x - 0.85, y - 0.85, x + 0.85, y + 0.85)
            return
        self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            half = 0.15 if METALS[metal] == "Metal1" else 0.2
            self.box(METALS[metal], x - half, y - 0.2, x + half, y + 0.2)

    def stack(self, low, high, x, y):
        for level in range(METALS.index(low), METALS.index(high)):
            self.via(level, x, y)

    def label(self, metal, text, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.top.shapes(pin).insert(db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))


class Frame:
    """Local row coordinates. A flipped frame mirrors y, and the PMOS row reuses the NMOS drawing through it."""

    def __init__(self, canvas, x0, y0, flip=False):
        self.canvas, self.x0, self.y0, self.flip = canvas, x0, y0, flip

    def y(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def via1(self, x, y):
        self.canvas.via(0, self.x0 + x, self.y(y))

    def pcell(self, name, params, x, y):
        return self.canvas.pcell(name, params, self.x0 + x, self.y(y), self.flip)


# MOS ROWS

def track_y(index):
    """Local y of Metal2 track index below a row (0 is the nearest)."""
    return -1.6 - TRACK * index


def finger(frame, kind, x, drain_y, gate_y, source_y):
    """One 10 um finger at local x. The drain rises to drain_y, and gate and source fall to their tracks.

    A dummy (drain_y None) has gate, source and drain on the source track.
    """
    frame.pcell(kind, {"w": f"{FINGER_W:g}u", "l": f"{STEER_L:g}u", "ng": "1"}, x, 0)
    gate = 0.34 + STEER_L / 2
    frame.box("GatPoly", x + 0.34, -0.8, x + 0.34 + STEER_L, 0)
    frame.box("Cont", x + gate - 0.08, -0.58, x + gate + 0.08, -0.42)
    frame.box("Metal1", x + gate - 0.2, -0.7, x + gate + 0.2, -0.3)
    frame.box("Metal1", x + gate - 0.15, gate_y, x + gate + 0.15, -0.3)
    frame.via1(x + gate, gate_y)
    frame.box("Metal1", x + 0.07, source_y, x + 0.23, 0)
    frame.via1(x + 0.15, source_y)
    drain = 0.34 + STEER_L + 0.11 + 0.08
    if drain_y is None:
        frame.box("Metal1", x + drain - 0.08, source_y, x + drain + 0.08, 0)
        frame.via1(x + drain, source_y)
    else:
        frame.box("Metal1", x + drain - 0.08, FINGER_W, x + drain + 0.08, drain_y)
        frame.via1(x + drain, drain_y)


def steering_order(count, fingers):
    """Device index of every finger: 1..count mirrored back and forth, so each device is centred on the row."""
    order = []
    for sweep in range(fingers):
        devices = list(range(1, count + 1))
        order += devices if sweep % 2 == 0 else devices[::-1]
    return order


def steering_row(frame, kind, fingers, branch_y, rail_track):
    """Interdigitated steering fingers with one dummy at each end."""
    order = [0] + steering_order(5, fingers) + [0]
    for slot, device in enumerate(order):
        x = slot * FINGER_PITCH
        if device == 0:
            finger(frame, kind, x, None, track_y(rail_track), track_y(rail_track))
        else:
            finger(frame, kind, x, branch_y(device), track_y(device), track_y(0))


def inverter(frame, kind, fingers, width, x, gate_net_y, drain_track, source_track):
    """Multi-finger inverter device: gates joined by a poly strap above, sources and drains fall to tracks."""
    finger_w = width / fingers
    frame.pcell(kind, {"w": f"{width:g}u", "l": f"{INVERTER_L:g}u", "ng": str(fingers)}, x, 0)
    pitch = INVERTER_L + 0.38
    first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch + INVERTER_L
    for gate in range(fingers):
        gx = x + 0.34 + gate * pitch
        frame.box("GatPoly", gx, finger_w, gx + INVERTER_L, finger_w + 0.9)
        centre = gx + INVERTER_L / 2
        frame.box("Cont", centre - 0.08, finger_w + 0.62, centre + 0.08, finger_w + 0.78)
        frame.via1(centre, gate_net_y)
    frame.box("GatPoly", first, finger_w + 0.5, last, finger_w + 0.9)
    frame.box("Metal1", first, finger_w + 0.5, last, finger_w + 0.9)
    for strip in range(fingers + 1):
        sx = x + 0.15 + strip * pitch
        target = track_y(source_track if strip % 2 == 0 else drain_track)
        frame.box("Metal1", sx - 0.08, target, sx + 0.08, 0)
        frame.via1(sx, target)
    return x + fingers * pitch + 0.3


# CAPACITOR ARRAYS

def centroid_pattern(minority):
    """Positions of the minority units in the 5 x 3 core around a centre dummy.

    Both kinds are odd in number, and no point-symmetric pattern exists. The
    minority set is chosen with its centroid exactly on the centre dummy and
    its spread as close as possible to the majority's, then with the fewest
    neighbours of one kind.
    """
    cells = [(dc, dr) for dr in (-1, 0, 1) for dc in (-2, -1, 0, 1, 2) if (dc, dr) != (0, 0)]

    def spread(group):
        return (sum(dc * dc for dc, _ in group) / len(group), sum(dr * dr for _, dr in group) / len(group))

    def touching(group):
        chosen = set(group)
        return sum((dc + 1, dr) in chosen for dc, dr in group) + sum((dc, dr + 1) in chosen for dc, dr in group)

    best = None
    for group in itertools.combinations(cells, minority):
        if sum(dc for dc, _ in group) or sum(dr for _, dr in group):
            continue
        rest = [cell for cell in cells if cell not in group]
        (gx, gy), (rx, ry) = spread(group), spread(rest)
        score = (round(abs(gx - rx) + abs(gy - ry), 6), touching(group) + touching(rest) - touching(cells))
        if best is None or score < best[0]:
            best = (score, group)
    return set(best[1])


def divider(canvas, index, x0, y0):
    """One Cin/Cout array of divider index (1 to 5) with its dummy ring. Returns its Metal4 track tops and its right edge."""
    s, (n_in, n_out) = UNITS[index - 1], SPLITS[index - 1]
    p = s + GAP
    minority = centroid_pattern(min(n_in, n_out))
    kind_of_minority = "ca_in" if n_out < n_in else "in"
    kind_of_majority = "in" if n_out < n_in else "ca_in"

    def corner(i, j):
        return x0 + i * p, y0 + j * p

    def gap_x(i):
        return x0 + i * p + s

    def gap_y(j):
        return y0 + j * p + s

    nets = {}
    for i in range(7):
        for j in range(5):
            x, y = corner(i, j)
            canvas.pcell("cmim", {"w": f"{s:g}u", "l": f"{s:g}u"}, x, y)
            if i in (0, 6) or j in (0, 4):
                nets[i, j] = "ring"
            elif (i, j) == (3, 2):
                nets[i, j] = "centre"
            else:
                nets[i, j] = kind_of_minority if (i - 3, j - 2) in minority else kind_of_majority

    # branch straps on TopMetal1 in the row gaps above and below the middle row
    straps = {1: gap_y(1), 2: gap_y(2)}
    for gy in straps.values():
        canvas.box("TopMetal1", x0 + p + 0.48, gy + 2.0, x0 + 5 * p + s - 0.48, gy + 4.0)
    for i in range(1, 6):
        x, _ = corner(i, 0)
        for j in (1, 2, 3):
            if nets[i, j] == "centre":
                continue
            _, y = corner(i, j)
            if j in (1, 2):
                canvas.box("TopMetal1", x + 0.48, y + s - 0.6, x + s - 0.48, straps[j] + 2.5)
            if j in (2, 3):
                canvas.box("TopMetal1", x + 0.48, straps[j - 1] + 3.5, x + s - 0.48, y + 0.6)
    branch_x = gap_x(BRANCH_GAP) + COLUMN_TRACKS["b"]
    canvas.box("Metal5", branch_x - 0.35, straps[1] + 2.5, gap_x(BRANCH_GAP) + 3.5, straps[1] + 3.5)
    canvas.via(4, gap_x(BRANCH_GAP) + 3.0, straps[1] + 3.0)
    for dy in (-0.21, 0.21):
        canvas.via(3, branch_x, straps[1] + 3.0 + dy)

    # bottom plates of the core units: Metal5 tab into the left gap, down to its Metal4 track
    tops = {}
    for (i, j), net in nets.items():
        if net == "ring":
            continue
        x, y = corner(i, j)
        cy = y + s / 2
        gx = gap_x(i - 1)
        track = gx + COLUMN_TRACKS["vss" if net == "centre" else net]
        canvas.box("Metal5", track - 0.35, cy - 0.5, gx + GAP - 0.4, cy + 0.5)
        for dy in (-0.21, 0.21):
            canvas.via(3, track, cy + dy)
        key = (i - 1, "vss" if net == "centre" else net)
        tops[key] = max(tops.get(key, cy), cy + 0.5)
        if net == "centre":
            canvas.box("TopMetal1", gx + 3.2, cy - 1.0, gx + GAP + 0.7, cy + 1.0)
            canvas.via(4, gx + 4.0, cy)

    # dummy ring: plates joined by bridges, both plates tied together and to vss
    ring = [(i, 0) for i in range(7)] + [(6, j) for j in range(1, 5)] + [(i, 4) for i in range(5, -1, -1)] + [(0, j) for j in range(3, 0, -1)]
    for (i1, j1), (i2, j2) in zip(ring, ring[1:] + ring[:1]):
        if j1 == j2:
            gx, cy = gap_x(min(i1, i2)), corner(0, j1)[1] + s / 2
            canvas.box("Metal5", gx + 0.4, cy - 1.0, gx + GAP - 0.4, cy + 1.0)
            canvas.box("TopMetal1", gx - 0.6, cy - 1.0, gx + GAP + 0.6, cy + 1.0)
            canvas.via(4, gx + 4.0, cy)
        else:
            gy, cx = gap_y(min(j1, j2)), corner(i1, 0)[0] + s / 2
            canvas.box("Metal5", cx - 1.0, gy + 0.4, cx + 1.0, gy + GAP - 0.4)
            canvas.box("TopMetal1", cx - 1.0, gy - 0.6, cx + 1.0, gy + GAP + 0.6)
            canvas.via(4, cx, gy + 3.0)
    ring_y = y0 + s / 2
    vss_x = gap_x(2) + COLUMN_TRACKS["vss"]
    for dy in (-0.21, 0.21):
        canvas.via(3, vss_x, ring_y + dy)

    tracks = [(gap_x(gap) + COLUMN_TRACKS[net], top, net) for (gap, net), top in tops.items()]
    tracks.append((branch_x, straps[1] + 3.5, f"b{index}"))
    return tracks, x0 + 6 * p + s


# LEVELS OF THE FLOORPLAN
X0 = 180.0  # inverter devices, with the steering rows centred under the dividers' branch lines
STEER_X = X0 + 25.0
C_X, C_Y = X0 - 93.6, -2.0
DIVIDER_Y = 60.0
COLLECTORS = {"in": DIVIDER_Y - 3.0, "vss": DIVIDER_Y - 5.0, "ca_in": DIVIDER_Y - 7.0}  # vss shields in from ca_in
BRANCH_Y = 11.6  # Metal2 track of b1 between the rows
BRANCH_PITCH = 1.6
P_ROW_Y = 30.0  # PMOS row, mirrored about this line


def draw():
    canvas = Canvas()

    # NMOS ROW
    nrow = Frame(canvas, 0.0, 0.0)
    n_first, n_end = STEER_X, STEER_X + (5 * N_FINGERS + 2) * FINGER_PITCH
    steering_row(Frame(canvas, n_first, 0.0), "nmosHV", N_FINGERS, lambda k: BRANCH_Y + (k - 1) * BRANCH_PITCH, 6)
    m1_end = inverter(nrow, "nmosHV", M1_FINGERS, M1_W, X0, M1_W / M1_FINGERS + 0.7, 0, 6)
    canvas.box("Metal2", X0 - 2.5, M1_W / M1_FINGERS + 0.5, m1_end, M1_W / M1_FINGERS + 0.9)
    canvas.box("ThickGateOx", X0 - 1.0, -1.2, n_end + 1.0, FINGER_W + 0.6)

    # PMOS ROW
    prow = Frame(canvas, 0.0, P_ROW_Y, flip=True)
    p_first = STEER_X + FINGER_PITCH / 2
    p_end = p_first + (5 * P_FINGERS + 2) * FINGER_PITCH
    steering_row(Frame(canvas, p_first, P_ROW_Y, flip=True), "pmosHV", P_FINGERS,
                 lambda k: P_ROW_Y - (BRANCH_Y + (k - 1) * BRANCH_PITCH), 6)
    m2_end = inverter(prow, "pmosHV", M2_FINGERS, M2_W, X0, M2_W / M2_FINGERS + 0.7, 0, 6)
    g2_y = P_ROW_Y - (M2_W / M2_FINGERS + 0.7)
    canvas.box("Metal2", X0 - 3.5, g2_y - 0.2, m2_end, g2_y + 0.2)
    canvas.box("ThickGateOx", X0 - 1.0, P_ROW_Y - FINGER_W - 1.2, p_end + 1.0, P_ROW_Y + 1.2)
    canvas.box("NWell", X0 - 1.0, P_ROW_Y - FINGER_W - 1.4, p_end + 1.5, P_ROW_Y - track_y(6) + 1.2)

    # TRACKS
    tracks = {}

    def track(net, y, x1, x2):
        canvas.box("Metal2", x1, y - 0.2, x2, y + 0.2)
        tracks[net] = (x1, y - 0.2, x2, y + 0.2)

    vss_x = X0 - 4.0
    track("dn", track_y(0), X0 - 0.5, n_end)
    track("vss", track_y(6), vss_x - 0.5, n_end + 0.5)
    track("dp", P_ROW_Y - track_y(0), X0 - 0.5, p_end)
    track("vdd", P_ROW_Y - track_y(6), X0 - 1.0, p_end + 0.5)
    for k in range(1, 6):
        track(f"vcn{k}", track_y(k), n_first, n_end)
        track(f"vcp{k}", P_ROW_Y - track_y(k), p_first, p_end)
        track(f"b{k}", BRANCH_Y + (k - 1) * BRANCH_PITCH, n_first, p_end)
    g1_y = M1_W / M1_FINGERS + 0.7
    tracks["g1"] = (X0 - 2.5, g1_y - 0.2, X0 - 0.5, g1_y + 0.2)
    tracks["g2"] = (X0 - 3.5, g2_y - 0.2, X0 - 1.5, g2_y + 0.2)

    # TAPS
    canvas.pcell("ptap1", {"w": f"{snap(n_end - vss_x + 1.5):g}u", "l": "1u"}, vss_x - 0.5, track_y(6) - 0.5)
    canvas.pcell("ntap1", {"w": f"{snap(p_end - X0 + 1.5):g}u", "l": "1u"}, X0 - 0.5, P_ROW_Y - track_y(6) - 0.5)

    # DIVIDERS
    x = 0.0
    branch_lines = {}
    for index in range(1, 6):
        column_tracks, right = divider(canvas, index, x, DIVIDER_Y)
        for tx, top, net in column_tracks:
            if net in COLLECTORS:
                bottom = COLLECTORS[net]
                canvas.box("Metal4", tx - 0.25, bottom - 0.5, tx + 0.25, top)
                for dx in (-0.21, 0.21):
                    canvas.via(2, tx + dx, bottom)
            else:
                branch_lines[net] = (tx, top)
        x = right + 8.0
    for net, y in COLLECTORS.items():
        canvas.box("Metal3", -1.0, y - 0.3, x - 7.0, y + 0.3)

    # BRANCH JOGS
    targets = {f"b{k}": n_first + 4.0 + 19.0 * (k - 1) for k in range(1, 6)}
    for k in range(1, 6):
        net = f"b{k}"
        tx, top = branch_lines[net]
        jog = min(COLLECTORS.values()) - 2.0 - 2.0 * (k - 1)
        target = targets[net]
        for other in range(1, k):
            if abs(targets[f"b{other}"] - tx) < 2.0:
                raise RuntimeError(f"branch lines b{other} and {net} overlap on Metal4")
        canvas.box("Metal4", tx - 0.2, jog - 0.2, tx + 0.2, top)
        canvas.via(2, tx, jog)
        canvas.box("Metal3", min(tx, target) - 0.2, jog - 0.2, max(tx, target) + 0.2, jog + 0.2)
        canvas.via(2, target, jog)
        branch_y = BRANCH_Y + (k - 1) * BRANCH_PITCH
        canvas.box("Metal4", target - 0.2, branch_y - 0.2, target + 0.2, jog + 0.2)
        canvas.stack("Metal2", "Metal4", target, branch_y)

    # VSS DOWN TO THE ROWS
    canvas.box("Metal4", vss_x - 0.25, track_y(6) - 0.3, vss_x + 0.25, COLLECTORS["vss"] + 0.3)
    canvas.via(2, vss_x, COLLECTORS["vss"])
    canvas.stack("Metal2", "Metal4", vss_x, track_y(6))

    # COUPLING CAPACITORS
    pitch = C_UNIT + C_GAP
    for row in range(2):
        for column in range(4):
            canvas.pcell("cmim", {"w": f"{C_UNIT:g}u", "l": f"{C_UNIT:g}u"}, C_X + column * pitch, C_Y + row * pitch)
        cy = C_Y + row * pitch + C_UNIT / 2
        for column in range(3):
            gx = C_X + column * pitch + C_UNIT
            canvas.box("Metal5", gx + 0.4, cy - 1.0, gx + C_GAP - 0.4, cy + 1.0)
            canvas.box("TopMetal1", gx - 0.6, cy - 1.0, gx + C_GAP + 0.6, cy + 1.0)
    for column in range(4):
        cx = C_X + column * pitch + C_UNIT / 2
        gy = C_Y + C_UNIT
        canvas.box("TopMetal1", cx - 1.0, gy - 0.6, cx + 1.0, gy + C_GAP + 0.6)
    c_right = C_X + 3 * pitch + C_UNIT
    for net, y, x_turn in (("g1", g1_y, None), ("g2", C_Y + pitch + 1.5, X0 - 2.5)):
        canvas.box("Metal5", c_right + 0.4, y - 0.5, c_right + 2.4, y + 0.5)
        canvas.stack("Metal3", "Metal5", c_right + 2.0, y)
        end = X0 - 1.5 if x_turn is None else x_turn
        canvas.box("Metal3", c_right + 1.7, y - 0.3, end + 0.3, y + 0.3)
        if x_turn is None:
            canvas.via(1, end, y)
        else:
            canvas.box("Metal3", x_turn - 0.3, g2_y - 0.3, x_turn + 0.3, y + 0.3)
            canvas.via(1, x_turn, g2_y)

    # PORTS
    for net in ["vdd", "vss", "g1", "g2"] + [f"{name}{k}" for name in ("b", "vcn", "vcp") for k in range(1, 6)]:
        x1, y1, x2, y2 = tracks[net]
        canvas.label("Metal2", net, x1, y1, min(x2, x1 + 2.0), y2)
    for net in ("in", "ca_in"):
        y = COLLECTORS[net]
        canvas.label("Metal3", net, -1.0, y - 0.3, 1.0, y + 0.3)
    canvas.label("TopMetal1", "in_amp", C_X + 1.0, C_Y + 1.0, C_X + 3.0, C_Y + 3.0)

    return canvas


def main():
    canvas = draw()
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
