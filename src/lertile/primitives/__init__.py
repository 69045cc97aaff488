"""Layout primitives, each drawn with its SPICE twin from one set of sizes."""

from .arrayer import mirrored_array
from .cross_coupled import cross_coupled
from .series_stack import series_stack

__all__ = ["cross_coupled", "mirrored_array", "series_stack"]
