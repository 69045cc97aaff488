"""The sample cells of the primitives, each a block that ties its own well and substrate."""

from .cross_coupled import cross_coupled
from .series_stack import series_stack


def sample_series_stack():
    return series_stack("nfet", 0.42, 0.15, 3, ["A", "B", "C"], drain="D", source="S",
                        name="sample_series_stack")


def sample_cross_coupled():
    return cross_coupled((0.42, 0.15), (0.55, 0.15), depth=2, name="sample_cross_coupled")


def samples():
    return [sample_series_stack(), sample_cross_coupled()]
