# meso-shift

meso-shift is a radiation-tolerant standard-cell library for the IHP SG13G2 process. It moves signals between 1.2 V core logic and 3.3 V interface logic, and holds the few 1.2 V cells that a routed block around the level shifters needs. Every cell is generated from Python source (the `meso` package and a recipe in `cells/<CELL>/layout.py`), with guard rings and well spacings taken from the hardening rules in `rules/hardening.toml`.

## Cells

The library holds these cells. More follow in release 0.2. doc/lv_cells.rst describes the drive cells and sets them beside the kit's.

| cell | function | supplies | height |
|---|---|---|---|
| INV_X1 | Y = !A, the reference load of the library | VDD, VSS | one row |
| INV_X4 | Y = !A | VDD, VSS | one row |
| BUF_X4 | X = A | VDD, VSS | one row |
| TAP_X1 | well and substrate tie, also the row end cap | VDD, VSS | one row |
| LSUP_X1 | X = A, 1.2 V in, 3.3 V out | VDD, VSS, VDDH, VSSH | two rows |
| ISOLO_X1 | Y = D & !ISO, held low while ISO is high | VDD, VSS | one row |

## Tools

The build and the sign-off need:

- Magic 8.3
- KLayout with its Python module (`klayout.db`)
- ngspice 45
- OpenSTA, Yosys with yosys-abc and Icarus Verilog, which the tests use to read the Liberty and Verilog views and to map a small netlist onto each Liberty file
- OpenROAD, which places and routes the block in `block/` (`make`), and gives the pin access second opinion (`make pin-access`, not part of `make check`)
- tclsh, which the tests use to run the shifter placement of the block flow
- the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- `signoff`, the project's sign-off command
- Python 3.11 or newer, with GNU make

The Makefile installs the Python packages it needs (klayout, and pytest for the tests) with pip.

## Building and testing

```
make
make check
```

`make` builds every cell into `build/gds/` and `build/lef/`, writes `build/lef/meso_site.lef`, extracts each cell with `signoff extract`, characterises it with ngspice at every corner of `signoff/meso.limits.toml`, and writes the Liberty files to `build/lib/` and the Verilog models to `build/verilog/` (doc/characterisation.rst). It then places and routes the block in `block/` with OpenROAD (`block/flow.tcl`, after the pin access checker has judged the committed LEF files) and writes `build/block/6_final.odb` and, with the cells' own GDS merged in, `build/block/6_final.gds` (doc/block.rst). `make check` builds whatever is missing or out of date, runs the unit tests in `tests/` with pytest, and then compares characterised figures (the reference load, the shifter energy and the FO4 delays) with a second calculation (`meso/crosscheck.py`), maps the modules of `tests/cases/synthesis/logic.v` onto each built Liberty file with Yosys and ABC (`python3 -m meso.synthesis`, doc/characterisation.rst), counts the Via1 access points of every signal pin in the committed LEF files and checks that every pin and OBS shape lies inside its cell and every PORT is one connected group (`python3 -m meso.access`, doc/pin_access.rst) and runs the hardening deck on every built cell and on the block GDS (`python3 -m meso.harden`, doc/hardening.rst). `make views` copies the built LEF, Liberty and Verilog files into the committed `lef/`, `lib/` and `verilog/` folders, `make compare` characterises the kit's sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_4, sg13g2_nor2b_1 and sg13g2_LevelUp and rewrites doc/kit_comparison.rst, `make pin-access` runs OpenROAD's `pin_access` on one instance of each cell and compares its points with the checker's, and `make clean` removes `build/`.

## Sign-off

```
signoff run signoff/meso.toml
```

This signs the library off. The last line of a run is the verdict, and only SIGNOFF PASS means the library is signed off. Items that are known not to be met yet are listed in `signoff/pending`, and a run whose failures are all on that list ends with SIGNOFF OPEN. CI (`.ci/run`) runs `make check` and then the whole sign-off on what it has just built.
