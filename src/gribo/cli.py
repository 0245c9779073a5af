# ----------------------------------------------------------------------------
# cli.py : the gribo command
# ----------------------------------------------------------------------------

from __future__ import annotations

import sys

COMMANDS = {
    "layout":     "gribo.cells",
    "netlist":    "gribo.netlist",
    "check":      "gribo.check",
    "wiring":     "gribo.wiring",
    "gmid":       "gribo.gmidsweep",
    "gmid-check": "gribo.gmidcheck",
    "gmb-study":  "gribo.gmbstudy",
    "size":       "gribo.otasize",
}


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        names = ", ".join(COMMANDS)
        print(f"usage: gribo COMMAND [ARGS] (commands: {names})", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
