#!/usr/bin/env python3
import argparse
import math
import re
import sys

ROUTE_COUNT = re.compile(r'^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$', re.M)
VIOLATION = re.compile(r'^violation type: \S.*\n\s+srcs: .*\n\s+bbox = \(.*\) on Layer \S+\s*$', re.M)
WORST_SLACK = re.compile(r'^worst slack (max|min) (\S+)\s*$', re.M)
TIME_UNIT = re.compile(r'^\s*time 1(ns|ps)\s*$', re.M)
NS_PER_UNIT = {'ns': 1.0, 'ps': 1e-3}

# anything beyond a second is an unconstrained path, which OpenSTA reports as a huge slack
LONGEST_SLACK_NS = 1e9


class ReportError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Violations left after detailed routing.

    The router's DRC report holds one entry for each violation and is empty when
    none is left, so its count is only taken when the router's last summary agrees.
    """
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise ReportError('the route log holds no violation count of the detailed router')
    logged = int(counts[-1])

    entries = len(VIOLATION.findall(drc_report))
    if drc_report.count('violation type:') != entries:
        raise ReportError('the DRC report holds entries that are not understood')
    if not entries and drc_report.strip():
        raise ReportError('the DRC report holds text but no violation')
    if entries != logged:
        raise ReportError(f'the DRC report lists {entries} violations and the route log {logged}')
    return entries


def worst_slacks(report):
    """Worst setup and hold slack in ns from an OpenSTA session's report."""
    units = TIME_UNIT.findall(report)
    if len(units) != 1:
        raise ReportError('the timing report gives no single time unit (report_units)')
    scale = NS_PER_UNIT[units[0]]

    found = {}
    for side, text in WORST_SLACK.findall(report):
        if side in found:
            raise ReportError(f'the timing report gives two worst {side} slacks')
        try:
            value = float(text) * scale
        except ValueError:
            raise ReportError(f'unreadable worst {side} slack {text!r}') from None
        if not math.isfinite(value) or abs(value) >= LONGEST_SLACK_NS:
            raise ReportError(f'worst {side} slack {text} means that no path was timed')
        found[side] = value

    for side in ('max', 'min'):
        if side not in found:
            raise ReportError(f'the timing report gives no worst {side} slack')
    return found['max'], found['min']


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f'cannot read {path}: {error.strerror}') from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--drc-report', required=True)
    parser.add_argument('--route-log', required=True)
    parser.add_argument('timing_reports', nargs='+')
    arguments = parser.parse_args()

    try:
        violations = route_violations(read(arguments.drc_report), read(arguments.route_log))
        slacks = []
        for path in arguments.timing_reports:
            try:
                slacks.append(worst_slacks(read(path)))
            except ReportError as error:
                raise ReportError(f'{path}: {error}') from None
    except ReportError as error:
        print(f'flow: {error}', file=sys.stderr)
        return 1

    print(f'route_violations = {violations}')
    print(f'setup_slack_ns = {min(setup for setup, _ in slacks):.4f}')
    print(f'hold_slack_ns = {min(hold for _, hold in slacks):.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
