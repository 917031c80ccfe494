from navap.prims.guardring import GuardRing, around
from navap.prims.resarray import ResArray, centroid_pattern, parse_groups

__all__ = ["GuardRing", "ResArray", "around", "centroid_pattern", "parse_groups"]
