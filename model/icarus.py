"""Runs a bench of the channel model in Icarus with a set of fitted parameters."""
import os
import subprocess

from model.fit import FitError

MODEL = os.path.dirname(os.path.abspath(__file__))


def read_parameters(path):
    """Reads the 'NAME value' lines that the model bench writes into its run folder."""
    if not os.path.isfile(path):
        raise FitError(f'{path}: no such file')
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                name, value = fields
                parameters[name] = float(value)
            except ValueError:
                raise FitError(f'{path}:{number}: not a parameter line: {line.strip()}') from None
    if not parameters:
        raise FitError(f'{path}: no parameters')
    return parameters


def run_bench(top, folder, parameters, timeout=600):
    """Compiles model/TOP.sv with the model, overriding its parameters, and returns what it printed."""
    binary = os.path.join(folder, top + '.vvp')
    overrides = [f'-P{top}.{name}={value:.9g}' for name, value in parameters.items()]
    sources = [os.path.join(MODEL, top + '.sv'), os.path.join(MODEL, 'channel_model.sv')]
    compiled = subprocess.run(['iverilog', '-g2012', '-Wall', '-I', MODEL, '-o', binary] + overrides + sources,
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise FitError(f'{top} does not compile: {compiled.stderr.strip()}')
    result = subprocess.run(['vvp', '-n', binary], capture_output=True, text=True, timeout=timeout)
    with open(os.path.join(folder, top + '.log'), 'w') as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f'{top} failed in Icarus (exit {result.returncode})')
    return result.stdout
