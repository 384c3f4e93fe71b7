"""Linearity, leakage, overload and rate records of the channel model, fitted at each corner.

Each corner's parameters come from a fresh run of the model bench through signoff sim; the
records are printed as reStructuredText tables for the design notes.
"""
import datetime
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import fit, icarus  # noqa: E402

CORNERS = ('tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ss_hot_passives_low')
CHARGES = (0.5, 1, 2, 4, 6, 8, 12, 16, 20, 24, 27, 30)
LEAKAGES = (0.5, 1, 1.5, 2, 2.5)
NUMBER = r'([-+0-9.eE]+|nan|inf)'
PATTERNS = {
    'linearity': re.compile(rf'^linearity charge_fc {NUMBER} amplitude_v {NUMBER}$'),
    'leakage': re.compile(rf'^leakage na {NUMBER} shift_1ms_mv {NUMBER} low_mv {NUMBER} high_mv {NUMBER}'
                          rf' settled_us {NUMBER}$'),
    'overload': re.compile(rf'^overload low_mv {NUMBER} sh_high_mv {NUMBER} pre_recovery_us {NUMBER}'
                           rf' sh_recovery_us {NUMBER}$'),
    'train': re.compile(rf'^train first_mv {NUMBER} last_mv {NUMBER} base_before_last_mv {NUMBER}$'),
}


def parse(output):
    """Reads the records of the linearity bench; every record must be there, once where it is single."""
    records = {name: [] for name in PATTERNS}
    for line in output.splitlines():
        for name, pattern in PATTERNS.items():
            match = pattern.match(line.strip())
            if match:
                values = [float(value) for value in match.groups()]
                if any(value != value for value in values):
                    raise fit.FitError(f'not a number in: {line.strip()}')
                records[name].append(values)
    charges = sorted(values[0] for values in records['linearity'])
    if charges != sorted(CHARGES):
        raise fit.FitError(f'linearity points for {charges}, expected {list(CHARGES)}')
    leakages = sorted(round(values[0], 3) for values in records['leakage'])
    if leakages != sorted(LEAKAGES):
        raise fit.FitError(f'leakage records for {leakages} nA, expected {list(LEAKAGES)}')
    for name in ('overload', 'train'):
        if len(records[name]) != 1:
            raise fit.FitError(f'{len(records[name])} {name} records, expected one')
    records['linearity'].sort()
    records['leakage'].sort()
    return records


def summary(records):
    """INL over 0.5 to 8 fC and over the whole range, and the gain error at each charge."""
    charges = [values[0] for values in records['linearity']]
    amplitudes = [values[1] for values in records['linearity']]
    small = [index for index, charge in enumerate(charges) if charge <= 8]
    reference = amplitudes[charges.index(1)] / 1.0
    return {
        'inl_8fc_pct': fit.inl_percent([charges[k] for k in small], [amplitudes[k] for k in small]),
        'inl_30fc_pct': fit.inl_percent(charges, amplitudes),
        'gain_error_pct': {charge: (amplitude / charge / reference - 1) * 100
                           for charge, amplitude in zip(charges, amplitudes)},
    }


def fit_corner(corner, folder):
    run = subprocess.run(['signoff', 'sim', 'signoff/channel.toml', 'model', '--corner', corner, '--out', folder],
                         cwd=ROOT, capture_output=True, text=True, timeout=1800)
    path = os.path.join(folder, 'spec', 'model', corner, 'model_parameters.txt')
    if run.returncode != 0 or not os.path.isfile(path):
        raise fit.FitError(f'model bench at {corner} failed: {run.stdout.strip()} {run.stderr.strip()}')
    return icarus.read_parameters(path)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ['  '.join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return '\n'.join(lines + [rule])


def main():
    corners = sys.argv[1:] or list(CORNERS)
    base = os.path.join(ROOT, 'build', 'linearity')
    os.makedirs(base, exist_ok=True)
    results = {}
    for corner in corners:
        folder = os.path.join(base, corner)
        parameters = fit_corner(corner, folder)
        records = parse(icarus.run_bench('linearity_bench', folder, parameters, timeout=3600))
        results[corner] = (records, summary(records))
        print(f'{corner}: done', file=sys.stderr)

    date = datetime.date.today().isoformat()
    print(f'Model records of {date}, each corner fitted by the model bench in the same run.\n')
    print(table(['Corner', 'INL 0.5-8 fC', 'INL 0.5-30 fC', 'gain at 16 fC', 'gain at 30 fC'],
                [[corner, f'{s["inl_8fc_pct"]:.2f}%', f'{s["inl_30fc_pct"]:.2f}%',
                  f'{s["gain_error_pct"][16]:+.2f}%', f'{s["gain_error_pct"][30]:+.2f}%']
                 for corner, (_, s) in results.items()]))
    print()
    print(table(['Corner'] + [f'{leak:g} nA at 1 ms' for leak in LEAKAGES] + ['2 nA within 1 mV'],
                [[corner] + [f'{values[1]:+.2f} mV' for values in r['leakage']]
                 + [f'{r["leakage"][LEAKAGES.index(2)][4]:.0f} us']
                 for corner, (r, _) in results.items()]))
    print()
    print(table(['Corner', '100 fC pre_out low', 'pre_out recovery', 'sh_out recovery',
                 '4 fC at 50 kHz, first', 'fiftieth'],
                [[corner, f'{r["overload"][0][0]:.0f} mV', f'{r["overload"][0][2]:.0f} us',
                  f'{r["overload"][0][3]:.0f} us', f'{r["train"][0][0]:.2f} mV', f'{r["train"][0][1]:.2f} mV']
                 for corner, (r, _) in results.items()]))


if __name__ == '__main__':
    try:
        main()
    except (fit.FitError, subprocess.SubprocessError, OSError) as error:
        print(f'linearity: {error}', file=sys.stderr)
        sys.exit(1)
