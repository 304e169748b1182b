# Hadpix

Hadpix is a Python library of analog primitives for the SKY130 process: current mirrors, differential pairs, MIM capacitor arrays and guard rings in the thick-oxide devices nfet_g5v0d10v5 and pfet_g5v0d10v5. Each cell is one dataclass, and that one object writes the cell's SPICE subcircuit, its GDS (through klayout.db) and its LEF abstract, so the layout and the schematic that LVS compares come from the same device records. The library is proven on a temporal-contrast event pixel after section II-A of the 128×128 temporal contrast vision sensor paper, at 3.3 V and nanoamp bias, followed by a bias block and a 4×4 tile.

## Commands

| Command | What it does |
|---|---|
| `make` | creates `.venv`, installs the package, reruns the pixel's sizing when its inputs change, and writes every view and the pixel benches' include under `build/` |
| `make test` | runs the unit tests, runs `signoff run` on every configuration, then prints `signoff/pending` |

`make commit-views` refreshes `doc/sizing.md`, `src/hadpix/pixel/sizing/sizes.py`, the committed SPICE and LEF under `views/`, `benches/pixel_parts.spice` and `doc/floorplan.md` after a change to a generator or to the sizing; signoff compares each with the one just rebuilt. `make review` reruns the design-review studies under `benches/review/`.

## Pixel sizing

`python -m hadpix.pixel.sizing` sizes the pixel's currents, capacitors, comparator ratios and photodiode from operating points that ngspice simulates with the kit's models at every corner of `signoff/pixel.limits.toml`, with the equations of section II-A of the 128×128 temporal contrast vision sensor paper. The reset's injection, the refractory period and the request levels come from runs of the whole pixel with its bench parts. It writes `doc/sizing.md`, with a table per corner and the budgets it misses, and `src/hadpix/pixel/sizing/sizes.py`, which the pixel cell imports. It first evaluates each candidate of the comparators' shared finger at every corner with the wiring budgets. A sizing run with four candidates and four passes took about 160 s on this 8-core machine on 2026-12-20 (`make commit-views`, 168 s in all).

## Pixel

`Pixel` (`src/hadpix/pixel/pixel.py`) is the event pixel as the composition of five parts (`src/hadpix/pixel/parts/`), each a cell with its own netlist from the sizing's device records, its own layout and its own sign-off. The parts are drawn, and the pixel itself is not placed and routed yet; `doc/pixel.md` gives the floorplan and `doc/floorplan.md` the regions against the drawn parts. `doc/pixel.md` describes the cell, its benches and their results on the schematic. The benches `steps`, `power`, `gain`, `latency`, `threshold`, `count`, `range`, `bandwidth` and `refractory` in `signoff/pixel.toml` hold it to every row of the specification but pixel_area and fill_factor, which wait for the layout, and to the project's own rows. The σθ rows take 40 Monte Carlo samples at tt, in which every finger and capacitor unit draws its own mismatch. Before the pixel is drawn whole, the bench `latency_parts` joins the four extracted parts and holds their latency at 1 nA to 70 µs, and the `wiring_*` benches hold each part's extracted wiring on the nets that the sizing models within the budgets of `src/hadpix/pixel/sizing/wiring.toml`. `benches/events.py` turns the waveforms into figures (`src/hadpix/measure/`, one module per bench), and `benches/span.py` the range bench's levels into its operating range.

## Tools

