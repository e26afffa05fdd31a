# Front end layout

import pathlib
import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "met2_pin": (69, 16), "met2_label": (69, 5),
}

# Drawing pitches in um
GRID = 0.005
CONTACT_GAP = 0.28      # licon 0.17 with 0.055 to each gate
STUB = 0.23             # met1 over an mcon with 0.03 each side
TRACK = 0.3             # met2 channel track
TRACK_PITCH = 0.6
SPINE_PITCH = 1.0
SUPPLIES = ("vdd", "vss")
CROSS_NEAR = 0.35       # a crossed pair's first net changes track this far from the axis
CROSS_FAR = 1.15        # and its second net this far
DEVICE_GAP = 0.6
WELL_GAP = 1.7
SHORT_STRIP = 1.2       # strips up to this height are strapped in li alone
FLOOR_DROP = 0.75       # a row's floor track lies this far below its diffusion

# Slicer widths sized for the drawn wiring, in um, as in spice/slicer.spice
RESET_MIDDLE = 0.6      # xreset_mp and xreset_mn
RESET_LATCH = 1.4       # xreset_lp and xreset_ln
BUFFER_PULL_UP = 1.0    # xbuffer_pp and xbuffer_np


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    """One cell drawn as rows of devices, each row with a channel of met2 tracks above it."""

    def __init__(self, name, order=(), spaced=(), pairs=()):
        self.cell = gdstk.Cell(name)
        self.rows = []
        self.order = list(order)
        self.spaced = set(spaced)
        self.pairs = list(pairs)

    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def row(self):
        row = Row()
        self.rows.append(row)
        return row


