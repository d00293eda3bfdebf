from .elliptic import Response, pole_figures, pole_pair, scale_factor, scaled, thesis
from .synthesis import Design, network, synthesize, unit_length

__all__ = [
    "Design",
    "Response",
    "network",
    "pole_figures",
    "pole_pair",
    "scale_factor",
    "scaled",
    "synthesize",
    "thesis",
    "unit_length",
]
