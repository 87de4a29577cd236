import math
import statistics
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

import reference

SCRIPT = Path(__file__).with_name("reference.py")

# architecture's truth table, transcribed again: A B CI, exact, ama1 to ama4 (S CO each)
ARCHITECTURE_TABLE = """
0 0 0 | 0 0 | 0 0 | 1 0 | 1 0 | 0 0
0 0 1 | 1 0 | 1 0 | 1 0 | 1 0 | 1 0
0 1 0 | 1 0 | 0 1 | 1 0 | 0 1 | 0 0
0 1 1 | 0 1 | 0 1 | 0 1 | 0 1 | 1 0
1 0 0 | 1 0 | 0 0 | 1 0 | 1 0 | 0 1
1 0 1 | 0 1 | 0 1 | 0 1 | 0 1 | 0 1
1 1 0 | 0 1 | 0 1 | 0 1 | 0 1 | 0 1
1 1 1 | 1 1 | 1 1 | 0 1 | 0 1 | 1 1
"""

COLUMN_CELLS = {
    1: ["full_adder", "hapra_mafa_1", "hapra_mafa_2"],
    2: ["hapra_ama1_1"],
    3: ["hapra_ama2_1", "hapra_ama2_2"],
    4: ["hapra_ama3_1"],
    5: ["hapra_ama4_1"],
}

# architecture's error table: rows in error for S, then for CO
ERROR_ROWS = {
    "hapra_ama1_1": ({"010", "100"}, {"010"}),
    "hapra_ama2_1": ({"000", "111"}, set()),
    "hapra_ama3_1": ({"000", "010", "111"}, {"010"}),
    "hapra_ama4_1": ({"010", "011", "100"}, {"011", "100"}),
}

ERROR_COUNTS = {
    "hapra_ama1_1": (2, 1),
    "hapra_ama2_1": (2, 0),
    "hapra_ama3_1": (3, 1),
    "hapra_ama4_1": (3, 2),
}


def architecture_rows():
    for line in ARCHITECTURE_TABLE.strip().splitlines():
        groups = [tuple(int(value) for value in group.split()) for group in line.split("|")]
        yield groups[0], groups[1:]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True)


# cell functions

@pytest.mark.parametrize("column", sorted(COLUMN_CELLS))
def test_architecture_truth_table(column):
    for inputs, outputs in architecture_rows():
        for name in COLUMN_CELLS[column]:
            assert reference.evaluate(name, *inputs) == outputs[column - 1], (name, inputs)


@pytest.mark.parametrize("name", sorted(ERROR_ROWS))
def test_error_rows_against_full_adder(name):
    sum_rows, carry_rows = set(), set()
    for inputs in reference.cell(name)[2]:
        label = "".join(str(value) for value in inputs)
        exact = reference.evaluate("full_adder", *inputs)
        approximate = reference.evaluate(name, *inputs)
        if approximate[0] != exact[0]:
            sum_rows.add(label)
        if approximate[1] != exact[1]:
            carry_rows.add(label)
    assert (len(sum_rows), len(carry_rows)) == ERROR_COUNTS[name]
    assert (sum_rows, carry_rows) == ERROR_ROWS[name]


def test_full_adder_is_arithmetic():
    for a in (0, 1):
        for b in (0, 1):
            for ci in (0, 1):
                s, co = reference.evaluate("full_adder", a, b, ci)
                assert s + 2 * co == a + b + ci


def test_inverting_majority_rows():
    rows = [
        (0, 0, 0, 1), (0, 0, 1, 1), (0, 1, 0, 1), (0, 1, 1, 0),
        (1, 0, 0, 1), (1, 0, 1, 0), (1, 1, 0, 0), (1, 1, 1, 0),
    ]
    for name in ("hapra_maji_1", "hapra_maji_2"):
        assert reference.table(name) == (("A", "B", "C", "Y"), rows)


def test_half_adder_rows():
    rows = [(0, 0, 0, 0), (0, 1, 1, 0), (1, 0, 1, 0), (1, 1, 0, 1)]
    assert reference.table("hapra_ha_1") == (("A", "B", "S", "CO"), rows)


def test_every_cell_is_listed():
    assert sorted(reference.CELLS) == sorted([
        "full_adder", "hapra_mafa_1", "hapra_mafa_2", "hapra_ama1_1", "hapra_ama2_1",
        "hapra_ama2_2", "hapra_ama3_1", "hapra_ama4_1", "hapra_maji_1", "hapra_maji_2",
        "hapra_ha_1",
    ])


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        reference.cell("hapra_ama5_1")
    with pytest.raises(ValueError):
        reference.evaluate("hapra_fa_1", 0, 0, 0)


def test_bad_input_vector_fails():
    with pytest.raises(ValueError):
        reference.evaluate("hapra_mafa_1", 0, 1)
    with pytest.raises(ValueError):
        reference.evaluate("hapra_mafa_1", 0, 1, 2)
    with pytest.raises(ValueError):
        reference.evaluate("hapra_ha_1", 0, 1, 1)


