from dataclasses import dataclass, field

from .drawing import VERTICAL, Instance, LayoutError, Port, Shape, shifted, snap, union

VIA2 = 0.28
TRACK = 0.4
WIDE_TRACK = 0.8
TRACK_SPACE = 0.3
TRACK_END = 0.2
SHORTEST_TRACK = 1.0
CHANNEL_CLEAR = 0.3
ITEM_GAP = 0.6
ROW_GAP = 0.5

# rows are kept this far apart at their wells, so that an n-well of a gm_cell, whose body is its own
# rail, clears the n-well of the row next to it
WELL_GAP = 1.3
SPINE_PITCH = 0.5
SPINE_GAP = 0.6
SPINE_SPACE = 0.5
PORT_LENGTH = 1.0


@dataclass(frozen=True)
class Row:
    items: list
    after: str = None


@dataclass
class Channel:
    bottom: float
    tracks: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)

    @property
    def top(self):
        return max(y + width / 2 for y, width in self.tracks.values())


@dataclass
class Plan:
    instances: list
    routes: dict
    ports: dict
    box: tuple
    channels: list
    spine: dict


def track_width(net, wide):
    return WIDE_TRACK if net in wide else TRACK


def vertical(x, bottom, top):
    return Shape("metal2", (x - VERTICAL / 2, bottom, x + VERTICAL / 2, top))


def via2(x, y):
    return Shape("via2", (x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2))


def starts(rows):
    """Where each row starts: at the left edge, or right of an instance of another row."""
    found, rights = {}, {}
    while len(found) < len(rows):
        progress = False
        for n, row in enumerate(rows):
            if n in found or (row.after is not None and row.after not in rights):
                continue
            found[n] = 0.0 if row.after is None else snap(rights[row.after] + ITEM_GAP)
            cursor = found[n]
            for name, cell, _ in row.items:
                cursor += cell.width
                rights[name] = cursor
                cursor += ITEM_GAP
            progress = True
        if not progress:
            raise LayoutError("rows start after instances that no row places")
    return [found[n] for n in range(len(rows))]


def free_band(bands, bottom, height):
    """The lowest band of this height from bottom up that overlaps no band taken."""
    for low, high in sorted(bands):
        if bottom + height + TRACK_SPACE <= low or bottom >= high + TRACK_SPACE:
            continue
        bottom = max(bottom, high + TRACK_SPACE)
    return bottom


def route(rows, ports=(), wide=()):
    """Place rows of (instance, cell, nets) and join their exits on one metal3 track a net in a channel above each
    row; tracks of a net in several channels meet on a metal2 spine left of the rows."""
    instances, routes, channels, wells, done = [], {}, [], [], []
    for row, start in zip(rows, starts(rows)):
        right = start + sum(cell.width for _, cell, _ in row.items) + ITEM_GAP * (len(row.items) - 1)
        below = [max(channel.top + ROW_GAP, outer + WELL_GAP) for left, end, channel, outer in done
                 if left < right and start < end]
        base = snap(max([0.0, *below]))

        placed, cursor = [], start
        for name, cell, nets in row.items:
            placed.append(Instance(name, cell, snap(cursor - cell.box[0]), snap(base - cell.box[1]), dict(nets)))
            cursor += cell.width + ITEM_GAP
        instances += placed
        wells += merged_wells(placed)

        exits = []
        for instance in placed:
            for leaving in instance.cell.exits:
                if leaving.terminal not in instance.nets:
                    raise LayoutError(f"{instance.name} leaves {leaving.terminal} on no net")
                exits.append((instance.nets[leaving.terminal], leaving.moved(instance.x, instance.y)))

        # tracks: one a net, in the order the nets leave the row, in the lowest band free of other channels
        order = list(dict.fromkeys(net for net, _ in exits))
        height = sum(track_width(net, wide) for net in order) + TRACK_SPACE * (len(order) - 1)
        reach = max(leaving.reach for _, leaving in exits) + CHANNEL_CLEAR
        bottom = free_band([(taken.bottom, taken.top) for taken in channels], reach, height)
        channel = Channel(snap(bottom))
        for net in order:
            width = track_width(net, wide)
            channel.tracks[net] = (snap(bottom + width / 2), width)
            bottom += width + TRACK_SPACE
        for net, leaving in exits:
            y, width = channel.tracks[net]
            channel.columns.setdefault(net, []).append(leaving.x)
            shapes = [*leaving.shapes, vertical(leaving.x, leaving.y, snap(y + width / 2)), via2(leaving.x, y)]
            routes.setdefault(net, []).extend(shapes)
        channels.append(channel)
        done.append((start, right, channel, max(instance.y + instance.cell.box[3] for instance in placed)))

    # spines: nets in more than one channel; nets whose spans do not overlap share a column
    spans = {}
    for channel in channels:
        for net, (y, width) in channel.tracks.items():
            low, high = spans.get(net, (y - width / 2, y + width / 2))
            spans[net] = (min(low, y - width / 2), max(high, y + width / 2))
    if missing := [net for net in ports if net not in spans]:
        raise LayoutError(f"ports {', '.join(missing)} reach no track")
    counts = {net: sum(net in channel.tracks for channel in channels) for net in spans}
    spine, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if counts[net] < 2:
            continue
        column = next((n for n, end in enumerate(ends) if end + SPINE_SPACE <= low), len(ends))
        if column == len(ends):
            ends.append(high)
        ends[column] = high
        spine[net] = snap(-SPINE_GAP - VERTICAL / 2 - column * SPINE_PITCH)
    for net, x in spine.items():
        routes[net].append(vertical(x, *spans[net]))
        routes[net] += [via2(x, channel.tracks[net][0]) for channel in channels if net in channel.tracks]

    # tracks, and the ports on their lowest track led out to the left edge
    edge = snap(min([-SPINE_GAP, *spine.values()]) - TRACK_END)
    placed_ports = {}
    for channel in channels:
        for net, (y, width) in channel.tracks.items():
            xs = channel.columns[net] + ([spine[net]] if net in spine else [])
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            low, high = snap(y - width / 2), snap(y + width / 2)
            if net in ports and net not in placed_ports:
                left = edge
                placed_ports[net] = Port("metal3", (edge, low, snap(edge + PORT_LENGTH), high))
            right = max(right, left + SHORTEST_TRACK)
            routes[net].append(Shape("metal3", (snap(left), low, snap(right), high)))

    for net, shape in wells:
        routes.setdefault(net, []).append(shape)
    rects = [shape.rect for shapes in routes.values() for shape in shapes]
    rects += [shifted(instance.cell.box, instance.x, instance.y) for instance in instances]
    box = tuple(snap(value) for value in union(rects))
    return Plan(instances, routes, {net: placed_ports[net] for net in ports}, box, channels, spine)


def merged_wells(placed):
    """One n-well over neighbouring devices whose wells are on the same net, so that no gap between them is too narrow."""
    runs, run = [], []
    for instance in placed:
        net = instance.nets.get("b") if instance.cell.nwell else None
        if run and (net is None or run[-1].nets.get("b") != net):
            runs.append(run)
            run = []
        if net is not None:
            run.append(instance)
    if run:
        runs.append(run)
    wells = []
    for run in runs:
        rects = [shifted(instance.cell.nwell, instance.x, instance.y) for instance in run]
        wells.append((run[0].nets["b"], Shape("nwell", union(rects))))
    return wells
