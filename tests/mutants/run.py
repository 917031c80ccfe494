#!/usr/bin/env python3
import argparse
import ast
import io
import keyword
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
import tokenize
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PATCHES = Path(__file__).resolve().parent / "patches"
TARGETS = ["navap/checks/rings.py", "navap/extract.py", "navap/analysis/*.py", "navap/prims/*.py", "navap/cli.py"]
SKIPPED = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__")
PYTEST = ["-m", "pytest", "-x", "-q", "-p", "no:cacheprovider"]
BASELINE_LIMIT = 3600  # seconds
OUTCOMES = {None: "timeout", 0: "survived", 1: "caught"}  # by pytest exit code, anything else is an error
THREADS = dict.fromkeys(["OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "NUMEXPR_NUM_THREADS"], "1")


class RunnerError(Exception):
    pass


# MUTANTS

PAIRS = [("compare", "< <="), ("compare", "> >="), ("compare", "== !="), ("arith", "+ -"), ("minmax", "min max"),
         ("boolean", "and or"), ("constant", "True False"), ("region", "interacting not_interacting"),
         ("region", "inside not_inside")]
SWAPS = {word: (operator, other) for operator, pair in PAIRS for word, other in (pair.split(), pair.split()[::-1])}
OPERAND_ENDS = {")", "]", "}", "True", "False", "None"}
DECIMAL = re.compile(r"(\d+|\d*\.\d+)([eE][-+]?\d+)?")


@dataclass(frozen=True)
class Mutant:
    path: str
    line: int
    start: int  # column span on that line, in characters
    end: int
    operator: str
    before: str
    after: str
    number: int = 0

    def apply(self, text):
        lines = text.splitlines(keepends=True)
        line = lines[self.line - 1]
        if line[self.start:self.end] != self.before:
            raise RunnerError(f"{self.path}:{self.line} no longer reads '{self.before}'")
        lines[self.line - 1] = line[:self.start] + self.after + line[self.end:]
        return "".join(lines)


def steps(text):
    """Moves a literal by one unit of its last written digit, never below zero."""
    match = DECIMAL.fullmatch(text)
    if not match or re.fullmatch(r"0\d+", match.group(1)):
        return []
    mantissa, exponent = match.groups()
    places = len(mantissa.partition(".")[2])
    unit = Decimal(1).scaleb(-places)
    value = Decimal(mantissa)
    return [f"{moved:.{places}f}{exponent or ''}" for moved in (value - unit, value + unit) if moved >= 0]


def fits(operator, before, after):
    if operator == "arith":  # binary only, so the token before must end an operand
        return (before.type in (tokenize.NUMBER, tokenize.STRING) or before.string in OPERAND_ENDS
                or before.type == tokenize.NAME and not keyword.iskeyword(before.string))
    if operator == "minmax":
        return after.string == "(" and before.string not in (".", "def")
    return operator != "region" or before.string == "."


def token_mutants(path, text):
    tokens = [token for token in tokenize.generate_tokens(io.StringIO(text).readline)
              if token.type not in (tokenize.COMMENT, tokenize.NL)]
    for index, token in enumerate(tokens[1:-1], start=1):
        before, after = tokens[index - 1], tokens[index + 1]
        (line, start), (_, end) = token.start, token.end
        word = token.string
        if token.type == tokenize.NUMBER:
            if before.string == "return" and word in ("0", "1") and after.type == tokenize.NEWLINE:
                yield Mutant(path, line, start, end, "return", word, "1" if word == "0" else "0")
            else:
                for moved in steps(word):
                    yield Mutant(path, line, start, end, "number", word, moved)
        elif word in SWAPS and fits(SWAPS[word][0], before, after):
            yield Mutant(path, line, start, end, SWAPS[word][0], word, SWAPS[word][1])


def columns(line, node):
    """ast counts columns in UTF-8 bytes, tokenize and the mutants in characters."""
    data = line.encode()
    return len(data[:node.col_offset].decode()), len(data[:node.end_col_offset].decode())


def tree_mutants(path, text):
    lines = text.splitlines()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Raise):
            line = lines[node.lineno - 1]
            start, end = columns(line, node)
            if node.end_lineno == node.lineno:
                yield Mutant(path, node.lineno, start, end, "raise", line[start:end], "pass")
            else:
                # A raise over several lines stays in place behind a false condition, so only its first line changes.
                yield Mutant(path, node.lineno, start, start + 5, "raise", "raise", "if False: raise")
        elif (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
              and node.lineno == node.end_lineno and not node.keywords):
            yield from list_mutants(path, lines[node.lineno - 1], node)


def list_mutants(path, line, call):
    name, arguments = call.func.attr, call.args
    if any(isinstance(argument, ast.Starred) for argument in arguments):
        return
    if name == "append" and len(arguments) == 1:
        after = "insert(0, {})".format(line[slice(*columns(line, arguments[0]))])
    elif (name == "insert" and len(arguments) == 2 and isinstance(arguments[0], ast.Constant)
          and arguments[0].value == 0 and arguments[0].value is not False):
        after = "append({})".format(line[slice(*columns(line, arguments[1]))])
    else:
        return
    start, end = columns(line, call)
    start = columns(line, call.func)[1] - len(name)
    if line[start:start + len(name)] == name:
        yield Mutant(path, call.lineno, start, end, "list", line[start:end], after)


def enclosing(body, line):
    """First and last line of the outermost def, or else the statement, that holds a line."""
    for node in body:
        first = min([node.lineno] + [decorator.lineno for decorator in getattr(node, "decorator_list", [])])
        if first <= line <= node.end_lineno:
            if isinstance(node, ast.ClassDef):
                return enclosing(node.body, line) or (first, node.end_lineno)
            return first, node.end_lineno
    return None


def compiles(text, path, span):
    # Only the enclosing def is compiled. Compiling the whole file for every candidate took about 8 s.
    lines = text.splitlines(keepends=True)
    source = "".join(lines[span[0] - 1:span[1]]) if span else text
    if source[:1] in (" ", "\t"):
        source = "if True:\n" + source
    try:
        compile(source, path, "exec", dont_inherit=True)
    except (SyntaxError, ValueError):
        return False
    return True


def candidates(root, patterns):
    paths = []
    for pattern in patterns:
        found = sorted(path for path in root.glob(pattern) if path.is_file())
        if not found:
            raise RunnerError(f"no file matches {pattern}")
        paths += [path.relative_to(root).as_posix() for path in found]
    unique = set()
    for path in sorted(set(paths)):
        text = (root / path).read_text()
        body = ast.parse(text).body
        for mutant in [*token_mutants(path, text), *tree_mutants(path, text)]:
            if compiles(mutant.apply(text), path, enclosing(body, mutant.line)):
                unique.add(mutant)
    ordered = sorted(unique, key=lambda mutant: (mutant.path, mutant.line, mutant.start, mutant.operator, mutant.after))
    return [replace(mutant, number=number) for number, mutant in enumerate(ordered)]


def draw(mutants, seed, count):
    if not 0 < count <= len(mutants):
        raise RunnerError(f"cannot draw {count} of {len(mutants)} candidates")
    return sorted(random.Random(seed).sample(mutants, count), key=lambda mutant: mutant.number)


# COPIES AND PYTEST

LIVE = set()
LIVE_LOCK = threading.Lock()
STOPPED = threading.Event()


def copy_tree(source):
    folder = Path(tempfile.mkdtemp(prefix="navap-mutant-"))
    shutil.copytree(source, folder / "tree", ignore=SKIPPED, symlinks=True)
    (folder / "tmp").mkdir()
    return folder


def run_pytest(python, folder, arguments, limit):
    """pytest's exit status, or None after a time-out, with the seconds taken and the output."""
    environment = dict(os.environ, PYTHONPATH=str(folder / "tree"), TMPDIR=str(folder / "tmp"),
                       PYTHONDONTWRITEBYTECODE="1", **THREADS)
    command = [python, *PYTEST, f"--basetemp={folder / 'tmp' / 'pytest'}", *arguments]
    started, timed_out = time.monotonic(), False
    # pytest gets its own session, so the kill below also ends any ngspice or Magic run it leaves behind
    with open(folder / "pytest.out", "w") as output, LIVE_LOCK:
        if STOPPED.is_set():
            raise RunnerError("stopped")
        process = subprocess.Popen(command, cwd=folder / "tree", env=environment, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        LIVE.add(process)
    try:
        # Waiting with WNOWAIT leaves pytest unreaped, so its process group still exists when it is killed below.
        while os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is None:
            timed_out = time.monotonic() - started > limit
            if timed_out:
                break
            time.sleep(0.5)
    finally:
        with LIVE_LOCK:
            os.killpg(process.pid, signal.SIGKILL)
            LIVE.discard(process)
        code = process.wait()
    if STOPPED.is_set():
        raise RunnerError("stopped")
    return None if timed_out else code, time.monotonic() - started, (folder / "pytest.out").read_text()


def stop_all():
    with LIVE_LOCK:
        STOPPED.set()
        for process in LIVE:
            os.killpg(process.pid, signal.SIGKILL)


def parallel(function, items, jobs):
    pool = ThreadPoolExecutor(jobs)
    try:
        return list(pool.map(function, items))
    except BaseException:
        stop_all()
        raise
    finally:
        pool.shutdown(cancel_futures=True)


def run_mutant(python, source, mutant, limit):
    """The suite on a fresh copy, with the mutant applied unless it is None."""
    folder = copy_tree(source)
    try:
        if mutant:
            target = folder / "tree" / mutant.path
            target.write_text(mutant.apply(target.read_text()))
        return run_pytest(python, folder, [], limit)
    finally:
        shutil.rmtree(folder)


def judge(python, source, mutant, limit):
    code, seconds, output = run_mutant(python, source, mutant, limit)
    result = OUTCOMES.get(code, "error")
    last = output.strip().splitlines()[-1:] if result == "error" else []
    print(f"{mutant.number} {mutant.path}:{mutant.line} {result} in {seconds:.0f} s", *last, file=sys.stderr,
          flush=True)
    return result, seconds


# PATCHES

def named_patches(names):
    patches = [PATCHES / f"{name}.patch" for name in names] or sorted(PATCHES.glob("*.patch"))
    missing = [patch.stem for patch in patches if not patch.is_file()]
    if missing or not patches:
        raise RunnerError(f"no patch {' '.join(missing)} in {PATCHES}")
    return patches


def check_patch(root, patch):
    """The tests a patch names in its header, or the reason it cannot be run."""
    header = patch.read_text().split("\n--- ", 1)[0]
    match = re.search(r"^#\s*tests:(.*)$", header, re.M)
    if not match or not match.group(1).split():
        return None, "no '# tests:' line"
    for test in match.group(1).split():
        path, *names = test.split("::")
        text = (root / path).read_text() if (root / path).is_file() else ""
        pattern = r"^\s*(def|class) {}\b"
        if not text or not all(re.search(pattern.format(re.escape(name.split("[")[0])), text, re.M) for name in names):
            return None, f"no test {test}"
    return match.group(1).split(), ""


def run_patch(python, source, patch, limit):
    tests, problem = check_patch(source, patch)
    if problem:
        return "error", 0.0, problem
    folder = copy_tree(source)
    try:
        code, seconds, _ = run_pytest(python, folder, tests, limit or BASELINE_LIMIT)
        if code != 0:
            return "error", seconds, f"named tests fail unpatched (exit {code})"
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-s", "-i",
                                  str(patch)], cwd=folder / "tree", capture_output=True, text=True)
        if applied.returncode != 0:
            return "error", 0.0, "patch does not apply"
        code, seconds, _ = run_pytest(python, folder, tests, limit or max(60.0, 3 * seconds))
    finally:
        shutil.rmtree(folder)
    return OUTCOMES.get(code, "error"), seconds, ""


