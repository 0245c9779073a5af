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
    "Cannot open",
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
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True,
                                timeout=TIME_LIMIT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic ran over {TIME_LIMIT_S} s on {path}") from None
    output = result.stdout
    (folder / f"{name}.magic.log").write_text(output)
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode} on {path}\n{tail(output)}")
    for line in reported_errors(output):
        raise MagicError(f"Magic reported an error on {path}: {line.strip()}")
    for wanted in expect or []:
        target = wanted if wanted.is_absolute() else folder / wanted
        if not target.is_file() or target.stat().st_size == 0:
            raise MagicError(f"Magic left no {wanted} after {path}")
    return output


def reported_errors(output: str) -> list[str]:
    """Error lines of a Magic run, less the two that loading a new cell prints."""
    errors = []
    new_cell = False
    for line in output.splitlines():
        if line.startswith("Cell ") and "couldn't be read" in line:
            new_cell = True
            continue
        if new_cell and line.strip() == "No such file or directory":
            new_cell = False
            continue
        new_cell = False
        if any(marker in line for marker in ERROR_MARKERS):
            errors.append(line)
    return errors


def tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])
