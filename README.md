# glaprim

glaprim is a Python library of layout primitives for the IHP SG13G2 open PDK. Each primitive is a function that returns a `Cell`, which holds the Magic Tcl that draws it, its ports as labelled metal rectangles, its bounding box and the Jinja2 SPICE template of the same circuit. Blocks are drawn from primitives through the same interface. The library is proved on `lvds_tx`, a 1 Gbit/s LVDS transmitter with a current-steering H-bridge and common-mode feedback, and its npn13G2 bias and PTAT cell `ptat_bias`.

## Set-up and use

Two commands do all the set-up on a fresh machine, installing the package and its Python dependencies first:

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist into `build/` and runs sign-off on `signoff/primitives.toml` and `signoff/lvds_tx.toml` |
| `make test` | runs the pytest suite in `tests/` |

`make` alone builds `build/gds/CELL.gds` and `build/spice/CELL.spice` for every cell, and `make test` and `make signoff` build again only when a file under `glaprim/` or `blocks/` has changed since. The tests read the cells of `lvds_tx` from that build. The build needs `PDK_ROOT` with the `ihp-sg13g2` kit, Magic, ngspice, and KLayout (the `klayout` command, which draws the kit's PCells, and its Python module).

## Sign-off

The project needs the installed `signoff` command, which runs the kit's DRC, LVS, extraction and the specification benches on the extracted netlists at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and that the design is not signed off.

The open-loop phase margin of the common-mode loop cannot be read at the pins, so it is taken on the rendered schematics with `python3 -m blocks.lvds_tx.cmfb_loop --root build` after `make`, which breaks the loop at the amplifier's sensing gate and fails when a margin falls under 45°.

The specification and its corners are the locked files `signoff/lvds_tx.limits.toml` and `signoff/primitives.limits.toml`, which the configurations include. Every row, cell and fault not met or not built yet is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `glaprim/` | `Cell`, Magic Tcl and batch runs, netlist rendering, primitives |
| `glaprim/templates/` | Jinja2 SPICE templates of the primitives |
| `blocks/` | block sizing, layout generators, templates and benches |
| `benches/primitives/` | benches of the primitives |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review table and reports |
| `tests/` | pytest, planted faults in `tests/faults/` |
