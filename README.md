# lertile

lertile is a Python library of SKY130 layout primitives drawn with `klayout.db`, each returned together with the SPICE subcircuit of the same devices. Its first product is a 9T read-decoupled SRAM bitcell under the ordinary sky130A logic rules, with its row tap, its cores of 2x2 and 8x8 cells between tap columns, a latch-type sense amplifier, the 8x8 array's read column with its read bench on the extracted array, and the hand-over macro `sram8x8`, the array with its word-line and write drivers and its eight amplifiers. The macro's timing table is measured on its extraction, and its pattern bench and the hand-over views follow.

## Use

Two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Creates `.venv`, installs the project, builds every layout, twin and LEF into `build/`, and runs `signoff run signoff/sram9t.toml` |
| `make test` | Builds, then runs the tests with pytest |

`.ci/run` runs both, prints the open items of `signoff/pending`, and fails when either command fails.

`make sizing` runs the sizing study of `bitcell9t` (`python -m lertile.sizing`), which rewrites `cells/bitcell9t.toml` and `doc/sizing.md`. It takes about an hour and is not part of CI. `SIZING_ARGS` passes options to it, such as `--trials`, `--budget` or `--storage` with an Optuna storage URL shared by several machines. An interrupted study resumes from its storage, a SQLite file under `build/sizing/` unless given.

`.venv/bin/python -m lertile.column` runs the read column's schematic decks at the five corners and prints the sag of an unselected read word line and the precharge time. `.venv/bin/python -m lertile.wl_edges` drives the write word line's 17 fF from the twin of `wl_driver` at the five corners and prints the line's rise, fall and delays, and `--netlist` runs another netlist of the driver, such as the extracted one, in its place. `.venv/bin/python -m lertile.kick` reads a schematic column of eight cells through the sense amplifier at the five corners and prints its margins, and `--hold 5f,20f,50f` repeats it at tt with ideal hold capacitors. After a whole sign-off run, `.venv/bin/python -m lertile.rbl` runs the read bench's second methods at ss and ff on the extracted array, and with `--delay-load` prints the load that the bitcell's delay bench carries. After `signoff extract signoff/sram9t.toml sram8x8 array8x8 write_driver`, `.venv/bin/python -m lertile.crosstalk` prints each read bit line's load and couplings in the extracted macro and its crosstalk against the read budget's 10 mV, and `.venv/bin/python tests/cases/write_driver/bitline.py --run` writes a cell of the extracted array through the write driver at the five corners. After `signoff extract signoff/sram9t.toml sram8x8`, `.venv/bin/python -m lertile.timing --workers N` measures the macro's timing table on the extracted macro at the five corners with N runs at once, in about 75 minutes on eight cores, and `--write` rewrites `cells/sram8x8_timing.toml`, the table that the macro's description and its later benches read. Runs already finished under `build/timing/` are not run again. With the table written, `.venv/bin/python -m lertile.crosstalk --transient 0` reads column 0 at ff beside columns that read 0 and compares its drop with the couplings, and `.venv/bin/python doc/pictures/sram8x8_timing.py` draws one write and one read for the macro's description. After a sign-off run, too, `.venv/bin/python doc/pictures/offset_histogram.py`, which needs the `doc` extra (`.venv/bin/pip install -e '.[doc]'`), draws the sense amplifier's offset per mismatch sample for its description.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF and the specification's rows at every corner |
| Magic | LEF abstracts, and extraction inside `signoff` |
| Netgen, KLayout | LVS and DRC inside `signoff` |
| ngspice | Benches |
| sky130A under `$PDK_ROOT` | Device models, rule decks and Magic's technology |
| Python 3.11 | Generators, measures, the sizing study (Optuna, spicelib) and tests |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the design is not signed off yet.

## Layout of the tree

| Path | Contents |
|---|---|
| `src/lertile/` | Rules and layers, the drawing layer, transistors and taps, the SPICE writer, primitives and cells, measures and checks, the sizing study, and the runner with which tests and the sizing simulate a bench outside signoff |
| `cells/` | Chosen sizes, one TOML file a cell |
| `benches/` | ngspice decks, one a family of figures, and `post.py`, which prints the figures that `meas` cannot |
| `signoff/` | The sign-off configuration, the locked specification and the open items |
| `tests/` | pytest; `tests/cases/` holds the project's own inputs and `tests/faults/` the planted faults that signoff's `faults` check applies |
| `doc/` | Cell descriptions and results |
