# Pixel

The pixel is the temporal-contrast event pixel of section II-A of the 128×128 temporal contrast vision sensor paper, rebuilt in nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V. A logarithmic photoreceptor with cascode feedback holds the n-well photodiode at a virtual ground, a source follower buffers its output onto C1, and a cascoded differencing amplifier with C2 in feedback amplifies the change since the last reset by C1/C2 = 20. Two comparators watch Vdiff against the ON and OFF thresholds, and the address-event logic requests the row and column, then resets the pixel through the pFET switch Mr once both acknowledges arrive. The starved NAND that drives Mr, loaded by the refractory capacitor C_refr, sets the refractory period.

The cell is `hadpix.pixel.pixel.Pixel`. Its netlist is written from the sizing code's device records (`src/hadpix/pixel/sizing/sizes.py`, generated with `doc/sizing.md`), so a new sizing changes the pixel and nothing in it is sized by hand. `make` writes `build/spice/pixel.spice`, and the committed copy in `views/spice/` is compared with it by signoff. The netlist writes every finger and every capacitor unit as its own instance (MDP_1 to MDP_8, C1_1 to C1_20), because the kit's mismatch term draws once per instance and an instance multiplied by m would overstate the σ of Mdp, MOFFp and C1 by √m (design review D39). The layout is step 5 of the build order.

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