class Row:
    """Devices left to right in the row's own frame; every terminal leaves as a met1 stub rising to its net's track."""

    def __init__(self):
        self.shapes = []
        self.y = 0.0
        self.x = 0.0
        self.top = 0.0
        self.stubs = []
        self.floor = set()
        self.floor_stubs = []
        self.wells = []
        self.centre = None
        self.gap = DEVICE_GAP
        self.align = None

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    # Mark the row's axis of symmetry, which finish() lines up with the other rows'
    def mark(self):
        self.centre = self.x - self.gap / 2

    def shift(self, dx):
        self.shapes = [(layer, x0 + dx, y0, x1 + dx, y1) for layer, x0, y0, x1, y1 in self.shapes]
        self.stubs = [(net, x + dx, y) for net, x, y in self.stubs]
        self.floor_stubs = [(net, x + dx, y) for net, x, y in self.floor_stubs]
        self.wells = [(x0 + dx, x1 + dx) for x0, x1 in self.wells]

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Add a vertical met1 stub that the channel above finishes
    def stub(self, net, x, y):
        self.stubs.append((net, x, y))

    # Open an n-well for the devices that follow, with a tap to its body net unless the well ends with one
    def well(self, body, tap=True):
        if self.wells:
            self.x += WELL_GAP
        self.wells.append([self.x, None])
        if tap:
            self.tap("n", body)

    def space(self, gap):
        self.x += gap

    def close_well(self):
        if self.wells and self.wells[-1][1] is None:
            self.wells[-1][1] = self.x - DEVICE_GAP

    # Draw a tap: p+ to the substrate or n+ inside a well
    def tap(self, kind, net, height=1.0):
        x0, y0 = self.x, self.y
        width = 0.41
        self.rect("tap", x0, y0, x0 + width, y0 + height)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + height + 0.125)
        self.contacts(x0 + width / 2, y0, height, net)
        self.top = max(self.top, y0 + height)
        self.gap = DEVICE_GAP + 0.1
        self.x = x0 + width + self.gap

    # Fill one diffusion strip with licons, li, mcons and the start of its met1 stub
    def contacts(self, x, y0, height, net):
        count = max(1, int((height - 0.16 - 0.17) / 0.34 + 1e-6) + 1)
        first = y0 + (height - (count - 1) * 0.34) / 2
        for k in range(count):
            self.square("licon", x, first + 0.34 * k, 0.17)
        # Take a floor net's strip down in li past the poly bar to a met2 track under the row
        if net in self.floor and height <= SHORT_STRIP:
            self.rect("li", x - 0.085, y0 - 0.35, x + 0.085, y0 + height)
            self.square("mcon", x, y0 - 0.265, 0.17)
            self.floor_stubs.append((net, x, y0 - 0.12))
            return
        # Strap a short strip in li and leave it above the diffusion, so no met1 runs beside its neighbours there
        if height <= SHORT_STRIP:
            self.rect("li", x - 0.085, y0, x + 0.085, y0 + height + 0.25)
            self.square("mcon", x, y0 + height + 0.165, 0.17)
            self.stub(net, x, y0 + height + 0.02)
            return
        li_bottom, li_top = y0, y0 + max(height, 0.33)
        self.rect("li", x - 0.085, li_bottom, x + 0.085, li_top)
        count = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
        first = li_bottom + (li_top - li_bottom - (count - 1) * 0.36) / 2
        for k in range(count):
            self.square("mcon", x, first + 0.36 * k, 0.17)
        if net in self.floor:
            self.floor_stubs.append((net, x, first + 0.36 * (count - 1) + 0.145))
        else:
            self.stub(net, x, first - 0.145)

    # Draw a multi-finger MOSFET, sources at the even strips, gates joined by a poly bar below
    def mos(self, kind, drain, gate, source, w, l, fingers=1, lvt=False, flip=False, strap=False):
        # Line the device's top up with the row's where the row sets one, so that its stubs to the channel stay short
        y0 = self.y if self.align is None else self.y + self.align - w
        first_stub = len(self.stubs)
        width = fingers * l + (fingers + 1) * CONTACT_GAP
        # Put the gate contact on the left of a flipped device, so a row can mirror about its centre
        x0 = self.x + 0.515 if flip else self.x
        x1 = x0 + width
        gate_x = x0 - 0.35 if flip else x1 + 0.35
        self.rect("diff", x0, y0, x1, y0 + w)
        self.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if lvt:
            self.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)
        bar_top = y0 - 0.15
        for k in range(fingers):
            left = x0 + CONTACT_GAP + k * (l + CONTACT_GAP)
            self.rect("poly", left, bar_top, left + l, y0 + w + 0.13)
        if flip:
            self.rect("poly", gate_x - 0.165, bar_top - 0.33, x1 - CONTACT_GAP, bar_top)
        else:
            self.rect("poly", x0 + CONTACT_GAP, bar_top - 0.33, gate_x + 0.165, bar_top)
        # Keep a source strip beside the gate contact, away from the drain
        strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        if fingers % 2 and not flip:
            strips.reverse()
        for k, net in enumerate(strips):
            self.contacts(x0 + CONTACT_GAP / 2 + k * (l + CONTACT_GAP), y0, w, net)
        # Join the drain strips on a met1 strap just above the fingers and raise one stub, at the end nearer the axis
        if strap and w <= SHORT_STRIP:
            drains = [stub for stub in self.stubs[first_stub:] if stub[0] == drain]
            self.stubs = self.stubs[:first_stub] + [stub for stub in self.stubs[first_stub:] if stub[0] != drain]
            low, high = min(x for _, x, _ in drains), max(x for _, x, _ in drains)
            y = drains[0][2]
            self.rect("met1", low - STUB / 2, y, high + STUB / 2, y + 0.29)
            self.stub(drain, low if flip else high, y)
        gate_y = bar_top - 0.165
        self.square("licon", gate_x, gate_y, 0.17)
        self.square("npc", gate_x, gate_y, 0.37)
        self.rect("li", gate_x - 0.085, gate_y - 0.165, gate_x + 0.085, gate_y + 0.165)
        self.square("mcon", gate_x, gate_y, 0.17)
        self.stub(gate, gate_x, gate_y - 0.145)
        self.top = max(self.top, y0 + w + (0.25 if w <= SHORT_STRIP else 0.13))
        self.gap = DEVICE_GAP
        self.x = (x1 if flip else gate_x + 0.165) + DEVICE_GAP

    # Draw a res_high_po as straight segments joined in met1 at alternate ends
    def resistor(self, first, last, w, l, segments=1, lift=0.0):
        y0 = self.y + lift
        head = 2.08
        pitch = w + 0.48
        top = y0 + l + 2 * head
        centres = [self.x + 0.46 + w / 2 + k * pitch for k in range(segments)]
        slots = [0.0] if w < 0.6 else [-0.355, 0.355] if w > 1.2 else [-(w / 2 - 0.175), w / 2 - 0.175]
        columns = max(1, int((w - 0.17) / 0.36 + 1e-6) + 1)
        half = max(0.125, (columns - 1) * 0.18 + 0.115)
        for xc in centres:
            self.rect("poly", xc - w / 2, y0, xc + w / 2, top)
            self.rect("polyres", xc - w / 2, y0 + head, xc + w / 2, top - head)
            for offset in slots:
                self.rect("licon", xc + offset - 0.095, y0 + 0.08, xc + offset + 0.095, y0 + head)
                self.rect("licon", xc + offset - 0.095, top - head, xc + offset + 0.095, top - 0.08)
            self.rect("li", xc - w / 2, y0, xc + w / 2, y0 + head + 0.08)
            self.rect("li", xc - w / 2, top - head - 0.08, xc + w / 2, top)
            for column in range(columns):
                x = xc - (columns - 1) * 0.18 + column * 0.36
                for k in range(6):
                    self.square("mcon", x, y0 + 0.18 + 0.36 * k, 0.17)
                    self.square("mcon", x, top - 0.18 - 0.36 * k, 0.17)
        left, right = centres[0] - w / 2, centres[-1] + w / 2
        self.rect("psdm", left - 0.11, y0 - 0.11, right + 0.11, top + 0.11)
        self.rect("npc", left - 0.095, y0 - 0.095, right + 0.095, top + 0.095)
        self.rect("rpm", left - 0.46, y0 - 0.2, right + 0.46, top + 0.2)
        low = (y0 + 0.03, y0 + head + 0.055)
        high = (top - head - 0.055, top - 0.03)
        # Join neighbours at the bottom after an even segment and at the top after an odd one
        for k in range(segments - 1):
            ya, yb = low if k % 2 == 0 else high
            self.rect("met1", centres[k] - half, ya, centres[k + 1] + half, yb)
        self.rect("met1", centres[0] - half, high[0], centres[0] + half, high[1])
        self.stub(first, centres[0], high[1] - STUB)
        if segments % 2 == 0:
            self.rect("met1", centres[-1] - half, high[0], centres[-1] + half, high[1])
            self.stub(last, centres[-1], high[1] - STUB)
            edge = right + 0.46
        else:
            # Jog the bottom end out beside the resistor before it rises
            jog = right + 1.0
            self.rect("met1", centres[-1] - half, low[0], jog + STUB / 2, low[1])
            self.stub(last, jog, low[0])
            edge = jog + STUB / 2
        self.top = max(self.top, top + 0.2)
        self.x = edge + 1.5

    # Draw a MIM capacitor: the met3 bottom plate and the met4 top plate, both brought to met1
    def mim(self, top_net, bottom_net, w, l):
        x0, y0 = self.x + 0.5, self.y
        self.rect("capm", x0, y0, x0 + w, y0 + l)
        self.rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 2.0, y0 + l + 0.2)
        n = int((w - 0.8 - 0.2) / 1.0) + 1
        m = int((l - 0.8 - 0.2) / 1.0) + 1
        for i in range(n):
            for j in range(m):
                self.square("via3", x0 + 0.5 + i * 1.0, y0 + 0.5 + j * 1.0, 0.2)
        self.rect("met4", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
        # Bring the top plate up in met4 to its own met3 island clear of the capacitor
        column = x0 + w / 2
        island = y0 + l + 2.0
        self.rect("met4", column - 0.5, y0 + l - 0.5, column + 0.5, island + 0.5)
        self.via_stack(column, island, 3, top_net)
        # Reach the bottom plate beside the capacitor
        self.via_stack(x0 + w + 1.0, y0 + l - 0.5, 2, bottom_net)
        self.top = max(self.top, island + 0.5)
        self.x = x0 + w + 2.0 + 1.5

    # Stack vias from met3 (level 2) or met4 (level 3) down to a met1 stub
    def via_stack(self, x, y, level, net):
        if level >= 3:
            self.square("via3", x, y, 0.2)
            self.square("met3", x, y, 0.6)
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.5)
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.stub(net, x, y - 0.16)


