"""Layout primitives, each drawn with its SPICE twin from one set of sizes."""

from .cross_coupled import cross_coupled
from .series_stack import series_stack

__all__ = ["cross_coupled", "series_stack"]
