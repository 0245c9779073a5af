# ----------------------------------------------------------------------------
# magic.py : batch Magic runner, one run folder a cell
# ----------------------------------------------------------------------------

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

# Magic prints these for a script that went wrong but still exits 0
ERROR_MARKERS = (
    "Error parsing",
    "invalid command name",
    "couldn't",
    "Couldn't",
    "No such file",
    "Error:",
    "error while",
)

TIME_LIMIT_S = 600


class MagicError(RuntimeError):
    pass


def rcfile() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"Magic rc file {path} is missing")
    return path


def run(script: str, folder: Path, name: str, expect: list[Path] | None = None,
        magic: str = "magic") -> str:
    """Runs one Tcl script in its own folder and returns Magic's output."""
    if shutil.which(magic) is None:
        raise MagicError(f"{magic} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), path.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIME_LIMIT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic ran over {TIME_LIMIT_S} s on {path}") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.magic.log").write_text(output)
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode} on {path}\n{tail(output)}")
    for marker in ERROR_MARKERS:
        for line in output.splitlines():
            if marker in line and not benign(line):
                raise MagicError(f"Magic reported an error on {path}: {line.strip()}")
    for wanted in expect or []:
        target = wanted if wanted.is_absolute() else folder / wanted
        if not target.is_file() or target.stat().st_size == 0:
            raise MagicError(f"Magic left no {wanted} after {path}")
    return output


def benign(line: str) -> bool:
    # Magic says this when a script loads a cell that does not exist yet
    return "couldn't be read" in line and line.startswith("Cell ")


def tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])
