# ----------------------------------------------------------------------------
# schematic.py : generated SVG figure of the OTA schematic
# ----------------------------------------------------------------------------
# doc/figures/gribo_ota.svg is written by this script from
# xschem/ota/gribo_ota.sch and is not edited by hand. Run it from anywhere:
# python3 doc/figures/schematic.py

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

SCHEMATIC = ROOT / "xschem" / "ota" / "gribo_ota.sch"
FIGURE    = ROOT / "doc" / "figures" / "gribo_ota.svg"
LIBRARY   = ROOT / "xschem"
KIT       = "sky130A"
MAX_BYTES = 300_000

SVG_TEXT = "{http://www.w3.org/2000/svg}text"
MISSING  = "MISSING SYMBOL"
INSTANCE = re.compile(r"C \{(primitives/[^}]+)\}.*?\{.*?\bname=([^\s}]+)")


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematic and figure
# ----------------------------------------------------------------------------

def rcfile():
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise FigureError(f"the kit's xschemrc {rc} is missing")
    return rc


def instance_names(text):
    """Names of the schematic's instances of primitive cells, in file order."""
    names = [match[2] for line in text.splitlines() if (match := INSTANCE.match(line))]
    if not names:
        raise FigureError("the schematic holds no instance of a primitive cell")
    return names


def check_svg(text, names):
    """Refuse a figure that is not SVG, draws a missing symbol or leaves out an instance."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"xschem wrote a garbled SVG: {error}") from None
    if root.tag != "{http://www.w3.org/2000/svg}svg":
        raise FigureError(f"xschem wrote a {root.tag} document, not SVG")
    texts = {(element.text or "").strip() for element in root.iter(SVG_TEXT)}
    if any(MISSING in line for line in texts):
        raise FigureError("xschem drew a missing symbol: a cell of xschem/ is not found")
    if missing := [name for name in names if name not in texts]:
        raise FigureError(f"instance {missing[0]} is not drawn in the figure")


def export(schematic, out, xschem="xschem"):
    """Write the figure of schematic to out and return its size in bytes."""
    if shutil.which(xschem) is None:
        raise FigureError(f"{xschem} is not on the PATH")
    schematic = Path(schematic)
    if not schematic.is_file():
        raise FigureError(f"the schematic {schematic} is missing")
    names = instance_names(schematic.read_text())
    rc = rcfile()

    # Batch export with an empty home
    # A light colour scheme is set, because the figure is printed on a white page.
    with tempfile.TemporaryDirectory(prefix="gribo_schematic_") as scratch:
        home, plot = Path(scratch) / "home", Path(scratch) / "figure.svg"
        home.mkdir()
        command = [xschem, "-x", "-q", "--rcfile", str(rc),
                   "--tcl", f"set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :{LIBRARY}",
                   "--svg", "--plotfile", str(plot), str(schematic.resolve())]
        done = subprocess.run(command, cwd=home, env=os.environ | {"HOME": str(home)},
                              capture_output=True, text=True)
        if done.returncode != 0:
            said = (done.stderr or done.stdout).strip().splitlines()[-3:]
            raise FigureError(f"xschem failed with exit code {done.returncode}: {' / '.join(said)}")
        if not plot.is_file() or plot.stat().st_size == 0:
            raise FigureError("xschem wrote nothing")
        text = plot.read_text()

    # Checks and output
    check_svg(text, names)
    size = len(text.encode())
    if size > MAX_BYTES:
        raise FigureError(f"the figure is {size} bytes, over {MAX_BYTES}")
    Path(out).write_text(text)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="SVG figure of the OTA schematic, exported by xschem.")
    parser.add_argument("--schematic", default=SCHEMATIC, type=Path, help="xschem schematic")
    parser.add_argument("--out",       default=FIGURE,    type=Path, help="SVG file to write")
    options = parser.parse_args(argv)
    try:
        size = export(options.schematic, options.out)
    except FigureError as error:
        print(f"schematic.py: {error}", file=sys.stderr)
        return 1
    print(f"schematic.py: wrote {options.out} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
