"""Datasheet plots of the channel, drawn from runs of its plot benches that this script starts."""
import argparse
import concurrent.futures
import datetime
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
CONFIG = 'signoff/channel.toml'
LIMITS = 'signoff/channel.limits.toml'
RUNS = os.path.join('build', 'plots')
RECORD = os.path.join('doc', 'plots.txt')
ENC_TABLE = os.path.join('doc', 'enc_table.rst')

ELECTRON = 1.602177e-19
CHARGES_FC = ('0.5', '1', '2', '4', '8')
LEAKAGES_NA = ('0', '2')
DETECTORS_PF = ('2', '5', '10', '15', '20')

# ileak of benches/baseline.sp steps from 0 to 2 nA here
LEAKAGE_STEP_S = 100e-6

PARALLEL_RUNS = 2


class DataError(Exception):
    pass


# reading run data

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    if not os.path.exists(path):
        raise DataError(f'{path} is missing')
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != list(columns):
        found = lines[0] if lines else 'nothing'
        raise DataError(f'{path}: header {found}, expected {list(columns)}')
    rows = lines[1:]
    if len(rows) < 10:
        raise DataError(f'{path}: only {len(rows)} rows')
    try:
        if any(len(row) != len(columns) for row in rows):
            raise ValueError('a row of the wrong length')
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f'{path}: unreadable data ({error})') from None
    if not np.all(np.isfinite(data)):
        raise DataError(f'{path}: a value is not finite')
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f'{path}: the scale {columns[0]} does not increase')
    return data.T


# measurements

def charge_step(time, charge):
    """Time at which the injected charge passes half its step, and the step in coulombs."""
    step = charge[-1] - charge[0]
    if not step > 0:
        raise DataError(f'no positive charge step (step {step:g} C)')
    half = charge[0] + step / 2
    index = int(np.argmax(charge >= half))
    if index == 0:
        raise DataError('the charge step lies at the start of the record')
    fraction = (half - charge[index - 1]) / (charge[index] - charge[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1]), step


def pulse(time, output, charge, settle=1e-6):
    """Output less its mean over the settle time before the charge step, against time from the step."""
    start, step = charge_step(time, charge)
    before = (time >= start - settle) & (time < start)
    if np.count_nonzero(before) < 2:
        raise DataError('no baseline before the charge step')
    return time - start, output - output[before].mean(), step


def pulse_height(time, output, charge):
    """Peak of the pulse over its baseline, and the charge that made it."""
    since, signal, step = pulse(time, output, charge)
    after = np.flatnonzero(since > 0)
    peak = after[np.argmax(signal[after])]
    if not signal[peak] > 0 or peak in (after[0], after[-1]):
        raise DataError('the output has no positive peak after the charge step')
    return signal[peak], step


def noise_rms(frequency, density):
    """rms of an output noise density in V/sqrt(Hz).

    The power density is integrated as a power law between points, as ngspice integrates its
    noise totals, which is exact for white and 1/f segments however coarse the sweep.
    """
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError('the noise frequencies are not positive and increasing')
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise DataError('the noise density is negative or not finite')
    power = density ** 2
    total = 0.0
    for low, high, power_low, power_high in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if power_low > 0 and power_high > 0:
            ratio = high / low
            exponent = math.log(power_high / power_low) / math.log(ratio)
            if abs(exponent + 1) < 1e-9:
                total += power_low * low * math.log(ratio)
            else:
                total += power_low * low * (ratio ** (exponent + 1) - 1) / (exponent + 1)
        else:
            total += (power_low + power_high) / 2 * (high - low)
    return math.sqrt(total)


def enc_electrons(frequency, density, time, output, charge):
    """Equivalent noise charge: output rms noise over the pulse height per electron."""
    height, step = pulse_height(time, output, charge)
    return noise_rms(frequency, density) / (height / (step / ELECTRON))


# runs

def run_folder(bench, corner):
    return os.path.join(RUNS, f'{bench}_{corner}', 'spec', bench, corner)


def start_run(bench, corner):
    command = ['signoff', 'sim', CONFIG, bench, '--corner', corner, '--samples', '0', '-j', '1',
               '--out', os.path.join(RUNS, f'{bench}_{corner}')]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise DataError(f'{" ".join(command)} could not start: {error}') from None
    if result.returncode != 0:
        raise DataError(f'{" ".join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}')


