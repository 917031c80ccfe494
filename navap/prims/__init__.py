from navap.prims.guardring import GuardRing, around
from navap.prims.matched import DiffPair, Mirror
from navap.prims.resarray import ResArray, centroid_pattern, parse_groups

__all__ = ["DiffPair", "GuardRing", "Mirror", "ResArray", "around", "centroid_pattern", "parse_groups"]
