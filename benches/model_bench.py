"""Fits the channel model at one corner from block runs, runs it in Icarus and prints its figures."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import fit, icarus  # noqa: E402

CHARGE_TIME = 10e-6
LARGE_CHARGE_TIME = 10e-6
OVERLOAD_TIME = 150e-6
INL_CHARGES_FC = (0.5, 1, 2, 3, 4, 5, 6, 7, 8)
PEAK = re.compile(r'^model_peak point (\d+) charge_fc (\S+) amplitude_v (\S+)$')


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.FitError(f'{name} is not set; the model bench runs under signoff')
    return value


def run_deck(name, folder, header, netlist):
    """Writes one block deck with signoff's models and cells, and runs it once."""
    with open(os.path.join(ROOT, 'benches', name + '.sp')) as handle:
        lines = handle.read().replace('$ROOT', ROOT).splitlines()
    deck = [lines[0], f'.include {header}', f'.include {netlist}'] + lines[1:]
    path = os.path.join(folder, name + '.sp')
    with open(path, 'w') as handle:
        handle.write('\n'.join(deck) + '\n')
    log = os.path.join(folder, name + '.log')
    with open(log, 'w') as output:
        # nested includes name $ROOT too, which ngspice reads from the environment
        status = subprocess.run(['ngspice', '-b', path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=1200,
                                env=dict(os.environ, ROOT=ROOT)).returncode
    with open(log) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines()
              if re.match(r'\s*(error|fatal)', line, re.IGNORECASE) or 'timestep too small' in line.lower()]
    if status != 0 or failed:
        raise fit.FitError(f'{name} failed (exit {status}): ' + (failed[0] if failed else f'see {log}'))
    return text


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def fit_corner(folder, header, netlist):
    # core with its bias from the bias block: pre_out / i_in, then the pair's saturation current and the lowest pre_out
    core_log = run_deck('model_core_ac', folder, header, netlist)
    pre_base = fit.read_op(core_log, ('pre_base_v',))['pre_base_v']
    ac = fit.read_columns(os.path.join(folder, 'model_core_ac.txt'), 3)
    core = fit.fit_transimpedance(ac[:, 0], complex_columns(ac, 1))

    run_deck('model_core_large', folder, header, netlist)
    large = fit.read_columns(os.path.join(folder, 'model_core_large.txt'), 2)
    time, level = large[:, 0], large[:, 1]
    recovery = (time > LARGE_CHARGE_TIME) & (time < OVERLOAD_TIME)
    iref = fit.pair_current(time[recovery], level[recovery], pre_base, core['rf'], core['cf'], core['loop_zero'])
    overload = time > OVERLOAD_TIME
    if not np.any(overload):
        raise fit.FitError('the large-signal run ends before its overload')
    pre_min = float(np.min(level[overload]))

    # shaper with its bias from the bias block: sh_out / pre_out
    shaper_log = run_deck('model_shaper', folder, header, netlist)
    sh_base = fit.read_op(shaper_log, ('sh_base_v',))['sh_base_v']
    response = fit.read_columns(os.path.join(folder, 'model_shaper.txt'), 6)
    shaper = fit.fit_shaper(response[:, 0], complex_columns(response, 4) / complex_columns(response, 1))

    # the whole channel, which the model is compared with
    run_deck('model_pulse', folder, header, netlist)
    pulse = fit.read_columns(os.path.join(folder, 'model_pulse.txt'), 4)
    measured = fit.pulse_figures(pulse[:, 0], pulse[:, 1], pulse[:, 3], CHARGE_TIME)

    return {
        'RF': core['rf'], 'CF': core['cf'], 'LOOP_ZERO': core['loop_zero'], 'TAU_PRE': core['tau_pre'],
        'IREF': iref, 'PRE_BASE': pre_base, 'PRE_MIN': pre_min,
        'SHAPER_GAIN': shaper['gain'], 'TAU_DIFF': shaper['tau_diff'], 'TAU_INT': shaper['tau_int'],
        'SHAPER_DELAY': shaper['delay'], 'SH_BASE': sh_base,
    }, measured, core['rms'], shaper['rms']


def run_model(folder, parameters, charge_fc):
    """Runs the model bench with the fitted parameters and reads its peaks."""
    output = icarus.run_bench('model_bench', folder, dict(parameters, CHARGE_FC=charge_fc))
    peaks = {}
    for line in output.splitlines():
        match = PEAK.match(line.strip())
        if match:
            peaks[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(peaks) != list(range(len(INL_CHARGES_FC) + 1)):
        raise fit.FitError('the model bench printed no peak for some of its points')
    return peaks


def main():
    folder = environment('SIGNOFF_DIR')
    header = environment('SIGNOFF_HEADER')
    netlist = environment('SIGNOFF_NETLIST')

    parameters, measured, core_rms, shaper_rms = fit_corner(folder, header, netlist)
    with open(os.path.join(folder, 'model_parameters.txt'), 'w') as handle:
        for name, value in parameters.items():
            handle.write(f'{name} {value:.9g}\n')

    charge_fc = measured['charge'] * 1e15
    peaks = run_model(folder, parameters, charge_fc)
    linearity = [peaks[index] for index in range(1, len(INL_CHARGES_FC) + 1)]
    if [charge for charge, _ in linearity] != list(INL_CHARGES_FC):
        raise fit.FitError('the model bench ran other charges than the linearity points')
    inl = fit.inl_percent([charge for charge, _ in linearity], [amplitude for _, amplitude in linearity])
    agreement = fit.agreement_percent(peaks[0][1], measured['amplitude'])

    print(f'inl_pct = {inl:.4g}')
    print(f'agree_pct = {agreement:.4g}')
    print(f'charge_fc = {charge_fc:.5g}')
    print(f'transistor_mv = {measured["amplitude"] * 1e3:.5g}')
    print(f'model_mv = {peaks[0][1] * 1e3:.5g}')
    print(f'rf_mohm = {parameters["RF"] / 1e6:.4g}')
    print(f'cf_pf = {parameters["CF"] * 1e12:.4g}')
    print(f'loop_zero_per_ms = {parameters["LOOP_ZERO"] / 1e3:.4g}')
    print(f'tau_pre_ns = {parameters["TAU_PRE"] * 1e9:.4g}')
    print(f'iref_na = {parameters["IREF"] * 1e9:.4g}')
    print(f'pre_min_v = {parameters["PRE_MIN"]:.4g}')
    print(f'shaper_gain = {abs(parameters["SHAPER_GAIN"]):.4g}')
    print(f'tau_diff_us = {parameters["TAU_DIFF"] * 1e6:.4g}')
    print(f'tau_int_us = {parameters["TAU_INT"] * 1e6:.4g}')
    print(f'shaper_delay_ns = {parameters["SHAPER_DELAY"] * 1e9:.4g}')
    print(f'core_fit_rms_pct = {core_rms * 100:.3g}')
    print(f'shaper_fit_rms_pct = {shaper_rms * 100:.3g}')


if __name__ == '__main__':
    try:
        main()
    except (fit.FitError, subprocess.SubprocessError, OSError) as error:
        print(f'model: {error}', file=sys.stderr)
        sys.exit(1)
