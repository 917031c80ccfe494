# navap

navap draws matched analog layout primitives (common-centroid pairs, interdigitated mirrors, unit-resistor and MiM arrays, guard rings) with klayout.db from kit rules, and assembles analog blocks from them on SKY130 and IHP SG13G2. Each primitive is a dataclass that writes its SPICE subcircuit, GDS and LEF from one description. The first block is a quadrature phase shifter: a VCII+ first-order all-pass filter and a continuous-time comparator.

So far the SKY130 cells `rarray` (the R1/R2 resistor array), `diffpair_abba`, `diffpair_abba_p`, `mirror_1to2` and `guardring_pair` (the pair inside a deep n-well ring) are drawn and pass drc, lvs, pex and lef, and so does every generator at 28 further sizes (`doc/matched.rst`, Sizes). Every pair and mirror among them is held with its drawn SA and SB at every corner to the rows of the block's cells (1 mV of offset, 5% of drain balance, 0.2% of ratio error), and one of them is the statement of work's pair, `DIFFPAIR_N_W4_L1_ABBA_D2`. The VCII+ (`vcii`) exists as a schematic, written by `navap.blocks.Vcii` from one topology and a sizing table per kit (SKY130 only so far), and its own rows are held by signoff on the schematic (`doc/vcii.rst`). Everything still open is listed in `signoff/pending`.

## Set-up

Python 3.11 or newer, with the kits under `$PDK_ROOT` and ngspice, Magic and Netgen on `PATH`.

```sh
make build     # every SKY130 view into build/sky130/
make check     # the tests, as .ci/run calls them
```

The first of them makes a venv in `.venv` with `python3 -m venv` and installs navap into it, with the packages pinned in `pyproject.toml` from PyPI. Later runs reuse the venv and reinstall only when `pyproject.toml` has changed, and `make clean` removes `build/` but keeps the venv. `PYTHON3` picks the interpreter for the venv (`make check PYTHON3=python3.12`). With `PYTHON` set, the targets run on that interpreter and no venv is made.

`make build` also extracts every pair and mirror with Magic and writes `build/sky130/lod/CELL.spice`, in which each transistor carries the SA and SB of its drawn diffusion (`navap.extract`). Magic writes neither, and the kit models need both for diffusion-edge stress, so signoff simulates these cells on that netlist (`extracted` in `signoff/sky130.toml`). The benches of the pairs and mirrors (`benches/pair.sp`, `pair_p.sp`, `mirror.sp` and `sizes_*.sp`) and the size cells with their rows (`signoff/sky130.sizes.toml`, which `signoff/sky130.toml` includes) are written by `python3 -m navap.sizes`. A test holds the committed files equal to its output.

`make signoff KIT=sky130` builds and then runs `signoff run signoff/sky130.toml`, with the venv's `bin` first on `PATH`. `make check-rings KIT=sky130` runs the ring and dummy check (`navap.checks.rings`) on every built GDS. `.ci/run` installs the system packages it needs, removes `build/` and `.venv`, runs `make check` and `make build`, runs signoff on every kit's configuration and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines and in CI. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Command line

The statement of work's commands, as typed:

```sh
navap prim diffpair --kit sky130 --w 4 --l 1 --fingers 4 --pattern ABBA --dummies 2
navap prim mirror --kit ihp-sg13g2 --ratio 1:2 --l 2 --interdigitate
navap prim resarray --kit sky130 --unit 1.25k --groups R1:4s,R2:2s --centroid
navap prim guardring --kit ihp-sg13g2 --around build/pair.gds
navap build allpass --kit sky130 --out build/sky130
make signoff KIT=ihp-sg13g2
```

The first and third run today. The SG13G2 primitives, `navap build allpass` and the SG13G2 configuration are not built yet, and each stands in `signoff/pending` (`navap:prim:sg13g2/*`, `navap:cli:build`, `navap:cli:make_signoff`). `tests/test_statement.py` runs all six and the Python lines below in a temporary folder, and holds the four that wait as strict expected failures. The ring command reads `build/pair.gds`, which none of the six writes, so the test first writes it with the pair command on the same kit.

On SKY130 the other primitives are drawn the same way:

```sh
navap prim guardring --kit sky130 --around resarray_r1x4_r2x2_1250_cc.gds --out build/prims
navap prim mirror --kit sky130 --ratio 1:2 --l 2 --interdigitate --out build/prims
navap prim guardring --kit sky130 --around diffpair_n_w4_l1_abba_d2.gds --dnw --out build/prims
```

`python -m navap` is the same command as `navap`. Files go to the current folder unless `--out` names another. `--fingers` counts the fingers of each device, in units of two around the device's own drain, so ABBA gives four per device and a multiple of four repeats the pattern. `--dummies` counts the dummy fingers at each row end, and the cell name ends in it (`DIFFPAIR_N_W4_L1_ABBA_D2`). Without it, the generator takes the least count that holds the diffusion-edge stress within the kit's limit (`doc/matched.rst`, Diffusion-edge stress). A mirror is interdigitated, as in the Python class, unless `--no-interdigitate` is given. A pair pattern and an interdigitated mirror ratio must give a common centroid row, or they are refused with the reason (`doc/matched.rst`, Patterns). The ring around a cell follows its well, an n-tap ring in the n-well of a PMOS cell, where `--dnw` is refused. A group is `NAME:COUNTs`, a series chain of COUNT units. Lengths are plain decimals in um; values take SI suffixes (`1.25k`, `2meg`). Widths, lengths and counts have upper bounds in the kit data (`[limits]`), which each command's `--help` names, and a value above one is refused before anything is drawn. Bad input is reported on stderr with exit status 1, or 2 from argparse for an option that is missing or cannot be read as its type, and no file is written. `make build` stops in the same way, before writing, when `PDK_ROOT` or Magic is missing.

## Python

The statement of work's lines, after `import navap`:

```python
k = navap.kits.load('sky130')
p = navap.prims.DiffPair(k, w_um=4.0, l_um=1.0, fingers=4, pattern='ABBA', dummies=2)
p.write(spice='p.spice', gds='p.gds', lef='p.lef')
```

`navap.prims` exports `DiffPair`, `Mirror`, `ResArray`, `GuardRing` and `around`, which draws the ring of the guardring command.

## Packages

klayout (klayout.db), numpy and sympy come from PyPI at the versions pinned in `pyproject.toml`, and pytest for the tests. ngspice, Magic, Netgen and OpenVAF are used as installed. Every package that the statement of work names is served, so none is replaced.

## Layout of the repository

| folder | contents |
|---|---|
| `navap/kits` | kit data, one TOML file per kit |
| `navap/prims` | primitives |
| `navap/analysis` | own calculations (poly resistor model, sympy transfer model of the all-pass) |
| `navap/blocks` | blocks built from the primitives, with their sizing tables |
| `navap/checks` | own layout checks (ring and dummy check) |
| `navap/extract.py`, `navap/magic` | Magic extraction with each device's SA and SB |
| `navap/sizes.py` | signoff entries and benches of the size cells |
| `benches` | ngspice decks that signoff runs |
| `signoff` | configuration, locked limits and the pending list |
| `tests` | pytest, with own inputs in `tests/cases`, planted faults in `tests/faults` |
| `tests/mutants` | mutation score of the tests, run on demand and never in CI |
| `studies` | design studies run outside CI, each with its generated results |
| `doc` | design notes and the design-review table |
