"""Prints each device's share of the channel's output noise power from a noise summary.

The noise bench writes the integrated contributions (ngspice 'print all' of the noise2 plot)
to noise_totals.txt in its run folder. The shares are printed as text, not as figures.
"""
import os
import re
import sys

ENTRY = re.compile(r'^\s*onoise_total([._]\S+)\s*=\s*([-+0-9.eE]+)\s*$')
PREAMP = 'xch.xcore.xpre.'
PREAMP_GROUPS = (('input pair', ('xma', 'xmr')),
                 ('folding sinks', ('xmna', 'xmnb') + tuple(f'{name}{unit}' for name in ('xra', 'xrb')
                                                            for unit in range(1, 8))),
                 ('NMOS cascodes', ('xmca', 'xmcb')),
                 ('PMOS loads and cascodes', ('xmla', 'xmlb', 'xmlca', 'xmlcb')),
                 ('vin_ref filter', ('xmpr1', 'xmpr2', 'xmrp', 'xmpg1', 'xmpg2', 'xmqt1', 'xmqt2', 'xmqa', 'xmqb',
                                     'xmph1', 'xmph2', 'xmnh', 'xmnt', 'xmcp', 'xmcr', 'xmsw',
                                     'xmf1', 'xmf2', 'xmf3', 'xmf4')))
RESCIRC = 'xch.xcore.xrc.'
RESCIRC_GROUPS = (('start-up and settling aid', ('xmsu', 'xmas', 'xmad', 'xmap', 'xmak', 'xmal', 'xman')),)
BLOCKS = (('bias block', 'xch.xbias.'),
          ('shaper', 'xch.xsh.'),
          ('resistance circuit', RESCIRC),
          ('preamplifier bias and tail', PREAMP),
          ('drawn core, devices renumbered by extraction', 'xch.xcore.'))


def device_name(key):
    """Names the device of one entry of the summary, or None for a single noise generator."""
    if key.startswith('.m.'):
        path, _, model = key[3:].rpartition('.msky130')
        return path if path and '.' not in model else None
    if key.startswith('_r.'):
        path, _, element = key[3:].rpartition('.')
        return path if element in ('rbody', 'rhead') else None
    name = key[1:]
    if name.endswith('_thermal') or name.endswith('_1overf') or not name:
        return None
    return name


def shares(lines):
    contributions = {}
    for line in lines:
        match = ENTRY.match(line)
        if not match:
            continue
        name = device_name(match.group(1))
        if name is not None:
            contributions[name] = contributions.get(name, 0.0) + float(match.group(2)) ** 2
    total = sum(contributions.values())
    if not contributions or total <= 0:
        raise ValueError('no device contributions in the noise summary')
    return {name: 100.0 * power / total for name, power in contributions.items()}


def group_of(name):
    """Names the group of one device: the core's own groups by exact name, the blocks by path."""
    for path, groups in ((PREAMP, PREAMP_GROUPS), (RESCIRC, RESCIRC_GROUPS)):
        if name.startswith(path):
            device = name[len(path):]
            for group, devices in groups:
                if device in devices:
                    return group
    for group, prefix in BLOCKS:
        if name.startswith(prefix):
            return group
    return 'other devices'


def group_shares(device_shares):
    result = {}
    for name, share in device_shares.items():
        group = group_of(name)
        result[group] = result.get(group, 0.0) + share
    return result


def main():
    path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'noise_totals.txt')
    with open(path) as handle:
        device_shares = shares(handle.readlines())
    for name, share in sorted(device_shares.items(), key=lambda item: -item[1])[:15]:
        print(f'noise share: {name} {share:.1f} %')
    for group, share in sorted(group_shares(device_shares).items(), key=lambda item: -item[1]):
        print(f'noise share, {group}: {share:.1f} %')


if __name__ == '__main__':
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f'noise_shares: {error}')