def finish(block, ports):
    """Pack each row's nets into channel tracks, join nets across channels on met3, stack the rows and label the ports."""
    for row in block.rows:
        row.close_well()
    axis = max(row.centre or 0.0 for row in block.rows)
    for row in block.rows:
        row.shift(snap(axis - (row.centre or 0.0)))
    # Split a pair whose nets reach both sides of the axis into halves, to be crossed over at the axis
    crossed = []
    for pair in block.pairs:
        if any((x < axis) != (other < axis) for row in block.rows for net, x, _ in row.stubs if net in pair
               for net2, other, _ in row.stubs if net2 == net):
            crossed.append(pair)
    halves = {net for pair in crossed for net in pair}
    inner = [abs(x - axis) for row in block.rows for net, x, _ in row.stubs if net in halves]
    if inner and min(inner) < CROSS_FAR + 0.3:
        raise SystemExit(f"frontend: a crossed net reaches {min(inner):.2f} um from the axis of {block.cell.name}; keep it past {CROSS_FAR + 0.3} um")
    for row in block.rows:
        row.stubs = [(net + ("<" if x < axis else ">") if net in halves else net, x, y) for net, x, y in row.stubs]
    spans = []
    for row in block.rows:
        span = {}
        for net, x, _ in row.stubs:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        spans.append(span)
    floors = []
    for row in block.rows:
        floor = {}
        for net, x, _ in row.floor_stubs:
            low, high = floor.get(net, (x, x))
            floor[net] = (min(low, x), max(high, x))
        if len(floor) > 1:
            raise SystemExit(f"frontend: a row of {block.cell.name} has more than one floor net")
        floors.append(floor)
    for span in spans:
        for net in halves:
            if net + "<" in span and net + ">" in span:
                inner = CROSS_NEAR if any(net == pair[0] for pair in crossed) else CROSS_FAR
                span[net + "<"] = (span[net + "<"][0], axis - inner)
                span[net + ">"] = (axis + inner, span[net + ">"][1])

    # Place one met3 column for each net in more than one channel, a pair's two mirrored about the axis
    # Where pairs cross at the axis, a net of its own gets two columns mirrored about the axis instead of one on it.
    columns = {}
    nets = list(dict.fromkeys(net for span in spans + floors for net in span))
    shared = [net for net in nets if sum(net in span for span in spans + floors) > 1]
    taken = lambda: [x for xs in columns.values() for x in xs]
    free = lambda x: (all(abs(x - other) >= SPINE_PITCH for other in taken())
                      and not (crossed and abs(x - axis) < CROSS_FAR + 0.8))
    # A crossed net's inner half needs no column of its own where the crossing joins it in every channel
    column_pairs = [pair for pair in block.pairs if pair not in crossed]
    column_pairs += [(a + "<", b + ">") for a, b in crossed]
    for a, b in crossed:
        if any(a + ">" in span and a + "<" not in span or b + "<" in span and b + ">" not in span for span in spans):
            column_pairs.append((b + "<", a + ">"))
        else:
            shared = [net for net in shared if net not in (a + ">", b + "<")]
    paired = {net for pair in column_pairs for net in pair}
    if crossed:
        column_pairs += [(net, net) for net in shared if net not in paired and net not in SUPPLIES]
    for left, right in column_pairs:
        if left in shared and right in shared:
            distance = SPINE_PITCH / 2
            while not (free(axis - distance) and free(axis + distance)):
                distance += SPINE_PITCH / 2
            columns[left] = columns.get(left, []) + [snap(axis - distance)]
            columns[right] = columns.get(right, []) + [snap(axis + distance)]
    for net in shared:
        if net in columns:
            continue
        mine = [span[net] for span in spans + floors if net in span]
        low, high = max(lo for lo, _ in mine), min(hi for _, hi in mine)
        # Join a supply at the left end of its common span, out of the way of the signals
        x = low if net in SUPPLIES and low <= high else (low + high) / 2
        step = 0
        while not free(x + step):
            step = -step + SPINE_PITCH if step <= 0 else -step
        columns[net] = [snap(x + step)]
    for net, xs in columns.items():
        for span in spans + floors:
            if net in span:
                lo, hi = span[net]
                span[net] = (min(lo, *xs), max(hi, *xs))

    # Pack tracks left-edge first, in the block's order, nets with apart spans sharing a track
    # A spaced net also claims the track above it over its span, so that no other net runs beside it there.
    rank = {net: k for k, net in enumerate(block.order)}
    offset = 0.0
    tracks = []
    for row, span in zip(block.rows, spans):
        # Give each crossed pair in the channel four tracks: one half of each net on the first, the other halves on the third
        present = [(a, b) for a, b in crossed if any(net + side in span for net in (a, b) for side in "<>")]
        reserved = 4 * len(present)
        slots = [[] for _ in range(reserved)]
        track = {}
        for index, (a, b) in enumerate(present):
            for net, k in ((a + "<", 0), (b + ">", 0), (b + "<", 2), (a + ">", 2)):
                if net in span:
                    track[net] = 4 * index + k
        for net in sorted(set(span) - set(track), key=lambda n: (rank.get(n, len(rank)), span[n][0])):
            lo, hi = span[net]
            k = reserved
            while k < len(slots) and not all(hi + 1.0 < a or lo - 1.0 > b for a, b in slots[k]):
                k += 1
            while len(slots) <= k + 1:
                slots.append([])
            slots[k].append((lo, hi))
            track[net] = k
            if net in block.spaced:
                slots[k + 1].append((lo, hi))
        while slots and max(track.values()) < len(slots) - 1:
            slots.pop()
        row.y = offset + 0.7 + (FLOOR_DROP if floors[len(tracks)] else 0.0)
        base = row.y + row.top + 1.0
        tracks.append({net: base + k * TRACK_PITCH for net, k in track.items()})
        offset = base + len(slots) * TRACK_PITCH

    # Draw the rows, their wells, stubs and tracks
    for row, span, track in zip(block.rows, spans, tracks):
        for layer, x0, y0, x1, y1 in row.shapes:
            block.rect(layer, x0, y0 + row.y, x1, y1 + row.y)
        for x0, x1 in row.wells:
            block.rect("nwell", x0 - 0.18, row.y - 0.18, x1 + 0.18, row.y + row.top + 0.18)
        for net, x, y in row.stubs:
            block.rect("met1", x - STUB / 2, y + row.y, x + STUB / 2, track[net] + 0.16)
            block.rect("met1", x - 0.13, track[net] - 0.16, x + 0.13, track[net] + 0.16)
            block.square("via1", x, track[net], 0.15)
        for net, (low, high) in span.items():
            block.rect("met2", low - 0.2, track[net] - TRACK / 2, high + 0.2, track[net] + TRACK / 2)
    floor_tracks = []
    for row, floor in zip(block.rows, floors):
        floor_tracks.append({net: row.y - FLOOR_DROP for net in floor})
        for net, x, y in row.floor_stubs:
            y_track = row.y - FLOOR_DROP
            block.rect("met1", x - STUB / 2, y_track - 0.16, x + STUB / 2, y + row.y)
            block.rect("met1", x - 0.13, y_track - 0.16, x + 0.13, y_track + 0.16)
            block.square("via1", x, y_track, 0.15)
        for net, (low, high) in floor.items():
            block.rect("met2", low - 0.2, row.y - FLOOR_DROP - TRACK / 2, high + 0.2, row.y - FLOOR_DROP + TRACK / 2)
    for net, xs in columns.items():
        ys = [track[net] for track in tracks + floor_tracks if net in track]
        for x in xs:
            for y in ys:
                block.square("via2", x, y, 0.2)
                block.rect("met2", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)
            block.rect("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    # Cross each split pair at the axis, the first net on met3 and the second on met4
    for a, b in crossed:
        for track in tracks:
            if a + "<" in track and a + ">" in track:
                low, high = track[a + "<"], track[a + ">"]
                block.square("via2", axis - CROSS_NEAR, low, 0.2)
                block.square("via2", axis + CROSS_NEAR, high, 0.2)
                block.rect("met3", axis - CROSS_NEAR - 0.2, low - 0.2, axis - CROSS_NEAR + 0.2, high + 0.2)
                block.rect("met3", axis - CROSS_NEAR - 0.2, high - 0.2, axis + CROSS_NEAR + 0.2, high + 0.2)
            if b + "<" in track and b + ">" in track:
                high, low = track[b + "<"], track[b + ">"]
                for x, y in ((axis - CROSS_FAR, high), (axis + CROSS_FAR, low)):
                    block.square("via2", x, y, 0.2)
                    block.square("met3", x, y, 0.6)
                    block.square("via3", x, y, 0.2)
                block.rect("met4", axis - CROSS_FAR - 0.25, low - 0.25, axis - CROSS_FAR + 0.25, high + 0.25)
                block.rect("met4", axis - CROSS_FAR - 0.25, low - 0.25, axis + CROSS_FAR + 0.25, low + 0.25)
    everywhere = list(zip(tracks + floor_tracks, spans + floors))
    for net in ports:
        name = net if any(net in track for track, _ in everywhere) else net + "<"
        track, span = next((track, span) for track, span in everywhere if name in track)
        y = track[name]
        low, _ = span[name]
        block.rect("met2_pin", low - 0.2, y - TRACK / 2, low + 0.3, y + TRACK / 2)
        layer, kind = LAYERS["met2_label"]
        block.cell.add(gdstk.Label(net, (snap(low + 0.05), snap(y)), layer=layer, texttype=kind))
    return block.cell


def slicer():
    # Keep the buffer outputs' columns away from the latch nodes', with q and qb between them
    pairs = [("latch_p", "latch_n"), ("middle_p", "middle_n"), ("q", "qb"), ("latch_p_bar", "latch_n_bar"), ("inp", "inn")]
    sensitive = [net for pair in pairs[:4] for net in pair]
    block = Block("slicer", sensitive + ["tail", "clock_bar", "clk", "inp", "inn", "vdd", "vss"], sensitive, pairs)

    # Core pull-downs, the p side mirrored onto the n side about the axis
    n = block.row()
    n.floor = {"vss"}
    n.tap("p", "vss")
    n.mos("n", "middle_p", "clock_bar", "vss", RESET_MIDDLE, 0.15)
    n.mos("n", "latch_p", "clock_bar", "vss", RESET_LATCH, 0.15)
    n.mos("n", "latch_p", "latch_n", "vss", 2.0, 0.15, lvt=True)
    n.mos("n", "latch_p", "clock_bar", "latch_n", 0.5, 0.15)
    n.tap("p", "vss")
    n.mark()
    n.tap("p", "vss")
    n.mos("n", "latch_n", "clock_bar", "latch_p", 0.5, 0.15, flip=True)
    n.mos("n", "latch_n", "latch_p", "vss", 2.0, 0.15, lvt=True, flip=True)
    n.mos("n", "latch_n", "clock_bar", "vss", RESET_LATCH, 0.15, flip=True)
    n.mos("n", "middle_n", "clock_bar", "vss", RESET_MIDDLE, 0.15, flip=True)
    n.tap("p", "vss")

    # Input pair, tail halves and latch pull-ups in two vdd wells, with the whole clock inverter between them
    # The inverter sits in this row so that clk stays inside it and clock_bar stays short.
    p = block.row()
    p.floor = {"vdd"}
    p.well("vdd")
    p.mos("p", "tail", "clock_bar", "vdd", 5.0, 0.15, 4)
    p.mos("p", "middle_p", "inp", "tail", 5.55, 0.18, 4)
    p.tap("n", "vdd")
    p.mos("p", "latch_p", "latch_n", "middle_p", 5.0, 0.15, 2)
    p.mos("p", "clock_bar", "clk", "vdd", 3.0, 0.15)
    p.close_well()
    p.space(WELL_GAP / 2)
    p.tap("p", "vss")
    p.mos("n", "clock_bar", "clk", "vss", 7.0, 0.15)
    p.mark()
    p.mos("n", "clock_bar", "clk", "vss", 7.0, 0.15, flip=True)
    p.tap("p", "vss")
    p.space(WELL_GAP / 2)
    p.well("vdd", tap=False)
    p.mos("p", "clock_bar", "clk", "vdd", 3.0, 0.15, flip=True)
    p.mos("p", "latch_n", "latch_p", "middle_n", 5.0, 0.15, 2, flip=True)
    p.tap("n", "vdd")
    p.mos("p", "middle_n", "inn", "tail", 5.55, 0.18, 4, flip=True)
    p.mos("p", "tail", "clock_bar", "vdd", 5.0, 0.15, 4, flip=True)
    p.tap("n", "vdd")
    p.close_well()

    # Output stage on rows of its own, so that q, qb and the buffers run in channels away from the core
    buffers = block.row()
    buffers.floor = {"vss"}
    buffers.tap("p", "vss")
    buffers.mos("n", "q", "qb", "vss", 0.42, 0.15)
    buffers.mos("n", "latch_p_bar", "latch_p", "vss", 2.0, 0.15, lvt=True)
    buffers.mos("n", "q", "latch_p", "vss", 1.5, 0.15, lvt=True)
    buffers.tap("p", "vss")
    buffers.mark()
    buffers.tap("p", "vss")
    buffers.mos("n", "qb", "latch_n", "vss", 1.5, 0.15, lvt=True, flip=True)
    buffers.mos("n", "latch_n_bar", "latch_n", "vss", 2.0, 0.15, lvt=True, flip=True)
    buffers.mos("n", "qb", "q", "vss", 0.42, 0.15, flip=True)
    buffers.tap("p", "vss")
    pull_ups = block.row()
    pull_ups.floor = {"vdd"}
    pull_ups.well("vdd")
    pull_ups.mos("p", "q", "qb", "vdd", 0.42, 0.15)
    pull_ups.mos("p", "latch_p_bar", "latch_p", "vdd", BUFFER_PULL_UP, 0.15)
    pull_ups.mos("p", "q", "latch_n_bar", "vdd", 3.0, 0.15)
    pull_ups.tap("n", "vdd")
    pull_ups.mark()
    pull_ups.tap("n", "vdd")
    pull_ups.mos("p", "qb", "latch_p_bar", "vdd", 3.0, 0.15, flip=True)
    pull_ups.mos("p", "latch_n_bar", "latch_n", "vdd", BUFFER_PULL_UP, 0.15, flip=True)
    pull_ups.mos("p", "qb", "q", "vdd", 0.42, 0.15, flip=True)
    pull_ups.tap("n", "vdd")
    return finish(block, ["inp", "inn", "clk", "q", "qb", "vdd", "vss"])


def preamp():
    # Put the tail and ground tracks nearest the devices, so the many output stubs run past their stubs only briefly
    block = Block("preamp", ["tail", "vss", "outp", "outn", "inp", "inn", "vdd", "sink_gate"], ["outp", "outn"], [("outp", "outn"), ("inn", "inp")])
    bits = range(7)

    # Loads and sense resistors at the centre under the outputs, then string, reference load and loop capacitor
    r = block.row()
    r.tap("p", "vss")
    r.resistor("vdd", "shifted", 1.0, 13.5)
    r.resistor("shifted", "cm_target", 1.0, 21, 4)
    r.resistor("cm_target", "input_level", 1.0, 18)
    r.resistor("input_level", "vss", 1.0, 8)
    r.tap("p", "vss")
    # Lift each load level with the sense resistors and turn the left sense resistor, so the output ends sit near the axis and rise a short way
    r.resistor("cm_sense", "outp", 0.35, 21.5, 4)
    r.resistor("outp", "vss", 1.41, 9, lift=21.5 - 9)
    r.tap("p", "vss")
    r.mark()
    r.resistor("outn", "vss", 1.41, 9, lift=21.5 - 9)
    r.resistor("outn", "cm_sense", 0.35, 21.5, 4)
    r.tap("p", "vss")
    r.resistor("replica_gate", "vss", 0.35, 20, 20)
    r.tap("p", "vss")
    r.mim("sink_gate", "vss", 20, 20)
    r.tap("p", "vss")

    # Trim inverters, drain switches either side of the sinks, then the mirrors
    n = block.row()
    n.floor = {"vss"}
    # Line every device's top up with the 3 um switch of bit 6, so that the output stubs above the short devices stay short
    n.align = 3.0
    n.tap("p", "vss")
    for bit in bits:
        n.mos("n", f"trim{bit}_b", f"trim{bit}", "vss", 0.42, 0.15)
    n.tap("p", "vss")
    widths = (0.42, 0.42, 0.42, 0.42, 0.75, 1.5, 3.0)
    for bit in bits:
        n.mos("n", f"inn_drain{bit}", f"trim{bit}", "outp", widths[bit], 0.15, lvt=True)
    n.mos("n", "outp", "sink_gate", "vss", 2.0, 0.3, 11)
    n.tap("p", "vss")
    n.mark()
    n.mos("n", "outn", "sink_gate", "vss", 2.0, 0.3, 11, flip=True)
    for bit in reversed(bits):
        n.mos("n", f"inp_drain{bit}", f"trim{bit}_b", "outn", widths[bit], 0.15, lvt=True, flip=True)
    n.mos("n", "inp_drain_extra", "vdd", "outn", 0.42, 0.15, lvt=True, flip=True)
    n.tap("p", "vss")
    n.mos("n", "replica_gate", "mirror_n", "vss", 1.0, 2.0)
    n.mos("n", "mirror_n", "mirror_n", "vss", 2.0, 0.5, 2)
    n.mos("n", "mirror_p", "mirror_n", "vss", 2.0, 0.5, 2)
    n.mos("n", "cm_mirror", "cm_mirror", "vss", 1.0, 1.0, 2)
    n.mos("n", "sink_gate", "cm_mirror", "vss", 1.0, 1.0, 2)
    n.tap("p", "vss")

    # Input pair in its own well at the tail, the inn half left of the axis and the inp half right
    # The output halves of the pair strap their drains just above the fingers, so one stub each reaches the channel.
    pair = block.row()
    pair.floor = {"tail"}
    pair.well("tail")
    segments = ((0, 0.55, 0.245, 1), (1, 0.55, 0.2, 1), (2, 1.1, 0.2, 1), (3, 1.1, 0.2, 2),
                (4, 1.1, 0.2, 4), (5, 1.1, 0.2, 8), (6, 1.1, 0.2, 16))
    for bit, width, length, fingers in segments:
        pair.mos("p", f"inn_drain{bit}", "inn", "tail", width, length, fingers)
        if bit in (3, 5):
            pair.tap("n", "tail")
    pair.tap("n", "tail")
    pair.mos("p", "outp", "inn", "tail", 1.1, 0.2, 36, strap=True)
    pair.tap("n", "tail")
    pair.mark()
    pair.mos("p", "outn", "inp", "tail", 1.1, 0.2, 36, flip=True, strap=True)
    pair.tap("n", "tail")
    for bit, width, length, fingers in reversed(segments):
        pair.mos("p", f"inp_drain{bit}", "inp", "tail", width, length, fingers, flip=True)
        if bit in (6, 4):
            pair.tap("n", "tail")
    pair.mos("p", "inp_drain_extra", "inp", "tail", 0.55, 0.245, flip=True)
    pair.tap("n", "tail")

    # Stack the second half of each side above the first, so each output track spans one half
    upper = block.row()
    upper.floor = {"tail"}
    upper.well("tail")
    upper.mos("p", "outp", "inn", "tail", 1.1, 0.2, 36, strap=True)
    upper.tap("n", "tail")
    upper.mark()
    upper.mos("p", "outn", "inp", "tail", 1.1, 0.2, 36, flip=True, strap=True)
    upper.tap("n", "tail")

    # Trim inverters, tail halves and references, each in the well of its body
    p = block.row()
    p.well("vdd")
    for bit in bits:
        p.mos("p", f"trim{bit}_b", f"trim{bit}", "vdd", 0.84, 0.15)
    p.tap("n", "vdd")
    p.mos("p", "tail", "mirror_p", "vdd", 2.0, 0.18, 44)
    p.tap("n", "vdd")
    p.mark()
    p.mos("p", "tail", "mirror_p", "vdd", 2.0, 0.18, 44, flip=True)
    p.tap("n", "vdd")
    p.mos("p", "mirror_source", "mirror_p", "vdd", 2.0, 0.18, 2)
    p.mos("p", "mirror_n", "replica_gate", "vdd", 1.1, 0.2, 4)
    p.mos("p", "amp_tail", "mirror_p", "vdd", 2.0, 0.18)
    p.tap("n", "vdd")
    p.close_well()
    p.well("shifted")
    p.mos("p", "replica_gate", "replica_gate", "shifted", 1.1, 0.2, 4)
    p.close_well()
    p.well("mirror_source")
    p.mos("p", "mirror_p", "input_level", "mirror_source", 1.1, 0.2, 4)
    p.close_well()
    p.well("amp_tail")
    p.mos("p", "cm_mirror", "cm_sense", "amp_tail", 2.0, 0.25, 2)
    p.mos("p", "sink_gate", "cm_target", "amp_tail", 2.0, 0.25, 2)
    ports = ["inp", "inn"] + [f"trim{bit}" for bit in reversed(bits)] + ["outp", "outn", "vdd", "vss"]
    return finish(block, ports)


def frontend(preamp_cell, slicer_cell):
    """The preamp with the even slicer beside it and the odd slicer above that, for the picture and the area."""
    cell = gdstk.Cell("frontend")
    (_, _), (preamp_right, _) = preamp_cell.bounding_box()
    (_, slicer_bottom), (_, slicer_top) = slicer_cell.bounding_box()
    x = snap(preamp_right + 5.0)
    cell.add(gdstk.Reference(preamp_cell))
    cell.add(gdstk.Reference(slicer_cell, (x, 0.0)))
    cell.add(gdstk.Reference(slicer_cell, (x, snap(slicer_top - slicer_bottom + 5.0))))
    return cell


def write(cell, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT / f"{name}.gds")
    print(f"frontend: wrote {OUT / name}.gds")


def main():
    slicer_cell, preamp_cell = slicer(), preamp()
    write(slicer_cell, "slicer")
    write(preamp_cell, "preamp")
    write(frontend(preamp_cell, slicer_cell), "frontend")


if __name__ == "__main__":
    main()