The build needs Python 3.11 and the klayout package from PyPI. Sign-off needs ngspice, Magic, netgen, KLayout and python3 on PATH, the sky130A kit under `$PDK_ROOT`, and the machine's `signoff` command, which runs the kit's DRC, Magic extraction with netgen LVS, parasitic extraction, the LEF and committed-view checks and our benches on the extracted netlists. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is still unmet work.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `Mos` | D, G, S, B | nfet_g5v0d10v5 or pfet_g5v0d10v5, fingers on one diffusion, optional dummies tied to B, body tap |
| `Mirror` (n) | IN, OUT, VSS | 1:N nMOS mirror, two-finger unit devices in a common-centroid row, one dummy at each end |
| `Mirror` (p) | IN, OUT, VDD | 1:N pMOS mirror in its own n-well, same arrangement |
| `Pair` | DA, DB, GA, GB, S, VSS or VDD | matched devices A and B with a common source, cross-coupled over two rows (A B above B A), dummies at every row end |
| `CapArray` | TOP, one port per group, DUMMY | identical cap_mim_m3_1 units, common-centroid groups inside a ring of dummy units; top plates joined on met4, each group's bottom plates on its own met1 bus |
| `GuardRing` | RING | closed p-tap ring, or closed n-tap ring in an n-well that covers it and all it encloses |
| `nmos_mirror_tc` | IN1, OUT1, IN4, OUT4, VSS | a 1:1 (two units each side) and a 1:4 nMOS mirror, W/L = 2/2 per finger |
| `pmos_mirror_tc` | IN1, OUT1, IN4, OUT4, VDD | the same in pMOS |
| `nmos_pair_tc` | DA2, DB2, GA2, GB2, S2, DA4, DB4, GA4, GB4, S4, VSS | nMOS pairs of 2 and 4 fingers a side, W/L = 2/2 per finger |
| `pmos_pair_tc` | the same with VDD | the same in pMOS |
| `mim_array_tc` | TOP, C2, C1, DUMMY | 1 + 20 units of 3.5 µm (C2 and C1 of the pixel) in a 5 × 5 grid with a dummy ring, 7 × 7 in all |
| `ptap_ring_tc` | D, G, S, VSS | a p-tap ring around a 2-finger nfet_g5v0d10v5 with dummies |
| `nwell_ring_tc` | D, G, S, VDD | an n-well ring around a 2-finger pfet_g5v0d10v5 with dummies |
| `photodiode` | PD, VSS | the pixel's 13.5 µm n-well with its n-tap, inside a closed p-tap ring; no device in the netlist |
| `front` | VDD, VSS, VPH, PD, PR, CAS, SF, VP, VSF | the pixel's photoreceptor and source follower, C_f on met3 and met4 above |
| `amplifier` | VDD, VSS, VIN, VDIFF, DCAS, CAS, DIFF, ON, OFF, ON_OUT, OFF_OUT, ON_N, OFF_REQ, RST | the cascoded differencing amplifier and the comparators, Mdp, MONp and MOFFp interleaved in three rows, the OFF comparator's cascode, the first restoring stages and OFF_OUT's keeper |
| `logic` | VDD, VSS, VIN, VDIFF, REFR, OFF, RR, CRON, CROFF, RA, CA, GR, ON_N, OFF_REQ, RST | the reset switches, the starved NAND with C_refr, the GR and second ON inverters, ON_N's keeper and the pull-downs |
| `capacitors` | VIN, VSF, VDIFF, VSS | C1 and C2 of the pixel in a 5 × 9 array of 2.95 µm units on met3 and met4 only, with landings on met2 |
| `pixel` | VDD, VSS, VPH, PD, PR, CAS, SF, DIFF, DCAS, ON, OFF, REFR, RR, CRON, CROFF, RA, CA, GR | the event pixel, the composition of the five parts, netlist only (`doc/pixel.md`) |

Ports are labelled in the top cell, on met2 for transistor cells, on met4 (TOP) and met1 (bottom plates) for the capacitor array. The pixel's parts label each port on a metal that it reaches, as their LEF shows (the capacitors part on met2 at its landings and met3 for VSS). A cell's SPICE lists every gate that its layout draws, the dummies included.

## Layout

```
src/hadpix/     units, tech (layers, rule values, model limits), device records, Cell, drawing helpers
  primitives/   one cell per file
  checks/       geometric checks on the drawn shapes, and the import-circle check of the library
  pixel/        the pixel cell, its regions, floorplan report and edge and track plan, and the bench parts
    parts/      the pixel's parts, one cell per file
    sizing/     corners, ngspice runs, operating points, equations, budgets, the wiring budget table, the search
                and its report, and the generated sizes (python -m hadpix.pixel.sizing)
  measure/      bench figures, one module per figure family (steps, power, gain, latency, threshold, count,
                range span, coupling, wiring), read from the waveforms and netlists that the benches write
  views/        LEF writer
benches/        ngspice decks that signoff runs, the pixel benches' include and figure script, and the design-review studies
signoff/        sign-off configurations, the locked limits and the pending list
views/          committed SPICE and LEF, compared with the rebuilt ones
tests/          pytest; cases/ holds our own inputs
doc/            design review table and notes
```
