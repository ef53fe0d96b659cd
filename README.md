# skitile

skitile is a library of SKY130 layout primitives, generated from Python and checked for sign-off. Its first users are an integrated 1/3X switched-capacitor step-down converter, which makes a sub-threshold logic supply of about 0.57 V from a rectified 1.8 V input, and a capacitance-to-voltage front end that runs from that supply. Both are meant for wirelessly powered sensor chips.

Every device is drawn by the kit's own Magic generators from a Tcl script that skitile renders. klayout.db places the devices and draws the guard rings, straps, combs, vias and port labels. Each cell's SPICE subcircuit is rendered from its own template by the same parameters, apart from the layout, so that LVS compares two independent descriptions.

## Cells

| Cell | Device | Size | Ports | Ring | Use |
|---|---|---|---|---|---|
| switch_n16 | nfet_01v8, 4 fingers of 4 um, L = 0.15 um | 16 um | D G S B | p+ tap ring in the substrate, on B | the size of the converter's S3, S6 and S8, whose source sits at VOUT |
| switch_p34 | pfet_01v8, 8 fingers of 4.25 um, L = 0.15 um | 34 um | D G S B | n+ tap ring in the n-well, on B | S2, the weakest switch, because its gate drive is only 2VIN/3 |
| switch_n10 | nfet_01v8, 2 fingers of 5 um, L = 0.15 um | 10 um | D G S B | p+ tap ring in the substrate, on B | shows the converter's smallest nfet size (S7) |
| switch_p39 | pfet_01v8, 10 fingers of 3.9 um, L = 0.15 um | 39 um | D G S B | n+ tap ring in the n-well, on B | shows the converter's largest pfet size (S2) |
| capstack_power | 4 x 4 cap_mim_m3_1 of 30 um over 8 pfet_01v8 MOS capacitors (W = 123 um, L = 14.42 um) | 138 pF at 0.6 V | TOP BOT SUB | n+ ring of the n-well on BOT, p+ ring on SUB | the characterised array of the converter's capacitors. The sizing builds each flying capacitor from 5 x 5 of its units (capstack_fly) and C_L from four arrays of 4 x 2 (capstack_load), both checked like the others. |
| capstack_fly | 5 x 5 cap_mim_m3_1 of 30 um over 20 pfet_01v8 MOS capacitors | 215.7 pF at 0.6 V, from capstack_power's unit | TOP BOT SUB | as capstack_power | each flying capacitor of the converter cell, at the design point |
| capstack_load | 4 x 2 cap_mim_m3_1 of 30 um over 4 pfet_01v8 MOS capacitors | 69.0 pF at 0.6 V, from capstack_power's unit | TOP BOT SUB | as capstack_power | one of the four C_L arrays, one beside each cell, at the design point |
| capstack_matched | 4 x 4 cap_mim_m3_1 of 10 um in a ring of 20 dummies on BOT, over the n-well | 3.56 pF | TOP BOT SUB | n+ ring of the n-well on BOT, p+ ring on SUB | MiM array with dummies for the front end's matched capacitors |
| pair_n32 | two nfet_01v8 of 8 fingers of 4 um, L = 1 um, in ABBAABBA with end dummies | 32 um each | D1 D2 G1 G2 S B | p+ tap ring in the substrate, on B | input pair of the front end's amplifier at the rail's low end of 0.47 V |
| pair_p192 | two pfet_01v8 of 24 fingers of 8 um, L = 0.3 um, in ABBA six times with end dummies | 192 um each | D1 D2 G1 G2 S B | n+ tap ring in the n-well, on B | input pair of the front end's amplifier, which suits only the rail's 0.66 V end |
| mirror_n4 | nfet_01v8 1:4 mirror, 2 and 8 fingers of 2 um, L = 4 um, in OOROO with end dummies | 4 uA from 1 uA | IN OUT S B | p+ tap ring in the substrate, on B | 1:4 bias mirror, such as the one through which the phase source's ring takes its starving current |
| mirror_p4 | pfet_01v8 1:4 mirror, 2 and 8 fingers of 2 um, L = 2 um, in OOROO with end dummies | 4 uA from 1 uA | IN OUT S B | n+ tap ring in the n-well, on B | 1:4 bias mirror, like mirror_n4 |
| phase_source | 5-stage starved ring at 2f with taps R0 and R2, four flops, four output gates and a MOS-only reference with its start-up, all of switch and mirror cells drawn without their own rings | 7709 um2 | VIN GND OUT0 OUT1 OUT2 OUT3 | a ring around each group of rows, from the guard-ring generator | the converter's four interleaving clocks at f; its clock rows are not met on the extracted layout yet ([Phase source](doc/phase_source.rst)) |

