"""Prints the table of results from the last sign-off runs of both configurations.

Without arguments it prints the README's Markdown table, with --rst the datasheet's table of
electrical characteristics, which also gives each row's least and greatest figure over the
corners, and with --model the datasheet's table of the model's fitted parameters.

Reads build/signoff/NAME/spec/values.csv of channel and core, which `signoff run` writes, and
the limits of each row from the configurations. Every row gets its figure at each of the five
corners, or its mismatch figure in the column of the corner where it runs. A row with no
figure at all is printed as not measured; a missing run folder or an unreadable line stops the
script with an error.
"""
import csv
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.fit import FitError  # noqa: E402
from model.icarus import read_parameters  # noqa: E402

CORNERS = ('tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ss_hot_passives_low')
CONFIGS = (('channel', 'core extracted, other blocks schematic'), ('core', 'core extracted'))


def rows_of(config):
    """Rows of a configuration and its included limits, in the order of the files."""
    rows = []
    path = os.path.join('signoff', config + '.toml')
    with open(path, 'rb') as handle:
        data = tomllib.load(handle)
    if 'include' in data:
        with open(data['include'], 'rb') as handle:
            rows += tomllib.load(handle).get('spec', [])
    return rows + data.get('spec', [])


def values_of(config):
    path = os.path.join('build', 'signoff', config, 'spec', 'values.csv')
    if not os.path.exists(path):
        sys.exit(f'results_table: {path} is missing; run signoff run signoff/{config}.toml first')
    values = {}
    with open(path, newline='') as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record['value'])
            except (KeyError, TypeError, ValueError):
                sys.exit(f'results_table: unreadable line in {path}: {record}')
            values.setdefault(record['row'], []).append((record['where'], value))
    return values


def limit(row):
    parts = []
    if 'min' in row:
        parts.append(f"at least {row['min']:g}")
    if 'max' in row:
        parts.append(f"at most {row['max']:g}")
    return ', '.join(parts)


def number(value):
    return f'{value:.3g}' if abs(value) < 100 else f'{value:.0f}'


def cells(found):
    """Figure a corner: one value, or the range of its samples."""
    by_corner = {}
    for where, value in found:
        corner = where.split(',')[0].split(' ')[0]
        if corner not in CORNERS:
            sys.exit(f'results_table: a figure at an unknown corner: {where}')
        by_corner.setdefault(corner, []).append((where, value))
    out = []
    for corner in CORNERS:
        entries = by_corner.get(corner, [])
        if not entries:
            out.append('')
        elif len(entries) == 1:
            where, value = entries[0]
            suffix = where[len(corner):].lstrip(', ')
            out.append(f'{number(value)} ({suffix})' if suffix else number(value))
        else:
            low = min(value for _, value in entries)
            high = max(value for _, value in entries)
            suffixes = sorted({where[len(corner):].lstrip(', ') for where, _ in entries})
            if all(suffix.startswith('sample ') for suffix in suffixes):
                kind = f'{len(entries)} samples'
            else:
                kind = ' and '.join(suffixes)
            out.append(f'{number(low)} to {number(high)} ({kind})')
    return out


def main():
    print('| Row | Unit | Limit | ' + ' | '.join(CORNERS) + ' | Netlist |')
    print('|---' * (len(CORNERS) + 4) + '|')
    for config, netlist in CONFIGS:
        values = values_of(config)
        for row in rows_of(config):
            name = row['name']
            found = values.get(name, [])
            figures = cells(found) if found else ['not measured'] + [''] * (len(CORNERS) - 1)
            stretch = ' (stretch)' if row.get('stretch') else ''
            source = source_of(row, netlist) if found else 'not built yet'
            print(f"| {name}{stretch} | {row.get('unit', '')} | {limit(row)} | " + ' | '.join(figures) +
                  f' | {source} |')


def source_of(row, netlist):
    figure = row.get('figure', '')
    if figure.startswith('logic.'):
        return 'RTL in Icarus'
    if figure.startswith('flow.'):
        return 'routed sequencer in OpenSTA'
    if figure.startswith('model.'):
        return 'model fitted from block runs, ' + netlist
    return netlist


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ['  '.join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return '\n'.join(lines + [rule])


MODEL_COLUMNS = (('RF', 'Rf (MOhm)', 1e-6), ('CF', 'Cf (pF)', 1e12), ('LOOP_ZERO', 'gm2/Cp (1/ms)', 1e-3),
                 ('TAU_PRE', 'preamp pole (ns)', 1e9), ('IREF', 'pair current (nA)', 1e9),
                 ('PRE_MIN', 'lowest pre_out (V)', 1), ('SHAPER_GAIN', 'shaper gain', 1),
                 ('TAU_DIFF', 'CR (us)', 1e6), ('TAU_INT', 'RC (us)', 1e6), ('SHAPER_DELAY', 'delay (ns)', 1e9))


def main_model():
    """Fitted parameters of the model at each corner, from the model bench's run folders."""
    print('.. generated by python3 doc/results_table.py --model from')
    print('   build/signoff/channel/spec/model/CORNER/model_parameters.txt; do not edit by hand')
    print()
    rows = []
    for corner in CORNERS:
        path = os.path.join('build', 'signoff', 'channel', 'spec', 'model', corner, 'model_parameters.txt')
        if not os.path.exists(path):
            sys.exit(f'results_table: {path} is missing; run signoff run signoff/channel.toml first')
        try:
            parameters = read_parameters(path)
        except FitError as error:
            sys.exit(f'results_table: {error}')
        try:
            rows.append([corner] + [f'{parameters[name] * scale:.4g}' for name, _, scale in MODEL_COLUMNS])
        except KeyError as missing:
            sys.exit(f'results_table: {path} has no {missing}')
    print(rst_table(['Corner'] + [title for _, title, _ in MODEL_COLUMNS], rows))


def main_rst():
    print('.. generated by python3 doc/results_table.py --rst from build/signoff/*/spec/values.csv;')
    print('   do not edit by hand')
    print()
    header = ['Row', 'Unit', 'Limit'] + list(CORNERS) + ['Least', 'Greatest', 'Netlist']
    rows = []
    for config, netlist in CONFIGS:
        values = values_of(config)
        for row in rows_of(config):
            found = values.get(row['name'], [])
            stretch = ' (stretch)' if row.get('stretch') else ''
            if found:
                figures = cells(found)
                least = number(min(value for _, value in found))
                greatest = number(max(value for _, value in found))
                source = source_of(row, netlist)
            else:
                figures = ['not measured'] + [''] * (len(CORNERS) - 1)
                least = greatest = ''
                source = 'not built yet'
            rows.append([row['name'] + stretch, row.get('unit', ''), limit(row)] + figures +
                        [least, greatest, source])
    print(rst_table(header, rows))


if __name__ == '__main__':
    if sys.argv[1:] == ['--rst']:
        main_rst()
    elif sys.argv[1:] == ['--model']:
        main_model()
    elif sys.argv[1:]:
        sys.exit('usage: results_table.py [--rst | --model]')
    else:
        main()