# REPORT

def shorten(text, width=32):
    return text if len(text) <= width else text[:width - 3] + "..."


def score(outcomes):
    count = {name: outcomes.count(name) for name in ("caught", "survived", "timeout", "error")}
    return (f"caught {count['caught'] + count['timeout']} of {len(outcomes)}, survived {count['survived']}, "
            f"time-outs {count['timeout']}, errors {count['error']}")


def table(rows, header):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header, *rows]]


def publish(lines, report):
    print("\n".join(lines))
    if report:
        Path(report).write_text("\n".join(lines) + "\n")


# MODES

def run_draw(arguments, source):
    mutants = draw(candidates(source, arguments.files), arguments.seed, arguments.count)
    print(f"drew {len(mutants)} mutants with seed {arguments.seed}; running the unmutated suite", file=sys.stderr)
    code, seconds, output = run_mutant(arguments.python, source, None, BASELINE_LIMIT)
    if code != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise RunnerError(f"the unmutated suite does not pass (exit {code}) after {seconds:.0f} s:\n{tail}")
    limit = arguments.timeout or 3 * seconds
    header = f"baseline passed in {seconds:.0f} s, time-out {limit:.0f} s per mutant, seed {arguments.seed}"
    print(header, file=sys.stderr)
    results = parallel(lambda mutant: judge(arguments.python, source, mutant, limit), mutants, arguments.jobs)
    rows = [(mutant.number, f"{mutant.path}:{mutant.line}", mutant.operator,
             f"{shorten(mutant.before)} → {shorten(mutant.after)}", result, f"{seconds:.0f}")
            for mutant, (result, seconds) in zip(mutants, results)]
    lines = table(rows, ("id", "place", "operator", "change", "outcome", "seconds"))
    publish([header, "", *lines, "", score([row[4] for row in rows])], arguments.report)


