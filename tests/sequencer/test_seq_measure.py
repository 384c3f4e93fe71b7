#!/usr/bin/env python3

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "seq_cosim.sp"
FIGURES = ("first_strobe_us", "period_us", "high_us", "strobes", "leak_en_max_v")


def control_block():
    match = re.search(r"^\.control\n.*?^\.endc\n", BENCH.read_text(), re.S | re.M)
    if not match:
        sys.exit(f"no control block in {BENCH}")
    return match.group(0)


def pulses(start_us, period_us, high_us, count, initial=0.0):
    points = [(0.0, initial)]
    if initial:
        points += [(0.5, initial), (0.501, 0.0)]
    for index in range(count):
        rise = start_us + index * period_us
        fall = rise + high_us
        points += [(rise, 0.0), (rise + 0.001, 1.8), (fall, 1.8), (fall + 0.001, 0.0)]
    return " ".join(f"{time:.3f}u {level:g}" for time, level in points)


# the bench's own control block, on PWL waveforms
def run(strobe, reset="0 0 2u 0 2.001u 1.8", leak="0 0"):
    deck = (
        "measurement test of seq_cosim\n"
        ".param vdd=1.8\n"
        ".csparam half = {vdd/2}\n"
        f"vreset rst_a 0 pwl({reset})\n"
        f"vstrobe strobe 0 pwl({strobe})\n"
        f"vleak leak_en 0 pwl({leak})\n"
        f"{control_block()}"
        ".end\n"
    )
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work, "case.sp")
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    return figures


passed = 0
failed = 0


def check(condition, what):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


def check_figures(name, figures, expected):
    check(set(figures) == set(FIGURES), f"{name}: printed {sorted(figures)}")
    for key, value in expected.items():
        got = figures.get(key)
        check(got is not None and abs(got - value) <= 1e-3 * max(abs(value), 1.0),
              f"{name}: {key} = {got}, expected {value}")


# unequal high and low times, so a swapped edge or a halved period shows
check_figures("three pulses", run(pulses(5, 7, 3, 3)),
              {"first_strobe_us": 3, "period_us": 7, "high_us": 3, "strobes": 3,
               "leak_en_max_v": 0})
check_figures("five pulses, leak_en high",
              run(pulses(40, 20, 4, 5), leak="0 0 30u 0 30.001u 1.8"),
              {"first_strobe_us": 38, "period_us": 20, "high_us": 4, "strobes": 5,
               "leak_en_max_v": 1.8})

# inputs that must print nothing
check(run(pulses(5, 7, 3, 3, initial=1.8)) == {}, "strobe starting high is refused")
check(run(pulses(5, 7, 3, 3), leak="0 1.8 1u 1.8 1.001u 0") == {},
      "leak_en starting high is refused")
check(run(pulses(5, 7, 3, 1)) == {}, "a single strobe is refused")
check(run("0 0") == {}, "no strobe is refused")
check(run(pulses(5, 7, 3, 3), reset="0 0") == {}, "no rst_n edge is refused")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
