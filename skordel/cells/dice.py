"""Pieces shared by the DICE latch generators: devices, lanes and the storage rings."""

from dataclasses import dataclass

from .. import template as tpl
from ..layout import Cell
from ..template import rules

# device widths, as in the schematic
STORE_N, STORE_P = 0.74, 1.2
DRIVE_P = 0.84
INPUT_P = 1.12
MERGE_P = 1.5
OUT_P = 1.12

# heights
NB = tpl.nmos_bottom
GATE_ROW = 1.44          # gate contacts inside the rings
RING_TOP = 1.96
JOIN = 0.85              # Metal1 from a pass device drain over the ring wall to the storage drain
N_LOW = (NB, 0.95)       # contacts of ring drains and sources stay below the gate contact row
P_TOP = 4.33             # every PMOS ends here, so that D runs on GatPoly above them
P_CONT = 3.25            # PMOS contacts start here, clear of the top lane
P_VIA = 3.79             # Via1 on a PMOS drain column
D_LANE = (4.69, 4.82)    # GatPoly from ntap Activ and from the PMOS end caps
# Metal1 lanes over the rings and between the sections; gate contacts over a ring start at 2.18
LANE = {0: 1.44, 1: 1.815, 2: 2.18, 3: 2.545, 4: 2.91}
NET_LANE = {"LOAD": 1, "x4": 2, "x2": 3, "x1": 4, "x3": 4, "cn": 4}
# Where other nets cross a ring, the PMOS take one contact each in a row near their top, which frees two more
# lanes under them; a lane there takes Via1 landings only, since a poly contact keeps 0.14 um from the PMOS.
ROW = 4.14
ROW_CONTACTS = (3.95, P_TOP)
ROW_PAD = (3.96, 4.32)   # Metal1 of a drain contact with a Via1 on it, for the least area
ROW_LANE = {**LANE, 5: 3.275, 6: 3.64}
# GatPoly across a ring, above its top wall, where only the storage PMOS gates come down from above
RING_LINE = (2.03, 2.16)

WALL = tpl.tap_width
GAP = rules.activ_space
HALF_CONT = rules.cont / 2
M1_HALF = rules.metal1_width / 2
VIA_REACH = 0.145        # least offset of a track from a contact column that a Via1 pad still bridges
POLY_REACH = 0.2         # offset of a gate contact from its gate that its GatPoly pad still overlaps


class Layout:
    def __init__(self, name):
        self.cell = Cell(name)

    # wiring shorthands
    def m1v(self, x, y1, y2, width=None):
        self.cell.vline("Metal1", x, y1, y2, width)

    def m1h(self, y, x1, x2, width=None):
        self.cell.hline("Metal1", y, x1, x2, width)

    def join(self, x1, x2):
        """Metal1 under the lanes from a pass device drain over a ring wall to a storage drain; as tall as a via pad."""
        self.m1h(JOIN, x1, x2, width=rules.via1 + 2 * rules.via1_metal1_enclosure[0])

    def lane(self, net, x1, x2):
        self.m1h(LANE[NET_LANE[net]], x1, x2)

    def poly(self, x1, y1, x2, y2):
        self.cell.rect("GatPoly", x1, y1, x2, y2)

    def gate_contact(self, strip, gate, y, x=None, pad="h"):
        """Contact on a gate's poly outside its diffusion at height y, moved sideways to x if given."""
        x1, x2 = strip.gates[gate]
        bottom = getattr(strip, "bottoms", [strip.bottom] * len(strip.gates))[gate]
        if y > strip.top:
            self.poly(x1, strip.top, x2, y)
        else:
            self.poly(x1, y, x2, bottom)
        x = strip.gate_x(gate) if x is None else x
        self.cell.poly_contact(x, y, pad=pad)
        return x

    def join_gates(self, lower, upper, gate_lower, gate_upper=None):
        """One poly from an NMOS gate up to the PMOS gate above it."""
        gate_upper = gate_lower if gate_upper is None else gate_upper
        x1, x2 = lower.gates[gate_lower]
        if (x1, x2) != tuple(upper.gates[gate_upper]):
            raise ValueError("gates to be joined are not aligned")
        bottom = getattr(upper, "bottoms", [upper.bottom] * len(upper.gates))[gate_upper]
        self.poly(x1, lower.top, x2, bottom)

    def d_gate(self, strip, gate):
        """A gate of D: its poly runs on up to the D lane."""
        x1, x2 = strip.gates[gate]
        self.poly(x1, strip.top, x2, D_LANE[1])

    def riser(self, column, y1, y2, pin=None, alone=False):
        """Metal2 on the track nearest a column, with a Via1 at each end on that column's Metal1.

        alone stretches the lower Metal1 pad to the least area, for a column that holds one contact.
        """
        track = nearest_track(column)
        self.cell.via1(track, y1, pad1="v" if y1 < tpl.nmos_top else "h", alone=alone)
        self.cell.via1(track, y2, pad1="v" if y2 > P_CONT else "h")
        self.cell.vline("Metal2", track, y1, y2)
        if pin:
            self.cell.vline("Metal2.pin", track, y1, y2, rules.metal2_width)
        return track

    def ring_gate(self, strip, gate):
        """Gate contact inside a ring, moved onto the nearest track, with a Via1 for a Metal2 stub.

        The GatPoly pad moves with the contact, so it may stand further from the gate than a Via1 pad
        from a contact column.
        """
        track = nearest_track(strip.gate_x(gate), reach=POLY_REACH)
        self.gate_contact(strip, gate, GATE_ROW, x=track)
        self.cell.via1(track, GATE_ROW, pad1="h")
        reach = rules.via1 / 2 + rules.via1_metal1_enclosure[1]
        top = GATE_ROW + rules.via1 / 2 + rules.via1_metal1_enclosure[0]
        self.cell.rect("Metal1", track - reach, round(top - rules.metal1_area / (2 * reach) - 0.005, 2),
                       track + reach, top)
        return track

    def stub_via(self, track, y):
        self.cell.via1(track, y, pad1="h")

    def row_via(self, column, track):
        """Via1 on a PMOS contact of the row, on a track at or beside its column."""
        reach = rules.via1 / 2 + rules.via1_metal1_enclosure[1]
        self.cell.rect("Metal1", min(column - HALF_CONT, track - reach), ROW_PAD[0],
                       max(column + HALF_CONT, track + reach), ROW_PAD[1])
        self.cell.via1(track, ROW, pad1="h")

    def jog(self, track, y1, y2):
        """Metal2 on a track from one lane to another, with a Via1 on each."""
        self.stub_via(track, y1)
        self.stub_via(track, y2)
        self.cell.vline("Metal2", track, y1, y2)

    def ring_line(self, x1, x2):
        self.poly(x1, RING_LINE[0], x2, RING_LINE[1])

    def wall_contact(self, x, y):
        """GatPoly from a ring line up to a contact at height y, above a ring wall, where no diffusion lies."""
        half = rules.poly_width / 2
        self.poly(x - half, RING_LINE[0], x + half, y)
        self.cell.poly_contact(x, y)

    def rails(self, n, p, n_sources, p_sources):
        for region in n_sources:
            self.m1v(n.region_x(region), 0, n.bottom + 0.3)
        for region in p_sources:
            self.m1v(p.region_x(region), P_CONT + 0.2, tpl.height)

    def column(self, n, n_region, p, p_region):
        """Metal1 from an NMOS drain column to the PMOS drain column above it."""
        x = n.region_x(n_region)
        if abs(p.region_x(p_region) - x) > 1e-6:
            raise ValueError("drain columns to be joined are not aligned")
        self.m1v(x, n.bottom + 0.2, P_TOP - 0.3)
        return x


