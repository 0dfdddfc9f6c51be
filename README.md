# jidra

jidra is an open-source library of dual-rail precharge standard cells in the
sense-amplifier style (SABL) for the SkyWater SKY130 process. Every cell
evaluates once per clock cycle, discharges one of two matched precharged nodes
and charges one of two matched output rails, so that the energy drawn from
VPWR does not depend on the data. The cells sit on the 2.72 um rows of
sky130_fd_sc_hd and abut its cells, so a masked crypto datapath can mix them
with the kit's cells and taps.

The design is described in `doc/spec.rst`, and the findings of its review and
what was done about each are in `doc/design_review.rst`.

## Set-up and test

Two commands, from the root of a clone, build the library and test it:

    make          # layouts, LEF, Verilog models and extracted netlists, in build/
    make check    # the project's tests, then the sign-off run

`make check` ends with the verdict of the sign-off command `signoff`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list `signoff/pending`, which CI prints, and no release
is made while that list holds a row. CI runs `.ci/run`, which installs the
Debian packages the project uses and then runs `make check` with an empty
HOME.

`make update` copies the generated LEF and Verilog views into `cells/`, where
they are committed; the sign-off run compares the committed views with the
ones just built.

## Tools

The tools the project needs are listed in the table below, with where each
comes from. The EDA tools are installed with the machine the project runs on
and are used where they lie. The only packages the project installs itself are
Debian's, and every one of them is served by Debian's registry.

| tool | used for | source |
|---|---|---|
| Magic 8.3 | painting the layouts, GDS and LEF writing, extraction | installed with the machine |
| Netgen 1.5 | layout against schematic, inside `signoff` | installed with the machine |
| KLayout 0.30 | the kit's DRC deck, inside `signoff` | installed with the machine |
| ngspice 45 | benches and, from the characterisation issue on, characterisation | installed with the machine |
| OpenROAD-flow-scripts | the routed block of the routed-block issue (`$FLOW_HOME`) | installed with the machine |
| Icarus Verilog 13 | tests of the Verilog models | installed with the machine |
| tclsh 8.6 with tcllib | layout driver, generators, tests (tcltest) | Debian packages tcl8.6 and tcllib |
| GNU make, rsync, patch, git | build and CI | Debian packages |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, specification rows | installed with the machine |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`), with the combined
ngspice models of `libs.tech/combined`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/CELL/` | `CELL.tcl` (Magic Tcl layout), `CELL.cdl` (schematic, written apart from the layout), `CELL.lef` and `CELL.v` (generated) |
| `cells/table.tcl` | pins and rail functions of every cell |
| `layout/` | template, device chains and wires, the SABL core, and the batch driver `build.tcl` |
| `char/verilog.tcl` | Verilog models from the cell table |
| `bench/` | ngspice benches that the sign-off run simulates |
| `signoff/` | `jidra.toml`, the locked `jidra.limits.toml` and `pending` |
| `doc/` | specification and design review |
| `tests/` | tcltest suite (`tests/all.tcl`), its inputs in `tests/cases` |

## Cells

The cells of this landing are given in the table below with their areas beside
the kit's cells that give both rails of the same function. The areas are the
drawn cell boxes of `signoff run signoff/jidra.toml` (figure `CELL.area_um2`).

| cell | function | sites | area (um2) | kit anchor | anchor area (um2) |
|---|---|---|---|---|---|
| dr_and2_1 | Y = A & B, dual rail | 23 | 28.78 | and2_1 + nand2_1 | 10.0 |
| dr_enc_1 | A sampled at the rising edge of CLK, to dual rail | 21 | 26.28 | none in the plan | |

## Measured times

The times below were measured on this machine, which has 8 cores, in a fresh
clone: `time make` from an empty `build/`, then `time make check`. The 2-core
figures come from the same commands under `taskset -c 0,1`.

| command | 8 cores | 2 cores |
|---|---|---|
| `make` | 3 s | 3 s |
| `make check`, after `make` | 31 s | 88 s |

Most of `make check` is the sign-off run; its decision-margin bench runs 35
ngspice processes (3 corners and 32 mismatch samples at tt).
