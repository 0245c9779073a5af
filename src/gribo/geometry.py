# ----------------------------------------------------------------------------
# geometry.py : integer nanometre rectangles on the 5 nm grid
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5


class GridError(ValueError):
    pass


def on_grid(value: int, what: str = "coordinate") -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise GridError(f"{what} {value!r} is not an integer number of nm")
    if value % GRID_NM:
        raise GridError(f"{what} {value} nm is off the {GRID_NM} nm grid")
    return value


def um_to_nm(value: float, what: str = "value") -> int:
    """Converts microns to nm and refuses a value off the grid, never rounding it."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6:
        raise GridError(f"{what} {value} um is not a whole number of nm")
    return on_grid(nm, what)


def nm_to_um(value: int) -> str:
    on_grid(value)
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        for name in ("x0", "y0", "x1", "y1"):
            on_grid(getattr(self, name), name)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GridError(f"empty or inverted rectangle {self}")

    # ------------------------------------------------------------------------
    # Measures
    # ------------------------------------------------------------------------

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def cx2(self) -> int:
        """Twice the centre x, which stays an integer."""
        return self.x0 + self.x1

    @property
    def cy2(self) -> int:
        return self.y0 + self.y1

    # ------------------------------------------------------------------------
    # Derived rectangles
    # ------------------------------------------------------------------------

    def moved(self, dx: int, dy: int) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: int) -> Rect:
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def mirrored_y(self, axis: int) -> Rect:
        """Mirror image about the horizontal line y = axis."""
        return Rect(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)

    def union(self, other: Rect) -> Rect:
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other: Rect) -> bool:
        return (self.x0 < other.x1 and other.x0 < self.x1 and
                self.y0 < other.y1 and other.y0 < self.y1)

    def touches(self, other: Rect) -> bool:
        return (self.x0 <= other.x1 and other.x0 <= self.x1 and
                self.y0 <= other.y1 and other.y0 <= self.y1)


def centred(cx: int, cy: int, width: int, height: int) -> Rect:
    """Rectangle of the given size centred on (cx, cy); both halves must be on grid."""
    return Rect(cx - width // 2, cy - height // 2,
                cx - width // 2 + width, cy - height // 2 + height)


def bounding(rects) -> Rect:
    rects = list(rects)
    if not rects:
        raise GridError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
