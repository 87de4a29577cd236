# prints tests/cases/truth_table_CELL.txt for "table CELL", and fails for a cell with no such file
import pathlib
import sys

if len(sys.argv) != 3 or sys.argv[1] != "table":
    sys.exit("usage: truth_reference.py table CELL")
path = pathlib.Path(__file__).parent / f"truth_table_{sys.argv[2]}.txt"
if not path.exists():
    sys.exit(f"no table for {sys.argv[2]}")
print(path.read_text(), end="")
