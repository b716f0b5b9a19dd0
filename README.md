# ugvale

ugvale is a low-voltage standard-cell library for IHP SG13G2 and the three telemetry macros that will be tiled from it (an 8-bit PISO, an 8-bit SIPO and a PRBS7 generator). Every cell uses the kit's low-voltage devices sg13_lv_nmos and sg13_lv_pmos and is meant to run at a reduced supply V_C.

Cells are drawn by c4m-flexcell on PDKMaster and c4m-pdk-ihpsg13g2 (all three installed from PyPI, so the klayout.db fallback is not needed) on ugvale's own row canvas. Each device takes an explicit width from the cell table, and the generator stops when a width does not fit the cell or falls below the drawable minimum. Schematics are written from ugvale's own topology table, never from the layout, so LVS compares two independent descriptions.

## Set-up

```
make          # virtual environment, then every cell, its schematic, LEF and the Verilog models
make check    # unit tests, the build, then signoff run on every configuration
```

`make cell-ug_inv_1` rebuilds one cell alone. `make update-views` copies freshly built views over the committed ones after a deliberate change.

## Tools

The project needs these on the machine, and installs none of them itself:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
- Magic (LEF abstracts and the extraction inside `signoff`), KLayout, ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`.

LEF abstracts come from Magic's `lef write` with the kit's Magic set-up. Magic reads the GDS the same way as the extraction behind LVS, so the pins and obstructions are exactly the drawn Metal1, and the cell outline is fixed from the row canvas because NWell and pSD reach past the cell edge.

## Files

| path | holds |
|---|---|
| params/canvas.toml | row canvas (site, row height, rails, well edge, drawable minimum) and each cell's room |
| params/sizing.toml | supply, gate length, test-circuit widths and corners (provisional for now) |
| ugvale/cells | cell table, generator, schematic writer, LEF writer |
| ugvale/views | Verilog models |
| cells/, lef/, verilog/ | committed views, each with a first line naming its generator |
| signoff/ugvale.toml | sign-off configuration of the cell library |
| signoff/pending | every unmet figure and every part of the plan not built yet |
| doc/ | design review table and CI stage times |

## Cells

| cell | function | pins | width |
|---|---|---|---|
| ug_inv_1 | Y = !A | A Y | 3 sites |
| ug_bufclk_1 | X = A | A X | 4 sites |

Both are drawn at provisional widths (NMOS 0.78 um, PMOS 1.10 um, L 0.13 um) until the supply and sizing exploration writes params/sizing.toml.
