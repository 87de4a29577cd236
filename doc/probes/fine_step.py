"""Reruns one characterisation run with a 2 ps print step and prints the largest differences.

usage: python3 doc/probes/fine_step.py build/char/tt/hapra_mafa_1/B.A0_CI1.grid
"""
import pathlib
import re
import shutil
import subprocess
import sys


def results(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"result (\d+) (rise|fall) (\S+) (\S+)$", line.strip())
        if match:
            values[(int(match[1]), match[2], match[3])] = float(match[4])
    return values


def main(folder):
    folder = pathlib.Path(folder)
    run = pathlib.Path("build/probes/fine_step") / folder.parent.name / folder.name
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(folder / ".spiceinit", run / ".spiceinit")
    deck = re.sub(r"^tran \S+ ", "tran 2e-12 ", (folder / "deck.sp").read_text(), flags=re.M)
    (run / "deck.sp").write_text(deck)
    with open(run / "deck.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT, check=True)

    coarse = results(folder / "deck.log")
    fine = results(run / "deck.log")
    if not coarse or set(coarse) != set(fine):
        sys.exit("the two runs give different result lines")
    rows = []
    for (point, edge, key) in coarse:
        if not key.endswith(".50"):
            continue
        net = key[:-3]
        pairs = {
            "delay": [values[(point, edge, key)] - values[(point, edge, "in50")] for values in (coarse, fine)],
            "slew": [abs(values[(point, edge, net + ".80")] - values[(point, edge, net + ".20")]) for values in (coarse, fine)],
        }
        for name, (first, second) in pairs.items():
            share = abs(first - second) / max(0.05 * abs(second), 2e-12)
            rows.append((share, name, point, edge, net, first, second))
    rows.sort(reverse=True)
    for share, name, point, edge, net, first, second in rows[:5]:
        print(f"{net} {name} point {point} {edge}: {first * 1e12:.1f} ps against {second * 1e12:.1f} ps, "
              f"{share:.2f} of the arcs tolerance")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
