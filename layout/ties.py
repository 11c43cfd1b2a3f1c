"""Largest distance from n+ active to a contacted substrate tie, measured on boxes of the
drawn layers (kit layer names, coordinates in um)."""
import math

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
NEEDED = ["Activ", "pSD", "Cont", "Metal1"]
EPS = 1e-6
BIN = 5.0


class TieError(ValueError):
    pass


def overlaps(a, b):
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


def touches(a, b):
    return a[0] <= b[2] + EPS and b[0] <= a[2] + EPS and a[1] <= b[3] + EPS and b[1] <= a[3] + EPS


def distance(a, b):
    """Edge to edge, zero where the boxes touch or overlap."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


class Index:
    """Boxes binned on a square grid, for finding the ones near a box."""

    def __init__(self, boxes, size=BIN):
        self.boxes = [tuple(float(v) for v in box) for box in boxes]
        self.size = size
        self.bins = {}
        for n, box in enumerate(self.boxes):
            for key in self.keys(box):
                self.bins.setdefault(key, []).append(n)

    def keys(self, box):
        columns = range(math.floor((box[0] - EPS) / self.size), math.floor((box[2] + EPS) / self.size) + 1)
        rows = range(math.floor((box[1] - EPS) / self.size), math.floor((box[3] + EPS) / self.size) + 1)
        return [(i, j) for i in columns for j in rows]

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.bins.get(key, ()))
        return sorted(found)


def cut(box, cutter):
    if not overlaps(box, cutter):
        return [box]
    x1, y1, x2, y2 = box
    cx1, cy1 = max(x1, cutter[0]), max(y1, cutter[1])
    cx2, cy2 = min(x2, cutter[2]), min(y2, cutter[3])
    pieces = [(x1, y1, x2, cy1), (x1, cy2, x2, y2), (x1, cy1, cx1, cy2), (cx2, cy1, x2, cy2)]
    return [p for p in pieces if p[2] - p[0] > EPS and p[3] - p[1] > EPS]


def subtract(boxes, cutters):
    index = Index(cutters)
    left = []
    for box in boxes:
        pieces = [tuple(box)]
        for n in index.near(box):
            pieces = [piece for part in pieces for piece in cut(part, index.boxes[n])]
        left += pieces
    return left


def intersect(boxes, others):
    index = Index(others)
    common = []
    for box in boxes:
        for n in index.near(box):
            other = index.boxes[n]
            if overlaps(box, other):
                common.append((max(box[0], other[0]), max(box[1], other[1]),
                               min(box[2], other[2]), min(box[3], other[3])))
    return common


def net_metal(layers, labels, net):
    """Metal1 boxes of the net, grown from its labels through touching metal and the vias."""
    stack = {name: Index(layers[name]) for name in STACK if layers.get(name)}
    todo = []
    for text, name, x, y in labels:
        if text == net and name in stack:
            point = (x, y, x, y)
            todo += [(name, n) for n in stack[name].near(point) if touches(stack[name].boxes[n], point)]
    if not todo:
        raise TieError(f"no drawn shape carries the label {net}")

    seen = {name: set() for name in stack}
    while todo:
        name, n = todo.pop()
        if n in seen[name]:
            continue
        seen[name].add(n)
        box = stack[name].boxes[n]
        place = STACK.index(name)
        for other in STACK[max(0, place - 1):place + 2]:
            # vias join nothing on their own layer, and a via joins metal only where they overlap
            if other not in stack or (other == name and not name.startswith("Metal")):
                continue
            joined = touches if other == name else overlaps
            for m in stack[other].near(box):
                if m not in seen[other] and joined(box, stack[other].boxes[m]):
                    todo.append((other, m))
    if "Metal1" not in seen:
        return []
    return [stack["Metal1"].boxes[n] for n in sorted(seen["Metal1"])]


def n_active(layers):
    return subtract(subtract(layers["Activ"], layers["pSD"]), layers.get("NWell", []))


def ties(layers, labels, net="VSS"):
    """p+ active boxes outside NWell with a contact that lands on the net's Metal1."""
    p_active = subtract(intersect(layers["Activ"], layers["pSD"]), layers.get("NWell", []))
    metal = Index(net_metal(layers, labels, net))
    contacts = [c for c in layers["Cont"] if any(overlaps(c, metal.boxes[n]) for n in metal.near(c))]
    landed = Index(contacts)
    return [box for box in p_active if any(overlaps(box, landed.boxes[n]) for n in landed.near(box))]


def farthest(layers, labels, net="VSS"):
    """Distance in um from the n+ active box farthest from its nearest contacted tie on the
    net, and that box."""
    for name in NEEDED:
        if not layers.get(name):
            raise TieError(f"no {name} shapes")
    for name, boxes in layers.items():
        for box in boxes:
            if len(box) != 4 or box[2] < box[0] or box[3] < box[1]:
                raise TieError(f"{name} box {box} is not (left, bottom, right, top)")
    targets = n_active(layers)
    if not targets:
        raise TieError("no n+ active")
    tied = ties(layers, labels, net)
    if not tied:
        raise TieError(f"no contacted p+ tie on {net}")
    return max((min(distance(box, tie) for tie in tied), box) for box in targets)
