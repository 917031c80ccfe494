import os
import re
import shutil
import subprocess
from pathlib import Path

def sky130_lib():
    """The kit's combined ngspice library; a missing kit is an error, never a skip."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise RuntimeError(f"no SKY130 model library at {library}")
    return library
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def run_ngspice(deck, folder, timeout=300):
    """Run a batch deck in its own folder on one thread; returns the `name = value` lines as floats."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    # decks include shared parts from $ROOT, as signoff runs them
    env = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(Path(__file__).resolve().parents[1]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=env)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}); see {folder / 'ngspice.out'}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("Error")]
    if errors:
        raise RuntimeError(f"ngspice reported: {errors[0]}")
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
