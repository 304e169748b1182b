# Pixel

The pixel is the temporal-contrast event pixel of section II-A of the 128×128 temporal contrast vision sensor paper, rebuilt in nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V. A logarithmic photoreceptor with cascode feedback holds the n-well photodiode at a virtual ground, a source follower buffers its output onto C1, and a cascoded differencing amplifier with C2 in feedback amplifies the change since the last reset by C1/C2 = 20. Two comparators watch Vdiff against the ON and OFF thresholds, and the address-event logic requests the row and column, then resets the pixel through the pFET switch Mr once both acknowledges arrive. The starved NAND that drives Mr, loaded by the refractory capacitor C_refr, sets the refractory period.

The cell is `hadpix.pixel.pixel.Pixel`. Its netlist is written from the sizing code's device records (`src/hadpix/pixel/sizes.py`, generated with `doc/sizing.md`), so a new sizing changes the pixel and nothing in it is sized by hand. `make` writes `build/spice/pixel.spice`, and the committed copy in `views/spice/` is compared with it by signoff. The layout is step 5 of the build order.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| VPH | supply | drain of Mfb, carries the photocurrent |
| PD | analog | photodiode cathode (n-well), for the bench photocurrent |
| PR, CAS, SF, DIFF, DCAS, ON, OFF, REFR | bias | gate voltages from the bias masters |
| RR | output | row request, open drain, active low |
| CRON, CROFF | output | column requests, open drain, active low |
| RA, CA | input | row and column acknowledge, active high |
| GR | input | global reset, active high |

