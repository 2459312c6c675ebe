import os
import sys
from pathlib import Path

import numpy

TRANSISTORS = ('sg13_lv_nmos', 'sg13_lv_pmos')
TERMINALS = ('drain', 'gate', 'source', 'body')


class StressError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split('$')[0].rstrip()
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        if line.startswith('+'):
            if not lines:
                raise StressError(f'continuation with nothing before it: {raw}')
            lines[-1] += ' ' + line[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(lines):
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == '.subckt':
            ports = [word for word in words[2:] if '=' not in word]
            current = cells[words[1]] = {'ports': ports, 'instances': []}
        elif words[0] == '.ends':
            current = None
        elif current is not None and words[0].startswith('x'):
            nodes = [word for word in words[1:] if '=' not in word]
            current['instances'].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def flatten(cells, name, nodes, path, devices):
    cell = cells[name]
    if len(nodes) != len(cell['ports']):
        raise StressError(f'{path}: {len(nodes)} nodes for the {len(cell["ports"])} ports of {name}')
    mapping = dict(zip(cell['ports'], nodes))
    for instance, inner_nodes, model in cell['instances']:
        full = [mapping.get(node, f'{path}.{node}') for node in inner_nodes]
        if model in TRANSISTORS:
            if len(full) != 4:
                raise StressError(f'{path}.{instance}: a transistor with {len(full)} nodes')
            devices.append((f'{path}.{instance}', full))
        elif model in cells:
            flatten(cells, model, full, f'{path}.{instance}', devices)


def top_instance(deck_lines, name):
    for line in deck_lines:
        words = line.split()
        if words[0] == name:
            nodes = [word for word in words[1:] if '=' not in word]
            return nodes[:-1], nodes[-1]
    raise StressError(f'no instance {name} in the deck')


def read_raw(path):
    data = path.read_bytes()
    marker = data.find(b'Binary:\n')
    if marker < 0:
        raise StressError(f'{path}: not a binary raw file')
    header = data[:marker].decode('ascii', 'replace').splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith('No. Variables:'):
            count = int(line.split(':')[1])
        elif line.startswith('No. Points:'):
            points = int(line.split(':')[1])
        elif line.startswith('Flags:') and 'complex' in line:
            raise StressError(f'{path}: complex data')
        elif line.startswith('Variables:'):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise StressError(f'{path}: header unread')
    values = numpy.frombuffer(data[marker + 8:], dtype='<f8')
    if values.size != count * points:
        raise StressError(f'{path}: {values.size} values for {count} vectors of {points} points')
    table = values.reshape(points, count)
    return {name.removeprefix('v(').removesuffix(')'): table[:, index]
            for index, name in enumerate(names)}


def worst_pair(devices, voltages):
    worst = (-1.0, None, None)
    missing = set()
    zero = None
    for device, nodes in devices:
        waves = []
        for node in nodes:
            if node in ('0', 'gnd'):
                if zero is None:
                    zero = numpy.zeros_like(next(iter(voltages.values())))
                waves.append(zero)
            elif node in voltages:
                waves.append(voltages[node])
            else:
                missing.add(node)
                waves.append(None)
        for first in range(4):
            for second in range(first + 1, 4):
                if waves[first] is None or waves[second] is None:
                    continue
                peak = float(numpy.max(numpy.abs(waves[first] - waves[second])))
                if peak > worst[0]:
                    worst = (peak, device, f'{TERMINALS[first]}-{TERMINALS[second]}')
    if missing:
        raise StressError(f'no voltage saved for {len(missing)} nodes, such as {sorted(missing)[0]}')
    if worst[1] is None:
        raise StressError('no transistor found')
    return worst


# a signoff post script: reads the deck, cells and stress.raw in SIGNOFF_DIR
def main(argv):
    if len(argv) != 2:
        print('usage: python3 -m argot.stress INSTANCE', file=sys.stderr)
        return 2
    folder = Path(os.environ.get('SIGNOFF_DIR', '.'))
    try:
        deck = logical_lines((folder / 'run.sp').read_text())
        cells = subcircuits(logical_lines((folder / 'cells.spice').read_text()))
        nodes, model = top_instance(deck, argv[1].lower())
        if model not in cells:
            raise StressError(f'no subcircuit {model} in cells.spice')
        devices = []
        flatten(cells, model, nodes, argv[1].lower(), devices)
        voltages = read_raw(folder / 'stress.raw')
        # every node of every timepoint, up to 170 MB a run, so it goes once read
        (folder / 'stress.raw').unlink()
        peak, device, pair = worst_pair(devices, voltages)
    except (OSError, StressError) as error:
        print(f'stress: {error}', file=sys.stderr)
        return 1
    print(f'stress: {len(devices)} transistors, worst {device} {pair}')
    print(f'stress_v = {peak:.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
