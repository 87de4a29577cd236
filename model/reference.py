#!/usr/bin/env python3
"""Intended function of every hapra cell and of the 16-bit ripple-carry blocks.

The full-adder rows are Table I of "Quality Improvement and Power Reduction in
Digital Signal Processing Using Approximate Adders" (Section 2.1.2), which
agrees row by row with Table 1 (Section 3.2.3) of "A study of approximate full
adders in a 32-bit ripple-carry adder".
"""

import argparse
import random
import sys
from collections import Counter
from fractions import Fraction

WIDTH = 16
EXHAUSTIVE_BITS = 8
VARIANTS = ("ama1", "ama2", "ama3", "ama4")

# blocks not named by variant and k, from bit 0 up; bits 14 and 15 of hapra_library are exact
# adders of three inverting majorities, rca16_exact_2 is exact in hapra_mafa_2, rca16_kit is exact
# in kit gates, and the add16_rtl blocks are the flow's synthesis of a + b + ci
NAMED_BLOCKS = {
    "hapra_library": ("ama4",) * 2 + ("ama3",) * 2 + ("ama2",) * 2 + ("ama1",) * 2 + ("exact",) * 8,
    "rca16_exact_2": ("exact",) * WIDTH,
    "rca16_kit": ("exact",) * WIDTH,
    "add16_rtl": ("exact",) * WIDTH,
    "add16_rtl_prefix": ("exact",) * WIDTH,
    "add16_rtl_plain": ("exact",) * WIDTH,
}

# A B CI, then S CO of the exact adder and of approximations 1 to 4
ADDER_ROWS = (
    ((0, 0, 0), (0, 0), (0, 0), (1, 0), (1, 0), (0, 0)),
    ((0, 0, 1), (1, 0), (1, 0), (1, 0), (1, 0), (1, 0)),
    ((0, 1, 0), (1, 0), (0, 1), (1, 0), (0, 1), (0, 0)),
    ((0, 1, 1), (0, 1), (0, 1), (0, 1), (0, 1), (1, 0)),
    ((1, 0, 0), (1, 0), (0, 0), (1, 0), (1, 0), (0, 1)),
    ((1, 0, 1), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)),
    ((1, 1, 0), (0, 1), (0, 1), (0, 1), (0, 1), (0, 1)),
    ((1, 1, 1), (1, 1), (1, 1), (0, 1), (0, 1), (1, 1)),
)

ADDERS = {
    name: {row[0]: row[column] for row in ADDER_ROWS}
    for column, name in enumerate(("exact",) + VARIANTS, start=1)
}


def _truth_table(inputs, function):
    rows = {}
    for index in range(1 << inputs):
        vector = tuple((index >> bit) & 1 for bit in reversed(range(inputs)))
        rows[vector] = function(*vector)
    return rows


def _inverting_majority(a, b, c):
    return (int(a + b + c < 2),)


def _half_adder(a, b):
    return (a ^ b, a & b)


ADDER_PINS = (("A", "B", "CI"), ("S", "CO"))

# cell name: input names, output names, rows
CELLS = {
    "full_adder": ADDER_PINS + (ADDERS["exact"],),
    "hapra_mafa_1": ADDER_PINS + (ADDERS["exact"],),
    "hapra_mafa_2": ADDER_PINS + (ADDERS["exact"],),
    "hapra_ama1_1": ADDER_PINS + (ADDERS["ama1"],),
    "hapra_ama2_1": ADDER_PINS + (ADDERS["ama2"],),
    "hapra_ama2_2": ADDER_PINS + (ADDERS["ama2"],),
    "hapra_ama3_1": ADDER_PINS + (ADDERS["ama3"],),
    "hapra_ama4_1": ADDER_PINS + (ADDERS["ama4"],),
    "hapra_maji_1": (("A", "B", "C"), ("Y",), _truth_table(3, _inverting_majority)),
    "hapra_maji_2": (("A", "B", "C"), ("Y",), _truth_table(3, _inverting_majority)),
    "hapra_ha_1": (("A", "B"), ("S", "CO"), _truth_table(2, _half_adder)),
}


def cell(name):
    """Return (input names, output names, rows) of a cell."""
    if name not in CELLS:
        raise ValueError(f"unknown cell {name!r}")
    return CELLS[name]


def evaluate(name, *inputs):
    """Outputs of a cell for one input vector, in the order of its output names."""
    input_names, _, rows = cell(name)
    if len(inputs) != len(input_names):
        raise ValueError(f"{name} takes {len(input_names)} inputs, got {len(inputs)}")
    if any(value not in (0, 1) for value in inputs):
        raise ValueError(f"{name}: inputs must be 0 or 1, got {inputs}")
    return rows[tuple(inputs)]


def table(name):
    """Header and rows of a cell, inputs in binary order with the first input most significant."""
    input_names, output_names, rows = cell(name)
    header = input_names + output_names
    return header, [vector + rows[vector] for vector in sorted(rows)]


def _check_operand(name, value, limit):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < limit:
        raise ValueError(f"{name} must be an integer from 0 to {limit - 1}, got {value!r}")


def _check_block(variant, k):
    if not isinstance(k, int) or not 0 <= k <= WIDTH:
        raise ValueError(f"k must be from 0 to {WIDTH}, got {k!r}")
    if (k or variant is not None) and variant not in VARIANTS:
        raise ValueError(f"unknown approximate variant {variant!r}")


def _bits(variant, k):
    _check_block(variant, k)
    return (variant,) * k + ("exact",) * (WIDTH - k)


