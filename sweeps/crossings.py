"""Runs each block's shortest bench at the crossings of the specification's ranges.

The configuration is written into build/crossings from the cells and benches of
signoff/channel.toml, with the crossing corners in place of the locked ones. The
figures are printed as one table a bench, in reStructuredText.
"""
import concurrent.futures
import os
import re
import subprocess
import sys

CORNERS = (
    ('ff_70c_1v7_low', 'ff', 1.7, 70, 'low'),
    ('ss_0c_1v7_low', 'ss', 1.7, 0, 'low'),
    ('ff_70c_1v9_high', 'ff', 1.9, 70, 'high'),
    ('sf_0c_1v7', 'sf', 1.7, 0, None),
    ('sf_70c_1v7', 'sf', 1.7, 70, None),
    ('fs_0c_1v7', 'fs', 1.7, 0, None),
    ('fs_70c_1v7', 'fs', 1.7, 70, None),
)
BENCHES = ('zt', 'damping', 'baseline', 'noise', 'preamp_loop', 'shaper_loop', 'shaper_pulse', 'chain',
           'bias_startup', 'injector', 'psrr')
FOLDER = os.path.join('build', 'crossings')
FIGURES = re.compile(r'^(\S+) (\S+): (.*)$')


def configuration(source):
    blocks = re.split(r'\n(?=\[\[)', source)
    kept = [block.strip() for block in blocks if block.startswith(('[[cell]]', '[[bench]]'))]
    lines = ['kind = "models"', 'kit = "sky130"', '', '[models]',
             'no_liberty = "crossing runs of the channel benches, outside the sign-off"', '']
    for name, process, vdd, temp, passives in CORNERS:
        lines += ['[[corner]]', f'name = "{name}"', f'process = "{process}"', f'vdd = {vdd}', f'temp = {temp}']
        if passives:
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append('')
    return '\n'.join(lines + kept) + '\n'


def run(bench, corner, path):
    # every run gets a folder of its own, because runs of one bench share its default folder
    out = os.path.join(FOLDER, 'runs', f'{bench}.{corner}')
    result = subprocess.run(['signoff', 'sim', path, bench, '--corner', corner, '--out', out],
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            return dict(item.split('=', 1) for item in match.group(3).split(', ') if '=' in item)
    return None


def table(bench, results):
    names = sorted({name for figures in results.values() if figures for name in figures})
    header = ['figure'] + [corner for corner, *_ in CORNERS]
    rows = [[name] + [(results[corner] or {}).get(name, 'no value') for corner, *_ in CORNERS]
            for name in names] or [['(no figure)'] + ['failed'] * len(CORNERS)]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = ' '.join('=' * width for width in widths)
    lines = [bench, '~' * len(bench), '', rule, ' '.join(cell.ljust(width) for cell, width in zip(header, widths)),
             rule]
    lines += [' '.join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return '\n'.join(lines + [rule, ''])


def main():
    os.makedirs(FOLDER, exist_ok=True)
    path = os.path.join(FOLDER, 'crossings.toml')
    with open('signoff/channel.toml') as handle:
        text = configuration(handle.read())
    with open(path, 'w') as handle:
        handle.write(text)

    workers = int(os.environ.get('JOBS', '4'))
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for bench in BENCHES:
            for corner, *_ in CORNERS:
                jobs[bench, corner] = pool.submit(run, bench, corner, path)
    failed = [key for key, job in jobs.items() if job.result() is None]
    report = '\n'.join(table(bench, {corner: jobs[bench, corner].result() for corner, *_ in CORNERS})
                       for bench in BENCHES)
    with open(os.path.join(FOLDER, 'crossings.rst'), 'w') as handle:
        handle.write(report)
    print(report)
    for bench, corner in failed:
        print(f'crossings: {bench} at {corner} printed no figures', file=sys.stderr)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
