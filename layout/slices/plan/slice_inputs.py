# Inputs of the route planner, read from the project: figures, rows, schematic, LEF and labels

import os
import re
import struct
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))


class InputError(Exception):
    pass


# --- figures ---

def read_values():
    """Template and kit figures from values.tcl, as floats or lists of floats."""
    script = os.path.join(ROOT, 'layout', 'slices', 'plan', 'values.tcl')
    run = subprocess.run(['tclsh', script], capture_output=True, text=True)
    if run.returncode != 0:
        raise InputError(run.stderr.strip() or 'values.tcl failed')
    values = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) < 2:
            raise InputError(f"values.tcl: unreadable line '{line}'")
        numbers = [float(w) for w in words[1:]]
        values[words[0]] = numbers[0] if len(numbers) == 1 else numbers
    for key in ('site_width', 'cell_height', 'pin_grid_x0', 'pin_grid_dx', 'pin_grid_y0', 'pin_grid_dy',
                'phase_bus_tracks', 'bus_width', 'met3_tracks', 'm1', 'm2', 'm3', 'via1_m1_pad',
                'via1_m2_pad', 'via2_m2_pad', 'via2_m3_pad', 'met1_spacing', 'met2_spacing', 'met3_spacing'):
        if key not in values:
            raise InputError(f'values.tcl gives no {key}')
    return values


# --- the slice's Tcl file ---

def tcl_words(text):
    """Words of a Tcl list, braces kept as nesting; enough for the rows table."""
    words = []
    i = 0
    while i < len(text):
        if text[i].isspace():
            i += 1
            continue
        if text[i] == '{':
            depth = 1
            j = i + 1
            while j < len(text) and depth:
                depth += {'{': 1, '}': -1}.get(text[j], 0)
                j += 1
            if depth:
                raise InputError('unbalanced braces in a Tcl list')
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < len(text) and not text[j].isspace():
                j += 1
            words.append(text[i:j])
            i = j
    return words


def read_rows(tcl_path):
    """Rows of `set rows {...}`, bottom up: [[(instance, cell, orientation, phase), ...], ...]."""
    text = open(tcl_path).read()
    start = re.search(r'^set rows \{', text, re.M)
    if not start:
        raise InputError(f'{tcl_path}: no "set rows {{" table')
    depth = 0
    for i in range(start.end() - 1, len(text)):
        depth += {'{': 1, '}': -1}.get(text[i], 0)
        if depth == 0:
            break
    else:
        raise InputError(f'{tcl_path}: the rows table does not end')
    rows = []
    for row in tcl_words(text[start.end():i]):
        entries = []
        for entry in tcl_words(row):
            words = tcl_words(entry)
            if len(words) not in (3, 4) or words[2] not in ('N', 'FN', 'FS', 'S'):
                raise InputError(f"{tcl_path}: row entry '{entry}' is not {{instance cell orientation ?phase?}}")
            entries.append((words[0], words[1], words[2], words[3] if len(words) == 4 else ''))
        rows.append(entries)
    if not rows:
        raise InputError(f'{tcl_path}: no rows')
    return rows


def read_straps(tcl_path):
    """Supply straps of the slice: [(net, column)]."""
    straps = [(net, int(column)) for net, column in
              re.findall(r'^elr::array::supply_strap\s+(\S+)\s+(\d+)\s*$', open(tcl_path).read(), re.M)]
    if not straps:
        raise InputError(f'{tcl_path}: no supply_strap')
    return straps


# --- schematics ---

def subckt_lines(path):
    """Statements of a SPICE file with continuations joined, comments dropped."""
    statements = []
    for line in open(path).read().splitlines():
        if line.startswith('+') and statements:
            statements[-1] += ' ' + line[1:]
        elif line.strip() and not line.startswith('*'):
            statements.append(line)
    return statements


def subckt_ports(path, name):
    for statement in subckt_lines(path):
        words = statement.split()
        if words[0].lower() == '.subckt' and words[1] == name:
            return words[2:]
    raise InputError(f'{path}: no .subckt {name}')


