# Negotiated routing of a slice's nets on its grid, then a polish against coupling

import heapq
import itertools
import random


class RouteError(Exception):
    pass


def ekey(a, b):
    return (a, b) if a < b else (b, a)


def par_edges(a, b):
    """Edges on the tracks beside edge a-b (two tracks off as well on met2)"""
    layer = a[0]
    if layer == 3:
        return [ekey((3, a[1], a[2] + d), (3, b[1], b[2] + d)) for d in (1, -1)]
    if a[2] == b[2]:
        edges = [ekey((layer, a[1], a[2] + d), (layer, b[1], b[2] + d)) for d in (1, -1)]
        if layer == 2:
            edges += [ekey((layer, a[1], a[2] + d), (layer, b[1], b[2] + d)) for d in (2, -2)]
        return edges
    return [ekey((layer, a[1] + d, a[2]), (layer, b[1] + d, b[2])) for d in (1, -1)]


class Router:
    def __init__(self, grid, adjacent=4.0, phase=1.0, crossing=0.3):
        self.g = grid
        self.nets = grid.nets
        self.adj_pen = adjacent
        self.phi_pen = phase
        self.cross_pen = crossing
        self.occ = {}
        self.pads = {}
        self.used = {}
        self.hist = {}
        self.edge_owner = {}
        self.pres = 0.5
        self.hist_step = 0.8

    def edge_len(self, a, b):
        if a[2] == b[2]:
            return abs(self.g.X(a[1]) - self.g.X(b[1]))
        return abs(self.g.Y(a[0], a[2]) - self.g.Y(a[0], b[2]))

    def near_nodes(self, u):
        layer, ix, j = u
        if layer == 2:
            return [(2, ix, j + d) for d in (1, -1, 2, -2)]
        if layer == 3:
            return [(3, ix + d, j) for d in (1, -1)]
        return [(1, ix, j + d) for d in (1, -1)]

    def cross_nodes(self, v):
        layer, c, j = v
        out = []
        if layer == 2:
            if j % 2 == 0:
                out.append((1, c, j // 2))
            if j % 4 == 1 and (j - 1) // 4 in self.g.free_k:
                out.append((3, c, (j - 1) // 4))
        elif layer == 1:
            out.append((2, c, 2 * j))
        else:
            out.append((2, c, 4 * j + 1))
        return out

    # --- costs ---

    def node_conf(self, net, u, pad):
        c = sum(1 for m in self.occ.get(u, ()) if m != net)
        layer = u[0]
        for nb in self.near_nodes(u):
            if layer == 1:
                if not pad:
                    continue
                upright = self.g.pad_orient(u, net) == 'y'
                src = self.occ.get(nb, ()) if upright else self.pads.get(nb, ())
            else:
                src = self.occ.get(nb, ())
            c += sum(1 for m in src if m != net)
        # an upright met1 pad of another net above or below
        if layer == 1:
            for nb in self.near_nodes(u):
                for m in self.pads.get(nb, ()):
                    if m != net and self.g.pad_orient(nb, m) == 'y':
                        c += 1
        return c

    def step_cost(self, net, u, v, base):
        weight = self.nets.weight
        c = base
        length = self.edge_len(u, v)
        for pe in par_edges(u, v):
            o = self.edge_owner.get(pe)
            if o and o != net:
                c += self.adj_pen * weight(net, o) * length * 2
        if u[0] == 2 and u[1] == v[1]:
            for d in (2, -2):
                pe = ekey((2, u[1] + d, u[2]), (2, v[1] + d, v[2]))
                o = self.edge_owner.get(pe)
                if o and o != net:
                    c += self.adj_pen * weight(net, o) * length * 0.6
        for (on, run) in self.g.edge_near.get(ekey(u, v), ()):
            if on in self.nets.phases:
                c += self.phi_pen * weight(net, on) * run * 4
        for other in self.cross_nodes(v):
            for o in self.occ.get(other, ()):
                if o != net:
                    c += self.cross_pen * weight(net, o)
        return c

    # --- one net ---

    def route_net(self, net):
        g = self.g
        term_sets = [alts for (_, _, alts) in g.pins[net]]
        if net in self.nets.inputs:
            term_sets.append([('EDGE', 0)])
        if net in self.nets.outputs:
            term_sets.append([('EDGE', g.NY2 - 1)])
        tree_nodes, tree_edges, tree_pads = set(), set(), set()
        first, remaining = term_sets[0], term_sets[1:]
        sources = set(t for t in first if g.pad_orient(t, net))
        if not sources:
            raise RouteError(f'{net}: no access to {g.pins[net][0][:2]}')
        while remaining:
            tgt = {}
            for k, ts in enumerate(remaining):
                for t in ts:
                    if t[0] == 'EDGE':
                        for ix in range(g.NX):
                            n = (2, ix, t[1])
                            if g.pad_orient(n, net):
                                tgt[n] = k
                    elif g.pad_orient(t, net):
                        tgt[t] = k
            if not tgt:
                raise RouteError(f'{net}: no access to a terminal of {remaining}')
            dist, prev, pq, cnt = {}, {}, [], itertools.count()
            for s in (tree_nodes or sources):
                dist[s] = 0
                prev[s] = None
                heapq.heappush(pq, (0, next(cnt), s))
            found = None
            while pq:
                d, _, u = heapq.heappop(pq)
                if d > dist[u]:
                    continue
                if u in tgt and (u not in tree_nodes or g.pad_orient(u, net)):
                    found = u
                    break
                for v, base in g.neighbours(u):
                    if not g.ok_wire(v, net) or not g.ok_edge(u, v, net):
                        continue
                    c = self.step_cost(net, u, v, base) + self.pres * self.node_conf(net, v, False) + self.hist.get(v, 0)
                    if d + c < dist.get(v, 1e18):
                        dist[v] = d + c
                        prev[v] = (u, False)
                        heapq.heappush(pq, (d + c, next(cnt), v))
                if g.pad_orient(u, net):
                    for v in g.vias(u):
                        if not g.pad_orient(v, net):
                            continue
                        c = g.via_cost + self.pres * (self.node_conf(net, v, True) + self.node_conf(net, u, True)) + self.hist.get(v, 0)
                        if d + c < dist.get(v, 1e18):
                            dist[v] = d + c
                            prev[v] = (u, True)
                            heapq.heappush(pq, (d + c, next(cnt), v))
            if found is None:
                raise RouteError(f'{net}: no path to {remaining}')
            k = tgt[found]
            u = found
            path = [u]
            while prev[u] is not None:
                pu, is_via = prev[u]
                if is_via:
                    tree_pads.update((pu, u))
                else:
                    tree_edges.add(ekey(pu, u))
                u = pu
                path.append(u)
            if not tree_nodes:
                tree_pads.add(u)
            tree_pads.add(found)
            tree_nodes.update(path)
            remaining = remaining[:k] + remaining[k + 1:]
        return tree_nodes, tree_edges, tree_pads

    # --- the whole slice ---

    def forced(self, net, u):
        """Orientation a pad at u must take, from its own net's jogs there"""
        edges = self.used[net][1]
        layer = u[0]
        for a, b in edges:
            if u in (a, b):
                if layer == 1 and a[1] == b[1] and a[2] != b[2]:
                    return 'y'
                if layer == 2 and a[2] == b[2] and a[1] != b[1]:
                    return 'x'
        return None

    def orient_ok(self, net, u, o):
        for oo, blockers in self.g.pad_opts[u]:
            if oo == o:
                return not (blockers - {net})
        return False

    def conflicts(self):
        bad = []
        for net, (nodes, edges, pads) in self.used.items():
            for u in pads:
                f = self.forced(net, u)
                if f and not self.orient_ok(net, u, f):
                    bad.append((u, (net,)))
                if f == 'y' and u[0] == 1:
                    for d in (1, -1):
                        nb = (1, u[1], u[2] + d)
                        for m in self.occ.get(nb, ()):
                            if m != net:
                                bad.append((u, (net, m)))
        for u, s in self.occ.items():
            if not s:
                continue
            if len(s) > 1:
                bad.append((u, tuple(s)))
                continue
            a = next(iter(s))
            for nb in self.near_nodes(u):
                for b in self.occ.get(nb, ()):
                    if b == a:
                        continue
                    if u[0] == 1:
                        pa = a in self.pads.get(u, ())
                        pb = b in self.pads.get(nb, ())
                        ya = pa and self.g.pad_orient(u, a) == 'y'
                        yb = pb and self.g.pad_orient(nb, b) == 'y'
                        if (pa and pb) or ya or yb:
                            bad.append((u, (a, b)))
                    else:
                        bad.append((u, (a, b)))
        return bad

    def coupling(self):
        """Harmful runs {(net, other): length in um}"""
        runs = {}
        for e, n in self.edge_owner.items():
            a, b = e
            length = self.edge_len(a, b)
            for pe in par_edges(a, b):
                o = self.edge_owner.get(pe)
                if o and o != n and self.nets.conflict(n, o):
                    k = tuple(sorted((n, o)))
                    runs[k] = runs.get(k, 0) + length / 2
            for (on, run) in self.g.edge_near.get(e, ()):
                if on in self.nets.phases and self.nets.conflict(n, on):
                    runs[(n, on)] = runs.get((n, on), 0) + run
        return runs

    def score(self):
        return len(self.conflicts()) * 100 + sum(max(0, v - 1.0) for v in self.coupling().values())

    @staticmethod
    def jog_ends(edges):
        out = set()
        for a, b in edges:
            if a[0] == 1 and a[1] == b[1] and a[2] != b[2]:
                out.update((a, b))
        return out

    def remove(self, net):
        nodes, edges, pads = self.used.pop(net)
        for n in nodes:
            self.occ[n].discard(net)
        for n in set(pads) | self.jog_ends(edges):
            self.pads.setdefault(n, set()).discard(net)
        for e in edges:
            if self.edge_owner.get(e) == net:
                del self.edge_owner[e]

    def add(self, net, route):
        nodes, edges, pads = route
        self.used[net] = route
        for n in nodes:
            self.occ.setdefault(n, set()).add(net)
        for n in set(pads) | self.jog_ends(edges):
            self.pads.setdefault(n, set()).add(net)
        for e in edges:
            self.edge_owner[e] = net

    def run(self, iterations, seed):
        """Rip up and reroute every net until no two nets conflict; the count left"""
        order = sorted(self.g.pins, key=lambda n: -len(self.g.pins[n]))
        if seed:
            random.Random(seed).shuffle(order)
        bad = []
        for _ in range(iterations):
            for net in order:
                if net in self.used:
                    self.remove(net)
                self.add(net, self.route_net(net))
            bad = self.conflicts()
            if not bad:
                return 0
            for u, _ in bad:
                self.hist[u] = self.hist.get(u, 0) + self.hist_step
            self.pres = min(self.pres * 1.3, 50)
        return len(bad)

    def polish(self, rounds=10, adjacent=20.0, phase=5.0):
        """Reroute the nets of the worst couplings one at a time with steep penalties, keeping
        each change that lowers the score"""
        base = self.score()
        for _ in range(rounds):
            improved = False
            worst = sorted(self.coupling().items(), key=lambda kv: -kv[1])
            candidates = []
            for (k, v) in worst:
                if v <= 0.8:
                    break
                for n in k:
                    if n in self.used and n not in candidates:
                        candidates.append(n)
            for net in candidates:
                old = self.used[net]
                self.remove(net)
                saved = (self.adj_pen, self.phi_pen, self.pres, self.hist)
                self.adj_pen, self.phi_pen, self.pres, self.hist = adjacent, phase, 1000.0, {}
                try:
                    route = self.route_net(net)
                except RouteError:
                    route = None
                self.adj_pen, self.phi_pen, self.pres, self.hist = saved
                if route is None:
                    self.add(net, old)
                    continue
                self.add(net, route)
                score = self.score()
                if score < base - 1e-6:
                    base = score
                    improved = True
                else:
                    self.remove(net)
                    self.add(net, old)
            if not improved:
                break
        return base
