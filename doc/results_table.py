"""Prints the README's table of results from the last sign-off runs of both configurations.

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
            source = 'RTL in Icarus' if row.get('figure', '').startswith('logic.') else netlist
            if not found:
                source = 'not built yet'
            print(f"| {name}{stretch} | {row.get('unit', '')} | {limit(row)} | " + ' | '.join(figures) +
                  f' | {source} |')


if __name__ == '__main__':
    main()