# ripple-carry composition

@pytest.mark.parametrize("a, b, ci", [
    (0, 0, 0), (0, 0, 1), (0xFFFF, 0xFFFF, 1), (0x8000, 0x8000, 0),
    (0x7FFF, 0x0000, 1), (0x1234, 0x4321, 1), (0xFFFF, 0x0001, 0),
])
def test_ripple_k0_is_exact(a, b, ci):
    assert reference.ripple(a, b, ci) == a + b + ci
    for variant in reference.VARIANTS:
        assert reference.ripple(a, b, ci, variant, 0) == a + b + ci


def test_ripple_ama2_k4_by_hand():
    assert reference.ripple(0x1238, 0x0004, 0, "ama2", 4) == 0x123F
    assert reference.signed_error(0x1238, 0x0004, 0, "ama2", 4) == 3
    assert reference.ripple(0x00F7, 0x0107, 1, "ama2", 4) == 0x01F8
    assert reference.signed_error(0x00F7, 0x0107, 1, "ama2", 4) == -7
    assert reference.ripple(0x0000, 0x0000, 0, "ama2", 4) == 0x000F
    assert reference.ripple(0x000F, 0x000F, 1, "ama2", 4) == 0x0010


def test_ripple_limits():
    assert reference.ripple(0, 0, 0, "ama2", 16) == 0xFFFF
    assert reference.ripple(0xFFFF, 0xFFFF, 1, "ama2", 16) == 0x10000
    with pytest.raises(ValueError):
        reference.ripple(0, 0, 0, "ama2", 17)
    with pytest.raises(ValueError):
        reference.ripple(0, 0, 0, "ama2", -1)
    with pytest.raises(ValueError):
        reference.ripple(0x10000, 0, 0)
    with pytest.raises(ValueError):
        reference.ripple(0, 0x10000, 0)
    with pytest.raises(ValueError):
        reference.ripple(-1, 0, 0)
    with pytest.raises(ValueError):
        reference.ripple(0, 0, 2)
    with pytest.raises(ValueError):
        reference.ripple(0, 0, 0, "ama5", 4)
    with pytest.raises(ValueError):
        reference.ripple(0, 0, 0, None, 4)


def test_block_names():
    assert reference.parse_block("rca16_exact") == (None, 0)
    assert reference.parse_block("rca16_ama2_k4") == ("ama2", 4)
    assert reference.parse_block("rca16_ama4_k16") == ("ama4", 16)
    for name in ("rca16_ama2_k17", "rca16_ama2_k0", "rca16_ama2_k04", "rca16_ama5_k4",
                 "rca16_ama2", "rca8_ama2_k4", "rca16_ama2_kx", ""):
        with pytest.raises(ValueError):
            reference.parse_block(name)


def test_library_block_by_hand():
    # bits 0 and 1 (approximation 4) give binary 01 with no carry out, bits 2 and 3 (approximation 3)
    # 00 with a carry, bits 4 and 5 (approximation 2) 00 with a carry, bits 6 and 7 (approximation 1)
    # 01 with no carry, and the upper byte 0x12 + 0x0F
    assert reference.block_bits("hapra_library") == (
        ("ama4",) * 2 + ("ama3",) * 2 + ("ama2",) * 2 + ("ama1",) * 2 + ("exact",) * 8)
    assert reference.add(0x1234, 0x0F0F, 1, reference.block_bits("hapra_library")) == 0x2141
    assert reference.block_histogram([(0x1234, 0x0F0F, 1)], "hapra_library") == {0x2141 - 0x2144: 1}
    assert reference.block_histogram([(0, 0, 0), (0xFFFF, 0x0001, 0)], "hapra_library") == {0: 1, 0x3C: 1}


def test_block_bits_of_study_blocks():
    assert reference.block_bits("rca16_exact") == ("exact",) * 16
    assert reference.block_bits("rca16_ama2_k4") == ("ama2",) * 4 + ("exact",) * 12
    assert reference.block_bits("rca16_kit") == ("exact",) * 16
    assert reference.block_bits("rca16_exact_2") == ("exact",) * 16
    for name in ("add16_rtl", "add16_rtl_prefix", "add16_rtl_plain"):
        assert reference.block_bits(name) == ("exact",) * 16
    pairs = reference.seeded_pairs(300, 2)
    assert reference.block_histogram(pairs, "rca16_ama4_k8") == reference.error_histogram(pairs, "ama4", 8)


def test_garbled_library_name_fails():
    for name in ("hapra_library2", "hapra_Library", "hapra_library ", "hapra", "rca16_kit_k4",
                 "rca16_exact_1", "rca16_exact_3", "rca16_exact_2 "):
        with pytest.raises(ValueError):
            reference.block_bits(name)
    with pytest.raises(ValueError):
        reference.add(0, 0, 0, ("exact",) * 15)
    with pytest.raises(ValueError):
        reference.add(0, 0, 0, ("ama5",) + ("exact",) * 15)


# error figures