The inner nets vp, vsf, vin, vdiff, on_out, off_out and rst (the NAND output on Mr's gate) keep their names for the benches. The restored comparator outputs on_n and off_req join the amplifier to the logic, and rst runs from the logic to the amplifier, where it enables OFF_OUT's keeper.

## Handshake

The comparator outputs move slowly near their trip points, so each is restored before it drives the open-drain pull-downs (design review D33). Light held near a trip point can also leave a comparator output between the rails for as long as the scene stays still, so no stage driven by a comparator output may conduct more than a few nanoamperes from VDD to VSS, while the requests must still switch fast and full-swing (design review D73). Each path therefore has a first stage whose current is bounded, and a keeper that snaps the path once it has moved a threshold from rest. Both keepers are enabled while rst is high, and the reset opens them.

- ON path. MON1's nFET is starved by MON1S, a finger on OFF's bias, so ON_OUT rises to MON1's trip point near VDD − |V_tp| before ON_N falls, and ON_N then falls on the starving current. MONK's pFET, on ON_N and loaded by another finger on OFF's bias, turns on_k high once ON_N is a threshold below VDD, and on_k closes the keeper MON1R and MON1K, which pulls ON_N to VSS. MON2 then drives on_req. Before the keeper closes, MON1 conducts at most its starving current and MON2 at most what MONK's pFET carries, because the two pFETs have one size.
- OFF path. MOFFK's pFET, on OFF_OUT and loaded by a finger on OFF's bias, turns off_k high once OFF_OUT falls a threshold below VDD, and off_k closes the keeper MOFF1R and MOFF1K, which pulls OFF_OUT to VSS. MOFF1 then drives off_req. MOFF1's pFET shares its diffusion and size with MOFFK's, so above the keeper's trip point MOFF1 conducts no more than MOFFK's load.
- MON1 with MON1S, MOFF1, MOFFK and OFF_OUT's keeper sit in the amplifier, beside the comparators' current sources, so that on_out and off_out stay a few micrometres long and the nets that cross to the logic (on_n, off_req and rst) carry logic levels (design review D56, below). MONK and ON_N's keeper sit in the logic, which takes OFF's bias for MONK's load.

The sizing reads the trip points at 2.4 to 2.7 V and the starving and load currents at 1.0 to 3.8 nA over the corners (`doc/sizing.md`). While rst is high each keeper makes its path a latch, and OFF_OUT's keeper is stronger than the OFF comparator's pull-up at rest, so the latched state is stable until the reset. The pixel benches run with reltol = 1e-5 (`signoff/pixel.toml`), because at ngspice's default tolerance the solver can jump into that state during events of the other sign (design review D75).

- Either request pulls RR low.
- Once RA is high, the ON request pulls CRON low and the OFF request CROFF, each through two nFETs in series.
- When RA and CA are both high, the NAND (MRA, MCA) pulls rst low and Mr shorts vin to vdiff. The comparators return to rest, the requests rise and the periphery lowers RA and CA.
- Mref then charges rst and C_refr from REFR. Mr stops conducting while rst is still 0.4 to 0.9 V below Vdiff, and the refractory period is counted until rst reaches Vdiff, which errs on the long side for the count bench's dead time.
- GR drives Mgr through an inverter.

After power-up and after every GR pulse, each pixel must be reset through Mr, by RA and CA held high together as the benches do, before its events are used. The level stored at power-up is arbitrary, and releasing GR moves Vdiff towards the ON threshold, so after GR alone the first −20 % step at 10 pA gives no OFF event at ff_hot.

The restoring stages, the GR inverter, the starving and load fingers and OFF_OUT's keeper share one size (0.42/1 µm), ON_N's keeper takes 0.42/2 µm, and the six pull-downs another size. The sizing code holds RR and CROFF below VDD/10 against the 1 MΩ pull-ups at every corner in its whole-pixel run.

## Reset and refractory capacitor

A reset kicks Vsf through C1, and the follower takes several microseconds to pull it back. Whatever is left when Mr opens is amplified by C1/C2. With the refractory ramp of the first sizing (about 5 µs), the stored level depended on how long the reset had been held, and a wrong ON event followed OFF events at tt and −40 °C (design review D31, D32). C_refr slows the ramp so that Mr conducts until the front end has settled. The sizing code grows it until the stored Vdiff after a 1 µs reset, a 20 µs reset and an OFF event answered by the periphery agree within 1 mV at every corner. It chose one 1.5 µm cap_mim_m3_1 unit, and its whole-pixel run then reads a refractory period of 30.8 to 46.5 µs over the corners (`doc/sizing.md`, `make commit-views` of 2026-12-21). The gates of the keepers' RST switches add 0.8 fF to rst beside C_refr's 5.4 fF (at rest at tt, `tests/test_bandwidth_refractory.py`).

## Floorplan

The pixel is drawn as five parts, each a cell of its own that is signed off on its own, and the next step places and routes them in the 40 µm cell. The photodiode takes the lower left corner with nothing above it. The capacitor array lies on met3 and met4 over the upper 22.3 µm, and the amplifier's transistors lie under it on li to met2. The front end and the logic share the band beside the photodiode, each with its single capacitor (C_f, C_refr) on met3 and met4 above its devices. A band of 0.5 µm is kept free on every side for the supply and bias lines, which the next step draws at half width on the cell edges. `src/hadpix/pixel/regions.py` holds the regions, `src/hadpix/pixel/floorplan.py` checks the drawn parts against them and writes `doc/floorplan.md`, and `tests/test_floorplan.py` and each part's test hold the parts to them.

| Part | Contents | Region (µm, from the cell's lower left corner) | Drawn size (µm, `make views` of 2026-12-21) |
|---|---|---|---|
| photodiode | the 13.5 µm n-well with its n-tap on PD, a closed p-tap ring on VSS | 0.5, 0.5 to 16.0, 16.0, every layer | 15.43 × 15.43 |
| front | Mpr, the cascode row (Mn, Mcas), Mb2, then Mfb beside Msf, in four bands of rows with dummies, C_f above | 16.05, 0.5 to 28.2, 16.5 | 12.01 × 14.83 |
| amplifier | Mdp, MONp and MOFFp interleaved in three rows of 8, 7 and 8 gates, Mdpc, Mdnc, Mdn, MONn, MOFFn, the OFF cascode MOFFC, the first ON and OFF stages with MON1S and MOFFK, and OFF_OUT's keeper over Mdn | 0.5, 17.0 to 26.4, 39.5, li to met2 | 25.82 × 22.12 |
| logic | Mr and Mgr, the starved NAND, the GR inverter, the second ON inverter, MONK and ON_N's keeper, six pull-downs, C_refr above | 28.2, 0.5 to 39.5, 16.5 | 11.04 × 16.00 |
| capacitors | C1 (20 units) and C2 (1 unit) in a 3 × 7 grid inside a ring of 24 dummy units of 2.95 µm, on met3 and met4 only | 0.66, 17.04 to 39.34, 39.34, met3 and met4 | 38.67 × 22.30 |

The front's region starts 0.05 µm past the photodiode's, where Mpr's n-well, 0.97 µm inside the front's left edge, keeps nwell.8's 2.0 µm from the photodiode's well. The logic takes the rest of the band. The boundary at 28.2 µm was set to the drawn widths of the front and of the logic as first drawn, which left 0.10 µm and 0.12 µm of their regions free across. With its first inverters moved to the amplifier, its keep-out on the left and ON_N's keeper in its right column, the logic now leaves 0.26 µm, and the amplifier, drawn with the shorter comparator finger, leaves 13.2 µm of its region's width free (`make views` of 2026-12-21). `tests/test_floorplan.py` places every part at its origin and checks nwell.8 and hvi.2a between each pair, and the spacing of diff, tap, poly, li and met1 to met4 between every pair. Every part keeps half of each of those spacings inside an edge of its region that another part's region faces closer than the spacing (design review D58), so that the parts placed at their origins are clean before any route is drawn. `doc/floorplan.md` lists those edges.

The capacitor array reaches met2 at three landings (VIN under the middle dummy of the bottom row, VSF under the C1 unit above it, VDIFF under C2), which the amplifier keeps free on met2 (design review D44, D45). The table of regions against the drawn parts, with the free area left in each region for routing, is generated as `doc/floorplan.md` by `python -m hadpix.pixel.floorplan` (run by `make views`, compared by signoff).

| Region | Free for routing (µm², build of 2026-12-21) |
|---|---|
| photodiode's corner | 8 |
| front, li to met2 | 16 |
| front, met3 and met4 above | 72 |
| amplifier, li to met2 | 12 |
| logic, li to met2 | 4 |
| logic, met3 and met4 above | 63 |
| over the array | 1 |

The free area is each region's less its part's bounding box, so it counts only what lies outside the parts. Beside the photodiode there is little: the next step must route mostly over the parts on met2 to met4, and through the 0.5 µm gaps between the photodiode, the front, the logic and the amplifier (design review D53). The amplifier's region ends 80 nm past its drawn part, and the front's and the logic's capacitor regions end 1.34 µm (capm.11) past C_f and C_refr, so that the lines of the next paragraph have channels of their own.

### Edge and track plan

Every global net has a planned line (`src/hadpix/pixel/tracks.py`, listed with its checks in `doc/floorplan.md`). VSS is the met5 shield plate. RR and RA run as rows in the only band that is free across the cell (y = 16.0 to 17.04 µm; RR on met1 at 16.75 µm, RA on met4 at 16.52 µm), and every other line runs as a column, on met3 between C_f and C_refr below the band and on met2 right of the amplifier above it, with a via2 in the band (design review D60, D71). Channels of their own hold them (`CHANNELS` in `src/hadpix/pixel/regions.py`), and each part keeps half of each layer's spacing inside an edge that faces a channel. The plan does not fit yet, and its tests hold each miss as a strict xfail with its figure:

| Check | Miss |
|---|---|
| every line inside a channel of its layer | the 14 columns need 8.70 µm at a 0.63 µm pitch, where 7.93 µm is free between the capacitor regions; CA ends 0.03 µm from C_refr's region and GR runs 0.60 µm into it |
| every line at the layer's spacing from the parts as drawn | the via2 landings in the band lie 0.185 µm from the array's met3, against 0.30 µm |
| every global port of a part has a line over its region or within 1 µm | DCAS, DIFF, ON and OFF lie 3.49 to 5.38 µm from the amplifier, whose bias pads sit inside the part |
| parts keep half the spacing inside an edge facing a channel | the logic draws VIN, VDIFF and two VDD shields on met1 to its top edge; the array draws met3 and met4 0.02 µm inside its bottom edge |

The crossings of VIN, VDIFF, VSF, CAS and the restored requests through the band are not planned yet.

### How the sized design was made to fit

The sizing code chooses the drawn size of the front's devices (design review D46). Before any operating point is simulated it draws the front at each of its candidate scales and keeps the largest whose devices fit their region. Mpr is drawn at a quarter of its W and L, and Mb2, Mfb and Msf at half, with W/L kept and L at least 0.5 µm. The thresholds do not see their mismatch: the differencing stage removes the offsets of Mfb and Msf, and Mpr and Mb2 set only bias currents. The amplifier's unit finger, which sets θ through finger ratios, is chosen for the latency after extraction (below).

| Scale of Mpr, of Mb2, Mfb and Msf | Front's devices (µm), sizing run of 2026-12-20 | Fits 12.15 × 16.0 |
|---|---|---|
| 1, 1 | 27.83 × 19.30 | no |
| 0.5, 1 | 16.39 × 18.30 | no |
| 0.5, 0.5 | 15.83 × 15.30 | no |
| 0.25, 0.5 | 12.01 × 14.83 | yes, chosen |

Mfb at half size brings less of its own capacitance from Vp to PD, and the model's overshoot at 10 nA rose from 7.6 % to 19.5 % at tt (21.9 % at ff_cold) with C_f sized from κ·C_pd/(1 − κ) alone. The model also reads low at these sizes (design review D55), so the sizing now grows C_f until a transient of the stage, stepped by +20 % at 10 nA, overshoots by at most 10 % at every corner. That gives a 5.9 µm square (73.2 fF at tt) instead of 4.3 µm, with 4.6 to 9.8 % in the transient (doc/sizing.md, sizing run of 2026-12-20).

## Benches

Every pixel bench adds the same parts around the cell, from the generated include `benches/pixel_parts.spice` (written by `hadpix.pixel.benchparts` from the sizing's records and compared with the rebuilt one by signoff):

| Part | Contents |
|---|---|
| pixel_bias | the diode-connected masters of `hadpix.pixel.sizing.design`, fed by ideal currents at the sizing's values |
| pixel_photodiode | `sky130_fd_pr__model__parasitic__diode_pd2nw` with the well's area and perimeter (design review D1) |
| pixel_periphery | 1 MΩ pull-ups and 100 fF on RR, CRON and CROFF; RA rises 25 ns (time constant) after RR falls below VDD/3 and falls once RR is back above 2·VDD/3, CA likewise on the column requests; an input that holds RA and CA high together for the benches' resets |
| parameters | the sizing's ON threshold and the well's dark current at each corner, for the power bench |

The masters sit on their own supply, so the pixel's supply current is its own. They are shared by every pixel of an array, so their mismatch moves all thresholds together and is not pixel-to-pixel mismatch. They are written with `mult=1e12`, which in the kit's models scales only the mismatch term, to keep them out of the Monte Carlo samples (design review D40). Every run uses gear integration, because trapezoidal steps made the NAND output jump when the acknowledges fell (design review D34).

| Bench | Stimulus | Figures |
|---|---|---|
| steps (`benches/steps.sp`) | GR released at 20 µs, a reset by RA and CA at 100 µs, +20 % at 400 µs, a second reset at 2.4 ms, −20 % at 2.7 ms; windows of 2 ms | on_events, off_events, wrong_events, partial_requests, request_low_v |
| gain (`benches/gain.sp`) | a reset by RA and CA at 100 µs, +2 % at 300 µs and back at 450 µs, at 1 nA; windows of 150 µs | gain_up, gain_down, closed_loop (their mean, in which the leakage drift cancels) |
| latency (`benches/latency.sp`) | a reset, +20 % at 400 µs, a reset, −20 % at 1.3 ms, at iph; windows of 600 µs | latency_on_us, latency_off_us, latency_us (the later), overshoot_pct (Vp's peak before the event over its settled rise) |
| power (`benches/power.sp`, run by `benches/power.sh`) | reading A at iph from 300 to 400 µs after a reset; a reset at (iph + I_dark)·e^(−0.9·θ_on) − I_dark, a rise back to iph at 1.6 ms and reading B from 2.5 to 2.6 ms; a reset θ_on below iph at 3.7 ms and a ramp up at 100 per second in log units from 3.9 to 6.4 ms; a reset θ_off above iph at 7.5 ms and a ramp down from 7.7 to 10.2 ms | reset_nw, threshold_nw; on_trip_nw and off_trip_nw, each the largest 10 µs average of its ramp before a request line falls below 0.9·VDD; trip_nw (the larger of the two, project row static_power_trip); static_nw (the largest of the four) |
| threshold (`benches/threshold.sp`) | at 1 nA, a reset by RA and CA 150 µs before each of four exponential ramps: up and down at 200 per second, up and down at 400 per second, each for a log contrast of 0.3 | theta_on_pct, theta_off_pct (200 per second), theta_on_fast_pct, theta_off_fast_pct, theta_on_zero_pct, theta_off_zero_pct |
| count (`benches/count.sp`) | at 1 nA, a reset, then a ramp up at 75 per second for a log contrast of 1.8 with no reset between events; a reset and a ramp down at 75 per second for 2.1 | events_on, count_theta_on_pct, crossing_theta_on_pct, ratio_on, dead_on_us, dead_fraction_on, rate_on_hz, rate_eq5_on_hz, and the same for OFF |
| range (`benches/range.sp`, run by `benches/range.sh`) | the steps bench's sequence at 15 photocurrents from 1 pA to 10 µA in half decades, one ngspice run per level; windows of 20 fC/iph, at least 0.5 ms, and at most 2 ms above 27 °C | range_db, range_low_pa, range_high_na |
| bandwidth (`benches/bandwidth.sp`) | GR held high; an AC photocurrent on 10 pA, 100 pA, 1 nA, 10 nA and 100 nA | f3db_khz_10p to f3db_khz_100n, Vp's −3 dB frequency against its value at 1 Hz |
| refractory (`benches/refractory.sp`) | at 1 nA, +50 % at 100, 600 and 1100 µs and −33 % at 350 and 850 µs, each event answered by the periphery; the last event's row request sets a latch on the force input, which holds RA and CA high to 1.3 ms (a capacitor charged only while RR is low, so that the solver cannot set it alone, design review D54) | refractory_us (longest, rst reaching Vdiff), opening_us (least, vin and vdiff parting by 1 mV), settling_us (the stored level within 5 mV under the held reset), margin_us (opening less settling) |

`benches/events.py` turns the waveforms into figures (`hadpix.measure`, a module for each bench). A request counts only when its line falls below VDD/3 after having been above 2·VDD/3. An event takes its sign from the column request that falls during its row request. An event of the wrong sign, a second event in a window, an event without a column request, an event outside the windows and a column request without a row request are all wrong events. The power bench is a command rather than a deck, because the light before the rise and before each ramp follows the sizing's θ_on and θ_off at each corner, and a deck cannot tell its corner. The ramps carry Vdiff through each comparator's trip point at 100 per second in log units, slowly enough that the comparator outputs follow Vdiff, so each 10 µs average is the power that the pixel draws with Vdiff held at that level. Each ramp starts a threshold below or above iph, so that its comparator trips with the light near iph, and VPH's share of the power is counted at the light of reading A (iph) throughout: the photocurrent's departure from iph is left out. `tests/test_pixel_benches.py` holds the pixel for 1 ms at the light that the ON ramp passes 100 µs before its largest average ends, and compares the held power with the ramp's 10 µs average where the ramp's Vdiff passes the held Vdiff (within 20 %): held at the light where the average ends, the pixel fires, because Vdiff still catches up with the ramp's lag.

The crossing θ is the ramp's rate times the time from its start to the first full-swing request, which must have the ramp's sign. The light is constant from the release of the reset to the ramp's start, so this is the log contrast that the pixel saw since its reset. Each event also waits for the differencing stage and the comparator, so θ reads high on a ramp in proportion to the rate (design review D29). The threshold bench therefore ramps at two rates and extrapolates θ to zero rate along a straight line, and the sizing's θ windows (θ_on 0.10 to 0.15, θ_off 0.12 to 0.18) apply to that figure as two project rows. The 40 Monte Carlo samples of the σθ rows read the figure at 200 per second, since a common lag moves every sample alike.

The count bench follows equations (5) and (8) of the paper. Its θ is the log contrast between the first and the last event over N − 1, and the bench fails unless N ≥ 10 and the rate times the longest dead time (from the request to Mr's release) stays below 0.05 θ (design review D4). The crossing θ of its first event, at the same rate, gives ratio_on and ratio_off, and the event rate (N − 1 over the time from the first to the last event) is printed beside the rate of equation (5), the ramp's rate over the crossing θ.

The range bench repeats the steps bench at each level as its own ngspice run. The photoreceptor slows as 1/iph, so each window lasts 20 fC/iph with a floor of 0.5 ms (20 ms at 1 pA, 2 ms at 10 pA). Above room temperature the windows are held to 2 ms, because the reset switches' leakage drifts Vdiff towards the ON threshold (D8). The longest time step is 1 µs, or a 4000th of the window below about 5 pA, because 20 µs steps moved the events at 1 pA by 10 % and gave wrong events. `hadpix.measure.span` takes the widest run of adjacent levels at which each step gives exactly one event of the right sign, no wrong event and no partial request, and range_db is 20·log10 of its highest over its lowest level. A missing level, a garbled line or a failed run fails the bench.

The bandwidth bench steps the DC photocurrent with alterparam inside one deck. Two project rows hold the least bandwidth that the latency rows allow for a first-order photoreceptor: an event needs Vp at θ over the step's log, up to 73 % of the −20 % step, which takes 1.30 τ, so f3db must be at least 1.30/(2π·100 µs) = 2.1 kHz at 1 nA for the latency row and 13.8 kHz at 10 nA for the stretch row latency_fast. The small-signal figure overstates the step response, because C_f places a zero near the closed-loop poles (Vp takes 4.4 µs to reach 71 % of a +20 % step at tt and 1 nA, where a first-order stage of the same bandwidth would take 2.3 µs), so these bounds are necessary, not sufficient.

The refractory bench gives the pixel four events, 250 µs apart, and lets the periphery answer each one. A reset starts when rst falls through VDD/2. The refractory period ends when rst rises to Vdiff, the sizing's definition, which the count bench's dead time also uses. Mr is taken as open earlier, when vin and vdiff, having come within 1 mV of each other, part by more than 1 mV; the search starts 1 µs into the reset, because the two nodes ring back to 0.9 mV apart just after Mr closes. The fifth event's reset is held: its row request sets a latch on the force input, so that RA and CA stay high and the reset runs on from the handshake for as long as it needs. The settling time is read on that held reset, from its start until the stored level stays within 5 mV of its value at the end. The stored level is Vdiff less C1/C2 times what Vsf has still to recover, because the follower goes on recovering from the reset's kick after Mr opens and C1/C2 carries the rest onto Vdiff (design review D31, D41). The margin is the least opening less the settling, and a project row holds it at 0 or more. The run is void if a window holds other than one reset, if no event comes before the held reset, or if the held reset lets Mr open.

## Results on the schematic

From the `signoff run signoff/pixel.toml` of 2026-12-21, on the design with the starved first stages and the keepers of issue 27 (design review D73), run with reltol = 1e-5:

| Row | Corners and points | Result |
|---|---|---|
| steps_on/schematic | five corners, 10 pA to 100 nA | exactly one ON event at all 25 points, from a pixel reset through RA and CA before each step |
| steps_off/schematic | same | exactly one OFF event at all 25 points, from a pixel reset through RA and CA before each step |
| steps_wrong/schematic | same | no wrong event at any point, no partial request |
| static_power/schematic | five corners, 10 pA, 1 nA, 100 nA | 126 to 465 nW, highest at ff_cold and 100 nA on the ON ramp; the held readings give 93 to 443 nW |
| static_power_trip/schematic (project row) | same | 126 to 465 nW on the ramps through the trip points, the ON ramp highest at every point |
| diff_gain/schematic | five corners | 19.89 to 19.92 |
| latency/schematic | five corners, 1 nA | 21.1 to 31.8 µs, highest at ss_hot; ON 13.5 to 29.0 µs |
| latency_fast (stretch) | five corners, 10 nA | 18.1 to 25.3 µs against 15 µs, missed (`doc/sizing.md`, Latency at 10 nA) |
| request_low/schematic, partial_requests/schematic (project rows) | five corners, 10 pA to 100 nA | at most 0.048 V, no partial request |
| sigma_theta_on/schematic, sigma_theta_off/schematic | 40 samples at tt | 1.05 % and 0.63 %, also under the stretch rows' 2.1 % |
| theta_on_window/schematic, theta_off_window/schematic (project rows) | five corners, zero rate | θ_on 11.8 to 13.5 %, lowest at ff_cold; θ_off 14.4 to 15.5 %, lowest at ff_hot |
| theta_agreement_on/schematic, theta_agreement_off/schematic | five corners | 1.008 to 1.012 and 1.010 to 1.024 |
| operating_range (stretch) | five corners | 140 dB (1 pA to 10 µA, the whole grid) at tt, ss_cold and ff_cold; 120 dB (10 pA to 10 µA) at ss_hot and ff_hot |
| bandwidth/schematic (project row), bandwidth_fast (stretch) | five corners | 34.9 to 75.9 kHz at 1 nA and 667 to 1468 kHz at 10 nA, lowest at ss_hot |
| refractory_margin/schematic (project row) | five corners | 16.5 to 34.7 µs, least at ff_cold |
| refractory/schematic (project row) | five corners | 31.7 to 47.5 µs against 10 µs, missed (design review D42, D68) |

The power bench's readings in nW, at reset (A), held 0.9·θ_on short of the ON threshold (B) and on the ON and OFF ramps:

| Corner | 10 pA: A, B, ON, OFF | 1 nA: A, B, ON, OFF | 100 nA: A, B, ON, OFF |
|---|---|---|---|
| tt | 74, 99, 129, 78 | 77, 116, 133, 77 | 404, 441, 460, 404 |
| ss_cold | 74, 103, 127, 76 | 77, 115, 130, 79 | 404, 440, 457, 404 |
| ss_hot | 73, 93, 127, 77 | 76, 115, 131, 76 | 403, 440, 458, 407 |
| ff_cold | 75, 110, 135, 75 | 79, 119, 139, 79 | 405, 442, 465, 405 |
| ff_hot | 73, 100, 133, 79 | 77, 119, 136, 83 | 404, 443, 463, 404 |

The ON ramp reads 15 to 34 nW above reading B. The sizing's bound with a comparator held at a trip point, the bias branches plus MON1's starving current and MONK's load, is 451 to 471 nW at 100 nA (`doc/sizing.md`).

The highest low level of any request was 0.048 V (ss_hot, 10 pA), against the project row request_low of 0.33 V (VDD/10). The photoreceptor's overshoot after the +20 % step is 0 at 1 nA and 4.9 to 11.6 % at 10 nA, most at ff_cold; the stage's transient, on which the sizing sets C_f, reads 4.6 to 9.8 % there (design review D55). The whole run spent 723 s in spec on 8 cores.

The threshold and count benches give these figures at 1 nA (the same run):

| Corner | θ_on at 200/s, 400/s, 0 (%) | θ_off at 200/s, 400/s, 0 (%) | Count θ_on, θ_off (%) | Events ON, OFF | Dead time ON, OFF (µs) | Event rate ON against equation (5) (Hz) |
|---|---|---|---|---|---|---|
| tt | 13.13, 13.57, 12.69 | 15.52, 16.26, 14.79 | 12.97, 15.19 | 13, 13 | 37.8, 38.8 | 578 against 584 |
| ss_cold | 12.86, 13.29, 12.43 | 16.22, 16.95, 15.48 | 12.72, 15.85 | 14, 13 | 40.5, 41.4 | 589 against 597 |
| ss_hot | 14.01, 14.58, 13.45 | 15.50, 16.33, 14.68 | 13.76, 15.29 | 13, 13 | 46.2, 47.3 | 545 against 551 |
| ff_cold | 12.11, 12.45, 11.77 | 16.12, 16.77, 15.48 | 11.98, 15.78 | 15, 13 | 30.8, 31.5 | 626 against 632 |
| ff_hot | 13.44, 13.91, 12.97 | 15.07, 15.77, 14.37 | 13.19, 14.94 | 13, 14 | 36.4, 37.3 | 569 against 573 |

The ON thresholds at zero rate lie 0.1 to 0.3 % of log contrast above the sizing's θ_on from its operating points (`doc/sizing.md`).

The bandwidth bench reads 0.34 to 0.60 kHz at 10 pA, 2.9 to 6.0 kHz at 100 pA, 35 to 76 kHz at 1 nA, 0.67 to 1.47 MHz at 10 nA and 5.9 to 12.0 MHz at 100 nA; the larger C_f of the fit (D46) lowered it by about 40 % at 1 nA. Below 1 nA it is proportional to the photocurrent, as the paper's section on pixel bandwidth describes. The refractory bench (the same run) gives:

| Corner | refractory_us | opening_us | settling_us | margin_us |
|---|---|---|---|---|
| tt | 39.1 | 28.1 | 3.1 | 25.0 |
| ss_cold | 41.6 | 25.0 | 7.1 | 17.9 |
| ss_hot | 47.5 | 36.2 | 1.5 | 34.7 |
| ff_cold | 31.7 | 21.0 | 4.5 | 16.5 |
| ff_hot | 37.6 | 31.0 | 3.6 | 27.3 |

## Parts after extraction

Each part passes drc, lvs, pex and lef in `signoff run signoff/pixel.toml`, except the photodiode's lvs, which signoff refuses because the part's netlist holds no device (listed with a 'tool:' reason; Magic extracts the well as PD with 25 fF to VSS and no device, and `tests/test_part_photodiode.py` holds the ports and the closed ring). On the extracted parts at tt (`signoff run signoff/pixel.toml` and the tests of 2026-12-21):

| Figure | Extracted | Schematic or sizing | Run |
|---|---|---|---|
| C1 over C2, seen from vin (project row capacitor_ratio, 19.9 to 20.1) | 20.031 to 20.043 at the five corners | 20.000 | capacitors bench |
| Closed-loop gain, extracted amplifier on the extracted array | 19.68 | 19.92 on the schematic, 19.57 by the sizing's model with the same wiring | `tests/test_part_amplifier.py` |
| Event delay for a step of 1.3 thresholds on vsf, to the amplifier's restored outputs, OFF and ON | 37.1 and 36.9 µs | 20.8 and 17.8 µs on the part's schematic | same, a listed miss |
| Latency at 1 nA, extracted amplifier and array, other parts from their schematics, ON and OFF | 32.4 and 36.9 µs | 27.0 and 32.8 µs by the sizing's model with the same wiring | same |
| Latency at 1 nA on the four extracted parts (project row latency_parts, at most 70 µs) | 37.0 to 46.9 µs over the corners, worst at ss_hot | 21.1 to 31.8 µs on the schematic | `signoff run signoff/pixel.toml` |
| σθ_on and σθ_off over 40 samples on the four extracted parts (project rows sigma_theta_on_parts and sigma_theta_off_parts, at most 2.1 %) | 1.40 % and 0.55 % | 1.05 % and 0.63 % on the schematic | same |
| Largest coupling from RR, RA, CRON, CROFF or CA to VIN or VDIFF in the logic part (project row logic_coupling, at most 0.2 fF) | below Magic's threshold, read as 0 | | coupling bench |

The event delay is taken on the amplifier alone, where ON_N falls on MON1's starving current with no keeper from the logic, so its ON figure runs longer than the pixel's.

On the design before the repair of issue 27, with no reset between the +20 % and the −20 % step, the four extracted parts joined gave no OFF event at 10 pA at ss_cold and ff_cold (runs of issue 28); that sequence was not rerun on the repaired design.

The extraction is of capacitance only, so the DC figures agree. The schematic carries no wiring, so the extracted event delay is 1.8 times the part schematic's for OFF and 2.1 times for ON, from VDIFF's 21 fF of wiring on the differencing stage and ON_OUT's 5.7 fF on the rise to MON1's trip point. The sizing's models carry the wiring, and they agree with the extracted parts within 20 % as the table shows.

## Latency after extraction

On the first extracted amplifier, OFF_OUT carried 12.5 fF of wiring against 6 fF of gates and VDIFF 34 fF, and a step of 1.3 thresholds took 91.5 µs for OFF at tt, twice the schematic's figure (design review D50). The comparator pulls OFF_OUT down with a fraction of I_OFF, about 0.9 nA, so its delay is about the capacitance times the swing over that current, and routing OFF_OUT to the logic would have added 4 to 10 fF more (D56). We cut the capacitance rather than raise the current:

- The first inverters moved into the amplifier part. We chose that over turning the amplifier's n-channel strip so that MONn and MOFFn sit above the logic's inputs, because it keeps both comparator outputs inside one part, where their length is fixed by the part and held by its own tests, whatever the routing of the pixel does. The logic becomes narrower by the two inverters, which gives the band beside the photodiode 0.8 µm more room.
- A pFET cascode MOFFC (0.42/8 µm, gate on DCAS) sits between MOFFp's drains (off_x) and OFF_OUT. MOFFp's eight drains and the track that joins them across the comparator rows (8.0 fF of wiring) now hang on off_x, a low-impedance node, and OFF_OUT carried 2.0 fF of wiring, 3.6 fF since OFF_OUT's keeper of issue 27 joined it. The cascode's W/L keeps 5 to 6 U_T across MOFFp at the trip point over the corners (doc/sizing.md), above the 4 U_T of saturation. The ON comparator has no cascode, because MONp is a single finger and the ON comparator decides with an exponentially growing excess current.
- Mdp, MONp and MOFFp shrank together from a 1/4 µm finger to 1/2 µm. The sizing evaluates four candidates with the wiring budgets and takes the fastest whose σθ by the kit's Pelgrom terms stays within 1.5 % at tt (doc/sizing.md). The shorter rows cut VDIFF's wiring from 33.9 to 21.3 fF and VIN's from 26.7 to 16.4 fF. σθ rose from 0.82 % to 1.07 % for ON and from 0.56 % to 0.66 % for OFF over the 40-sample run (`signoff run signoff/pixel.toml`, 2026-12-20).

The sizing takes each net's wiring from a committed table of budgets (`src/hadpix/pixel/sizing/wiring.toml`), which names the extraction that it was set from and adds an allowance for the routing between the parts. The couplings from VIN to VDIFF and from VIN to VSF are budgeted apart, because they lie beside C2 and C1. The benches wiring_amplifier, wiring_capacitors, wiring_logic and wiring_front read each part's extracted capacitors, and the project rows amplifier_wiring, capacitors_wiring, logic_wiring and front_wiring hold every value at or below its budget, so a part that outgrows the sizing's assumption fails CI. The routing allowances are judged only once the whole pixel is extracted.

## Rules for the parts still to be built

| Part | Rule | Finding |
|---|---|---|
| Pixel layout and tile | RR, RA, CRON, CROFF and CA lie wholly inside the 40 µm cell box. Only supplies and bias lines may sit on the cell edges at half width, to be shared by abutment. When the pixel is mirrored into quads, every row and every column keeps its own request and acknowledge lines. | D17 |
| Pixel layout | The handshake lines stay outside the C1 and C2 plates and away from vsf and vdiff, or cross under a grounded plane. The extracted coupling from each handshake net to vin, vsf and vdiff is at most 0.2 fF, read by `benches/coupling.py` on the extracted pixel as it is on the extracted logic part now. | D28, D51 |
| Pixel layout | vin, vsf and vdiff are labelled in the pixel's top cell, so that the coupling check finds them by name. The parts' hvi layers are joined across the gaps between regions (hvi.2a), and n-wells in the band beside the photodiode stay below 16.45 µm, 2 µm from the amplifier's wells. | D44 |
| Extracted benches | Every finger and capacitor unit draws its own mismatch, as the schematic now writes them, so the σθ rows on the extracted netlist compare with the schematic's. | D39 |
| Pixel layout | The pixel's coupling bench also reads the couplings from the handshake nets onto off_k and on_k, which rest low on 1 to 4 nA and close a keeper above an nFET's threshold. | D76 |