def read_schematic(slice_name):
    """Ports and instances {instance: (cell, {pin: net})} of the slice's schematic."""
    path = os.path.join(ROOT, 'cells', slice_name + '.spice')
    if not os.path.isfile(path):
        raise InputError(f'no schematic {path}')
    ports = subckt_ports(path, slice_name)
    instances = {}
    inside = False
    for statement in subckt_lines(path):
        words = statement.split()
        first = words[0].lower()
        if first == '.subckt':
            inside = words[1] == slice_name
        elif first == '.ends':
            inside = False
        elif inside and first.startswith('x'):
            cell = words[-1]
            cell_path = os.path.join(ROOT, 'cells', cell + '.spice')
            if not os.path.isfile(cell_path):
                raise InputError(f'{path}: {words[0]} is a {cell}, and there is no {cell_path}')
            pins = subckt_ports(cell_path, cell)
            nets = words[1:-1]
            if len(nets) != len(pins):
                raise InputError(f'{path}: {words[0]} has {len(nets)} nets for the {len(pins)} pins of {cell}')
            instances[words[0][1:]] = (cell, dict(zip(pins, nets)))
    if not instances:
        raise InputError(f'{path}: no instances in {slice_name}')
    return ports, instances


# --- cell views ---

def read_lef(cell):
    """Width and metal of a cell's LEF: (width, [(pin or None for OBS, layer, rect)])."""
    path = os.path.join(ROOT, 'lef', cell + '.lef')
    if not os.path.isfile(path):
        raise InputError(f'no LEF {path}')
    width = None
    shapes = []
    owner = None
    layer = None
    for line in open(path).read().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == 'SIZE':
            width = float(words[1])
        elif words[0] == 'PIN':
            owner = words[1]
        elif words[0] == 'OBS':
            owner = ''
        elif words[0] == 'END' and len(words) > 1 and words[1] == owner:
            owner = None
        elif words[0] == 'LAYER':
            layer = words[1]
        elif words[0] == 'RECT' and owner is not None:
            shapes.append((owner or None, layer, tuple(float(v) for v in words[1:5])))
    if width is None:
        raise InputError(f'{path}: no SIZE')
    return width, shapes


def gds_real(data):
    """An eight-byte GDSII real"""
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7f) - 64
    mantissa = int.from_bytes(data[1:8], 'big') / 2 ** 56
    return sign * mantissa * 16 ** exponent


def read_labels(cell, layer=67, texttype=5):
    """Label centres {text: [(x, y)]} (um) of the cell's own structure in its built GDS, li1 labels by default."""
    path = os.path.join(ROOT, 'build', 'gds', cell + '.gds')
    if not os.path.isfile(path):
        raise InputError(f'no GDS {path} (make layout first)')
    data = open(path, 'rb').read()
    labels = {}
    dbu_um = None
    structure = None
    text = None
    i = 0
    while i + 4 <= len(data):
        size, kind = struct.unpack('>HB', data[i:i + 3])
        if size < 4:
            break
        body = data[i + 4:i + size]
        if kind == 0x03:
            dbu_um = gds_real(body[8:16]) * 1e6
        elif kind == 0x06:
            structure = body.rstrip(b'\0').decode()
        elif kind == 0x0C:
            text = {}
        elif text is not None and kind == 0x0D:
            text['layer'] = struct.unpack('>h', body)[0]
        elif text is not None and kind == 0x16:
            text['type'] = struct.unpack('>h', body)[0]
        elif text is not None and kind == 0x10:
            text['xy'] = struct.unpack('>ii', body[:8])
        elif text is not None and kind == 0x19:
            text['string'] = body.rstrip(b'\0').decode()
        elif kind == 0x11:
            if text is not None and structure == cell and text.get('layer') == layer and text.get('type') == texttype:
                x, y = text['xy']
                labels.setdefault(text['string'], []).append((round(x * dbu_um, 3), round(y * dbu_um, 3)))
            text = None
        i += size
    if dbu_um is None:
        raise InputError(f'{path}: no UNITS record')
    return labels
