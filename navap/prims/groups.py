import re

from navap.errors import NavapError

RESERVED = ("SUB", "DUMMY")
NAME = r"[A-Za-z][A-Za-z0-9_]*"   # a SPICE net or group name


def parse_groups(text, suffix, ends, example):
    """'R1:4s,R2:2s' with suffix 's' -> [('R1', 4), ('R2', 2)]. Each group gives a pin per end (R1P, R1N);
    SPICE names are case-blind, so no two pins and no pin and SUB may read the same."""
    form = f"NAME:COUNT{suffix}"
    if not isinstance(text, str) or not text.strip():
        raise NavapError(f"groups must be given as {form}, for example {example}")
    pattern = re.compile(rf"^({NAME}):([0-9]+){re.escape(suffix)}$")
    groups = []
    for item in text.split(","):
        match = pattern.match(item.strip())
        if not match:
            raise NavapError(f"cannot read group '{item.strip()}': write {form}, for example {example.split(',')[0]}")
        try:
            name, count = match.group(1), int(match.group(2))
        except ValueError:
            raise NavapError(f"group {match.group(1)} has more units than any array holds") from None
        if count < 1:
            raise NavapError(f"group {name} has no units")
        if name.upper() in (g.upper() for g, _ in groups):
            raise NavapError(f"group {name} is listed twice")
        if name.upper() in RESERVED:
            raise NavapError(f"group name {name} is reserved")
        groups.append((name, count))
    pins = [f"{name}{end}".upper() for name, _ in groups for end in ends] + ["SUB"]
    clash = sorted({pin for pin in pins if pins.count(pin) > 1})
    if clash:
        raise NavapError(f"group names give the pin {clash[0]} twice; rename the group")
    return groups