def run_all(runs):
    """Runs every bench and corner, two at a time; the first failure cancels the runs not yet started."""
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {pool.submit(start_run, *run): run for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                future.result()
                print('ran {} at {}'.format(*futures[future]))
        except DataError:
            for future in futures:
                future.cancel()
            raise


def run_record(bench, corner):
    """Date of a finished run, after a check that it simulated the extracted core."""
    folder = run_folder(bench, corner)
    log = os.path.join(folder, 'run.log')
    cells = os.path.join(folder, 'cells.spice')
    if not os.path.exists(log) or not os.path.exists(cells):
        raise DataError(f'{folder} holds no finished run')
    with open(cells) as handle:
        if '* core, extracted by Magic' not in handle.read():
            raise DataError(f'{cells}: the core is not the extracted netlist')
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
    return stamp.date().isoformat()


def corner_notes():
    with open(LIMITS, 'rb') as handle:
        corners = tomllib.load(handle)['corner']
    return {corner['name']: f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)" for corner in corners}


# loading each plot's data

def load_pulses(corner):
    folder = run_folder('plot_pulses', corner)
    pulses = []
    for charge_fc in CHARGES_FC:
        time, output, charge = read_table(os.path.join(folder, f'pulse_{charge_fc}fc.txt'),
                                          ('time', 'v(sh_out)', 'injected'))
        since, signal, step = pulse(time, output, charge)
        if abs(step / (float(charge_fc) * 1e-15) - 1) > 0.01:
            raise DataError(f'{folder}: the {charge_fc} fC run injected {step:g} C')
        pulses.append((charge_fc, since, signal))
    return pulses


def load_transimpedance(corner):
    folder = run_folder('plot_zt', corner)
    return [(leakage, *read_table(os.path.join(folder, f'zt_{leakage}na.txt'), ('frequency', 'zt')))
            for leakage in LEAKAGES_NA]


def load_leakage_step(corner):
    return read_table(os.path.join(run_folder('baseline', corner), 'baseline_pre_out.txt'), ('time', 'v(pre_out)'))


def load_enc(corner):
    folder = run_folder('plot_enc', corner)
    values = []
    for detector_pf in DETECTORS_PF:
        frequency, density = read_table(os.path.join(folder, f'enc_noise_{detector_pf}pf.txt'),
                                        ('frequency', 'onoise_spectrum'))
        time, output, charge = read_table(os.path.join(folder, f'enc_pulse_{detector_pf}pf.txt'),
                                          ('time', 'v(sh_out)', 'injected'))
        values.append(enc_electrons(frequency, density, time, output, charge))
    return [float(detector_pf) for detector_pf in DETECTORS_PF], values


# drawing

def figure(pyplot, title):
    fig, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which='both', color='0.9', linewidth=0.6)
    axes.tick_params(labelsize=8)
    return fig, axes


def finish(fig, axes, note, path):
    axes.legend(fontsize=8, frameon=False)
    fig.text(0.99, 0.01, note, ha='right', va='bottom', fontsize=7, color='0.35')
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)


def draw_pulses(pyplot, data, note, path):
    fig, axes = figure(pyplot, 'Pulse shapes at sh_out, 0.5 to 8 fC into the input')
    for charge_fc, since, signal in data['tt']:
        shown = (since >= -1e-6) & (since <= 9e-6)
        axes.plot(since[shown] * 1e6, signal[shown] * 1e3, linewidth=1.2, label=f'{charge_fc} fC')
    axes.set_xlabel('time from the charge (us)', fontsize=9)
    axes.set_ylabel('sh_out less its baseline (mV)', fontsize=9)
    finish(fig, axes, note, path)


def draw_transimpedance(pyplot, data, note, path):
    fig, axes = figure(pyplot, 'Transimpedance |pre_out / i_in|')
    for color, (corner, curves) in zip(('C0', 'C3', 'C2'), data.items()):
        for style, (leakage, frequency, impedance) in zip(('-', '--'), curves):
            axes.loglog(frequency, impedance / 1e6, style, color=color, linewidth=1.2,
                        label=f'{corner}, {leakage} nA leakage')
    axes.set_xlabel('frequency (Hz)', fontsize=9)
    axes.set_ylabel('transimpedance (MOhm)', fontsize=9)
    finish(fig, axes, note, path)