def test_low_order_mae_ama2_k4():
    cases = reference.low_order_cases()
    assert len(cases) == 512
    assert len(set(cases)) == 512
    assert reference.mean_absolute_error(cases, "ama2", 4) == Fraction(1852, 512)


def test_low_order_histogram_ama2_k4():
    histogram = reference.error_histogram(reference.low_order_cases(), "ama2", 4)
    assert sum(histogram.values()) == 512
    assert sum(abs(error) * count for error, count in histogram.items()) == 1852
    assert list(histogram) == sorted(histogram)


def test_seeded_mae_ama2_k4_within_four_standard_errors():
    pairs = reference.seeded_pairs(10000, 1)
    errors = [abs(reference.signed_error(a, b, ci, "ama2", 4)) for a, b, ci in pairs]
    standard_error = statistics.stdev(errors) / math.sqrt(len(errors))
    measured = reference.mean_absolute_error(pairs, "ama2", 4)
    assert measured == Fraction(sum(errors), len(errors))
    assert abs(float(measured) - 1852 / 512) <= 4 * standard_error


def test_seeded_pairs_repeat():
    pairs = reference.seeded_pairs(10000, 1)
    assert pairs == reference.seeded_pairs(10000, 1)
    assert pairs != reference.seeded_pairs(10000, 2)
    assert all(0 <= a <= 0xFFFF and 0 <= b <= 0xFFFF and ci in (0, 1) for a, b, ci in pairs)
    assert {ci for _, _, ci in pairs} == {0, 1}


def test_error_figures_need_input():
    assert len(reference.seeded_pairs(1, 1)) == 1
    with pytest.raises(ValueError):
        reference.seeded_pairs(0, 1)
    with pytest.raises(ValueError):
        reference.error_histogram([], "ama2", 4)
    with pytest.raises(ValueError):
        reference.mean_absolute_error([], "ama2", 4)
    with pytest.raises(ValueError):
        reference.low_order_cases(reference.EXHAUSTIVE_BITS + 1)


# command line

def test_command_table():
    result = run("table", "hapra_ama2_1")
    assert result.returncode == 0
    assert result.stdout == (
        "A B CI S CO\n"
        "0 0 0 1 0\n"
        "0 0 1 1 0\n"
        "0 1 0 1 0\n"
        "0 1 1 0 1\n"
        "1 0 0 1 0\n"
        "1 0 1 0 1\n"
        "1 1 0 0 1\n"
        "1 1 1 0 1\n"
    )


def test_command_table_headers():
    assert run("table", "hapra_maji_1").stdout.splitlines()[0] == "A B C Y"
    assert run("table", "hapra_ha_1").stdout.splitlines()[0] == "A B S CO"


def test_command_unknown_cell_fails():
    result = run("table", "hapra_ama5_1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hapra_ama5_1" in result.stderr


def test_command_missing_argument_fails():
    assert run("table").returncode != 0
    assert run("pairs", "3").returncode != 0
    assert run().returncode != 0


def test_command_garbled_argument_fails():
    assert run("pairs", "three", "1").returncode != 0
    assert run("pairs", "0", "1").returncode != 0
    assert run("histogram", "rca16_ama5_k4", "10", "1").returncode != 0
    assert run("histogram", "hapra_librar", "10", "1").returncode != 0
    assert run("cases", "four").returncode != 0
    assert run("cases", "9").returncode != 0


def test_command_pairs():
    result = run("pairs", "5", "7")
    assert result.returncode == 0
    lines = [tuple(int(value) for value in line.split()) for line in result.stdout.splitlines()]
    assert lines == reference.seeded_pairs(5, 7)


def test_command_histogram():
    result = run("histogram", "rca16_ama2_k4", "200", "3")
    assert result.returncode == 0
    histogram = {int(error): int(count)
                 for error, count in (line.split() for line in result.stdout.splitlines())}
    assert histogram == reference.error_histogram(reference.seeded_pairs(200, 3), "ama2", 4)


def test_command_histogram_library():
    result = run("histogram", "hapra_library", "200", "3")
    assert result.returncode == 0
    histogram = {int(error): int(count)
                 for error, count in (line.split() for line in result.stdout.splitlines())}
    pairs = reference.seeded_pairs(200, 3)
    assert histogram == reference.block_histogram(pairs, "hapra_library")
    assert sum(histogram.values()) == 200


def test_command_cases():
    result = run("cases", "4")
    assert result.returncode == 0
    lines = [tuple(int(value) for value in line.split()) for line in result.stdout.splitlines()]
    assert lines == reference.low_order_cases(4)


def test_command_mae():
    result = run("mae", "rca16_ama2_k4")
    assert result.returncode == 0
    assert result.stdout.split()[0] == "1852/512"


def test_command_exact_2():
    histogram = run("histogram", "rca16_exact_2", "200", "3")
    mae = run("mae", "rca16_exact_2")
    assert histogram.returncode == 0 and histogram.stdout.split() == ["0", "200"]
    assert mae.returncode == 0 and mae.stdout.split()[0] == "0/2"
