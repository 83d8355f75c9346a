"""Axis-aligned rectangles in integer nanometres, and the distance measure the DRC deck uses."""
from dataclasses import dataclass
import math


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self, width):
        return Rect(width - self.x1, self.y0, width - self.x0, self.y1)

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def overlaps_or_touches(self, o) -> bool:
        return self.x0 <= o.x1 and o.x0 <= self.x1 and self.y0 <= o.y1 and o.y0 <= self.y1

    def distance(self, o) -> float:
        """Euclidean gap between the two rectangles (0 when they touch or overlap)."""
        dx = max(0, o.x0 - self.x1, self.x0 - o.x1)
        dy = max(0, o.y0 - self.y1, self.y0 - o.y1)
        return math.hypot(dx, dy)

    def contains_point(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


def bbox(rects):
    rects = list(rects)
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))
