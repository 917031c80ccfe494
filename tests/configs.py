import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def sky130_cells():
    """[[cell]] entries of signoff/sky130.toml and the files it includes, by name."""
    config = tomllib.loads((ROOT / "signoff" / "sky130.toml").read_text())
    entries = list(config.get("cell", []))
    for part in config["include"]:
        entries += tomllib.loads((ROOT / part).read_text()).get("cell", [])
    return {cell["name"]: cell for cell in entries}
