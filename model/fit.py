"""Parameters of the channel model from block runs, and the figures read from the model."""
import math
import os
import re

import numpy as np


class FitError(Exception):
    pass


def read_columns(path, count):
    """Reads an ngspice wrdata file with exactly count columns of finite numbers."""
    if not os.path.isfile(path):
        raise FitError(f'{path}: no such file')
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise FitError(f'{path}:{number}: {len(fields)} columns, {count} expected')
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f'{path}:{number}: not a number: {line.strip()}') from None
            rows.append(values)
    if len(rows) < 10:
        raise FitError(f'{path}: {len(rows)} rows, too few to fit')
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f'{path}: values that are not finite')
    return data


OP_LINE = re.compile(r'^model_op (\w+) = ([-+0-9.eE]+)\s*$')


def read_op(text, names):
    """Reads 'model_op NAME = VALUE' lines from a run log; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FitError(f'{match.group(1)} printed twice')
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError('operating point without ' + ', '.join(missing))
    return found


def levenberg_marquardt(residual, start, iterations=200):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    point = np.asarray(start, dtype=float)
    error = residual(point)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, point.size))
        for index in range(point.size):
            delta = 1e-7 * max(abs(point[index]), 1e-3)
            shifted = point.copy()
            shifted[index] += delta
            jacobian[:, index] = (residual(shifted) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping * 0.3, 1e-12)
                break
            damping *= 10
        if not improved:
            break
    return point, math.sqrt(cost / error.size)


def relative_error(model, measured):
    ratio = model / measured - 1
    return np.concatenate([ratio.real, ratio.imag])


# preamplifier with its resistance circuit and leakage loop: V/I = -s Rf / (s^2 Cf Rf + s + gm2/Cp),
# followed by the closed-loop pole of the preamplifier
def transimpedance(freq, rf, cf, loop_zero, tau_pre):
    s = 2j * np.pi * np.asarray(freq)
    return -s * rf / (s * s * cf * rf + s + loop_zero) / (1 + s * tau_pre)


def fit_transimpedance(freq, z, low=100.0, high=2e6):
    """Rf, Cf (with the loop-gain error), gm2/Cp and the closed-loop pole from pre_out / i_in."""
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 20:
        raise FitError('too few transimpedance points in the fit band')
    freq, z = freq[band], z[band]

    # -1/Z = s Cf + 1/Rf + (gm2/Cp) / (s Rf), linear without the pole
    omega = 2 * np.pi * freq
    admittance = -1 / z
    if np.median(admittance.real) <= 0:
        raise FitError('the transimpedance does not invert as a charge amplifier does')
    rf = 1 / np.median(admittance.real)
    columns = np.column_stack([omega, -1 / omega])
    (cf, zero_over_rf), *_ = np.linalg.lstsq(columns, admittance.imag, rcond=None)
    if cf <= 0 or zero_over_rf <= 0:
        raise FitError('the transimpedance has no capacitive band and no leakage-loop zero')
    start = np.log([rf, cf, zero_over_rf * rf, 30e-9])

    def residual(point):
        return relative_error(transimpedance(freq, *np.exp(point)), z)

    point, rms = levenberg_marquardt(residual, start)
    if rms > 0.05:
        raise FitError(f'transimpedance fit misses by {rms:.1%} rms')
    rf, cf, loop_zero, tau_pre = np.exp(point)
    return {'rf': rf, 'cf': cf, 'loop_zero': loop_zero, 'tau_pre': tau_pre, 'rms': rms}


# shaper: CR and RC sections with the amplifier's delay
def shaper_response(freq, gain, tau_diff, tau_int, delay):
    s = 2j * np.pi * np.asarray(freq)
    return gain * s * tau_diff / ((1 + s * tau_diff) * (1 + s * tau_int)) * np.exp(-s * delay)


def fit_shaper(freq, h, low=1e3, high=5e6):
    """Gain, the two time constants and the delay from sh_out / pre_out."""
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 20:
        raise FitError('too few shaper points in the fit band')
    freq, h = freq[band], h[band]

    top = np.argmax(np.abs(h))
    tau = 1 / (2 * np.pi * freq[top])
    gain = 2 * np.abs(h[top]) * np.sign(h[top].real)
    start = np.array([gain, math.log(tau), math.log(tau), 20e-9 / tau])

    def unpack(point):
        return point[0], math.exp(point[1]), math.exp(point[2]), point[3] * tau

    # errors against the peak response, so that the fit follows the band that the pulse uses
    scale = np.abs(h[top])

    def residual(point):
        error = (shaper_response(freq, *unpack(point)) - h) / scale
        return np.concatenate([error.real, error.imag])

    point, rms = levenberg_marquardt(residual, start)
    if rms > 0.05:
        raise FitError(f'shaper fit misses by {rms:.1%} of its peak rms')
    gain, tau_diff, tau_int, delay = unpack(point)
    if delay < 0:
        raise FitError(f'shaper fit gives a negative delay of {delay * 1e9:.1f} ns')
    return {'gain': gain, 'tau_diff': tau_diff, 'tau_int': tau_int, 'delay': delay, 'rms': rms}


def pair_current(time, pre_out, base, rf, cf, loop_zero, near=0.07, far=0.13, rounds=100):
    """Saturation current of the sensing pair from the recovery after a large charge.

    Along the recovery Cf dv/dt = iref (exp(u) - 2 s(x)), with x = (v - base)/(n UT), n UT = Rf iref/2,
    s the logistic function, and du/dt = (gm2/Cp)(1 - 2 s(x)) for the normalised M8 gate u.
    Both sides are read from the measured waveform, and n UT is refined with the result.
    """
    time = np.asarray(time)
    pre_out = np.asarray(pre_out)
    drop = base - pre_out
    deep = np.flatnonzero(drop > far)
    if deep.size == 0:
        raise FitError(f'pre_out never falls {far * 1e3:.0f} mV below its baseline')
    start = deep[0]
    after = np.flatnonzero((np.arange(drop.size) > deep[-1]) & (drop < near))
    if after.size == 0:
        raise FitError(f'pre_out does not recover to {near * 1e3:.0f} mV below its baseline')
    stop = after[0]
    window = np.arange(start, stop + 1)
    window = window[(drop[window] > near) & (drop[window] < far)]
    if window.size < 20:
        raise FitError('too few samples on the recovery')

    iref = 1e-9
    for _ in range(rounds):
        last = iref
        nut = rf * iref / 2
        logistic = 1 / (1 + np.exp(-(pre_out[start:stop + 1] - base) / nut))
        rate = loop_zero * (1 - 2 * logistic)
        gate = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time[start:stop + 1]))])
        slope = np.gradient(pre_out[start:stop + 1], time[start:stop + 1])
        inside = window - start
        drive = np.exp(gate[inside]) - 2 * logistic[inside]
        current = cf * slope[inside]
        iref = float(drive @ current / (drive @ drive))
        if not iref > 0:
            raise FitError('pre_out does not recover toward its baseline')
        if abs(iref / last - 1) < 1e-6:
            return iref
    raise FitError('the pair current does not converge')


def pulse_figures(time, sh_out, current, charge_time, before=5e-6, after=2e-6, span=20e-6):
    """Baseline, peak amplitude and injected charge of one pulse at sh_out."""
    time = np.asarray(time)
    sh_out = np.asarray(sh_out)
    current = np.asarray(current)
    quiet = (time > charge_time - before) & (time < charge_time - 0.1e-6)
    pulse = (time > charge_time) & (time < charge_time + span)
    if np.count_nonzero(quiet) < 5 or np.count_nonzero(pulse) < 20:
        raise FitError('the waveform does not cover the baseline and the pulse')
    baseline = float(np.mean(sh_out[quiet]))
    top = np.flatnonzero(pulse)[np.argmax(sh_out[pulse])]
    amplitude = float(sh_out[top] - baseline)
    if top in (np.flatnonzero(pulse)[0], np.flatnonzero(pulse)[-1]):
        raise FitError('the pulse has no peak inside its window')

    # parabola through the highest sample and its neighbours
    t0, t1, t2 = time[top - 1:top + 2]
    v0, v1, v2 = sh_out[top - 1:top + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a < 0:
        vertex = -b / (2 * a)
        if t0 <= vertex <= t2:
            c = v1 - a * t1 * t1 - b * t1
            amplitude = float(a * vertex * vertex + b * vertex + c - baseline)

    edge = (time >= charge_time - 0.1e-6) & (time <= charge_time + after)
    charge = float(np.trapezoid(current[edge], time[edge]))
    if amplitude <= 0 or charge <= 0:
        raise FitError('no positive pulse for a positive charge')
    return {'baseline': baseline, 'amplitude': amplitude, 'peak_time': float(time[top] - charge_time),
            'charge': charge}


def inl_percent(charges, amplitudes):
    """Largest deviation from the least-squares line, over the amplitude at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.size < 3 or charges.size != amplitudes.size:
        raise FitError('INL needs three or more charges, each with its amplitude')
    slope, offset = np.polyfit(charges, amplitudes, 1)
    deviation = amplitudes - (slope * charges + offset)
    full_scale = amplitudes[np.argmax(charges)]
    if full_scale <= 0:
        raise FitError('no positive amplitude at the largest charge')
    return float(np.max(np.abs(deviation)) / full_scale * 100)


def agreement_percent(model, transistors):
    if transistors <= 0:
        raise FitError('no transistor amplitude to compare with')
    return abs(model - transistors) / transistors * 100
