# Planned nets as paths of elr::array::route (the format at the head of layout/slices/array.tcl)

from router import RouteError

LAYER_NAMES = {1: 'm1', 2: 'm2', 3: 'm3'}


def met1_index(u):
    """y of a node as a met1 track index: met2 half steps and met3 tracks fall between"""
    layer, _, j = u
    if layer == 1:
        return j
    if layer == 2:
        return j / 2
    return 2 * j + 0.5


def number(v):
    return str(int(v)) if float(v).is_integer() else str(v)


def bridge(grid, net, nodes, edges, pads):
    """Joins pieces of one net that lie too close to stay apart."""
    def connected(a, b):
        return (a, b) in edges or (b, a) in edges
    for u in list(nodes):
        layer, c, j = u
        if layer == 1:
            v = (1, c, j + 1)
            if v in nodes and not connected(u, v):
                pu, pv = u in pads, v in pads
                upright = lambda w: grid.pad_orient(w, net) == 'y'
                if (pu and pv) or (pu and upright(u)) or (pv and upright(v)):
                    edges.add((u, v))
        if layer == 2:
            for d in (1, 2):
                v = (2, c, j + d)
                if v in nodes and u in pads and v in pads and not connected(u, v):
                    for k in range(d):
                        a, b = (2, c, j + k), (2, c, j + k + 1)
                        nodes.add(a)
                        nodes.add(b)
                        if not connected(a, b):
                            edges.add((a, b))


def net_paths(grid, net, route, pin_at):
    nodes, edges, pads = set(route[0]), set(route[1]), set(route[2])
    bridge(grid, net, nodes, edges, pads)
    adj = {u: set() for u in nodes}
    for a, b in edges:
        adj[a].add(b)
        adj[b].add(a)
    for u in pads:
        for v in grid.vias(u):
            if v in pads and v in nodes:
                adj[u].add(v)
                adj[v].add(u)
    terms = {}
    for u in pads:
        if (net, u) in pin_at:
            terms[u] = pin_at[(net, u)]
        elif u[0] == 2 and u[2] == 0 and net in grid.nets.inputs:
            terms[u] = 'bottom'
        elif u[0] == 2 and u[2] == grid.NY2 - 1 and net in grid.nets.outputs:
            terms[u] = 'top'

    # Pad flags: a jog of the net's own forces its pad's orientation.
    def forced(u):
        for a, b in edges:
            if u == a or u == b:
                if u[0] == 1 and a[1] == b[1] and a[2] != b[2]:
                    return 'y'
                if u[0] == 2 and a[2] == b[2] and a[1] != b[1]:
                    return 'x'
        return None
    flags = {}
    for u in pads:
        o = forced(u) or grid.pad_orient(u, net)
        if forced(u) and forced(u) not in [oo for oo, blockers in grid.pad_opts[u] if not (blockers - {net})]:
            raise RouteError(f'{net}: the pad at {u} must turn {forced(u)}, where it meets other metal')
        if u[0] == 1 and o == 'y':
            flags[u] = '|'
        if u[0] == 2 and u[2] % 2 == 0 and o == 'x':
            flags[u] = '-'

    # Walk from a pin: a path runs to a terminal or a branch, and each branch starts a path.
    pin_terms = [u for u in terms if terms[u] not in ('bottom', 'top')]
    start = pin_terms[0] if pin_terms else next(iter(terms))
    seen = set()
    paths = []

    def walk(u, kind):
        path = [u]
        cur = u
        while True:
            nxt = [v for v in adj[cur] if frozenset((cur, v)) not in seen]
            if not nxt:
                break
            v = nxt[0]
            seen.add(frozenset((cur, v)))
            path.append(v)
            cur = v
            rest = [w for w in adj[cur] if frozenset((cur, w)) not in seen]
            if cur in terms or len(rest) != 1:
                break
        paths.append((kind, path))
        for w in path:
            for v in list(adj[w]):
                if frozenset((w, v)) not in seen:
                    walk(w, 'junction')
    walk(start, 'term')
    if len(seen) != sum(len(a) for a in adj.values()) // 2:
        raise RouteError(f'{net}: the planned wires do not form one tree')

    # A via stack at a point turns the pads of both its metal layers, so its flag joins
    # the met1 and met2 pads' flags there.
    def stack_flag(u):
        if u[0] == 1:
            m1, m2 = u, (2, u[1], 2 * u[2])
        elif u[0] == 2 and u[2] % 2 == 0:
            m1, m2 = (1, u[1], u[2] // 2), u
        else:
            return flags.get(u, '')
        return flags.get(m1, '') + flags.get(m2, '')

    def point(u):
        flag = stack_flag(u)
        return '{%d %s%s}' % (u[1], number(met1_index(u)), (' ' + flag) if flag else '')

    def pin_token(u):
        inst, pin = terms[u]
        flag = flags.get(u, '')
        return '{%s %s%s}' % (inst, pin, (' ' + flag) if flag else '')

    def direction(a, b):
        if a[0] != b[0]:
            return 'via'
        return 'h' if a[2] == b[2] else 'v'

    texts = []
    for kind, pts in paths:
        u0 = pts[0]
        if u0 in terms and kind == 'term':
            tokens = [pin_token(u0)]
        else:
            flag = stack_flag(u0)
            tokens = ['{%d %s %s%s}' % (u0[1], number(met1_index(u0)), LAYER_NAMES[u0[0]], (' ' + flag) if flag else '')]
        # corners: where the layer or the direction changes
        k = 1
        while k < len(pts):
            a, b = pts[k - 1], pts[k]
            if a[0] != b[0]:
                k += 1
                continue
            d = direction(a, b)
            m = k
            while m + 1 < len(pts) and pts[m + 1][0] == b[0] and direction(pts[m], pts[m + 1]) == d:
                m += 1
            e = pts[m]
            tokens.append('%s %s' % (LAYER_NAMES[e[0]], point(e)))
            k = m + 1
        # A path that ends in a via draws it by a move of no length on the new layer.
        if len(pts) > 1 and pts[-1][0] != pts[-2][0]:
            e = pts[-1]
            tokens.append('%s %s' % (LAYER_NAMES[e[0]], point(e)))
        last = pts[-1]
        if last in terms and last != u0:
            tokens.append(terms[last] if terms[last] in ('bottom', 'top') else pin_token(last))
        texts.append(' '.join(tokens))
    return texts


def route_text(grid, used):
    """The route block's commands, grouped by the phase that drives each net"""
    pin_at = {}
    for net, ts in grid.pins.items():
        for (inst, pin, alts) in ts:
            for a in alts:
                pin_at[(net, a)] = (inst, pin)
    nets = grid.nets
    groups = [('Inputs, from the bottom edge', sorted(nets.inputs))]
    inner = [n for n in used if n not in nets.inputs and n not in nets.outputs]
    for phase in nets.phases:
        members = sorted(n for n in inner if nets.phase[n] == phase)
        if members:
            groups.append((f'Outputs of the {phase} gates', members))
    groups.append(('Outputs, to the top edge', sorted(nets.outputs)))
    lines = []
    for title, members in groups:
        lines.append('')
        lines.append('# ' + title)
        for net in members:
            lines.append('elr::array::route %s {' % net)
            lines.extend('    ' + t for t in net_paths(grid, net, used[net], pin_at))
            lines.append('}')
    return lines
