from navap.blocks.vcii import Vcii, sizing

__all__ = ["Vcii", "sizing"]
