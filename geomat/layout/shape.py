# ------------------------------------------------------------------
# shape.py   shape functions and the aspect-ratio window
# ------------------------------------------------------------------

import dataclasses
import math


class ShapeError(ValueError):
    """No shape of a template lies in the window, or a sizing is unusable."""


@dataclasses.dataclass(frozen=True)
class Shape:
    """One finger arrangement of a template and the box it draws."""
    arrangement: tuple
    width: float
    height: float
    loss: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def ratio(self):
        return self.width / self.height


def pick(template, shapes, aspect, error):
    """The smallest shape with aspect - error <= W/H <= aspect + error; the least area loss among equals."""
    for name, value in (("aspect ratio", aspect), ("error", error)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ShapeError(f"{template}: {name} {value!r} is not a number of zero or more")
    if aspect <= 0:
        raise ShapeError(f"{template}: aspect ratio {aspect!r} must be above zero")
    low, high = aspect - error, aspect + error
    inside = [shape for shape in shapes if low - 1e-9 <= shape.ratio <= high + 1e-9]
    if not inside:
        raise ShapeError(f"{template}: no shape lies in the window {low:g} <= W/H <= {high:g}")
    return min(inside, key=lambda shape: (round(shape.area, 6), round(shape.loss, 6)))
