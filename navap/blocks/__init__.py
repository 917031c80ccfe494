from navap.blocks.allpass import Allpass
from navap.blocks.vcii import Vcii, sizing

__all__ = ["Allpass", "Vcii", "sizing"]
