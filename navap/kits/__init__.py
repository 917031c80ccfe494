import tomllib
from dataclasses import dataclass, field
from importlib import resources
from types import MappingProxyType
from typing import Mapping

from navap.errors import KitError

KNOWN = {"sky130": "sky130.toml", "ihp-sg13g2": "ihp-sg13g2.toml"}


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
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, IndexError) as err:
        raise KitError(f"kit {name}: cannot read its data ({err})") from None


def names():
    return sorted(KNOWN)