The inner nets vp, vsf, vin, vdiff, on_out, off_out and rst (the NAND output on Mr's gate) keep their names for the benches.

## Handshake

The comparator outputs move slowly near their trip points, so each is restored by inverters before it drives the open-drain pull-downs (design review D33). The ON path has two inverters and the OFF path one, because on_out rises on an ON event and off_out falls on an OFF event, and both requests are active high at the pull-downs.

- Either request pulls RR low.
- Once RA is high, the ON request pulls CRON low and the OFF request CROFF, each through two nFETs in series.
- When RA and CA are both high, the NAND (MRA, MCA) pulls rst low and Mr shorts vin to vdiff. The comparators return to rest, the requests rise and the periphery lowers RA and CA.
- Mref then charges rst and C_refr from REFR. Mr conducts until rst passes Vdiff, which is the refractory period.
- GR drives Mgr through an inverter.

The restoring inverters and the GR inverter share one size, and the six pull-downs another. The sizing code holds RR and CROFF below VDD/10 against the 1 MΩ pull-ups at every corner in its whole-pixel run.

## Reset and refractory capacitor

A reset kicks Vsf through C1, and the follower takes several microseconds to pull it back. Whatever is left when Mr opens is amplified by C1/C2. With the refractory ramp of the first sizing (about 5 µs), the stored level depended on how long the reset had been held, and a wrong ON event followed OFF events at tt and −40 °C (design review D31, D32). C_refr slows the ramp so that Mr conducts until the front end has settled. The sizing code grows it until the stored Vdiff after a 1 µs reset, a 20 µs reset and an OFF event answered by the periphery agree within 1 mV at every corner. It chose one 2.0 µm cap_mim_m3_1 unit, and the refractory period is then 38 to 60 µs over the corners (`doc/sizing.md`).

## Benches

Every pixel bench adds the same parts around the cell, from the generated include `benches/pixel_parts.spice` (written by `hadpix.pixel.benchparts` from the sizing's records and compared with the rebuilt one by signoff):

| Part | Contents |
|---|---|
| pixel_bias | the diode-connected masters of `hadpix.pixel.design`, fed by ideal currents at the sizing's values |
| pixel_photodiode | `sky130_fd_pr__model__parasitic__diode_pd2nw` with the well's area and perimeter (design review D1) |
| pixel_periphery | 1 MΩ pull-ups and 100 fF on RR, CRON and CROFF; RA rises 25 ns (time constant) after RR falls below VDD/3 and falls once RR is back above 2·VDD/3, CA likewise on the column requests; an input that holds RA and CA high together for the benches' resets |
| parameters | the sizing's ON threshold and the well's dark current at each corner, for the power bench |

The masters sit on their own supply, so the pixel's supply current is its own. Every run uses gear integration, because trapezoidal steps made the NAND output jump when the acknowledges fell (design review D34).

| Bench | Stimulus | Figures |
|---|---|---|
| steps (`benches/steps.sp`) | GR released at 20 µs, a reset by RA and CA at 100 µs, +20 % at 400 µs, a second reset at 2.4 ms, −20 % at 2.7 ms; windows of 2 ms | on_events, off_events, wrong_events, partial_requests, request_low_v |
| gain (`benches/gain.sp`) | a reset by RA and CA at 100 µs, +2 % at 300 µs and back at 450 µs, at 1 nA; windows of 150 µs | gain_up, gain_down, closed_loop (their mean, in which the leakage drift cancels) |
| latency (`benches/latency.sp`) | a reset, +20 % at 400 µs, a reset, −20 % at 1.3 ms, at iph; windows of 600 µs | latency_on_us, latency_off_us, latency_us (the later), overshoot_pct (Vp's peak before the event over its settled rise) |
| power (`benches/power.sp`, run by `benches/power.sh`) | reading A at iph from 300 to 400 µs after a reset; a reset at (iph + I_dark)·e^(−0.9·θ_on) − I_dark, a rise back to iph at 1.6 ms and reading B from 2.5 to 2.6 ms | reset_nw, threshold_nw, static_nw (the larger) |

`benches/events.py` turns the waveforms into figures (`hadpix.pixel.events`). A request counts only when its line falls below VDD/3 after having been above 2·VDD/3. An event takes its sign from the column request that falls during its row request. An event of the wrong sign, a second event in a window, an event without a column request, an event outside the windows and a column request without a row request are all wrong events. The power bench is a command rather than a deck, because the light before the rise follows the sizing's θ_on at each corner, and a deck cannot tell its corner.

## Results on the schematic

From `signoff sim signoff/pixel.toml BENCH --schematic` for each bench on 2026-12-20, and the `signoff run signoff/pixel.toml` of the same build:

| Row | Corners and points | Result |
|---|---|---|
| steps_on/schematic | five corners, 10 pA to 100 nA | exactly one ON event at all 25 points |
| steps_off/schematic | same | exactly one OFF event at all 25 points |
| steps_wrong/schematic | same | no wrong event at any point, no partial request |
| static_power/schematic | five corners, 10 pA, 1 nA, 100 nA | 90 to 435 nW, highest at ff_hot and 100 nA |
| diff_gain/schematic | five corners | 19.92 to 19.95 |
| latency/schematic | five corners, 1 nA | 41.6 to 47.7 µs, highest at ss_hot; ON 14.6 to 28.4 µs |
| latency_fast (stretch) | five corners, 10 nA | 40.5 to 44.1 µs against 15 µs, missed (`doc/sizing.md`, Latency at 10 nA) |
| request_low/schematic, partial_requests/schematic (project rows) | five corners, 10 pA to 100 nA | at most 0.067 V, no partial request |

The highest low level of any request was 0.067 V (tt, 10 pA), against the project row request_low of 0.33 V (VDD/10). The photoreceptor's overshoot after the +20 % step is 1.1 to 1.9 % at 1 nA and 7.2 to 13.5 % at 10 nA. A run took about 12 s for steps, 7 s for power, 4 s for gain and 9 s for latency on this machine.

## Rules for the parts still to be built

| Part | Rule | Finding |
|---|---|---|
| Pixel layout and tile | RR, RA, CRON, CROFF and CA lie wholly inside the 40 µm cell box. Only supplies and bias lines may sit on the cell edges at half width, to be shared by abutment. When the pixel is mirrored into quads, every row and every column keeps its own request and acknowledge lines. | D17 |
| Pixel layout | The handshake lines stay outside the C1 and C2 plates and away from vsf and vdiff, or cross under a grounded plane. The extracted coupling from each handshake net to vin, vsf and vdiff is at most 0.2 fF. | D28 |
| Threshold bench | GR is released once at the start, and the pixel is reset before each ramp by RA and CA. The θ windows apply to the zero-rate extrapolation at tt and ff_hot. The 8 fingers of Mdp and MOFFp are written as m = 8 in the schematic, so a schematic Monte Carlo overstates their mismatch by √8. | D19, D29 |
| Count bench | The temporal contrast times the dead time (handshake and the 38 to 60 µs refractory period) stays below 0.05 θ. | D4, D31 |