A switch has shared source and drain diffusions, and its current leaves every stripe along the stripe's whole length. Each drain stripe feeds a met2 tine through via1, and the tine runs up to the D bus. Each source stripe feeds a met3 tine through stacks of mcon, via1 and via2, and the tine runs down to the S bus. The gate contacts at both ends of the fingers are joined by met1 straps and a bar. `Switch.sized` splits a total width into the fewest fingers that keep the converter's peak current within the design density. switch_n10 and switch_p39 are checked by drc, lvs and pex like the others, and no bench measures them. Ports are labelled on metal in the top cell. The design, figures and limits are in [Switch cells](doc/switch.rst).

A capacitor stack puts MiM units over pfet MOS capacitors in accumulation, with the gates on TOP and the n-well on BOT, so TOP must stay above BOT. Its structure, options and figures are in [Capacitor stack](doc/capstack.rst).

The common-centroid pair and the mirror are one row of two-finger units with a dummy finger at each end. Three met2 plates run along the row, one for each drain net and one for S, and the gate contacts of each device are joined by a met1 rail. The pair's second device is the first one mirrored about the row, so both have wiring of the same length on the same layers. Their offset and ratio figures are in [Common-centroid pair and mirror](doc/matched.rst).

The converter's design point (clock, capacitors and switch widths) comes from the sizing code, which reads tables of the library's extracted switches and capacitor stack and of the converter cell's bench, and writes `skitile/data/design_point.toml` for the cell generators. The model, the design point and its figures at every corner are in [Converter sizing](doc/sizing.rst). One converter cell, with its flying capacitors, switches, non-overlap generator and dead-time drivers, is built as a schematic of library cells only, and its bench runs one cell at a quarter of the load ([Converter cell](doc/converter.rst)). The 4-cell converter and the cell's layout are not built yet, and `signoff/pending` lists them. The phase source, which makes the four interleaving clocks, is built as a schematic and a layout of library cells, and bench `clock` starts it 20 ways at every corner ([Phase source](doc/phase_source.rst)); its rows are not met yet and stand in `signoff/pending`.

## Building and testing

You need the machine's EDA tools on PATH (Magic, Netgen, KLayout, ngspice), `PDK_ROOT` naming the folder that holds sky130A, and `signoff`, the sign-off command that this project relies on. Two commands cover the work:

| Command | Does |
|---|---|
| `make` | creates the Python environment in .venv, draws every device with Magic, assembles every cell with klayout.db, renders every netlist into build/, and runs the converter's sizing, which prints its summary |
| `make test` | checks that the committed design point is the one that the committed tables give, runs pytest and then `signoff run signoff/skitile.toml`, and fails when any of them fails |

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason. `make characterise` remakes the switch and capacitor tables in `skitile/data/` from the extracted cells (about 45 s on 8 cores), `make characterise-cell` remakes the converter cell's table at the design point (about 2.5 minutes), and `make sizing` picks the design point from them. `make trace` lists every device of the converter cell with the library cell that holds it, and `make cell-stiff-output` runs the cell with its output held by a source. `make check-rings` runs the guard-ring check on every built cell that declares a ring, `make timing-capstack` times the extraction and a 1 us transient of `capstack_power`, `make survey-matched` runs the survey of single devices behind the pair and mirror sizes, and `make clock-ring-stopped` runs the study [Clock ring stopped state](doc/studies/clock_ring_stopped.rst). Each study takes the kit's models from `PDK_ROOT`.

You can run one bench on its own with `signoff sim`, for example

    signoff sim signoff/skitile.toml switch --corner tt_27

which runs bench switch on the extracted cells at tt, 27 C (add `--schematic` for the schematics). It leaves spec/table.md and spec/values.csv in its output folder under build/signoff/. Each datasheet says how to run its own bench.

The Python packages (numpy, scipy, spicelib, jinja2, pytest and klayout) come from PyPI, pinned in requirements.txt. `.ci/run` installs the Debian packages that the build uses and then calls `make test`.

## Layout of the repository

| Path | Holds |
|---|---|
| skitile/ | the package: kit layers and rules, the Magic runner, klayout.db helpers, the cells, the converter cell's schematic, the sizing, the ring check, the traceability check, the converter bench's post script, and an ngspice runner for decks of the kit's devices alone |
| skitile/templates/ | jinja2 templates of the Tcl scripts and SPICE subcircuits |
| skitile/data/ | generated and committed: the switch and capacitor tables of `make characterise`, the converter cell's table of `make characterise-cell` and the design point of `make sizing` |
| benches/ | ngspice decks that signoff runs; studies/ holds decks that the make targets of the studies run |
| signoff/ | skitile.toml, the locked limits, the pending list, and characterise.toml, which adds the sizing's bench and crossing corners to skitile.toml |
| tests/ | pytest tests; cases/ for inputs that the project writes, faults/ for planted patches |
| doc/ | the datasheets, the compute budget page, the design review table and the studies |