def add(a, b, ci, bits):
    """a + b + ci through 16 full adders, bits naming the adder of each bit from bit 0 up.

    The result holds s in bits 0 to 15 and co in bit 16.
    """
    if len(bits) != WIDTH or any(name not in ADDERS for name in bits):
        raise ValueError(f"bits must name {WIDTH} adders, got {bits!r}")
    _check_operand("a", a, 1 << WIDTH)
    _check_operand("b", b, 1 << WIDTH)
    _check_operand("ci", ci, 2)

    carry = ci
    total = 0
    for bit, name in enumerate(bits):
        sum_bit, carry = ADDERS[name][((a >> bit) & 1, (b >> bit) & 1, carry)]
        total |= sum_bit << bit
    return total | carry << WIDTH


def ripple(a, b, ci, variant=None, k=0):
    """a + b + ci through 16 full adders, bits 0 to k-1 of the variant and the rest exact.

    The result holds s in bits 0 to 15 and co in bit 16.
    """
    return add(a, b, ci, _bits(variant, k))


def parse_block(name):
    """(variant, k) of a block name such as rca16_exact or rca16_ama2_k4."""
    if name == "rca16_exact":
        return None, 0
    fields = name.split("_")
    if (len(fields) == 3 and fields[0] == "rca16" and fields[1] in VARIANTS
            and fields[2][:1] == "k" and fields[2][1:].isdigit()):
        k = int(fields[2][1:])
        if 1 <= k <= WIDTH and fields[2] == f"k{k}":
            return fields[1], k
    raise ValueError(f"unknown block {name!r}")


def block_bits(name):
    """Adder of each bit of a block, from bit 0 up."""
    if name in NAMED_BLOCKS:
        return NAMED_BLOCKS[name]
    return _bits(*parse_block(name))


def signed_error(a, b, ci, variant, k):
    """Approximate result less a + b + ci."""
    return ripple(a, b, ci, variant, k) - (a + b + ci)


def _histogram(pairs, bits):
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no operand pairs")
    counts = Counter(add(a, b, ci, bits) - (a + b + ci) for a, b, ci in pairs)
    return dict(sorted(counts.items()))


def error_histogram(pairs, variant, k):
    """Signed error: number of pairs, sorted by error."""
    return _histogram(pairs, _bits(variant, k))


def block_histogram(pairs, name):
    """Signed error of a named block: number of pairs, sorted by error."""
    return _histogram(pairs, block_bits(name))


def mean_absolute_error(pairs, variant, k):
    """Exact mean of abs(signed error) over the pairs, as a Fraction."""
    histogram = error_histogram(pairs, variant, k)
    total = sum(abs(error) * count for error, count in histogram.items())
    return Fraction(total, sum(histogram.values()))


def seeded_pairs(count, seed):
    """count triples (a, b, ci) from random.Random(seed).

    Each triple draws getrandbits(16) for a, then for b, then getrandbits(1) for ci.
    """
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    generator = random.Random(seed)
    return [
        (generator.getrandbits(WIDTH), generator.getrandbits(WIDTH), generator.getrandbits(1))
        for _ in range(count)
    ]


def low_order_cases(bits=4):
    """Every (a, b, ci) with a and b below 2**bits, a outermost and ci innermost."""
    if not isinstance(bits, int) or not 0 <= bits <= EXHAUSTIVE_BITS:
        raise ValueError(
            f"exhaustive cases are counted for 0 to {EXHAUSTIVE_BITS} bits, got {bits!r}")
    return [(a, b, ci) for a in range(1 << bits) for b in range(1 << bits) for ci in (0, 1)]


def _positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reference.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("table", help="truth table of a cell")
    command.add_argument("cell")

    command = commands.add_parser("pairs", help="seeded operand pairs, one 'a b ci' a line")
    command.add_argument("count", type=_positive)
    command.add_argument("seed", type=int)

    command = commands.add_parser(
        "histogram", help="signed errors of a block over seeded pairs, one 'error count' a line")
    command.add_argument("block")
    command.add_argument("count", type=_positive)
    command.add_argument("seed", type=int)

    command = commands.add_parser(
        "mae", help="mean absolute error of a block over every case of its approximate low-order bits")
    command.add_argument("block")

    command = commands.add_parser(
        "cases", help="every operand pair of the low-order bits, upper bits 0, one 'a b ci' a line")
    command.add_argument("bits", type=int)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            header, rows = table(arguments.cell)
            print(" ".join(header))
            for row in rows:
                print(" ".join(str(value) for value in row))
        elif arguments.command == "pairs":
            for triple in seeded_pairs(arguments.count, arguments.seed):
                print(*triple)
        elif arguments.command == "histogram":
            pairs = seeded_pairs(arguments.count, arguments.seed)
            for error, count in block_histogram(pairs, arguments.block).items():
                print(error, count)
        elif arguments.command == "cases":
            for triple in low_order_cases(arguments.bits):
                print(*triple)
        else:
            # the bits above the last approximate one are exact and co is kept, so they add no error
            bits = block_bits(arguments.block)
            low = max((bit + 1 for bit, name in enumerate(bits) if name != "exact"), default=0)
            cases = low_order_cases(low)
            histogram = block_histogram(cases, arguments.block)
            total = sum(abs(error) * count for error, count in histogram.items())
            print(f"{total}/{len(cases)} {total / len(cases):.6f}")
    except ValueError as error:
        print(f"reference.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
