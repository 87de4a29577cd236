#!/usr/bin/env python3
"""Per-bit ripple delay of hapra_mafa_1 with fingers added by editing its extracted netlist.

usage: python3 doc/probes/ripple_fingers.py N_AB,N_CI,P_AB,P_CI,N_CO,P_CO[,WIRE] ...
Each argument gives the fingers of MN0/MN1, MN2, MP0/MP1, MP2 and of the CO inverter's nmos and
pmos (the S inverter always takes two), and the factor on the wire capacitance of CI, CON and CO
(1.25 when left out). Runs in build/probes/ripple_fingers and prints the ratio to the kit-gate
adder at tt and ss, both CI edges, the slower propagate state of each.
"""
import os
import re
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
extracted = os.path.join(root, 'build', 'extracted')
models = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'ngspice')
folder = os.path.join(root, 'build', 'probes', 'ripple_fingers')
kit_adder = """.subckt kitfa CO S A B CI VDD VSS
x1 p A B VDD VSS sg13g2_xor2_1
x2 S p CI VDD VSS sg13g2_xor2_1
x3 g A B VDD VSS sg13g2_and2_1
x4 CO CI p g VDD VSS sg13g2_a21o_1
.ends"""


def edited(counts, wire, name):
    n_ab, n_ci, p_ab, p_ci, n_co, p_co = counts
    fingers = {
        ('n', frozenset(('n1', 'VSS')), 'A'): n_ab, ('n', frozenset(('n1', 'VSS')), 'B'): n_ab,
        ('n', frozenset(('n1', 'con')), 'CI'): n_ci,
        ('p', frozenset(('p1', 'VDD')), 'A'): p_ab, ('p', frozenset(('p1', 'VDD')), 'B'): p_ab,
        ('p', frozenset(('p1', 'con')), 'CI'): p_ci,
        ('n', frozenset(('CO', 'VSS')), 'con'): n_co, ('p', frozenset(('CO', 'VDD')), 'con'): p_co,
        ('n', frozenset(('S', 'VSS')), 'sn'): 2, ('p', frozenset(('S', 'VDD')), 'sn'): 2,
    }
    lines = []
    with open(os.path.join(extracted, 'hapra_mafa_1.spice')) as netlist:
        for line in netlist.read().splitlines():
            if line.startswith('.subckt'):
                line = line.replace('hapra_mafa_1', name)
            device = re.match(r'^(X\d+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_(n|p)mos) (.*)$', line)
            wire_cap = re.match(r'^(Cw\d+) (\S+) (\S+) (\S+)$', line)
            if device:
                label, drain, gate, source, bulk, model, kind, rest = device.groups()
                count = fingers.get((kind, frozenset((drain, source)), gate), 1)
                lines.append(line)
                lines += [f'{label}f{i} {drain} {gate} {source} {bulk} {model} {rest}' for i in range(count - 1)]
            elif wire_cap:
                label, a, b, value = wire_cap.groups()
                value = float(value) * (wire if {a, b} & {'CI', 'con', 'CO'} else 1.0)
                lines.append(f'{label} {a} {b} {value:g}')
            else:
                lines.append(line)
    return '\n'.join(lines) + '\n'


def deck(name, corner, vdd, temp):
    lines = [f'* ripple probe of {name} at {corner}, written by doc/probes/ripple_fingers.py',
             f'.lib {models}/models/cornerMOSlv.lib mos_{corner}', f'.include {name}.spice']
    lines += [f'.include {extracted}/{kit}.spice' for kit in ('sg13g2_a21o_1', 'sg13g2_xor2_1', 'sg13g2_and2_1')]
    lines += [f'.temp {temp}', f'vdd VDD 0 {vdd}', kit_adder]
    rise, fall, ramp = 1e-9, 3e-9, 50e-12
    lines.append(f'vci ci0 0 pwl(0 0 {rise} 0 {rise + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)')
    measures = []
    for tag, master in (('c', name), ('k', 'kitfa')):
        for a, b in ((1, 0), (0, 1)):
            chain = f'{tag}{a}{b}'
            lines.append(f'va{chain} a{chain} 0 {vdd * a}\nvb{chain} b{chain} 0 {vdd * b}')
            previous = 'ci0'
            for index in range(1, 6):
                lines.append(f'x{chain}_{index} co{chain}_{index} s{chain}_{index} a{chain} b{chain} {previous} VDD 0 {master}')
                lines.append(f'cs{chain}_{index} s{chain}_{index} 0 3f')
                previous = f'co{chain}_{index}'
            for start, edge in ((rise, 'rise'), (fall, 'fall')):
                measures.append(f'meas tran d{chain}{edge} trig v(co{chain}_2) val={vdd / 2} {edge}=1 td={start} '
                                f'targ v(co{chain}_3) val={vdd / 2} {edge}=1 td={start}')
    lines.append('.control\ntran 1p 5e-9\n' + '\n'.join(measures) + '\nquit\n.endc\n.end')
    return '\n'.join(lines) + '\n'


def main(arguments):
    if not arguments:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, '.spiceinit'), 'w') as init:
        init.write('set num_threads=1\n')
        for model in ('psp103', 'psp103_nqs', 'r3_cmc', 'mosvar'):
            init.write(f'osdi {models}/osdi/{model}.osdi\n')
    for argument in arguments:
        values = [float(word) for word in argument.split(',')]
        counts, wire = [int(value) for value in values[:6]], values[6] if len(values) > 6 else 1.25
        name = 'probe_' + ''.join(str(count) for count in counts)
        with open(os.path.join(folder, name + '.spice'), 'w') as netlist:
            netlist.write(edited(counts, wire, name))
        for corner, vdd, temp in (('tt', 1.2, 25), ('ss', 1.08, 125)):
            path = os.path.join(folder, f'{name}_{corner}.sp')
            with open(path, 'w') as out:
                out.write(deck(name, corner, vdd, temp))
            run = subprocess.run(['ngspice', '-b', path], cwd=folder, capture_output=True, text=True)
            found = {m.group(1): float(m.group(2)) for m in re.finditer(r'^(d\w+)\s*=\s*(\S+)', run.stdout, re.M)}
            if run.returncode or len(found) != 8:
                print(f'{argument} {corner}: ngspice failed or measured {len(found)} of 8 delays', file=sys.stderr)
                return 1
            words = []
            for edge in ('rise', 'fall'):
                cell = max(found[f'dc10{edge}'], found[f'dc01{edge}'])
                kit = max(found[f'dk10{edge}'], found[f'dk01{edge}'])
                words.append(f'{edge} {cell * 1e12:.1f} / {kit * 1e12:.1f} ps = {cell / kit:.3f}')
            print(argument, corner, ', '.join(words), flush=True)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
