"""What the studies share: one ngspice run in its own folder, the error lines that void it, and the text table."""
import os
import re
import subprocess

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                   r"singular matrix", re.I)


class StudyError(RuntimeError):
    pass


def simulate(folder, deck):
    """Runs deck.sp in folder on one thread; returns ngspice's output, or raises on any error line."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice timed out in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode or bad:
        raise StudyError(f"ngspice failed in {folder}: {bad[:3] or [f'exit code {done.returncode}']}")
    return done.stdout


def table(heads, rows):
    cells = [[str(head) for head in heads]] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(heads))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines
