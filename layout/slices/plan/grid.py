# Routing grid of a slice: nodes on met1, met2 and met3 tracks, the cells' metal as obstacles

from slice_inputs import InputError, read_labels, read_lef

# Orientation of a placed cell as DEF names it: (mirror x, mirror y)
MIRRORS = {'N': (False, False), 'FN': (True, False), 'FS': (False, True), 'S': (True, True)}


def gap(r, s):
    return max(s[0] - r[2], r[0] - s[2]), max(s[1] - r[3], r[1] - s[3])


def too_close(r, s, spacing):
    dx, dy = gap(r, s)
    return dx < spacing - 1e-9 and dy < spacing - 1e-9


class Nets:
    """Signal nets of the slice by driver phase, and how much harm a coupling does."""

    # Harm by phase steps from the net's own phase. A phase counts in full when it moves while
    # the rail evaluates or floats: its own, the one before (falling in its Hold) and the
    # opposite one (falling in its Evaluate); the next phase at a quarter.
    PHASE_WEIGHTS = {0: 1.0, 1: 0.25, 2: 1.0, 3: 1.0}
    # Another net's rail by its phase step: the stage before and after in full, a rail of the
    # same stage (rising or falling with it) at half.
    STAGE_WEIGHTS = {0: 0.5, 1: 1.0, 2: 0.0, 3: 1.0}

    def __init__(self, ports, instances, supplies):
        self.phases = sorted(p for p in ports if p.startswith('PHI'))
        if len(self.phases) != 4:
            raise InputError(f'the slice has phases {self.phases}, not four')
        self.supplies = set(supplies)
        self.phase = {}
        readers = {}
        for inst, (cell, pins) in instances.items():
            gate_phase = pins.get('PHI')
            if gate_phase not in self.phases:
                raise InputError(f'{inst} ({cell}) has no PHI pin on a phase')
            for pin, net in pins.items():
                if pin in ('OUT', 'OUT_N'):
                    self.phase[net] = gate_phase
                elif pin != 'PHI' and net not in self.supplies:
                    readers.setdefault(net, []).append(gate_phase)
        self.inputs, self.outputs = [], []
        for port in ports:
            if port in self.phases or port in self.supplies:
                continue
            if port in self.phase:
                self.outputs.append(port)
            elif port in readers:
                # An input comes from the phase before its first reader's.
                first = min(self.phases.index(p) for p in readers[port])
                self.phase[port] = self.phases[first - 1]
                self.inputs.append(port)
            else:
                raise InputError(f'port {port} is neither driven nor read')
        for net in readers:
            if net not in self.phase:
                raise InputError(f'net {net} has readers and no driver')

    @staticmethod
    def base(net):
        return net[:-2] if net.endswith('_n') else net

    def weight(self, a, b):
        """Harm of net a running beside net or phase b"""
        if a == b or a not in self.phase:
            return 0.0
        own = self.phases.index(self.phase[a])
        if b in self.phases:
            return self.PHASE_WEIGHTS[(self.phases.index(b) - own) % 4]
        if b not in self.phase:
            return 0.0
        if self.base(a) == self.base(b):
            return 1.5
        step = (self.phases.index(self.phase[b]) - own) % 4
        return self.STAGE_WEIGHTS[step]

    def conflict(self, a, b):
        return self.weight(a, b) >= 1.0


class Grid:
    """Nodes (layer, column, j): met1 on y index j, met2 on half steps of met1's pitch, met3 on its
    free tracks; obstacles [(rect, net)] per layer."""

    # Planning costs: a step across a layer's own direction costs np_cost times its length,
    # a via via_cost.
    np_cost = 8.0
    via_cost = 2.0

    def __init__(self, values, rows, nets, instances, straps):
        self.v = values
        self.nets = nets
        self.x0, self.dx = values['pin_grid_x0'], values['pin_grid_dx']
        self.y0, self.dy = values['pin_grid_y0'], values['pin_grid_dy']
        self.m3_y0, self.m3_dy = values['met3_tracks']
        self.height = values['cell_height']
        self.spacing = {1: values['met1_spacing'], 2: values['met2_spacing'], 3: values['met3_spacing']}
        self.half_width = {1: values['m1'] / 2, 2: values['m2'] / 2, 3: values['m3'] / 2}
        along, across = values['via1_m1_pad']
        self.pad_half = {1: {'x': (along / 2, across / 2), 'y': (across / 2, along / 2)}}
        along, across = values['via1_m2_pad']
        self.pad_half[2] = {'y': (across / 2, along / 2), 'x': (along / 2, across / 2)}
        along, across = values['via2_m2_pad']
        self.via2_m2_half = (across / 2, along / 2)
        self.pad_half[3] = {'s': (values['via2_m3_pad'] / 2, values['via2_m3_pad'] / 2)}
        self.jog_half = values['via1_m1_pad'][1] / 2
        self.obs = {1: [], 2: [], 3: []}
        self.pins = {}
        self.place(rows, instances)
        self.NR = len(rows)
        self.NY1 = 16 * self.NR
        self.NY2 = 32 * self.NR - 1
        self.H = self.height * self.NR
        self.buses(values['phase_bus_tracks'], values['bus_width'])
        self.supply_straps(straps, values['via1_m2_pad'])
        self.nodes = []
        for ix in range(self.NX):
            for j in range(self.NY1):
                self.nodes.append((1, ix, j))
            for h in range(self.NY2):
                self.nodes.append((2, ix, h))
            for k in self.free_k:
                self.nodes.append((3, ix, k))
        self.precompute()

    # --- coordinates ---

    def X(self, i):
        return round(self.x0 + self.dx * i, 4)

    def Y(self, layer, j):
        if layer == 1:
            return round(self.y0 + self.dy * j, 4)
        if layer == 2:
            return round(self.y0 + self.dy / 2 * j, 4)
        return round(self.m3_y0 + self.m3_dy * j, 4)

    # --- cells, buses and straps ---

    def place(self, rows, instances):
        self.insts = {}
        width = None
        for r, row in enumerate(rows):
            x0 = 0.0
            y0 = r * self.height
            for inst, cell, orient, _ in row:
                w, shapes = read_lef(cell)
                self.insts[inst] = (cell, orient, x0, y0, w)
                pins = instances[inst][1] if inst in instances else {}
                # Metal in a gate's OBS is charged as the gate's phase, since the LEF does not
                # name its nets.
                for pin, layer, rect in shapes:
                    level = {'met1': 1, 'met2': 2}.get(layer)
                    if not level:
                        continue
                    owner = pins.get(pin or 'PHI', pin or 'obstruction')
                    self.obs[level].append((self.cell_rect(rect, orient, x0, y0, w), owner))
                if inst in instances:
                    labels = read_labels(cell)
                    for pin, net in pins.items():
                        if pin == 'PHI' or net in self.nets.supplies:
                            continue
                        if pin not in labels:
                            raise InputError(f'{cell} has no label {pin}')
                        alts = []
                        for point in labels[pin]:
                            px, py = self.cell_point(point, orient, x0, y0, w)
                            ix = round((px - self.x0) / self.dx)
                            iy = round((py - self.y0) / self.dy)
                            if abs(self.X(ix) - px) > 1e-6 or abs(self.Y(1, iy) - py) > 1e-6:
                                raise InputError(f'{inst}/{pin} at ({px}, {py}) is off the routing grid')
                            alts.append((1, ix, iy))
                        self.pins.setdefault(net, []).append((inst, pin, alts))
                x0 = round(x0 + w, 4)
            if width is not None and abs(x0 - width) > 1e-6:
                raise InputError(f'row {r} is {x0} um wide, the first {width} um')
            width = x0
        missing = set(instances) - set(self.insts)
        if missing:
            raise InputError(f'instances {sorted(missing)} of the schematic are in no row')
        self.NX = round(width / self.v['site_width'])
        self.W = round(self.NX * self.v['site_width'], 4)

    def cell_point(self, point, orient, x0, y0, w):
        x, y = point
        mirror_x, mirror_y = MIRRORS[orient]
        if mirror_x:
            x = w - x
        if mirror_y:
            y = self.height - y
        return (round(x0 + x, 4), round(y0 + y, 4))

    def cell_rect(self, r, orient, x0, y0, w):
        a = self.cell_point((r[0], r[1]), orient, x0, y0, w)
        b = self.cell_point((r[2], r[3]), orient, x0, y0, w)
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))

    def buses(self, tracks, bus_width):
        self.bus_k = {}
        for r in range(self.NR):
            for track, phase in zip(tracks, self.nets.phases):
                y = r * self.height + track
                self.obs[3].append(((0.0, y - bus_width / 2, self.W, y + bus_width / 2), phase))
                self.bus_k[round((y - self.m3_y0) / self.m3_dy)] = phase
        self.free_k = [k for k in range(8 * self.NR) if k not in self.bus_k]

    def supply_straps(self, straps, pad):
        along, across = pad
        for net, column in straps:
            if net == 'VGND':
                ys = [r * self.height for r in range(self.NR + 1)]
            elif net == 'VPWR':
                ys = [(r + 0.5) * self.height for r in range(self.NR)]
            else:
                raise InputError(f'no supply {net}')
            x = self.X(column)
            self.obs[2].append(((x - across / 2, ys[0] - along / 2, x + across / 2, ys[-1] + along / 2), net))

    # --- shapes ---

    def pad_rect(self, layer, ix, j, o):
        x, y = self.X(ix), self.Y(layer, j)
        hx, hy = self.pad_half[layer][o]
        return (x - hx, y - hy, x + hx, y + hy)

    def wire_rect(self, a, b):
        layer = a[0]
        hw = self.half_width[layer]
        # A jog across a layer's tracks is drawn pad-wide.
        if (layer == 1 and a[1] == b[1] and a[2] != b[2]) or (layer == 2 and a[2] == b[2] and a[1] != b[1]):
            hw = self.jog_half
        xa, xb = sorted((self.X(a[1]), self.X(b[1])))
        ya, yb = sorted((self.Y(layer, a[2]), self.Y(layer, b[2])))
        return (xa - hw, ya - hw, xb + hw, yb + hw)

    def blockers(self, layer, rect):
        return set(n for (r, n) in self.obs[layer] if too_close(rect, r, self.spacing[layer]))

    def near(self, layer, rect, d):
        out = []
        for (r, n) in self.obs[layer]:
            dx, dy = gap(rect, r)
            if dx < 0 and 0 <= dy < d:
                out.append((n, min(rect[2], r[2]) - max(rect[0], r[0])))
            elif dy < 0 and 0 <= dx < d:
                out.append((n, min(rect[3], r[3]) - max(rect[1], r[1])))
        return out

    # --- moves ---

    def neighbours(self, u):
        layer, ix, j = u
        if layer == 1:
            for d in (1, -1):
                if 0 <= ix + d < self.NX:
                    yield (1, ix + d, j), self.dx
                if 0 <= j + d < self.NY1:
                    yield (1, ix, j + d), self.dy * self.np_cost
        elif layer == 2:
            for d in (1, -1):
                if 0 <= j + d < self.NY2:
                    yield (2, ix, j + d), self.dy / 2
                if j % 2 == 0 and 0 <= ix + d < self.NX:
                    yield (2, ix + d, j), self.dx * self.np_cost
        else:
            for d in (1, -1):
                if 0 <= ix + d < self.NX:
                    yield (3, ix + d, j), self.dx

    def vias(self, u):
        layer, ix, j = u
        if layer == 1:
            yield (2, ix, 2 * j)
        elif layer == 2:
            if j % 2 == 0:
                yield (1, ix, j // 2)
            if j % 4 == 1 and (j - 1) // 4 in self.free_k:
                yield (3, ix, (j - 1) // 4)
        else:
            yield (2, ix, 4 * j + 1)

    def precompute(self):
        self.pad_opts = {}
        self.wire_block = {}
        self.edge_block = {}
        self.edge_near = {}
        for u in self.nodes:
            layer, ix, j = u
            if layer == 1:
                opts = [(o, self.blockers(1, self.pad_rect(1, ix, j, o))) for o in ('x', 'y')]
            elif layer == 2:
                if j % 2 == 0:
                    opts = [(o, self.blockers(2, self.pad_rect(2, ix, j, o))) for o in ('y', 'x')]
                else:
                    hx, hy = self.via2_m2_half
                    x, y = self.X(ix), self.Y(2, j)
                    opts = [('y', self.blockers(2, (x - hx, y - hy, x + hx, y + hy)))]
            else:
                opts = [('s', self.blockers(3, self.pad_rect(3, ix, j, 's')))]
            self.pad_opts[u] = opts
            self.wire_block[u] = self.blockers(layer, self.wire_rect(u, u))
        for u in self.nodes:
            for v, _ in self.neighbours(u):
                if u < v:
                    r = self.wire_rect(u, v)
                    self.edge_block[(u, v)] = self.blockers(u[0], r)
                    # A phase wire two tracks off still couples, so it is counted at 0.3 of
                    # its run up to 0.85 um away.
                    near = self.near(u[0], r, 0.36 if u[0] < 3 else 0.45)
                    far = [(n, length * 0.3) for (n, length) in self.near(u[0], r, 0.85 if u[0] < 3 else 0.45)
                           if n in self.nets.phases]
                    self.edge_near[(u, v)] = near + far
                    if u[0] == 1 and u[2] == v[2]:
                        # under a met3 bus: half a run beside it
                        for (br, bn) in self.obs[3]:
                            if r[1] < br[3] and r[3] > br[1]:
                                self.edge_near[(u, v)].append((bn, 0.5 * (min(r[2], br[2]) - max(r[0], br[0]))))

    # --- access ---

    def pin_owner(self, u):
        if not hasattr(self, '_pins'):
            self._pins = {}
            for n, ts in self.pins.items():
                for (_, _, alts) in ts:
                    for a in alts:
                        self._pins.setdefault(a, set()).add(n)
        return self._pins.get(u, set())

    def pad_orient(self, u, net):
        if u[0] == 1:
            if self.pin_owner(u) - {net}:
                return None
            for d in (1, -1):
                if self.pin_owner((1, u[1], u[2] + d)) - {net}:
                    return None
        for o, b in self.pad_opts[u]:
            if not (b - {net}):
                return o
        return None

    def ok_wire(self, u, net):
        if u[0] == 1 and (self.pin_owner(u) - {net}):
            return False
        return not (self.wire_block[u] - {net})

    def ok_edge(self, u, v, net):
        k = (u, v) if u < v else (v, u)
        return not (self.edge_block[k] - {net})
