"""Single-diffusion orderings of hapra_ama1_1 and their widths.

usage: python3 doc/probes/ama1_orders.py [--break], from the project's root

Every gate column holds an nmos and a pmos of the same input, except at most one CI nmos
alone (MN10 has no pmos partner) and one B pmos alone (the carry has one pmos more than
nmos). A node is contacted unless it is a net of two devices with both of them beside it, and the
width counts 0.07 um of diffusion past each end contact, as gen/paint.tcl draws it. With
--break, the diffusion may also be broken once, with 0.21 um of Activ space.
"""

import subprocess
import sys
from collections import Counter

INTERNAL = {"n1", "n3", "n4", "n5", "p1", "p2"}
SUPPLIES = {"VDD", "VSS"}
GATE = 0.13
CONTACT = 0.16
CONTACT_GATE = 0.11
GATE_SPACE = 0.18
END = 0.07
ACTIV_SPACE = 0.21
BREAK = "break"


def devices():
    script = "source cells/topology.tcl; puts $devices(hapra_ama1_1)"
    words = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout.split()
    rows = [words[i:i + 8] for i in range(0, len(words), 8)]
    nmos = [(name, gate, drain, source) for name, kind, drain, gate, source, *_ in rows if kind.endswith("nmos")]
    pmos = [(name, gate, drain, source) for name, kind, drain, gate, source, *_ in rows if kind.endswith("pmos")]
    return nmos, pmos


def turns(device):
    name, gate, drain, source = device
    yield name, gate, drain, source
    yield name, gate, source, drain


def orderings(nmos, pmos, breaks):
    found = []

    def walk(columns, used_n, used_p, lone_n, lone_p, breaks):
        if len(used_n) == len(nmos) and len(used_p) == len(pmos):
            found.append(list(columns))
            return
        if breaks and columns and columns[-1] != BREAK:
            columns.append(BREAK)
            walk(columns, used_n, used_p, lone_n, lone_p, breaks - 1)
            columns.pop()
        last = columns[-1] if columns and columns[-1] != BREAK else (None, None)
        n_right = last[0][3] if last[0] else None
        p_right = last[1][3] if last[1] else None
        for i, device in enumerate(nmos):
            if i in used_n:
                continue
            for n in turns(device):
                if n_right is not None and n[2] != n_right:
                    continue
                for j, other in enumerate(pmos):
                    if j in used_p or other[1] != n[1]:
                        continue
                    for p in turns(other):
                        if p_right is not None and p[2] != p_right:
                            continue
                        columns.append((n, p))
                        walk(columns, used_n | {i}, used_p | {j}, lone_n, lone_p, breaks)
                        columns.pop()
                if not lone_n and n[1] == "CI":
                    columns.append((n, None))
                    walk(columns, used_n | {i}, used_p, True, lone_p, breaks)
                    columns.pop()
        if not lone_p:
            for j, other in enumerate(pmos):
                if j in used_p or other[1] != "B":
                    continue
                for p in turns(other):
                    if p_right is not None and p[2] != p_right:
                        continue
                    columns.append((None, p))
                    walk(columns, used_n, used_p | {j}, lone_n, True, breaks)
                    columns.pop()

    walk([], frozenset(), frozenset(), False, False, breaks)
    return found


def width(columns):
    if BREAK in columns:
        at = columns.index(BREAK)
        return round(width(columns[:at]) + ACTIV_SPACE + width(columns[at + 1:]), 3)
    count = len(columns)
    total = 2 * END + GATE * count
    for node in range(count + 1):
        contacted = False
        for side in (0, 1):
            left = columns[node - 1][side] if node > 0 else None
            right = columns[node][side] if node < count else None
            net = (left[3] if left else None) or (right[2] if right else None)
            if net is not None and (net not in INTERNAL or not (left and right)):
                contacted = True
        if contacted:
            total += CONTACT + CONTACT_GATE * (2 if 0 < node < count else 1)
        else:
            total += GATE_SPACE
    return round(total, 3)


def main():
    nmos, pmos = devices()
    seen = set()
    widths = Counter()
    breaks = 1 if sys.argv[1:] == ["--break"] else 0
    if sys.argv[1:] not in ([], ["--break"]):
        sys.exit("usage: python3 doc/probes/ama1_orders.py [--break]")
    for columns in orderings(nmos, pmos, breaks):
        key = tuple(column if column == BREAK else (column[0][1:] if column[0] else None, column[1][1:] if column[1] else None)
                    for column in columns)
        mirror = tuple(column if column == BREAK else (column[0][:1] + column[0][:0:-1] if column[0] else None,
                                                       column[1][:1] + column[1][:0:-1] if column[1] else None)
                       for column in key[::-1])
        if mirror in seen:
            continue
        seen.add(key)
        widths[width(columns)] += 1
    for value, count in sorted(widths.items()):
        print(f"{count} orderings of {value:.2f} um")


if __name__ == "__main__":
    main()
