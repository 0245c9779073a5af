# ----------------------------------------------------------------------------
# build.py : primitive cell to Tcl, GDS and groups file
# ----------------------------------------------------------------------------

from __future__ import annotations

import shutil
from pathlib import Path

from . import magic
from .devices import Transistor, load_geometry
from .sizes import Size


def transistor_of(size: Size) -> Transistor:
    return Transistor.from_um(size.device, size.w, size.l, size.nf)


def probe_geometry(device: str, params: dict[str, str], nf: int, folder: Path):
    """Generates the kit's device once and reads its metal 1 terminals from the saved cell."""
    args = " ".join(f"{key} {value}" for key, value in params.items())
    script = "\n".join([
        f"set cell [magic::gencell_makecell sky130::sky130_fd_pr__{device} {args}]",
        "load $cell",
        "save $cell",
        'puts "DEVICE_CELL $cell"',
        "quit -noprompt",
    ]) + "\n"
    output = magic.run(script, folder, "probe")
    names = [line.split()[1] for line in output.splitlines() if line.startswith("DEVICE_CELL ")]
    if len(names) != 1:
        raise magic.MagicError(f"device probe in {folder} named {len(names)} cells")
    return load_geometry(folder / f"{names[0]}.mag", nf)


def build_cell(primitive, root: Path) -> Path:
    """Writes build/tcl/CELL.tcl, build/tcl/CELL.groups.json and build/gds/CELL.gds."""
    cell = primitive.cell
    run_folder = root / "run" / cell
    if run_folder.exists():
        shutil.rmtree(run_folder)
    tcl_folder = root / "tcl"
    gds_folder = root / "gds"
    tcl_folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)

    geometries = {
        name: probe_geometry(device, params, fingers, run_folder / "probe" / name)
        for name, (device, params, fingers) in primitive.devices().items()
    }
    layout = primitive.layout(geometries)

    gds = (gds_folder / f"{cell}.gds").resolve()
    if gds.exists():
        gds.unlink()
    layout.tcl.write_gds(str(gds))
    script = layout.tcl.text()
    (tcl_folder / f"{cell}.tcl").write_text(script)
    (tcl_folder / f"{cell}.groups.json").write_text(layout.groups_json())
    magic.run(script, run_folder / "draw", cell, expect=[gds])
    return gds

