# Mutation score

The runner in this folder plants one small bug (a mutant) at a time in a copy of the tree and runs the test suite on that copy. A mutant is caught when the suite fails on it. The share of caught mutants is the mutation score. It tells us how many small, plausible coding slips the tests would notice, which is not the same as how much of the design they cover. We run it by hand for a review or after a large change to the tests. It is not run in CI. `make check` runs pytest, which collects only files named `test_*.py` or `*_test.py`, so it never picks up `run.py`, and loading `run.py` does nothing until its `main()` is called.

## Drawing mutants

Candidates are listed with `tokenize` and `ast`, so comments and docstrings never carry a mutant. The default targets are `navap/checks/rings.py`, `navap/extract.py`, `navap/analysis/*.py`, `navap/prims/*.py` and `navap/cli.py`. Every candidate changes one span on one line:

| Operator | Change |
|---|---|
| `compare` | `<` and `<=`, `>` and `>=`, `==` and `!=` swapped |
| `arith` | binary `+` and `-` swapped |
| `minmax` | calls of `min` and `max` swapped |
| `boolean` | `and` and `or` swapped |
| `constant` | `True` and `False` swapped |
| `return` | `return 0` and `return 1` swapped |
| `region` | the region methods `interacting` and `not_interacting`, `inside` and `not_inside` swapped |
| `number` | a literal moved up or down by one unit of its last written digit, never below zero (3 to 2 or 4, 0.32 to 0.31 or 0.33, 1.5e-15 to 1.4e-15 or 1.6e-15) |
| `raise` | a `raise` on one line replaced by `pass` |
| `list` | `.append(x)` and `.insert(0, x)` swapped |

A `raise` that spans several lines gets `if False:` put in front instead. It has the same effect as `pass` and keeps the change on the first line.

A candidate after which its file no longer compiles is dropped before the draw. The rest are sorted by file, line, column, operator and new text and numbered in that order, and `random.Random(seed)` draws the requested count. The id in the report is that number, so the same seed on the same sources gives the same mutants. Note that an edit to a target file renumbers the candidates after it, so a score is tied to a commit as well as to a seed.

## Running a draw

From the repository root:

```
nice python3 tests/mutants/run.py draw --seed 1307 --count 20 --jobs 2 --report build/mutants.txt
```

| Option | Default | Meaning |
|---|---|---|
| `--seed N` | required | seed of the draw |
| `--count K` | required | number of mutants drawn |
| `--jobs J` | 2 | mutants run at once |
| `--files PATTERN ...` | the targets above | glob patterns from the repository root |
| `--python PATH` | `.venv/bin/python` | interpreter that runs pytest |
| `--timeout S` | 3 × baseline | seconds per mutant |
| `--report PATH` | none | also write the table and score to a text file |

The tree is first copied once to a snapshot, so edits made in the working tree during a run do not reach it. The unmutated suite then runs on its own copy of the snapshot. If it fails, the runner prints the end of the pytest output and stops with exit status 2. Each mutant gets its own temporary folder, which holds a copy of the tree (without `.git`, `.venv`, `build` and `__pycache__`) and the pytest base temp, and which is also its `TMPDIR`. pytest runs in the copy as `python -m pytest -x -q -p no:cacheprovider`, with `PYTHONPATH` set to the copy and OpenMP and BLAS held to one thread. The folder is deleted afterwards. A time-out kills the whole process group of that run, ngspice and Magic included.

The runner exits 0 when the run completed, whatever the score, and 2 when the runner itself failed.

## Run time

In the run `nice python3 tests/mutants/run.py draw --seed 1307 --count 36 --jobs 4` of 2026-12-26 on an 8-core machine, the unmutated suite took 103 s and the whole draw 10 min 47 s. A caught mutant usually ends early because of `-x` (6 s to 111 s in that run), while a surviving mutant costs about a whole suite run (105 s to 110 s). A draw of K mutants with J jobs therefore takes up to about (1 + K / J) baseline runs.

## Reading the results

The report holds one row per mutant (id, file and line, operator, old and new text, outcome, seconds) and a score line of the form `caught C of K, survived S, time-outs T, errors E`.

| Outcome | pytest exit status | Counted as |
|---|---|---|
| `caught` | 1 | caught |
| `survived` | 0 | survived |
| `timeout` | killed at the limit | caught, and listed again under time-outs |
| `error` | anything else, such as 2 for a collection error | neither |

A time-out is counted as caught because a hang would stop CI as well. It is listed apart because a loaded machine can cause one too. An error says nothing about the tests and must be looked at. The last line of its pytest output is printed with its progress line.

