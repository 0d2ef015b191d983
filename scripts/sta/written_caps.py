#!/usr/bin/env python3
# Written pin capacitance
import re
import sys

FEMTOFARADS_PER_PICOFARAD = 1000.0

GROUP_OPEN = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*\{$')
SIMPLE_ATTRIBUTE = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*)\s*:\s*(.+?)\s*;$')
COMPLEX_ATTRIBUTE = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)\s*;$')
NUMBER = re.compile(r'^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$')
CAPACITANCE_ATTRIBUTES = ('capacitance', 'rise_capacitance', 'fall_capacitance')


class LibertyError(Exception):
    pass


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def strip_comments(text):
    def blank_out(match):
        return '\n' * match.group(0).count('\n')
    return re.sub(r'/\*.*?\*/', blank_out, text, flags=re.DOTALL)


def first_input_pins(path):
    with open(path) as handle:
        lines = strip_comments(handle.read()).split('\n')

    library_name = None
    stack = []
    pin = None
    cells = {}
    order = []

    for number, raw in enumerate(lines, start=1):
        line = raw.strip()
        if not line:
            continue
        where = f'{path}:{number}'

        # Open a group
        match = GROUP_OPEN.match(line)
        if match:
            kind, argument = match.group(1), unquote(match.group(2))
            if kind == 'library':
                library_name = argument
            elif kind == 'cell' and stack == ['library']:
                cells[argument] = None
                order.append(argument)
            elif kind == 'pin' and stack == ['library', 'cell']:
                pin = {'cell': order[-1], 'name': argument, 'line': number}
            stack.append(kind)
            continue

        # Close a group
        if line == '}':
            if not stack:
                raise LibertyError(f'{where}: closing brace without a group')
            kind = stack.pop()
            if kind == 'pin' and stack == ['library', 'cell']:
                if pin.get('direction') == 'input' and cells[pin['cell']] is None:
                    cells[pin['cell']] = pin
                pin = None
            continue

        # Read an attribute
        match = SIMPLE_ATTRIBUTE.match(line)
        if match:
            name, value = match.group(1), unquote(match.group(2))
            if pin is not None and stack[-1] == 'pin':
                if name in CAPACITANCE_ATTRIBUTES:
                    if not NUMBER.match(value):
                        raise LibertyError(f'{where}: {name} of {pin["cell"]}/{pin["name"]} is not a number: {value}')
                    pin[name] = float(value)
                elif name == 'direction':
                    pin['direction'] = value
            continue
        if COMPLEX_ATTRIBUTE.match(line):
            continue

        raise LibertyError(f'{where}: unparsed line: {line}')

    if stack:
        raise LibertyError(f'{path}: {len(stack)} groups left open at the end')
    if library_name is None:
        raise LibertyError(f'{path}: no library group')
    if not order:
        raise LibertyError(f'{path}: no cell groups')

    rows = []
    for cell in order:
        pin = cells[cell]
        if pin is None:
            raise LibertyError(f'{path}: cell {cell} has no input pin')
        for name in ('rise_capacitance', 'fall_capacitance'):
            if name not in pin:
                raise LibertyError(f'{path}:{pin["line"]}: {cell}/{pin["name"]} has no {name}')

        # ProbeCap writes picofarads, so the label is not trusted here.
        rows.append((library_name, cell, pin['name'],
                     pin['rise_capacitance'] * FEMTOFARADS_PER_PICOFARAD,
                     pin['fall_capacitance'] * FEMTOFARADS_PER_PICOFARAD))
    return rows


def main():
    if len(sys.argv) != 2:
        print('usage: written_caps.py LIBERTY', file=sys.stderr)
        return 2
    try:
        rows = first_input_pins(sys.argv[1])
    except (OSError, LibertyError) as error:
        print(f'written_caps: {error}', file=sys.stderr)
        return 1
    for library_name, cell, pin, rise, fall in rows:
        print(f'{library_name} {cell} {pin} rise {rise:.9g} fall {fall:.9g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
