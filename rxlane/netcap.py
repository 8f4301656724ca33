"""Flat extracted netlists: merging parallel devices, and each net's capacitance by kind."""

import re
from collections import Counter, defaultdict

from rxlane.inventory import logical_lines

SCALE = {'a': 1e-18, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3,
         '': 1.0}

# Per net: wiring capacitance (F), gate area (um2), junction area (um2) and perimeter (um), and
# MIM plate area (um2). Together they hold every term of the net's capacitance.
KINDS = ('wire', 'gate', 'junction_area', 'junction_perimeter', 'mim')


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter (1.5f, 2e-15, 0.3p, 1.7k)."""
    found = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnumk]?)', text.lower())
    if found is None:
        raise NetlistError(f'not a number: {text!r}')
    return float(found.group(1)) * SCALE[found.group(2)]


def parse(text):
    """The one subcircuit of a flat netlist: name, ports, devices and capacitors.

    A device is a dict with its nodes, model and lowercase parameters; a transistor has four
    nodes, a MIM capacitor two and a resistor three (its ends and its body)."""
    name, ports, devices, caps, ended = None, None, [], [], False
    for line in logical_lines(text):
        fields = line.split('$')[0].split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == '.subckt':
            if ports is not None or len(fields) < 2:
                raise NetlistError(f'a second or unnamed subcircuit: {line!r}')
            name, ports = fields[1], fields[2:]
        elif head == '.ends':
            ended = True
        elif ports is None or ended:
            raise NetlistError(f'line outside the subcircuit: {line!r}')
        elif head.startswith('x'):
            nodes = [field for field in fields[1:] if '=' not in field]
            params = {}
            for field in fields[1:]:
                if '=' in field:
                    key, _, text_value = field.partition('=')
                    params[key.lower()] = value(text_value)
            model = nodes.pop()
            resistor = 'res_' in model.lower()
            if len(nodes) != (3 if resistor else 2) and (resistor or len(nodes) != 4):
                raise NetlistError(f'device with {len(nodes)} nodes: {line!r}')
            if 'l' not in params or ('w' not in params and not resistor):
                raise NetlistError(f'device without w and l: {line!r}')
            devices.append({'name': fields[0], 'nodes': nodes, 'model': model, 'params': params})
        elif head.startswith('c'):
            if len(fields) < 4:
                raise NetlistError(f'short capacitor line: {line!r}')
            caps.append((fields[1], fields[2], value(fields[3])))
        else:
            raise NetlistError(f'unexpected element: {line!r}')
    if ports is None or not ended:
        raise NetlistError('no complete subcircuit')
    return {'name': name, 'ports': ports, 'devices': devices, 'caps': caps}


def net_totals(netlist):
    """{net: Counter of KINDS} over every device and capacitor of a parsed netlist."""
    totals = defaultdict(Counter)
    for first, second, farads in netlist['caps']:
        totals[first]['wire'] += farads
        totals[second]['wire'] += farads
    for device in netlist['devices']:
        params, nodes = device['params'], device['nodes']
        count = params.get('m', 1.0)
        if len(nodes) == 3:
            continue
        if len(nodes) == 2:
            area = params['w'] * params['l'] * count
            for net in nodes:
                totals[net]['mim'] += area
            continue
        drain, gate, source, _ = nodes
        totals[gate]['gate'] += params['w'] * params['l'] * count
        for net, area, perimeter in ((drain, 'ad', 'pd'), (source, 'as', 'ps')):
            totals[net]['junction_area'] += params.get(area, 0.0) * count
            totals[net]['junction_perimeter'] += params.get(perimeter, 0.0) * count
    return totals


def compare(reference, other, tolerance=0.01):
    """Nets and kinds where other differs from reference by more than tolerance, each as
    (net, kind, reference value, other value); a net missing on either side is listed too."""
    first, second = net_totals(reference), net_totals(other)
    misses = []
    for net in sorted(set(first) | set(second)):
        for kind in KINDS:
            want, got = first[net][kind], second[net][kind]
            if abs(got - want) > tolerance * abs(want) or (want == 0) != (got == 0):
                misses.append((net, kind, want, got))
    return misses


def merge(netlist):
    """Parallel devices (same model, size, gate and bulk, drain and source either way round)
    as one instance with m, and parallel capacitors as one. Junction areas and perimeters are
    summed on the nets they sit on and shared out evenly, so each net keeps its totals;
    Magic's own merge keeps the first finger's, which are not every finger's."""
    groups, resistors = {}, []
    for device in netlist['devices']:
        params, nodes = device['params'], device['nodes']
        if len(nodes) == 3:
            resistors.append(device)
            continue
        if len(nodes) == 2:
            key = (device['model'], tuple(nodes), params['w'], params['l'])
        else:
            drain, gate, source, bulk = nodes
            key = (device['model'], frozenset((drain, source)), gate, bulk,
                   params['w'], params['l'])
        if key not in groups:
            groups[key] = {'device': device, 'count': 0.0, 'sums': Counter()}
        group = groups[key]
        count = params.get('m', 1.0)
        group['count'] += count
        if len(nodes) == 4:
            # a finger drawn the other way round has its source on the group's drain
            sides = [('ad', 'pd'), ('as', 'ps')]
            if nodes[0] != group['device']['nodes'][0]:
                sides.reverse()
            for side, (area, perimeter) in zip(('drain', 'source'), sides):
                group['sums'][side + '_area'] += params.get(area, 0.0) * count
                group['sums'][side + '_perimeter'] += params.get(perimeter, 0.0) * count
    devices = []
    for group in groups.values():
        device, count = group['device'], group['count']
        params = {key: number for key, number in device['params'].items()
                  if key not in ('m', 'mult')}
        if len(device['nodes']) == 4:
            sums = group['sums']
            params.update(ad=sums['drain_area'] / count, pd=sums['drain_perimeter'] / count,
                          **{'as': sums['source_area'] / count,
                             'ps': sums['source_perimeter'] / count})
        # The kit's models draw one mismatch per instance, scaled by 1/sqrt(w l mult), so mult
        # must follow m or a merged device mismatches as much as one finger.
        params['m'] = params['mult'] = count
        devices.append(dict(device, params=params))
    devices += resistors
    caps = Counter()
    for first, second, farads in netlist['caps']:
        caps[tuple(sorted((first, second)))] += farads
    return {'name': netlist['name'], 'ports': netlist['ports'], 'devices': devices,
            'caps': [(first, second, farads) for (first, second), farads in caps.items()]}


