#!/usr/bin/env python3
# Plans a slice's routes and writes them into the route block of layout/slices/SLICE.tcl

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from grid import Grid, Nets  # noqa: E402
from router import Router, RouteError  # noqa: E402
from slice_inputs import ROOT, InputError, read_rows, read_schematic, read_straps, read_values  # noqa: E402
from export import route_text  # noqa: E402

BLOCK_START = '# Routes'
BLOCK_END = 'elr::array::label_ports'
DEFAULTS = {'np_cost': 8.0, 'via_cost': 2.0, 'adjacent': 8.0, 'phase': 2.0, 'crossing': 0.3,
            'seed': 7, 'iterations': 150}


def command_line(slice_name, options):
    words = ['python3', 'layout/slices/plan/plan_routes.py', slice_name]
    for key, default in DEFAULTS.items():
        value = getattr(options, key)
        if value != default:
            words += ['--' + key.replace('_', '-'), str(value)]
    return ' '.join(words)


def plan(slice_name, options):
    tcl_path = options.source or os.path.join(ROOT, 'layout', 'slices', slice_name + '.tcl')
    if not os.path.isfile(tcl_path):
        raise InputError(f'no slice file {tcl_path}')
    lines = open(tcl_path).read().split('\n')
    starts = [i for i, line in enumerate(lines) if line.startswith(BLOCK_START)]
    ends = [i for i, line in enumerate(lines) if line.startswith(BLOCK_END)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise InputError(f'{tcl_path}: want one "{BLOCK_START}" line before one "{BLOCK_END}" line')
    values = read_values()
    rows = read_rows(tcl_path)
    straps = read_straps(tcl_path)
    ports, instances = read_schematic(slice_name)
    nets = Nets(ports, instances, [net for net, _ in straps])
    Grid.np_cost = options.np_cost
    Grid.via_cost = options.via_cost
    grid = Grid(values, rows, nets, instances, straps)
    router = Router(grid, options.adjacent, options.phase, options.crossing)
    left = router.run(options.iterations, options.seed)
    if left:
        raise RouteError(f'{left} conflicts left after {options.iterations} iterations')
    router.polish()
    used = {n: (sorted(a), sorted(b), sorted(c)) for n, (a, b, c) in router.used.items()}
    block = [
        f'{BLOCK_START}, written by `{command_line(slice_name, options)}` (make slice-routes).',
        '# Each rail is kept off the tracks beside its complement, the rails of the stage before',
        "# and its own phase's bars and buses where the grid leaves room; signoff judges the result.",
    ]
    block += route_text(grid, used)
    return '\n'.join(lines[:starts[0]] + block + [''] + lines[ends[0]:]), tcl_path


def main():
    parser = argparse.ArgumentParser(description='Plan the routes of a slice array.')
    parser.add_argument('slice')
    parser.add_argument('--source', help='the slice file to read, in place of layout/slices/SLICE.tcl')
    parser.add_argument('--output', help='write the whole file here, not over the slice file')
    parser.add_argument('--np-cost', type=float, default=DEFAULTS['np_cost'])
    parser.add_argument('--via-cost', type=float, default=DEFAULTS['via_cost'])
    parser.add_argument('--adjacent', type=float, default=DEFAULTS['adjacent'])
    parser.add_argument('--phase', type=float, default=DEFAULTS['phase'])
    parser.add_argument('--crossing', type=float, default=DEFAULTS['crossing'])
    parser.add_argument('--seed', type=int, default=DEFAULTS['seed'])
    parser.add_argument('--iterations', type=int, default=DEFAULTS['iterations'])
    options = parser.parse_args()
    try:
        text, tcl_path = plan(options.slice, options)
    except (InputError, RouteError) as err:
        print(f'plan_routes: {options.slice}: {err}', file=sys.stderr)
        return 1
    with open(options.output or tcl_path, 'w') as f:
        f.write(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
