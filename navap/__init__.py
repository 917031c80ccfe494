from navap import kits, prims
from navap.errors import NavapError, KitError

__all__ = ["kits", "prims", "NavapError", "KitError"]
