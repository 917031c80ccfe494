import math
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from types import MappingProxyType
from typing import Mapping

from navap.errors import KitError, NavapError

KNOWN = {"sky130": "sky130.toml", "ihp-sg13g2": "ihp-sg13g2.toml"}

# upper bounds of generator arguments: name in the kit data -> (what it bounds, unit)
LIMITS = {
    "finger_w_um": ("finger width", " um"),
    "gate_l_um": ("gate length", " um"),
    "fingers": ("finger count of each device", ""),
    "dummies": ("dummy count at each row end", ""),
    "mirror_units": ("unit count of a mirror ratio", ""),
    "resistor_units": ("unit count of a resistor array", ""),
    "strips": ("strip count of a resistor unit", ""),
    "capacitor_units": ("unit count of a capacitor array", ""),
    "ring_width_um": ("guard ring width", " um"),
    "ring_side_um": ("guard ring side", " um"),
}


@dataclass(frozen=True)
class Kit:
    name: str
    process: str                      # folder under $PDK_ROOT
    supply_v: float
    grid_um: float
    dbu_um: float
    layers: Mapping[str, tuple[int, int]]
    rules: Mapping[str, float]        # kit rule name -> um
    roles: Mapping[str, str]          # generator role -> kit rule name
    devices: Mapping[str, str]
    resistor: Mapping[str, object]
    corners: Mapping[str, Mapping[str, object]]
    capacitor: Mapping[str, object] = field(default_factory=lambda: MappingProxyType({}))
    magicrc: str = ""                 # under $PDK_ROOT/process; empty when Magic does not extract this kit
    stress: Mapping[str, float] = field(default_factory=lambda: MappingProxyType({}))
    limits: Mapping[str, float] = field(default_factory=lambda: MappingProxyType({}))

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, role):
        """Value of the kit rule that a generator role points at."""
        try:
            return self.rules[self.roles[role]]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule for '{role}'") from None

    def stress_spread(self, kind, polarity):
        """Largest spread of the stress term between a primitive's devices that its default dummies allow, 1/um."""
        try:
            return self.stress[f"{kind}_{polarity}"]
        except KeyError:
            raise KitError(f"kit {self.name} has no stress spread for {polarity.upper()} {kind}s") from None

    def limit(self, name):
        """Largest value of a generator argument that the kit takes."""
        try:
            return self.limits[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no upper bound for the {LIMITS[name][0]}") from None

    def refuse_above(self, name, value):
        """Refuse a value past the kit's bound before anything is drawn; NaN lies past every bound."""
        what, unit = LIMITS[name]
        top = self.limit(name)
        if isinstance(value, int) and not isinstance(value, bool):
            number = value
            shown = str(value) if value < 10 ** 15 else "more than 1e15"
        else:
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            shown = f"{number:g}"
        if number != number:                  # NaN
            raise NavapError(f"the {what} must be a number, not {value!r}")
        if not number <= top:
            raise NavapError(f"a {what} of {shown}{unit} is above the largest that kit {self.name} takes, "
                             f"{top:g}{unit}")

    def rule_name(self, role):
        return self.roles[role]

    def nearest(self, value_um):
        """Round to the nearest point of the manufacturing grid."""
        return round(round(value_um / self.grid_um) * self.grid_um, 6)

    def snap(self, value_um):
        """Round up to the manufacturing grid."""
        steps = round(value_um / self.grid_um, 6)
        whole = int(steps) if steps == int(steps) else int(steps) + 1
        return round(whole * self.grid_um, 6)


def _freeze(table):
    return MappingProxyType({k: (_freeze(v) if isinstance(v, dict) else v) for k, v in table.items()})


def _limits(table):
    limits = {}
    for key, value in table.items():
        if key not in LIMITS:
            raise ValueError(f"unknown limit '{key}'")
        if key.endswith("_um"):
            limits[key] = float(value)
        elif isinstance(value, int) and not isinstance(value, bool):
            limits[key] = value
        else:
            raise ValueError(f"limit '{key}' counts, so it must be a whole number, not {value!r}")
    return MappingProxyType(limits)


def loaded(kit):
    """The kit a generator was given; a kit name or anything else is refused with the way to load one."""
    if not isinstance(kit, Kit):
        raise KitError(f"a generator takes a kit from navap.kits.load, such as load('sky130'), not {kit!r}")
    return kit


def bounds(name):
    """The upper bound of an argument on every kit that has one, for help texts: '100 on sky130'."""
    found = []
    for kit_name in names():
        kit = load(kit_name)
        if name in kit.limits:
            found.append(f"{kit.limits[name]:g} on {kit_name}")
    return ", ".join(found) or "none on any kit"


def load(name):
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KNOWN))}")
    text = resources.files(__package__).joinpath(KNOWN[name]).read_text()
    try:
        data = tomllib.loads(text)
        roles = dict(data["roles"])
        rules = {k: float(v) for k, v in data["rules"].items()}
        missing = sorted(r for r in roles.values() if r not in rules)
        if missing:
            raise KitError(f"kit {name}: roles point at undefined rules {missing}")
        return Kit(
            name=data["name"],
            process=data["process"],
            supply_v=float(data["supply_v"]),
            grid_um=float(data["grid_um"]),
            dbu_um=float(data["dbu_um"]),
            layers=MappingProxyType({k: (int(v[0]), int(v[1])) for k, v in data["layers"].items()}),
            rules=MappingProxyType(rules),
            roles=MappingProxyType(roles),
            devices=MappingProxyType(dict(data["devices"])),
            resistor=_freeze(data.get("resistor", {})),
            corners=_freeze(data.get("corners", {})),
            capacitor=_freeze(data.get("capacitor", {})),
            magicrc=str(data.get("magicrc", "")),
            stress=MappingProxyType({k: float(v) for k, v in data.get("stress", {}).items()}),
            limits=_limits(data.get("limits", {})),
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, IndexError) as err:
        raise KitError(f"kit {name}: cannot read its data ({err})") from None


def names():
    return sorted(KNOWN)