def write(netlist, title):
    """SPICE text of a parsed netlist."""
    order = ('ad', 'pd', 'as', 'ps', 'w', 'l', 'm', 'mult')
    lines = [f'* {title}', f'.subckt {netlist["name"]} ' + ' '.join(netlist['ports'])]
    for number, device in enumerate(netlist['devices']):
        params = device['params']
        keys = [key for key in order if key in params] + sorted(set(params) - set(order))
        text = ' '.join(f'{key}={params[key]:.6g}' for key in keys)
        lines.append(f'X{number} ' + ' '.join(device['nodes']) + f' {device["model"]} {text}')
    for number, (first, second, farads) in enumerate(netlist['caps']):
        lines.append(f'C{number} {first} {second} {farads:.6g}')
    lines.append('.ends')
    return '\n'.join(lines) + '\n'


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description='merge parallel devices of a flat extraction')
    parser.add_argument('flat')
    parser.add_argument('merged')
    args = parser.parse_args(argv)
    with open(args.flat) as handle:
        flat = parse(handle.read())
    merged = merge(flat)
    misses = compare(flat, merged, tolerance=1e-6)
    if misses:
        raise SystemExit(f'merge moved {len(misses)} net totals, first {misses[0]}')
    with open(args.merged, 'w') as handle:
        handle.write(write(merged, f'{merged["name"]}, merged from {args.flat} by rxlane.netcap'))


if __name__ == '__main__':
    main()