def draw_leakage_step(pyplot, data, note, path):
    fig, axes = figure(pyplot, 'pre_out after the leakage steps from 0 to 2 nA')
    for color, (corner, (time, level)) in zip(('C0', 'C3', 'C1'), data.items()):
        axes.plot((time - LEAKAGE_STEP_S) * 1e3, level, color=color, linewidth=1.2, label=corner)
    axes.set_xlabel('time from the leakage step (ms)', fontsize=9)
    axes.set_ylabel('pre_out (V)', fontsize=9)
    finish(fig, axes, note, path)


def draw_enc(pyplot, data, note, path):
    fig, axes = figure(pyplot, 'Equivalent noise charge, zero leakage')
    for color, (corner, (detectors, values)) in zip(('C0', 'C3'), data.items()):
        axes.plot(detectors, values, 'o-', color=color, linewidth=1.2, markersize=4, label=corner)
    axes.set_xlabel('detector capacitance (pF)', fontsize=9)
    axes.set_ylabel('ENC (e rms)', fontsize=9)
    axes.set_xticks(detectors)
    axes.set_xlim(0, max(detectors) + 1)
    axes.set_ylim(bottom=0)
    finish(fig, axes, note, path)


def enc_table(data, record):
    """The ENC of the plot as a table for the datasheet, one column a corner."""
    corners = list(data)
    detectors = data[corners[0]][0]
    lines = [f'.. generated by doc/plots.py (make plots) from {record}', '',
             '.. list-table::', '   :header-rows: 1', '',
             '   * - Detector (pF)'] + [f'     - ENC at {corner} (e rms)' for corner in corners]
    for index, detector in enumerate(detectors):
        lines.append(f'   * - {detector:g}')
        lines += [f'     - {data[corner][1][index]:.0f}' for corner in corners]
    return '\n'.join(lines) + '\n'


PLOTS = (
    ('doc/pulse_shapes.png', 'plot_pulses', ('tt',), load_pulses, draw_pulses),
    ('doc/transimpedance.png', 'plot_zt', ('tt', 'ss_hot', 'ff_cold'), load_transimpedance, draw_transimpedance),
    ('doc/leakage_step.png', 'baseline', ('tt', 'ss_hot', 'ss_cold'), load_leakage_step, draw_leakage_step),
    ('doc/enc.png', 'plot_enc', ('tt', 'ss_hot'), load_enc, draw_enc),
)


def main():
    parser = argparse.ArgumentParser(description='datasheet plots of the channel')
    parser.add_argument('--redraw', action='store_true', help='draw from the last runs without running again')
    options = parser.parse_args()
    os.chdir(ROOT)

    # longest runs first
    runs = [(bench, corner) for _, bench, corners, _, _ in PLOTS for corner in corners]
    runs.sort(key=lambda run: run[0] != 'plot_enc')
    if not options.redraw:
        run_all(runs)

    # every run and data file is read before anything is drawn
    notes = corner_notes()
    loaded = []
    for path, bench, corners, load, draw in PLOTS:
        dates = sorted({run_record(bench, corner) for corner in corners})
        data = {corner: load(corner) for corner in corners}
        note = ', '.join(notes[corner] for corner in corners) + ', core extracted, run ' + ', '.join(dates)
        record = f'{path}: bench {bench} at {", ".join(corners)}, run {", ".join(dates)}'
        loaded.append((path, draw, data, note, record))

    import matplotlib
    matplotlib.use('Agg')
    from matplotlib import pyplot

    records = []
    for path, draw, data, note, record in loaded:
        draw(pyplot, data, note, path)
        if draw is draw_enc:
            with open(ENC_TABLE, 'w') as handle:
                handle.write(enc_table(data, record))
        pyplot.close('all')
        print(record)
        records.append(record)
    with open(RECORD, 'w') as handle:
        handle.write('Generated by doc/plots.py (make plots). Each PNG below was drawn from the runs named on its '
                     'line, with the core as its extracted netlist and the other blocks as schematics.\n\n')
        handle.write('\n'.join(records) + '\n')


if __name__ == '__main__':
    try:
        main()
    except DataError as error:
        sys.exit(f'plots: {error}')
