from .bias import Bias
from .opamp import HbtOpamp

__all__ = ["Bias", "HbtOpamp"]
