"""Layout primitives, each drawn with its SPICE twin from one set of sizes."""

from .arrayer import mirrored_array
from .common_centroid import common_centroid_pair
from .cross_coupled import cross_coupled
from .guard_ring import guard_ring
from .interdigitated import current_mirror, interdigitated_pair
from .series_stack import series_stack
from .split import split_pair

__all__ = ["common_centroid_pair", "cross_coupled", "current_mirror", "guard_ring", "interdigitated_pair",
           "mirrored_array", "series_stack", "split_pair"]
