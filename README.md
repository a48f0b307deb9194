# ovtri

ovtri is a standard-cell library for IHP SG13G2 in which every cell sits in its own guard rings. It brings output prediction logic (OPL) to short critical paths in radiation-tolerant payload logic. An OPL-static gate is a static CMOS gate with a PMOS precharge device on CLK in parallel with the pull-up and an NMOS foot on CLK at the VSS end of the pull-down, so Y is held high while CLK is low and the cell is the plain gate while CLK is high.

Each NMOS island sits in the hole of a ptap1 ring tied to VSS and each PMOS island in an ntap1 ring tied to VDD. The rings are 0.30 um wide and are shared with the neighbours, so cells abut in every flip. The row is 5.04 um high on a 0.48 um site (`ovtri_site`).

## Cells

| cell | function | sites | area (um2) | nearest kit cell |
|---|---|---|---|---|
| ovtri_inv_1 | Y = !A | 4 | 9.68 | sg13g2_inv_1 |
| ovtri_oplinv_1 | Y = !(CLK & A) | 5 | 12.10 | sg13g2_inv_1 |
| ovtri_oplnor3_1 | Y = !(CLK & (A \| B \| C)) | 8 | 19.35 | sg13g2_nor3_1 |
| ovtri_tiehi_1 | Y = 1 | 4 | 9.68 | sg13g2_tiehi |
| ovtri_tielo_1 | Y = 0 | 4 | 9.68 | sg13g2_tielo |
| ovtri_tap_1 | ring and well ties only | 1 | 2.42 | sg13g2_fill_1 |

The areas are the `area_um2` figures of `signoff run signoff/ovtri.toml`. Cells that the plan names but that are not drawn yet are listed in `signoff/pending`.

## Set-up

The library needs the IHP SG13G2 PDK under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Magic 8.3, ngspice 45, Netgen, KLayout and Python 3.11. The Python packages (numpy, scipy, jinja2, pytest, klayout) are installed by `make library`.

```
make library   # installs the Python packages, draws every cell, writes the views and extracts
make test      # make library, then pytest and signoff run, then prints signoff/pending
```

`make views` copies the rebuilt LEF and Verilog over the committed ones after a change to the cells.

## Sign-off

The project needs the `signoff` command, which judges the built library against the kit (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the routed block and the specification rows). Its configuration is `signoff/ovtri.toml`, which includes the locked specification `signoff/ovtri.limits.toml`. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which `make test` prints.

## Layout

| path | contents |
|---|---|
| ovtri/template.py | every number of the row template |
| ovtri/cells.py | the cell descriptions |
| ovtri/layout.py | Magic Tcl from the descriptions, one run folder per cell |
| ovtri/lef.py, ovtri/verilog.py | LEF finishing and the Verilog models |
| cells/ | schematics in CDL, written by hand |
| lef/, verilog/ | committed views, equal to the rebuilt ones |
| benches/ | ngspice decks that `signoff` runs |
| doc/design_review.rst | the review table with the test or run for each finding |
