# ----------------------------------------------------------------------------
# tcl.py : Magic Tcl writer
# ----------------------------------------------------------------------------

from __future__ import annotations

from .geometry import Rect, nm_to_um


class TclWriter:
    """Collects Magic commands for one top cell. Units turn into microns here only."""

    def __init__(self, cell: str) -> None:
        self.cell = cell
        self.lines: list[str] = [
            "drc off",
            "snap internal",
            f"load {cell} -silent",
            "box 0 0 0 0",
        ]
        self.port_count = 0

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def box(self, rect: Rect) -> None:
        self.lines.append(
            f"box {nm_to_um(rect.x0)}um {nm_to_um(rect.y0)}um "
            f"{nm_to_um(rect.x1)}um {nm_to_um(rect.y1)}um")

    def paint(self, layer: str, rect: Rect) -> None:
        self.box(rect)
        self.lines.append(f"paint {layer}")

    def label(self, text: str, layer: str, rect: Rect) -> None:
        self.box(rect)
        self.lines.append(f"label {text} FreeSans 0.1 0 0 0 c {layer}")

    def port(self, text: str, layer: str, rect: Rect) -> None:
        self.label(text, layer, rect)
        self.port_count += 1
        self.lines.append(f"port {text} make {self.port_count}")

    # ------------------------------------------------------------------------
    # Kit devices
    # ------------------------------------------------------------------------

    def gencell(self, variable: str, device: str, params: dict[str, str]) -> None:
        """Creates a kit device cell through its generator; its name goes into a Tcl variable."""
        args = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(
            f"set {variable} [magic::gencell_makecell sky130::sky130_fd_pr__{device} {args}]")
        self.lines.append(f"load {self.cell}")

    def place(self, variable: str, instance: str, x: int, y: int) -> None:
        """Places the device cell with its origin at (x, y)."""
        self.lines.append(f"box {nm_to_um(x)}um {nm_to_um(y)}um {nm_to_um(x)}um {nm_to_um(y)}um")
        self.lines.append(f"getcell ${variable} child 0 0 parent {nm_to_um(x)}um {nm_to_um(y)}um")
        self.lines.append(f"identify {instance}")

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write_gds(self, path: str) -> None:
        self.lines += [
            f"load {self.cell}",
            "select top cell",
            "expand",
            f"gds write {path}",
        ]

    def text(self) -> str:
        return "\n".join(self.lines + ["quit -noprompt"]) + "\n"