def nearest_track(x, reach=None):
    reach = VIA_REACH if reach is None else reach
    index = round((x - tpl.metal2_track(0)) / tpl.metal2_pitch)
    track = tpl.metal2_track(index)
    if abs(track - x) > reach + 1e-9:
        raise ValueError(f"no Metal2 track within {reach} um of x = {x:g} um")
    return track


def nstrip(cell, x, items, width=STORE_N, contacts=None):
    return cell.strip("n", x, NB, width, items, contacts=contacts)


def pstrip(cell, x, widths, items):
    return cell.strip("p", x, None, list(widths), items, contacts=(P_CONT, P_TOP), top=P_TOP)


def row_pstrip(cell, x, widths, items):
    """PMOS strip with one contact a source or drain, in the row."""
    return cell.strip("p", x, None, list(widths), items, contacts=ROW_CONTACTS, top=P_TOP)


@dataclass
class Ring:
    """Guard ring with a pass device, the two storage NMOS and the other pass device."""
    left: float
    right: float
    first: object       # w T x, or VSS NW w T x
    store: object       # x MN VSS MN x
    second: object      # x T w, or x T w NW VSS
    loads: tuple        # x of the two pass device gate taps
    drives: tuple       # x of each driver's gate contact in the ring, or None


def storage_ring(lay, left, drivers=(False, False)):
    """w T x | x MN VSS MN x | x T w inside one guard ring; each node's two drains join below the lanes.

    A driver in the ring (drivers for the first and the second strip) shares w with its pass device and
    takes VSS at the strip end; its gate contact leaves the ring sideways in the gate row.
    """
    cell = lay.cell
    first_items = ["c", "g", "c", "g", "c"] if drivers[0] else ["c", "g", "c"]
    second_items = ["c", "g", "c", "g", "c"] if drivers[1] else ["c", "g", "c"]
    first = cell.strip("n", left + WALL + GAP, NB, STORE_N, first_items, contacts=N_LOW)
    store = cell.strip("n", first.right + GAP, NB, STORE_N, ["c", "g", "c", "g", "c"], contacts=N_LOW)
    second = cell.strip("n", store.right + GAP, NB, STORE_N, second_items, contacts=N_LOW)
    right = second.right + GAP + WALL
    cell.guard_ring(left, right, RING_TOP)
    lay.m1v(store.region_x(1), 0, store.bottom + 0.3)
    lay.join(first.region_x(len(first.regions) - 1), store.region_x(0))
    lay.join(store.region_x(2), second.region_x(0))

    # pass device gates up to the LOAD lane, over the ring top
    loads = []
    for strip, gate in ((first, 1 if drivers[0] else 0), (second, 0)):
        x = lay.gate_contact(strip, gate, GATE_ROW)
        lay.m1v(x, GATE_ROW, LANE[NET_LANE["LOAD"]])
        loads.append(x)

    # drivers: VSS at the strip end, the gate contact out over the wall
    drives = [None, None]
    if drivers[0]:
        lay.m1v(first.region_x(0), 0, first.bottom + 0.3)
        drives[0] = lay.gate_contact(first, 0, GATE_ROW)
        lay.m1h(GATE_ROW, left - GAP, drives[0])
    if drivers[1]:
        lay.m1v(second.region_x(2), 0, second.bottom + 0.3)
        drives[1] = lay.gate_contact(second, 1, GATE_ROW)
        lay.m1h(GATE_ROW, drives[1], right + GAP)
    return Ring(left, right, first, store, second, tuple(loads), tuple(drives))
