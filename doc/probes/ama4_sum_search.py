import itertools

# mirror sum stage: name, type, drain, gate, source
DEVICES = (
    ("MN5", "n", "n3", "A", "VSS"), ("MN6", "n", "n3", "B", "VSS"), ("MN7", "n", "n3", "CI", "VSS"),
    ("MN8", "n", "SN", "CON", "n3"), ("MN9", "n", "SN", "B", "n4"), ("MN10", "n", "n4", "CI", "n5"),
    ("MN11", "n", "n5", "A", "VSS"),
    ("MP5", "p", "p3", "A", "VDD"), ("MP6", "p", "p3", "B", "VDD"), ("MP7", "p", "p3", "CI", "VDD"),
    ("MP8", "p", "SN", "CON", "p3"), ("MP9", "p", "SN", "B", "p4"), ("MP10", "p", "p4", "CI", "p5"),
    ("MP11", "p", "p5", "A", "VDD"),
)

# S of approximation 4 in rows A B CI = 000 to 111, with CON = !A
S4 = (0, 1, 0, 1, 0, 0, 0, 1)


def reached(edges, start):
    found = {start}
    grown = True
    while grown:
        grown = False
        for a, b in edges:
            for x, y in ((a, b), (b, a)):
                if x in found and y not in found:
                    found.add(y)
                    grown = True
    return found


def drives_sn(removed, modes):
    merged = {}

    def net(name):
        while merged.get(name, name) != name:
            name = merged[name]
        return name

    kept = []
    for index, device in enumerate(DEVICES):
        if index not in removed:
            kept.append(device)
        elif modes[removed.index(index)] == "short":
            a, b = net(device[2]), net(device[4])
            if a != b:
                merged[a] = b
    if net("VDD") == net("VSS") or net("SN") in (net("VDD"), net("VSS")):
        return None
    for a, b, ci in itertools.product((0, 1), repeat=3):
        level = {"A": a, "B": b, "CI": ci, "CON": 1 - a}
        down = [(net(d[2]), net(d[4])) for d in kept if d[1] == "n" and level[d[3]] == 1]
        up = [(net(d[2]), net(d[4])) for d in kept if d[1] == "p" and level[d[3]] == 0]
        if net("VSS") in reached(down + up, net("VDD")):
            return None
        pulled_down = net("SN") in reached(down, net("VSS"))
        pulled_up = net("SN") in reached(up, net("VDD"))
        if pulled_down == pulled_up or pulled_up != (S4[a * 4 + b * 2 + ci] == 0):
            return None
    return tuple(sorted((d[0], net(d[2]), d[3], net(d[4])) for d in kept))


found = {}
for removed in itertools.combinations(range(len(DEVICES)), 5):
    for modes in itertools.product(("open", "short"), repeat=5):
        netlist = drives_sn(removed, modes)
        if netlist and netlist not in found:
            found[netlist] = [f"{DEVICES[i][0]} {mode}" for i, mode in zip(removed, modes)]
for removals in found.values():
    print(", ".join(removals))
print(f"{len(found)} netlists")
