# ----------------------------------------------------------------------------
# freeze_pair_tcl.py : writes the frozen Tcl of the small test pair
# ----------------------------------------------------------------------------
# Run from the project's root after a deliberate change to the pair's drawing:
#   .venv/bin/python tests/freeze_pair_tcl.py

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_tcl import EXPECTED, drawn  # noqa: E402


def main():
    text = drawn().tcl.text()
    EXPECTED.write_text("# pair_test.tcl : written by tests/freeze_pair_tcl.py, not edited by hand\n" + text)
    print(f"wrote {EXPECTED}")


if __name__ == "__main__":
    main()
