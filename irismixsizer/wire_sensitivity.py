"""Sensitivity of gain and DSB NF to wire resistance at the pair transistors' terminals.

Magic leaves the wires to an npn13G2 without resistance, so the extracted netlist of a signoff run
is rewritten with a series resistor at one terminal of every pair unit, either one resistor for each
unit or one for each net shared by all its units, and the noise bench is run on it.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from irismixsizer.crosscheck import CrosscheckError, printed

TERMINALS = {'c': 0, 'b': 1, 'e': 2}
PAIR_BASES = {'loa', 'lob', 'rfp', 'rfn'}
MODES = ('unit', 'common')
INSTANCE = re.compile(r'^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(npn13g2\b.*)$', re.IGNORECASE)
FIGURES = ('nf_dsb_db', 'signal_gain_db')


class SensitivityError(Exception):
    pass


def parse_case(text):
    if text == 'ref':
        return None
    parts = text.split(':')
    if len(parts) != 3 or parts[0] not in TERMINALS or parts[2] not in MODES:
        raise SensitivityError(f'case {text!r}: expected ref or TERMINAL:OHMS:MODE with TERMINAL one of c, b, e '
                               f'and MODE unit or common')
    try:
        ohms = float(parts[1])
    except ValueError:
        raise SensitivityError(f'case {text!r}: {parts[1]!r} is not a resistance') from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise SensitivityError(f'case {text!r}: the resistance must be positive and finite')
    return parts[0], ohms, parts[2]


def rewrite(netlist, terminal, ohms, mode):
    """the netlist with R at the given terminal of every pair unit (an npn13G2 whose base is a pair input)"""
    index = TERMINALS[terminal]
    lines, units, shared, inside = [], 0, [], False
    for line in netlist.splitlines():
        lower = line.strip().lower()
        if lower.startswith('.subckt'):
            inside = True
        match = INSTANCE.match(line)
        if inside and match and match.group(3).lower() in PAIR_BASES:
            nodes = list(match.group(2, 3, 4))
            net = nodes[index]
            nodes[index] = f'{net}_wire{units}' if mode == 'unit' else f'{net}_wire'
            lines.append(f'{match.group(1)} {" ".join(nodes)} {match.group(5)} {match.group(6)}')
            if mode == 'unit':
                lines.append(f'Rsensitivity{units} {net} {nodes[index]} {ohms:g}')
            elif net not in shared:
                shared.append(net)
            units += 1
            continue
        if inside and lower.startswith('.ends'):
            lines.extend(f'Rsensitivity_{net} {net} {net}_wire {ohms:g}' for net in shared)
            inside = False
        lines.append(line)
    if units == 0:
        raise SensitivityError('the netlist has no npn13G2 unit with its base on LOA, LOB, RFP or RFN')
    return '\n'.join(lines) + '\n', units


def read_figures(path):
    try:
        return printed(path, FIGURES)
    except CrosscheckError as error:
        raise SensitivityError(str(error)) from None


def run_case(name, netlist, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / 'cells.spice'
    cells.write_text(netlist)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, '-m', 'irismixsizer.noise_engine', 'bench'], env=environment,
                          capture_output=True, text=True)
    (folder / 'bench.txt').write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ['no message'])[-1]
        raise SensitivityError(f'case {name}: the noise bench failed: {last}')
    return read_figures(folder / 'bench.txt')


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m irismixsizer.wire_sensitivity',
                                     description='gain and DSB NF with wire resistance at the pair terminals')
    parser.add_argument('--run', default='build/signoff/bhmix', type=Path, help='a signoff run folder')
    parser.add_argument('--corner', default='slow')
    parser.add_argument('--out', default='build/wire_sensitivity', type=Path)
    parser.add_argument('--jobs', default=1, type=int, help='cases run at once, two ngspice workers each')
    parser.add_argument('cases', nargs='+', help='ref, or TERMINAL:OHMS:MODE such as b:2:common or e:14:unit')
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise SensitivityError('--jobs must be at least 1')
        cases = {text: parse_case(text) for text in args.cases}
        if 'ref' not in cases:
            raise SensitivityError('the cases must include ref, against which the others are read')
        source = args.run / 'spec' / 'noise' / args.corner
        header, cells = source / 'header.spice', source / 'cells.spice'
        for path in (header, cells):
            if not path.is_file():
                raise SensitivityError(f'{path} is missing: run signoff on the design first')
        netlist = cells.read_text()
        prepared = {}
        for text, case in cases.items():
            prepared[text] = (netlist, 0) if case is None else rewrite(netlist, *case)
        folders = {text: args.out / re.sub(r'[^\w.]+', '_', text) for text in cases}
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {text: pool.submit(run_case, text, prepared[text][0], header.resolve(), folders[text])
                       for text in cases}
            results = {text: future.result() for text, future in futures.items()}
    except SensitivityError as error:
        print(f'irismixsizer.wire_sensitivity: {error}', file=sys.stderr)
        return 1
    reference = results['ref']
    print(f'# {args.corner}, extracted netlist of {args.run}')
    print('| case | units | nf_dsb_db | change | signal_gain_db | change |')
    print('|---|---|---|---|---|---|')
    for text, figures in results.items():
        print(f'| {text} | {prepared[text][1]} | {figures["nf_dsb_db"]:.4f} | '
              f'{figures["nf_dsb_db"] - reference["nf_dsb_db"]:+.4f} | {figures["signal_gain_db"]:.4f} | '
              f'{figures["signal_gain_db"] - reference["signal_gain_db"]:+.4f} |')
    return 0


if __name__ == '__main__':
    sys.exit(main())