def run_patches(arguments, source):
    if shutil.which("patch") is None:
        raise RunnerError("patch is not on PATH")
    patches = named_patches(arguments.names)
    results = parallel(lambda patch: run_patch(arguments.python, source, patch, arguments.timeout), patches,
                       arguments.jobs)
    rows = [(patch.stem, result, f"{seconds:.0f}", note) for patch, (result, seconds, note) in zip(patches, results)]
    lines = table(rows, ("patch", "outcome", "seconds", "note"))
    publish([*lines, "", score([row[1] for row in rows])], arguments.report)


def parse(argv):
    parser = argparse.ArgumentParser(prog="run.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    drawing = modes.add_parser("draw")
    drawing.add_argument("--seed", type=int, required=True)
    drawing.add_argument("--count", type=int, required=True)
    drawing.add_argument("--files", nargs="+", default=TARGETS)
    drawing.set_defaults(run=run_draw)
    patching = modes.add_parser("patches")
    patching.add_argument("names", nargs="*")
    patching.set_defaults(run=run_patches)
    for mode in (drawing, patching):
        mode.add_argument("--python", default=str(ROOT / ".venv" / "bin" / "python"))
        mode.add_argument("--jobs", type=int, default=2)
        mode.add_argument("--timeout", type=float, help="seconds per pytest run, 3 times the unmutated run by default")
        mode.add_argument("--report")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    snapshot = Path(tempfile.mkdtemp(prefix="navap-mutant-source-"))
    try:
        if arguments.jobs < 1:
            raise RunnerError("--jobs must be at least 1")
        if shutil.which(arguments.python) is None:
            raise RunnerError(f"no Python at {arguments.python}")
        # Every copy is taken from one snapshot, so edits made in the working tree during a run do not reach it.
        shutil.copytree(ROOT, snapshot / "tree", ignore=SKIPPED, symlinks=True)
        arguments.run(arguments, snapshot / "tree")
    except RunnerError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        stop_all()
        return 130
    finally:
        shutil.rmtree(snapshot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