A surviving mutant is read before it is held against the tests. Some mutants are equivalent, which means they change nothing a user can see (a bound that is never reached, the order of a list that nobody reads, a constant that only moves a value within a rounding step). The runner cannot tell these apart, so every survivor is judged by reading it.

## Planted patches

The `patches` mode runs planted test bugs kept as patch files in `tests/mutants/patches/`. Each is a small edit of a copy of the source, taken with `diff -u`; ring_side, single_group and shared_body are the mutants 652, 1631 and 519 of the draw under Results.

```
nice python3 tests/mutants/run.py patches
nice python3 tests/mutants/run.py patches NAME ...
```

Without names, every `*.patch` in the folder is run. `--jobs`, `--python`, `--timeout` and `--report` work as in a draw. Each patch begins with lines that say it is a deliberate test bug and a `# tests:` line with one or more pytest node ids, followed by a unified diff against the repository root:

```
Deliberate test bug: main reports success after a NavapError.
# tests: tests/test_cli.py::test_resarray_errors_write_nothing

--- a/navap/cli.py
+++ b/navap/cli.py
```

For each patch the named tests first run on an unmutated copy and must pass. The patch is then applied with `patch -p1`, which needs no `.git`, and the same tests run again. The outcomes are those of a draw. A patch is an `error` when it has no `# tests:` line, names a test that does not exist, does not apply, or its tests fail before it is applied. A name that has no patch file is refused, and the runner exits with status 2. The time-out is three times the unpatched run of the same tests, and at least 60 s, unless `--timeout` is given.

## Tests of the runner

`tests/test_mutants.py` checks the runner's own logic in under 2 s (0.85 s on 2026-12-26) and runs in `make check` with the rest of the suite. It covers the repeatability of a draw, that 40 mutants drawn with seed 1307 compile and each change exactly one line, the refusal of a patch without a `# tests:` line and of a missing patch name, and the operators on a small sample source. It never runs a mutant or the full suite.

## Results

### Draw of seed 1307, 2026-12-26

The run named under Run time, on the working tree of the change that added the kit bounds, before its last edits (kit refused by name, row count, lengths as plain decimals): caught 25 of 36, survived 11, no time-outs and no errors. Each survivor was judged by reading it, and the four that change the drawn resistor array were also built and run through `signoff run signoff/sky130.toml --only drc,lvs,lef,rebuilt` on a copy of the tree.

| id | place | change | judgement |
|---|---|---|---|
| 120 | `navap/analysis/transfer.py:148` | an unknown put first in the list | equivalent: the solution is read by its symbol |
| 261 | `navap/checks/rings.py:502` | a reason put first in the list | equivalent: the same reasons in another order |
| 455 | `navap/extract.py:163` | `<=` to `<` at the 1 nm tolerance of a gate position | differs only for a node exactly 1 nm off the gate, which no drawn cell or test case has; left as is |
| 519 | `navap/extract.py:236` | a dummy's node that is another device's body not seen as shared | real, now caught: patch `shared_body` |
| 652 | `navap/prims/guardring.py:37` | ring side taken as the sum of the box's ends | real, now caught: patch `ring_side` |
| 1054 | `navap/prims/mos.py:34` | the row's polarity refusal removed | equivalent: every caller refuses a bad polarity first |
| 1566 | `navap/prims/resarray.py:174` | a single pin drawn shorter | caught by signoff's drc and rebuilt in CI |
| 1631 | `navap/prims/resarray.py:259` | groups of several units named as the groups of one unit | real, now caught: patch `single_group` |
| 1641 | `navap/prims/resarray.py:277` | the smaller of two implant margins taken | survives: the strips sit 0.075 um nearer the ring, and drc, lvs, lef and rebuilt pass |
| 1711 | `navap/prims/resarray.py:319` | a met1 riser starts inside its bus | caught by signoff's drc, lvs and rebuilt in CI |
| 1777 | `navap/prims/resarray.py:357` | head contacts moved half a pitch off centre | survives: every unit moves alike, and drc, lvs, lef and rebuilt pass |

The three real survivors got tests after the draw; their patches below are caught. The draw itself was not run again, and the sources have changed since, so seed 1307 now draws other mutants.

### Planted patches

`python3 tests/mutants/run.py patches --jobs 6` on 2026-12-26, on the tree of the change that added the kit bounds, caught all thirteen patches:

| patch | what it plants |
|---|---|
| r1, e2, s1, d4, r5, r6, m1, c1 | the real survivors of the earlier score, one patch each |
| width_bound | the finger width not held to its bound, so the 1e6 um width starts drawing |
| ring_side, single_group, shared_body | the real survivors of the draw above |
| kit_name | a generator takes a kit name in place of a kit |
