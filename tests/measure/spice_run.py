import os
import re
import subprocess
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
FIGURE = re.compile(r'^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$')


def run_deck(circuit, snippet, extra=''):
    """Runs a circuit with one of the benches' measurement snippets in plain ngspice.

    Returns the figures echoed as 'name = number' and whether ngspice reported an error.
    """
    include = os.path.join(ROOT, 'benches', 'measure', snippet)
    deck = ('measurement test\n' + circuit + '\n.control\nset num_threads=1\n' + extra +
            '.endc\n.include ' + include + '\n.end\n')
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, 'test.sp')
        with open(path, 'w') as handle:
            handle.write(deck)
        result = subprocess.run(['ngspice', '-b', path], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = result.returncode != 0 or 'Error' in result.stdout + result.stderr
    return figures, failed
