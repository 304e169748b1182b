Design review findings
======================

This table carries every finding on the pixel plan: D1 to D16 from the first review round, D17 to D19 from the cases of the second review (issue 6), D20 to D25 from our own sizing runs, D26 to D33 from the review of the sized design and its second simulation, D34 to D38 from our own whole-pixel runs, D39 to D43 from the threshold, count, range, bandwidth and refractory benches, D44 to D55 from the review of the floorplan and the parts (step 5), D56 to D60 from the review of the plan for the pixel whole, D61 and D62 from our own review of the split of the code into the sizing, the pixel cell and the bench figures (issue 16), D63 to D70 and D72 from our own review of the comparators and the differencing stage as resized for the extracted latency (issue 17), D71 from our own review of the floorplan for the pixel whole, D73 from issue 27, D74 from issue 28, and D75 and D76 from our own review of the keepers of issue 27. D20 to D25 and D34 onwards were not put to outside reviewers, and are entered here in the same form. Each row names the failing case, how much it matters, the fix or the reason for none, and the test or run that covers it. Where that test or run does not exist yet, the row says so and names the build step that adds it. The steps are those of the plan: 1 core, Mos and mirrors; 2 pairs, capacitor array and guard rings; 3 sizing code; 4 pixel netlist and schematic benches; 5 pixel layout and extracted benches; 6 faults and geometric checks; 7 views and datasheet.

Severity is *blocking* where a binding row or a required fault cannot pass without the fix, *risk* where a row may fail at some corner, and *process* where the finding concerns the flow or the test plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The photodiode was benched with the kit's deep n-well diode, which leaks 23.8 pA for a 6 µm well at 0.6 V and 85 °C against 0.47 pA for the n-well junction, so the 10 pA rows at 85 °C looked out of reach.
     - blocking
     - Benches use ``sky130_fd_pr__model__parasitic__diode_pd2nw`` with the drawn area and perimeter of the well.
     - Not yet. Step 4 adds a test that every pixel bench instantiates that model with the well's drawn area and perimeter, and one leakage point against a hand calculation from js and jsw.
   * - D2
     - nFET reset switches conduct 0.5 to 2 nS at the reset level of Vdiff, so a 110 mV excursion settles in 40 to 95 µs and a second OFF event follows at ss_hot.
     - blocking
     - Mr and Mgr are pFETs, driven low by the starved NAND and by the inverted GR.
     - The steps bench (``signoff/pixel.toml``, row steps_off/schematic) gives exactly one OFF event and no wrong event at ss_hot for every photocurrent from 10 pA to 100 nA, with the pFET switch Mr. The count bench (rows theta_agreement_on and theta_agreement_off) gives 12 to 15 events per ramp with no event of the wrong sign at every corner, and the refractory bench holds the reset loop's settling against Mr's opening (row refractory_margin, D41).
   * - D3
     - The steps bench resets through GR before each step, so reset_open (Mr never conducts) cannot fail the steps rows.
     - blocking
     - The reset_open fault names spec:theta_agreement_on and spec:theta_agreement_off, which come from the count bench with no reset between events.
     - Not yet. Step 6 adds the two [[fault]] entries; the fault is listed in signoff/pending.
   * - D4
     - Counting the total contrast over N events includes the unfinished last interval and every dead time, so the count θ is biased (ratio 1.27 at 1 nA with five events).
     - blocking
     - Count θ is the contrast between the first and the last event over N − 1, with N ≥ 10 and the temporal contrast times the dead time below 0.05 θ.
     - The count bench (``benches/count.sp``, rows theta_agreement_on and theta_agreement_off) at every corner: ramps of 75 per second up and down from 1 nA, 12 to 15 events each, dead times of 38 to 61 µs, so the dead time takes at most 0.034 of θ; ratios 1.011 to 1.032 (``signoff sim signoff/pixel.toml count --schematic``, 2026-12-20). ``tests/test_events.py`` holds the arithmetic against hand figures on synthetic event lists: N − 1 intervals, nine events, a dead time just past 0.05 θ, events in both orders, an empty list and a garbled file.
   * - D5
     - Taking κ_sf equal to κ_fb ignores the follower gain of 0.745, so a θ_on sized for 0.13 comes out at 0.086.
     - risk
     - The sizing code takes the follower gain and κ_fb from simulated operating points.
     - ``doc/sizing.md`` prints θ_on from equation (3) both ways at tt (0.257 with κ_sf = κ_fb, 0.167 with the follower gain of 0.749) beside the measured 0.126. ``tests/test_pixel_benches.py`` compares the sizing's θ_on and θ_off with the threshold bench's zero-rate figures at tt within 15 % (0.126 against 0.126, and 0.149 against 0.158).
   * - D6
     - I_DIFF = 2 nA alone needs 48 to 56 µs to reach 71 % of the swing, which sets a latency floor.
     - blocking
     - I_DIFF of about 10 nA from a per-stage latency budget.
     - The sizing code chooses I_DIFF = 10 nA as the smallest current whose differencing stage meets its 13 µs share of the 30 µs at 1 nA at every corner. Row latency/schematic (latency bench) reads 45.2 to 54.8 µs at 1 nA against 100 µs, the OFF event the later everywhere (``signoff sim signoff/pixel.toml latency --schematic``, 2026-12-20, after the fit of D46). ``tests/test_pixel_benches.py`` compares each stage with the sizing's figure at tt (D37).
   * - D7
     - Reset injection (15 to 17 mV, ±0.03 of θ) and photoreceptor overshoot (28 to 53 %) are left out of equations (3) and (4).
     - risk
     - The θ windows apply to measured θ, the sizing code includes injection, overshoot is held under 20 %, and the refractory period covers photoreceptor and reset settling.
     - In part. The sizing code measures the trip points at every corner and the injection of the pixel's own reset in runs of the whole pixel (−8.5 to −13.9 mV once the reset settles, D31), and sets I_ON and I_OFF on the sum; θ_on lies in 0.119 to 0.131 and θ_off in 0.144 to 0.162 (``doc/sizing.md``). The overshoot is at most 8.8 % (D21). The steps bench gives one event of each sign at all 25 points. The threshold bench reads θ at every corner (project rows theta_on_window and theta_off_window on the zero-rate figures: θ_on 0.117 to 0.131 and θ_off 0.154 to 0.171), and the latency bench prints the overshoot (1.1 to 1.9 % at 1 nA, 7.2 to 13.5 % at 10 nA).
   * - D8
     - Switch leakage drifts Vdiff at up to 11 V/s at 85 °C, so a single-step gain bench reads about 18.6 for a true 20.0.
     - risk
     - The gain is the mean magnitude over equal up and down steps well below θ, with windows of at most 0.5 ms at 85 °C.
     - Row diff_gain/schematic (gain bench): +2 % and −2 % steps at 1 nA in windows of 150 µs, the mean of both magnitudes, 19.92 to 19.95 at every corner. At ss_hot the two steps read 20.02 and 19.88 and at ff_hot 20.03 and 19.84, which is the drift that the mean cancels (2026-12-20). ``tests/test_pixel_benches.py`` compares the gain at tt with the sizing's (from the simulated A_ol and the unit capacitors) within 1 %, and ``tests/test_events.py`` holds the arithmetic and the 0.5 ms window. The comparison with the extracted capacitance ratio waits for the layout (step 5).
   * - D9
     - The smallest drawable Mpr (0.42/20.2) cuts I_PR only 14 times, so pr_shrunk adds about 3 µs at 1 nA and cannot break the 100 µs latency row.
     - process
     - None to the design. The fault is run once before its row is committed and stays a listed miss if it is not caught.
     - Not yet. Step 6 adds the [[fault]] run; the fault is listed in signoff/pending.
   * - D10
     - A minimum-size MONp gives σθ of 3.4 to 4.0 %, close to the 4 % row, and a 40-sample σ scatters by about ±11 %.
     - process
     - None to the design. The patch is run through the 40-sample Monte Carlo on the schematic first and stays a listed miss if it passes.
     - Not yet for the fault: step 6 adds its 40-sample run and the [[fault]] entry. The unfaulted pixel gives σθ_on 0.82 % and σθ_off 0.56 % over 40 samples at tt (after the fit of D46) (rows sigma_theta_on/schematic and sigma_theta_off/schematic, threshold bench, each finger drawing its own mismatch, D39).
   * - D11
     - The rows and faults need about 160 bench runs, not 120, which puts the 45-minute CI at risk.
     - process
     - Each bench gets its seconds per run measured early and a ``minutes`` bound; the count and range benches are timed first.
     - CI time is recorded in every closing note. Seconds per run, measured in ``signoff sim --schematic`` on 8 cores on 2026-12-20: steps 12 s (25 runs, 300 s of CPU), power 7 s (15 runs, 105 s of CPU), gain 4 s (5 runs), latency 9 s (10 runs); each bench has ``minutes = 5``. The whole .ci/run took 180 s on a clean clone (8 cores, 2026-12-20). The benches of the second half of step 4, run alone on 8 cores: threshold 3.7 s per run (45 runs, 5 corners and 40 samples), count about 20 s per corner, range 33 to 45 s per corner (15 ngspice runs each), bandwidth 1 to 1.6 s, refractory about 8 s. The .ci/run of that commit took 377 s on 8 cores, and 936 s when held to two of them with taskset (signoff still sees eight processors then, so it starts more runs than a two-core machine would).
   * - D12
     - The device record accepted L above 20.2 µm, where the g5v0d10v5 models end and ngspice stops.
     - blocking
     - The record rejects L above the last covered length and below 0.5 µm, W below 0.42 µm, off-grid sizes, unknown models and unknown kits. The last covered length is 20.195 µm, not 20.2 µm (D20).
     - ``tests/test_device.py``: L 20.195, 20.2 and 20.205, L 0.5 and 0.495, W 0.42 and 0.415, an off-grid 0.4225, an unknown model and the kit ``nokit``.
   * - D13
     - The cascoded differencing amplifier had no bias line for its cascodes.
     - blocking
     - The pixel gets the port DCAS.
     - Not yet. The pixel's LVS in step 5.
   * - D14
     - Lines shared on the cell edges can push the area over 1600 µm², which signoff takes from the cell's box.
     - blocking
     - Shared lines are drawn at half width inside the 40 µm box.
     - Not yet. The pixel_area row in step 5.
   * - D15
     - A refractory pull-up of 20 pA is below the off leakage of the NAND stack at ff and 85 °C, which holds the pixel in reset, so no event comes at ff_hot.
     - blocking
     - I_REFR is sized above the worst-corner leakage of the NAND stack with a margin (200 pA served in the reference runs).
     - In part. The sizing code takes I_REFR = 500 pA, the smallest choice at least ten times the stack's worst leakage (30 pA at ff_hot). The steps bench gives one ON and one OFF event at ff_hot for every photocurrent from 10 pA to 100 nA (rows steps_on/schematic and steps_off/schematic). The refractory bench comes later in step 4.
   * - D16
     - One large C1 against a unit C2 loses 4 % of the ratio to the MIM model's edge term, so the gain was 18.82 to 18.89, below the row's 19.
     - blocking
     - C1 and C2 are whole numbers of identical units from the capacitor array, and the sizing code computes N with the edge term.
     - In part. ``CapArray`` draws every group from identical units, the row ``mim_array_ratio`` holds C1/C2 of the 20 + 1 test array within 19.8 to 20.2 at every corner after extraction, and ``tests/test_cap_array.py`` compares C1 and C2 from ngspice with the drawn capm areas at 2 fF/µm² and the 0.15 µm edge term. The sizing code chooses N = 20 units (closed-loop gain 19.93 to 19.96 over the corners). Steps 4 and 5 add the gain bench at every corner.
   * - D17
     - Row and column request and acknowledge lines drawn half in each neighbour become one wire when the pixel is mirrored into quads, so an event in pixel (0,0) acknowledges and resets all four pixels of the quad and the address no longer names the pixel. A single pixel passes every check, so this shows only in the tile.
     - blocking (tile)
     - Only supplies and biases are shared at the cell edges. RR, RA, CRON, CROFF and CA lie wholly inside the cell box, so each row and each column keeps its own lines. The rule is in the pixel layout note (doc/pixel.md).
     - Not built yet: the pixel layout (step 5) and the 4×4 tile are listed in signoff/pending. No simulation serves before the tile exists; the tile will need a bench with one event in a quad and a check that only that pixel is reset.
   * - D18
     - The ON comparator's pFET draws more as Vdiff falls towards the ON threshold, so a light level held just below θ_on raises the static power above the value at the reset level. In the study run (``benches/review/comparator_current.sp`` at tt, 27 °C, ``make review``), a 2/4 pFET set to 10 nA at the reset level draws 39.5 nA 76 mV lower and 58.8 nA 100 mV lower, against 35 nA from the hand estimate 10 nA · exp(κ · 76 mV / U_T) with the simulated κ of 0.43. With the plan's other biases (I_PR 8, I_SF 4, I_DIFF 10 and OFF 2 nA) and 100 nA of light the pixel then draws about 540 nW at 76 mV and 600 nW at 100 mV, over the 500 nW row, while a bench at the reset level reads about 440 nW.
     - blocking
     - The power budget counts the ON comparator at I_ON, its current at the threshold, and MONp's reset current is scaled down with it. The power bench reads static_nw with Vdiff just short of the ON threshold.
     - The sizing code counts the ON comparator at I_ON (11.2 nA) and gives 435 to 438 nW at 100 nA. The power bench reads the pixel's own supply at the reset level and with the light held just short of the ON threshold (D27), and row static_power/schematic takes the larger: 90 to 435 nW over the corners and photocurrents, with the near-threshold reading 17 to 46 nW above the reset-level one (``signoff sim signoff/pixel.toml power --schematic``, 2026-12-20).
   * - D19
     - The steps and threshold benches reset through GR, whose inverter releases Mgr on a fast edge, while after an event Mr is released by the slow refractory ramp. In the study run (``benches/review/reset_injection.sp`` at tt, 27 °C, ``make review``, with a behavioural amplifier of A_ol = 1000), the fast release moves Vdiff by −27.5 mV and the slow one by −6.7 mV, which is 0.034 and 0.008 of θ. θ_on after the pixel's own reset is thus about 0.026 higher than after GR, enough to lose the single ON event for a +20 % step at 10 pA and 85 °C (worth 0.159) while every row still passes. The hand estimate of the fast case, half the channel charge of a 0.42/0.5 switch at 1.5 V of overdrive onto C2, is about −19 mV, the same sign and size.
     - blocking
     - The steps and threshold benches release GR once at the start and then reset the pixel before each stimulus by pulsing RA and CA together and waiting out the refractory period.
     - The steps bench releases GR once at 20 µs and resets the pixel before each step by pulsing RA and CA together for 1 µs, then waits 299 µs, past the longest refractory period (60 µs at ss_hot). Since the refractory capacitor of D31 slowed the ramp, the two releases differ: −10.7 mV by Mr and −32.9 mV by Mgr at tt (``doc/sizing.md``), about 0.027 of θ. The threshold bench of step 4 must keep the same rule.
   * - D20
     - The g5v0d10v5 models' longest bins end at lmax = 2.02e-5 m, but ngspice, in the kit's compatibility mode that signoff uses, finds no bin for L = 20.2 µm itself and stops with "could not find a valid modelname". A bias master drawn at 20.2 µm voided the first sizing run.
     - blocking
     - The record's last length is 20.195 µm for both types.
     - ``tests/test_device.py``: the record refuses 20.2 µm, and ``test_models_end_below_20_2`` runs ngspice at 20.195 µm (found) and 20.2 µm (not found) for both types.
   * - D21
     - The photoreceptor of the plan rings. Its loop has the input pole at PD, the amplifier's output pole and the cascode node's pole; with I_PR = 3 nA a step at 1 nA or 10 nA overshoots 16 to 32 % over the corners in the three-node model, and a transient step at 10 nA and tt gives 24 % with only 2.6 fF from Vp to PD.
     - risk
     - A MIM capacitor C_f from Vp to PD of at least κ·C_pd/(1 − κ) puts a zero on the input pole at every photocurrent. It was one 4.3 µm unit (40 fF at tt) until the fit of D46 halved Mfb; the sizing now grows it until the stage's transient, stepped by +20 % at 10 nA, overshoots by at most 10 % at every corner, which gives 5.9 µm (73.2 fF at tt) and 4.6 to 9.8 % in that transient, while the model reads at most 5.4 % from 1 nA to 100 nA (doc/sizing.md, sizing run of 2026-12-20; the model reads low, D55). The sizing judges the three-node loop, because the two-node model of Fig. 9(a) reads low at 10 nA.
     - ``tests/test_sizing.py``: the three-node model against a transient step at 10 nA at tt, with the sized C_f (4.5 % against 6.9 %) within 0.04, and with a 1 µm C_f (66 % against 75 %), a strict xfail since the fit (D55); the three-node model reduces to Fig. 9(a) when the cascode node vanishes. The latency bench prints the overshoot after the +20 % step: 0 at 1 nA and 4.9 to 11.7 % at 10 nA over the corners (CI run at fc953fa, after the resize of D56), and ``tests/test_pixel_benches.py`` holds it within 0.04 of the three-node model without wiring at tt and 10 nA (7.5 % against 4.5 %). On the extracted parts the latency_parts bench reads 9.1 to 15.5 % (D72).
   * - D22
     - Current ratios set by drawn width do not hold for thick-oxide pFETs: at the gate voltage where a 4/4 device carries 10 nA, a 1/4 device carries about 10 nA instead of 2.5 nA. MONp's reset current, and with it I_ON and the static power, came out four times the plan.
     - risk
     - Mdp, MONp and MOFFp are built from one 1/4 finger (8, 1 and 8 fingers), so every comparator ratio is a finger count, and every bias master is a set of copies of the device it biases.
     - The sizing code refuses comparator pFETs whose finger differs from Mdp's (``capability``); the masters in ``hadpix.pixel.sizing.design`` are copies. Measured: MONp carries 2.2 nA at the reset level for 10 nA in Mdp.
   * - D23
     - A single pFET inverter with an nFET load has an intrinsic gain of 250 to 380 in this kit, so one cascode does not bring A_ol to 1000. The plan named one line, DCAS, for the cascodes.
     - blocking
     - Both sides are cascoded. DCAS biases the pFET cascode from a long master (W/L of the cascode over 32, so Mdp keeps about 0.13 V), and the nFET cascode shares CAS with the photoreceptor. A_ol is 6,700 to 11,300 over the corners.
     - The sizing code's A_ol check at every corner (``doc/sizing.md``). The pixel's LVS in step 5 holds the ports.
   * - D24
     - The plan's 7 × 7 array of 3.5 µm units (35 µm by 37 µm with the dummy ring) leaves no room in the 40 µm pixel for the 13.5 µm photodiode that the fill-factor row needs.
     - blocking (layout)
     - The array holds C1 and C2 in a 3 × 7 inner grid inside the dummy ring (5 × 9 units), with the largest unit that fits beside the photodiode and its guard ring, 2.95 µm (19.2 fF at tt).
     - The sizing code's area estimate (``unit_for_area``). The pixel layout in step 5 and its pixel_area row.
   * - D25
     - The 15 µs budget at 10 nA, which the stretch row latency_fast needs, is missed in sizing: 20 to 23 µs over the corners, the OFF comparator (pulled down by I_OFF = 1.7 nA) and the differencing stage at I_DIFF = 10 nA taking most. More current in either breaks the 450 nW budget, which counts I_ON since D18.
     - risk (stretch row)
     - None. The latency bench reads 40.5 to 44.1 µs at 10 nA, the OFF comparator and the differencing stage taking most. Four variants (I_OFF and MOFFp four times, a 1/1 comparator finger, the same with MOFFp and I_OFF twice, all three currents twice) either stay above 15 µs or break the 450 nW budget, or did not converge; ``doc/sizing.md`` (Latency at 10 nA) records them, from ``benches/review/latency_study.py``.
     - The stretch row latency_fast, printed at every corner by the latency bench and listed in signoff/pending with its best figure (40.5 µs at ff_cold).
   * - D26
     - The reviewer read the CAS master as one diode of 50 × 2/1, which gives V_CAS = 0.54 V, 1.5 nA in the differencing branch and A_ol of about 950. The sizing's master is two stacked diode-connected copies (Mcas over Mn), so V_CAS is about 1 V; the case does not hold for the sized design, but the drain voltages were never checked.
     - risk
     - The sizing code checks V_DS ≥ 4 U_T for Mn, Mcas, Mdp, Mdpc, Mdnc and Mdn at every corner. Mdp has the least, 4 to 5 U_T at ss_cold.
     - The check ``vds_m*_ut`` in the sizing code, printed per corner in ``doc/sizing.md``. The gain bench of step 4 measures the closed-loop gain.
   * - D27
     - Raising 100 nA by just under θ_on gives 113 to 116 nA of light, so a power bench that rises from the reset level reads the pixel at the wrong photocurrent (492 to 497 nW), and a .op cannot hold Vdiff near the threshold.
     - risk
     - The power bench is a transient: it resets at iph·e^(−0.9·θ_on), raises the light to iph and reads the pixel's own VDD and VPH currents, with the masters and the pull-ups on their own supply. θ_on is the sizing's figure at each corner, from the generated bench include.
     - Row static_power/schematic (power bench, ``benches/power.sp`` run by ``benches/power.sh``), 90 to 435 nW. ``tests/test_pixel_benches.py`` compares the reading at tt and 1 nA with VDD times the sum of the bias currents and the photocurrent (within 5 %).
   * - D28
     - A handshake line under the capacitor array couples about 2 fF into Vsf, and 1 fF from a 3.3 V edge moves Vdiff by about 43 mV towards ON. In a tile RA and CA toggle on every event of the row.
     - risk (layout)
     - The handshake lines stay outside the C1 and C2 plates and away from Vsf and Vdiff, or cross under a grounded plane, and the extracted coupling from each handshake net to vin, vsf and vdiff is held to 0.2 fF.
     - In part. ``benches/coupling.py`` (``hadpix.measure.coupling``) reads an extracted netlist and sums the coupling from each handshake net to each victim; on the extracted logic part (project row logic_coupling) no pair reaches Magic's threshold. ``tests/test_coupling.py`` holds it on a hand-written netlist (a coupling just over and just under 0.2 fF, both orders, pieces of nets, missing and garbled input) and against a hand calculation for a met2 and met3 crossing. The whole pixel waits for its layout (hadpix:pixel:layout).
   * - D29
     - On a slow ramp each event also waits for the differencing stage and the comparator, so the count θ and the crossing θ both read high (θ_off 24 % high at ff_hot), although their ratio holds.
     - risk
     - The threshold bench also runs at twice the rate at tt and ff_hot and the θ windows apply to the zero-rate extrapolation.
     - The threshold bench ramps at 200 and 400 per second at every corner and prints the zero-rate extrapolation, to which the project rows theta_on_window (10 to 15 %) and theta_off_window (12 to 18 %) apply: at tt θ_on reads 13.1 % at 200 per second, 13.6 % at 400 and 12.6 % at zero rate, and θ_off 17.0, 18.2 and 15.8 %. The extrapolation is a straight line through two rates. ``tests/test_events.py`` holds it against a hand figure.
   * - D30
     - The bias block did not list DCAS among its outputs.
     - risk (interface)
     - The bias block delivers DCAS within a tolerance that keeps Mdp's V_SD at 4 U_T or more.
     - Not built yet: the bias block is listed in signoff/pending with this rule.
   * - D31
     - With Mr closed the reset loop settles in a few microseconds, but the reset's kick on Vsf (through C1) takes the follower longer to recover than the 5 µs that the handshake and the refractory ramp held Mr. Whatever is left on Vsf when Mr opens is amplified by C1/C2. In our first whole-pixel run at tt and 1 nA a 1 µs forced reset left Vdiff 28.5 mV above a 20 µs one.
     - blocking
     - A MIM capacitor C_refr on the NAND output slows the refractory ramp, so that Mr conducts until the front end has settled. The sizing code grows it in 0.25 µm steps until the stored levels after a 1 µs reset, a 20 µs reset and an OFF event answered by the periphery agree within 1 mV at every corner, in runs of the whole pixel, and re-solves I_ON and I_OFF on the settled injection. It chose one 2.0 µm unit (9.2 fF at tt), with a refractory period of 38 to 60 µs and spreads of at most 0.47 mV (``doc/sizing.md``).
     - The sizing checks ``reset_spread_mv`` and ``event_spread_mv`` at every corner (``doc/sizing.md``). ``tests/test_pixel_benches.py`` runs the committed netlist at tt and ss_hot with the resets in the other order and holds both spreads within 2 mV (0.04 and −0.32 mV at tt, 0.05 and −0.38 mV at ss_hot). ``tests/test_sizing.py`` compares the refractory period with C·V/I_REFR.
   * - D32
     - After an OFF event the reset shares C2's charge onto Vin and kicks Vsf, and the follower pulls it back with 6 nA for longer than the refractory period, so a wrong ON event followed at tt and at −40 °C.
     - blocking
     - The same as D31: the refractory period now outlasts the front end's recovery at every corner.
     - Row steps_wrong/schematic (steps bench): no wrong event at any of the 25 points, tt, ss_cold and ff_cold included.
   * - D33
     - The ON comparator's output rises slowly and drove the request pull-downs directly, so RR and CRON stopped at 1.60 to 1.68 V against 1 MΩ pull-ups.
     - blocking
     - Each comparator output is restored by inverters before the pull-downs (two for ON, so that both requests are active high, one for OFF). The benches count a request only when it falls below VDD/3 after having been above 2·VDD/3, and report a request that stops between the two.
     - The steps bench prints partial_requests and request_low_v, held by two rows of the project's own, partial_requests (0) and request_low (0.33 V): no partial request and at most 0.067 V at any of the 25 points (2026-12-20). ``tests/test_events.py`` holds the two levels with cases just past each. The sizing's whole-pixel run checks RR and CROFF below VDD/10 at every corner (0.017 to 0.050 V).
   * - D34
     - Our first whole-pixel runs with the kit's models used ngspice's trapezoidal integration with steps of up to 200 ns. When the acknowledges fell at ss_cold the NAND output jumped by 2.1 V in one step, Mr opened at once and the stored level came out 58 mV lower than after a forced reset, which would read as a wrong ON event. Without line capacitance on the request lines the trapezoidal solution also rang and pumped an inner pull-down node to 4.3 V. Both vanish with 5 ns steps.
     - process (benches)
     - Every whole-pixel run (the sizing's and the benches', ``[spice] options`` in ``signoff/pixel.toml``) uses gear integration, and the bench periphery puts 100 fF on each request line.
     - The sizing's ``event_spread_mv`` check at every corner (−0.22 to −0.47 mV with gear; −0.2 mV with trapezoidal integration and 5 ns steps at ss_cold in the trial run).
   * - D35
     - At 10 pA and 85 °C the well's dark current (1.6 pA) dilutes the power bench's dip, so the reading that should sit at 0.9·θ_on sat at about 0.64·θ_on and read low.
     - process (bench)
     - The power bench lowers the light to (iph + I_dark)·e^(−0.9·θ_on) − I_dark, with the sizing's dark current of the chosen well at each corner.
     - Row static_power/schematic: the near-threshold reading at ss_hot and 10 pA rose from 86.1 to 90.3 nW.
   * - D36
     - C_refr makes the refractory period, and with it the settling of D31, depend on I_REFR, which comes from outside the pixel. The stored-level spread falls with a time constant of about 7 µs of refractory time (20, 3.3 and 0.3 mV after an OFF event for ramps of 18, 31 and 48 µs, in runs of the sizing's whole-pixel deck at tt with C_refr of 1.0, 1.5 and 2.0 µm on 2026-12-20), so at ff_cold, the shortest ramp (38 µs, 0.24 mV), an I_REFR about 1.7 times the nominal 500 pA would bring the spread to the 2 mV of the test.
     - risk (interface)
     - The bias block must hold I_REFR within +50 % of its nominal value, and at least ten times the NAND stack's leakage (D15).
     - Not built yet: the bias block is listed in signoff/pending with this rule.
   * - D37
     - The sizing's latency added each stage's own time to reach the threshold fraction and gave the comparator Vdiff's full overdrive at once. It read 26.6 µs for the OFF event at tt and 1 nA, against 43.0 µs on the latency bench, and its comparator stages were 2.4 to 7 times short.
     - risk (sizing)
     - The follower, C1, C2 and the differencing amplifier are one three-node network driven by the photoreceptor's response, and each comparator's excess current is integrated against Vdiff(t) until it has charged its output to the restoring inverter's trip point. The model then reads 34.8 µs for the OFF event at tt.
     - ``tests/test_pixel_benches.py`` compares each of the eight stages (photoreceptor, follower, differencing, comparator, ON and OFF) with the whole pixel at tt within 30 %; the follower after an ON step missed (1.7 against 1.2 µs) and was kept as a failing case until the fit of D46, after which all eight agree (the follower 2.50 against 2.00 µs, the OFF comparator 21.6 against 29.4 µs, the two furthest apart). ``tests/test_sizing.py`` holds the network against a hand calculation.
   * - D38
     - The latency bench's first overshoot figure took Vp's peak over the whole window and read 16 to 30 % at 10 nA. The peak came from the reset's kick on Vsf, which reaches Vp through Msf's gate-source capacitance, about 20 µs after the step.
     - process (bench)
     - The overshoot is read from the step to the event. The kick itself settles within the refractory period, and the steps bench sees no wrong event at 10 pA, where Vp recovers slowest.
     - The latency bench's overshoot figure, and ``tests/test_events.py`` (a larger peak after the event is not counted).
   * - D39
     - The kit's mismatch term scales with 1/sqrt(w·l·mult) and is drawn once per instance, so the schematic that wrote Mdp's and MOFFp's eight fingers as m = 8 and C1's twenty units as m = 20 overstated their σ by √8 and √20 in a Monte Carlo run, while the extracted netlist has one device per finger.
     - risk (sizing, benches)
     - The pixel's netlist writes every finger and capacitor unit as its own instance (a hook of the cell class that the primitives leave off, because their LVS is signed off with m).
     - ``tests/test_mismatch.py``: over 40 instances at tt, σ(Vgs) of eight fingers written one by one, times √8, over the one-finger σ is 1.015, and 2.82 when they are written as m = 8; the test also holds the pixel netlist free of m above 1. Rows sigma_theta_on/schematic and sigma_theta_off/schematic run on this netlist.
   * - D40
     - The bias masters in the bench include are kit devices, so a Monte Carlo sample also moved the masters and with them every bias current of the pixel, which is chip-to-chip variation and not the pixel-to-pixel mismatch that σθ measures (the 128×128 paper, Uniformity of Response).
     - process (benches)
     - The masters are written with ``mult=1e12``, which in the kit's models scales only the mismatch term.
     - ``tests/test_mismatch.py`` holds every bias node of ``pixel_bias`` unchanged between two seeds with mismatch on (the same file without ``mult`` moved them by up to 16 mV).
   * - D41
     - The refractory bench's first settling figure took Vdiff's level at the release as its reference, so the margin between refractory period and settling could never be negative, and it mostly measured Vdiff's drift after Mr had stopped conducting. Under a held reset Vdiff itself settles within 1 µs, so a figure on Vdiff alone would not see the follower's recovery from the reset's kick, which is what C_refr was sized against (D31).
     - process (bench)
     - Mr's opening is read where vin and vdiff part by 1 mV, the settling on a reset held by latching the last event's acknowledge, and the settled quantity is the level Mr would store: Vdiff less C1/C2 times what Vsf has still to recover. The margin is the least opening less that settling.
     - Row refractory_margin (project row, refractory bench): 18.8 to 40.5 µs at every corner (2026-12-20). ``tests/test_bandwidth_refractory.py`` recomputes opening, settling and margin from the same run's waveform, holds the refractory period against C·ΔV/I_REFR on rst (49.0 against 49.0 µs at tt), and holds the run void without C_refr and without the last event.
   * - D42
     - The project row that holds the refractory period at 10 µs, so that the count ramps stay fast, is missed at every corner (38.6 to 61.0 µs after the fit of D46), because C_refr (D31) stretches the ramp until the front end has settled.
     - risk
     - None yet. The count bench ramps at 75 per second, which keeps the rate times the dead time below 0.034 of θ. Meeting 10 µs would need the follower to recover from the reset's kick in a few microseconds (the stored level settles in 5.5 to 11.2 µs now), with a faster follower or a smaller kick.
     - Row refractory/schematic, listed in signoff/pending with its figures.
   * - D43
     - A column request pulled only after RA can still appear to start a fraction of a nanosecond before its row request, because each start is interpolated between time points. The event was then counted as two wrong events (seen at 1 pA with 20 µs steps in the range bench's trial runs).
     - process (bench)
     - ``hadpix.measure.waveform`` matches a column request to a row request that starts up to 1 ns later.
     - ``tests/test_events.py`` (a column request 0.1 ns before its row request is one ON event; the test fails without the slack).
   * - D44
     - The capacitor array joins its bottom plates through met2 lines under every column and met1 buses below the array. Under the pixel's array these lines would leave no met1 or met2 for the transistors, which must lie under the array because nothing else fits beside the photodiode, and with its buses and top exit the array is 26.8 µm tall, so with the 15.5 µm photodiode corner it does not fit in 40 µm.
     - blocking (layout)
     - The capacitors part keeps to met3 and met4: neighbouring bottom plates of one net are joined by met3 straps near their lower left corners (clear of the met4 straps between top plates, and 0.45 µm in from the corner so that met3.3c holds), and each of VIN, VSF and VDIFF reaches met2 once, through a via2 in a unit's tab. The array is then 38.67 µm by 22.3 µm, and the three landings are keep-outs on met2 for the amplifier below.
     - ``signoff run signoff/pixel.toml`` (drc, lvs, pex and lef of the part capacitors), ``tests/test_part_capacitors.py`` (region, landings inside their keep-outs, 45 units, the centroids of C1 and C2, the dummy ring) and ``tests/test_floorplan.py``.
   * - D45
     - The floating input VIN must reach the amplifier's gates below the array, but its top plates are on met4, and a met3 island for a via3 cannot sit in the 1.2 µm gap between bottom plates, because capm.11 keeps it 1.34 µm from every capm.
     - risk (layout)
     - The middle dummy of the bottom row carries VIN down: its top plate joins the other top plates on met4, its own via3 ties its bottom plate to its top plate, and a via2 in its tab reaches met2. Both of its plates are on VIN, so it adds no capacitance, and the other 23 dummies stay on VSS.
     - The ratio bench on the extracted part (project row capacitor_ratio, 19.9 to 20.1): 20.031 to 20.043 at the five corners, against 20.000 on the schematic (2026-12-20). The extraction adds 23.8 fF from VIN to VSF and 1.15 fF from VIN to VDIFF at tt, 6.2 % and 6.0 % of C1 and C2, so the ratio moves by 0.2 %. ``tests/test_part_capacitors.py`` holds the bench against 2 fF/µm² over the unit side with the model's 0.15 µm edge, on the schematic.
   * - D46
     - The sized devices did not fit the 40 µm cell as drawn. The front's three bands of rows were 27.87 µm wide against the 11 µm of its region, Mpr's row at L = 8 µm with its two dummies being 25.7 µm alone, and the amplifier fills the whole region under the array (38.24 µm by 22.39 µm of 39 µm by 22.5 µm).
     - blocking (layout)
     - The sizing code now draws the front for each of its candidate scales before any operating point is simulated, and keeps the largest whose devices fit their region: Mpr at a quarter of its W and L (0.5/2 µm) and Mb2, Mfb and Msf at half (1/2, 2/1 and 2/0.5 µm), W/L kept, in four bands (Mpr, the cascode row, Mb2, then Mfb beside Msf), 12.05 µm by 14.83 µm (sizing run of 2026-12-20; signoff's figure front.area_um2 reads the same 178.7 µm²). The front's region starts at 16.05 µm, where Mpr's well keeps nwell.8 from the photodiode's well, and the logic takes 28.2 to 39.5 µm. These two boundaries were set in the floorplan to the drawn widths of the front (12.05 µm) and the logic (11.18 µm), with 0.1 µm and 0.12 µm to spare, so a larger logic or C_f needs the floorplan changed, not only the sizing. Mfb at half size loses most of its natural feedback capacitance, and the model's overshoot at 10 nA rose from 7.6 % to 19.5 % at tt and 21.9 % at ff_cold with C_f from κ·C_pd/(1 − κ); C_f is now grown until a transient of the stage, stepped by +20 % at 10 nA, overshoots by at most 10 % at every corner, which gives 5.9 µm (73.2 fF at tt), because the model reads the overshoot low since the fit (D55). The amplifier and the comparator units are unchanged. Every part's fit is a budget check of the sizing.
     - ``tests/test_sizing_area.py`` (the first scale that fits, both orders of two that fit, a region 5 nm too narrow fails, a front that cannot be drawn, C_f from the transient against runs one step either side, its worst corner in both orders, and a step that does not raise Vp fails); ``tests/test_part_front.py`` (the devices inside their region, a drawing grown 5 nm past it fails); ``doc/floorplan.md`` and doc/sizing.md (generated, compared by signoff).
   * - D47
     - The photodiode part holds no device, because the benches add the junction and Magic extracts an n-well on the substrate as a net with its capacitance, not as a device. signoff's lvs refuses such a cell.
     - process (tool)
     - None to the design. The lvs item is listed with a 'tool:' reason, and the part's own test holds its ports and the closed ring around the well; the pixel's LVS of the next step compares PD and VSS.
     - ``tests/test_part_photodiode.py`` (the ring check passes on the drawing and fails with one side removed). Listed in signoff/pending as pixel:lvs:photodiode.
   * - D48
     - One row of Mdp's 8, MONp's 1 and MOFFp's 8 fingers of L = 4 µm with dummies is about 83 µm long, twice the cell.
     - risk (layout, matching)
     - Three rows of 8, 7 and 8 gates, point-symmetric about MONp, each with dummies at both ends, so that the gate centroids of MONp and MOFFp lie on Mdp's. MONp, a single finger, sits on a diffusion of its own between two breaks, and neither it nor the others can be balanced for source and drain orientation (4 and 4 for Mdp and MOFFp). Stress from the isolated diffusion is not in the models.
     - ``tests/test_part_amplifier.py``: the centroids agree to 0 nm, and a row shifted by one finger fails. The σθ rows on the extracted pixel will see the rest.
   * - D49
     - Wiring in the parts adds capacitance from VIN to VDIFF (0.47 fF in the amplifier, 0.2 fF in the logic) in parallel with C2's 19.2 fF, so the closed-loop gain falls. On the extracted amplifier with the schematic's C1 and C2 it is 19.47 at tt, against 19.94 on the schematic.
     - risk (diff_gain after extraction)
     - VDD shield tracks between the VIN and VDIFF tracks brought the amplifier's share down from 15.8 fF in its first draft, and to 0.41 fF with the 1/2 µm comparator finger (D56). The sizing's gain model now takes every coupling beside C1 and C2 from the wiring budgets (D57, D64).
     - ``tests/test_part_amplifier.py``: the extracted amplifier on the extracted array gives 19.68 at tt, inside the sizing's 19.5 to 20.5 (the former strict xfail now passes), and the gain model with the wiring that the wiring check reads from the same extraction gives 19.57, within 0.2 (test run of 2026-12-21). Row diff_gain on the extracted pixel (step 5, the pixel whole).
   * - D50
     - The comparator outputs and VDIFF carry wiring capacitance that the sizing's latency model leaves out (OFF_OUT 12.5 fF against 6 fF of gates, ON_OUT 5.5 fF against 3 fF, VDIFF 34 fF). On the extracted amplifier a step of 1.3 thresholds takes 91.5 µs for OFF and 59.3 µs for ON at tt, against 44.9 and 29.0 µs on the schematic.
     - risk (latency after extraction)
     - The fix of D56: the first restoring inverters and a cascode on OFF_OUT in the amplifier, a shorter comparator finger, and the wiring budgets in the sizing's latency model.
     - The project row latency_parts (the latency bench on the four extracted parts, at most 70 µs at 1 nA): 37.0 to 46.9 µs over the corners (``signoff run signoff/pixel.toml``, 2026-12-21). The event delay of a step of 1.3 thresholds, extracted against the part's schematic, stays a strict xfail in ``tests/test_part_amplifier.py`` (37.1 against 20.8 µs for OFF, test run of 2026-12-21), because the schematic carries no wiring. Row latency on the extracted pixel (step 5, the pixel whole).
   * - D51
     - signoff extracts with the kit's nominal capacitances only. For a met2 and met3 crossing the kit's maximum table gives about 45 % more, so a coupling of 0.2 fF at nominal could be about 0.29 fF at the high-capacitance corners.
     - risk (check)
     - None yet; the limit is read at nominal capacitance and the gap is listed.
     - ``tests/test_coupling.py`` holds the check against a hand calculation from the kit's nominal met2 to met3 coefficients (within 5 % on three crossings). Listed in signoff/pending as hadpix:pixel:coupling_corners.
   * - D52
     - The schematic gives every finger 0.3 µm of unshared diffusion on each side for its junctions, but the rows draw 0.28 µm and share the inner diffusions, so the extracted areas are a half to 0.93 of the schematic's. The schematic therefore doubles the junction leakage of Mr's and Mgr's VIN side.
     - risk (leakage)
     - None yet; the extracted netlist carries the drawn areas, so the extracted benches of the next step see the drawn leakage.
     - Not covered yet; the benches on the extracted pixel (next step).
   * - D53
     - Found in the review of the fit (D46). With the front at 12.05 µm in a 12.15 µm region and the logic at 11.18 µm in 11.3 µm, the band beside the photodiode keeps only 16 µm² and 2 µm² free for routing outside the parts (doc/floorplan.md, build of 2026-12-20), and PD, VP, VSF, VIN and VDIFF must still join the parts across it. The spacings between the parts as planned hold (nwell.8 and hvi.2a between every pair), but the next step has little room.
     - risk (layout)
     - Not yet. The next step routes over the parts on met2 to met4 and through the gaps between them; if it cannot, the sizing takes the next of its scales, which the floorplan then has to leave room for.
     - ``tests/test_floorplan.py`` (every pair of parts placed at their origins keeps nwell.8 and hvi.2a, and a well 5 nm inside the spacing is found); the pixel's DRC and LVS in the next step.
   * - D54
     - Found by the sign-off run of the refitted design. The refractory bench latched its force input on RA through a resistor onto a capacitor that drove the force. That latch, and the acknowledge that the force drives, make a loop with a second solution at every time step, and at ss_cold and ss_hot, with the refitted design, the solver took it: RA rose with no request, so the bench found no event for its held reset and gave no figure. The project's own test of the bench runs at tt only, where the latch held. Without the kit's hsa behaviour the same deck does not show it at ss_cold either, so it hangs on the solver's steps, not on the circuit.
     - blocking (bench)
     - The latch is a capacitor that a bounded current charges only while RR is low, with nothing to discharge it, so each time step has one solution.
     - The refractory bench in ``signoff run signoff/pixel.toml`` at every corner; the latch is set within 30 ns of the request at each of them (requested and force_on in the run logs).
   * - D55
     - Found by the second methods after the fit (D46). With Mfb at 2/1 µm and Msf at 2/0.5 µm, the sizing's three-node model reads the photoreceptor's overshoot low. With C_f sized on the model (5.35 µm), the latency bench read 13.4 % at 10 nA and tt against the model's 8.6 %, and 9.5 to 19.3 % over the corners against the model's 7.1 to 9.9 %. With C_f shrunk to 1 µm the stage's own transient rings by 75 % against the model's 66 %. Both tests allow 4 points, and both agreed within them before the fit.
     - risk (sizing model)
     - C_f is now sized on a transient of the stage, stepped by +20 % at 10 nA at every corner, to at most 10 %: 5.9 µm, with 4.6 to 9.8 % in that transient and 5.0 to 12.2 % on the latency bench, where the model reads 3.4 to 5.4 % (sizing run and ``signoff sim signoff/pixel.toml latency --schematic`` of 2026-12-20). The model's missing capacitance or coupling is not found, so its ringing case stays a listed miss.
     - ``tests/test_sizing_area.py`` (the transient side is the smallest that meets the target, one step less does not, and the worst corner decides in both orders); ``tests/test_pixel_benches.py`` (the bench within 4 points of the model at tt and 10 nA: 7.8 % against 4.5 %); a strict xfail in ``tests/test_sizing.py`` (the model against the transient with a 1 µm C_f, 66 % against 75 %), listed in signoff/pending as hadpix:sizing:overshoot_model.
   * - D56
     - The comparator outputs would cross the cell at a nanoampere. OFF_OUT ran about 68 µm of met2 inside the amplifier (12.5 fF) and had to reach the logic's inputs 40 to 48 µm away, which would put the extracted pixel's OFF event at 1 nA at about 105 to 145 µs against the 100 µs row. Shrinking MONp and MOFFp alone would not keep θ, because width ratios of these pFETs do not hold in weak inversion (D22), and a skewed inverter on OFF_OUT, which rests near VDD, trips at 2.2 to 2.4 V at best.
     - blocking (latency after routing)
     - The first ON and OFF restoring inverters moved into the amplifier part, beside MONn and MOFFn, so the nets that cross to the logic (ON_N and OFF_REQ) carry logic levels. A pFET cascode MOFFC (0.42/8 µm, gate on DCAS) between MOFFp's drains (off_x) and OFF_OUT keeps MOFFp's drains and their 8 fF of wiring off the output, which now carries 2.0 fF of wiring. Mdp, MONp and MOFFp shrank together from 1/4 to a 1/2 µm finger, chosen by the sizing (doc/sizing.md), and VDIFF's wiring fell from 33.9 to 21.3 fF. The plan's what-if runs on the extracted parts (Hadpix architecture, Latency after extraction) showed that a high-trip inverter, and more fingers with more current, were slower or barely faster, and that cutting the wiring and adding the cascode were not.
     - The project row latency_parts: 45.1 to 56.7 µs at 1 nA over the corners on the four extracted parts, against 70 µs (``signoff sim signoff/pixel.toml latency_parts``, 2026-12-20); ``tests/test_part_amplifier.py`` holds the sizing's latency, with the wiring read from the extraction, within 30 % of the extracted amplifier and array at tt (22.5 against 25.2 µs for ON, 37.5 against 45.0 µs for OFF). The latency row on the extracted pixel comes with the pixel whole (step 5).
   * - D57
     - Wiring leaves little of the gain's headroom. The parts add capacitance beside C2 (1.15 fF in the array, 0.47 fF in the amplifier, 0.2 fF in the logic), and the routing of VIN and VDIFF to the reset switches would add 0.25 to 0.74 fF for a plain parallel run of 6.5 µm, which would put the gain at 18.7 to 19.1. A smaller unit with 22 units of C1 would nearly double the reset injection and the drift on Vdiff at 85 °C.
     - risk (diff_gain after routing)
     - C1 and C2 keep their 2.95 µm unit. The wiring budget table (``src/hadpix/pixel/sizing/wiring.toml``) holds the coupling from VIN to VDIFF per part and for the routing (0.11 fF, two crossings), and the sizing's gain model carries it beside C2, with VIN to VSF beside C1 (D64). With the budgets the model reads 19.11 to 19.32 over the corners, under the sizing's 19.5 and above the row's 19 (sizing run of 2026-12-20), listed in signoff/pending as hadpix:sizing:gain_budget. The routing must keep a supply track between VIN and VDIFF wherever they run within 2 µm, which is the pixel whole's (step 5).
     - The rows amplifier_wiring, capacitors_wiring and logic_wiring hold each part's extracted VIN to VDIFF coupling within its budget; ``tests/test_part_amplifier.py`` holds the gain model against the extracted amplifier and array within 0.2. The coupling bench and diff_gain on the extracted pixel come with the pixel whole (step 5).
   * - D58
     - The parts broke met2 spacing where they meet. Placed at their origins, the front's VSS rail ends 0.100 µm from the logic's VDIFF track, and the photodiode's PD stub ends 0.120 µm from the front's VSS track and from the front's own PD track, which it does not join, against m2.2's 0.14 µm.
     - blocking (pixel DRC)
     - Every part keeps half of each layer's spacing (diff and tap, poly, li, met1 to met4, rounded up to 5 nm) inside any edge of its region that lies closer than that spacing to another part's region on the same layer: the photodiode's right edge, the front's two sides and the logic's left side. The front's side tracks end 70 nm inside its edges and the logic moved 70 nm to the right, with each part's hvi marker drawn out to its edge so that the part's corner still lands on its origin. The PD stub and the front's PD track each stop 70 nm inside their edges, 0.19 µm apart, for the router to join.
     - ``tests/test_floorplan.py``: every part keeps the strips, a shape 5 nm into any of the 32 strips fails and one at its edge passes, the cell's outer edges are not shared, and all five parts placed at their origins show no spacing violation on those layers (a planted track 5 nm under the rule is found); before the fix the same test found exactly the four met2 violations above. The pixel's DRC comes with the pixel whole (step 5).
   * - D59
     - A global reset would fire every pixel. VIN runs on met2 along the cell's top edge for about 18 µm, and a GR line on that edge couples about 1.1 fF onto it, so GR's falling edge moves Vdiff by 160 to 190 mV as Mgr opens, past the OFF trip of about 108 mV. The coupling check listed only RR, RA, CRON, CROFF and CA, and the benches reset through RA and CA after GR, which hides such an event.
     - blocking (global reset)
     - Not yet. The lines next to VIN are supplies, GR keeps away from VIN, VSF and VDIFF, the coupling check takes GR, the comparator outputs and the restored requests as aggressors, and a project row counts no event between a GR release and the first reset.
     - Not yet: the coupling bench on the extracted pixel and the GR row (step 5, the pixel whole and its rows).
   * - D60
     - The shared edge lines do not fit. Eleven nets were planned on the cell edges at half width, one net per layer per edge, the column lines need a free layer across the top and bottom edges, and a layer on a side edge cannot also run on the top or bottom edge, so there are ten slots at most.
     - blocking (layout)
     - The floorplan assigns every global net to a line (``src/hadpix/pixel/tracks.py``): VSS to the met5 plate, RR and RA to rows in the band of D71, and every other net, GR included, to a column in channels of its own. No net is on an edge yet, which the checks allow. The plan misses three of its checks (D71), so it is a plan to be fixed, not a layout.
     - ``tests/test_tracks.py``: two nets on one layer of one edge fail, a column line with no free crossing layer fails, a line with no path to its port fails, two lines closer than the layer's spacing fail and at exactly the spacing pass, a missing or unknown net fails, and RR on an edge fails; the plan's own misses are strict xfails with their figures (doc/floorplan.md). The pixel's DRC and LVS come with the routing (step 5, the pixel whole).
   * - D61
     - Found in the review of the code's layout. Two import circles were hidden by imports deferred into functions: the sizing's report took its budgets from the sizing module, which imported the report to write its outputs, and the floorplan's command imported the pixel, whose logic part imported the floorplan for its regions. Neither failed at run time, but moving either deferred import to the top of its module stops the import with a partly initialised module.
     - process
     - The sizing's targets and budgets live in ``hadpix.pixel.sizing.budgets``, which the search and the report both import. The regions live in ``hadpix.pixel.regions``, below the logic part and the pixel, and ``hadpix.pixel.floorplan`` keeps the check of the drawn parts and the report. ``PIXEL_UM``, which the floorplan and the sizing each defined, is now defined once in the regions.
     - ``tests/test_imports.py``: ``hadpix.checks.imports`` reads every import of ``src/hadpix``, deferred ones included, and finds no circle; planted packages in ``tests/cases/import_circle/`` (a deferred circle, a circle of three relative imports, a circle through a package's ``__init__``) are each found with exactly their members, and a clean package passes. Run on the tree of commit 05a13d4 it reports exactly the two circles above.
   * - D62
     - The sizing and the pixel cell still depend on each other as packages, though no module circle is left: the sizing draws the front and the five parts to fit them to the floorplan, and the cell reads the sizing's device records and its generated sizes. A change to any part therefore reruns the sizing (the Makefile lists the parts among its inputs), and a part that reads a budget or a search function from the sizing would close a module circle.
     - process
     - None. The parts take only ``hadpix.pixel.sizing.design`` and ``hadpix.pixel.sizing.sizes``, which import nothing from the search, the report or the cell.
     - ``tests/test_imports.py`` fails on any module circle that such an import would make.
   * - D63
     - Found in our own sizing runs of issue 17. With the wiring in its model, the differencing stage's time constant grew, and the rule that picks I_DIFF as the smallest current meeting its stage budget took 15 nA, which put the static power at 100 nA at 485 nW against the 450 nW budget.
     - risk (static_power)
     - I_SF and I_DIFF are now the smallest currents that meet their stage budgets among those that keep the power at 100 nA within 450 nW, with I_ON following I_DIFF, whose ratio sets θ_on. The sizing keeps 10 nA and reads at most 446 nW.
     - The sizing's power budget check (doc/sizing.md) and the static_power row on the schematic at every corner.
   * - D64
     - Found in our own review of the wiring check. A net's wiring is summed over every capacitor on it, so the array's 23.8 fF from VIN to VSF, which lies beside C1 and raises the gain, would have been read by the gain model as load on VIN, which lowers it. The model with those totals read 19.24 at tt against 19.57 on the extracted amplifier and array.
     - risk (sizing model)
     - The table budgets the couplings from VIN to VDIFF and from VIN to VSF apart, and the sizing subtracts each from its two nets and adds it to C2 or C1.
     - ``tests/test_part_amplifier.py``: the gain model with the wiring read from the extraction against the extracted amplifier and array (19.569 against 19.567 at tt); ``tests/test_wiring.py`` for the pairs.
   * - D65
     - Found in the redraw of the amplifier. With the restoring inverters, the cascode and Mdpc in a column left of the comparator rows, the rows of a 4 µm long finger (1/4 or 0.5/4 µm) draw 41.8 µm wide against the 39 µm region, so two of the sizing's four finger candidates cannot be drawn in the floorplan.
     - process
     - None needed now: the sizing rejects both on latency before the fit is judged, and the fit of the chosen design is a budget check. A change that favoured them would fail that check.
     - The sizing's floorplan check for the amplifier (doc/sizing.md).
   * - D66
     - Found in our own review of the finger choice. The wiring table is set from one extraction, and the sizing scales the amplifier's share of VIN, VDIFF, off_x and their coupling with the comparator rows' length for the other candidates. ON_OUT's and OFF_OUT's wiring are not scaled, and the rows' length is not the whole of each track.
     - risk (sizing model)
     - None beyond the scaling; the choice between the candidates of one row length is made by σθ, and the drawn finger's extraction resets the table.
     - The amplifier_wiring row holds the drawn part within the budgets that the sizing took.
   * - D67
     - Found in the redraw of the amplifier. ON_OUT still runs about 36 µm (5.5 fF of wiring), because MONp's single finger sits at the middle of the centre row for the common centroid and its drain must reach MONn and the inverter below the rows.
     - risk (ON latency)
     - None; the ON event takes 16 to 33 µs at 1 nA on the extracted parts, well inside the row.
     - The latency_parts row.
   * - D68
     - Found by the tests of issue 17. Since the resize, the pixel without C_refr no longer fires a second event after the OFF event in the refractory bench at tt, so the test that planted that case to void the bench's run no longer voids it. Without C_refr the refractory period is 6.07 µs, inside the 10 µs row, but Mr opens 4.04 µs after the event while the stored level settles in 13.07 µs, a margin of −9.03 µs (test run of 2026-12-20).
     - process (test), and an opening for the refractory row
     - The case stays in as a strict xfail with its figures, and a new case holds the margin negative without C_refr, so the refractory_margin row still catches the missing capacitor. Whether a smaller C_refr now meets the refractory row with a positive margin at every corner is not tried yet; pixel:spec:refractory/schematic stays listed.
     - ``tests/test_bandwidth_refractory.py``.
   * - D69
     - Found by the sign-off run of issue 17. The count bench ended its simulation at the end of the OFF ramp, so an event within a refractory period of the end left no release of Mr to read, and its post failed at ss_cold once the resize had moved the events (the last at 52.68 ms of 52.70 ms).
     - blocking (bench)
     - The bench holds the light for 200 µs after the OFF ramp, and the marker ends with the ramp, so every event inside the ramp has its release in the waveform.
     - The count bench at every corner in ``signoff run signoff/pixel.toml`` (theta_agreement_on and theta_agreement_off on the schematic, 1.009 to 1.024).
   * - D70
     - Found by the threshold_parts bench of issue 17, the threshold ramps on the four extracted parts with 40 mismatch samples. In 4 samples the first event of the OFF ramp at 400 /s is of no single polarity: the OFF comparator's output crosses the restoring inverter's trip slowly, off_req rises to only about 1.1 V, and RR falls slowly through the periphery's hysteresis band. Over the bench's 1 µs time steps the acknowledge latch of the bench parts (a behavioural source whose hold depends on its own output through a 25 ns lag) then has two solutions, and the solver takes the latched one, raising RA while RR is still at 1.8 V, so CROFF crosses VDD/3 17 ns before RR (sample 7). With the step held to 10 ns the same sample gives its figures (θ_off 18.8 %).
     - risk (bench), and a weakness of the single OFF restoring stage on slow ramps
     - Not yet. The periphery's latch needs a form with one solution per time step, as the refractory bench's latch got in D54, before the rows run on the extracted pixel. The OFF path keeps one restoring inverter, so off_req lingers near 1 V while the comparator crosses on a slow ramp; the steps bench's request rows (full swing, no partial request) still pass at all 25 points on the schematic.
     - The rows sigma_theta_on_parts and sigma_theta_off_parts. At commit fc953fa 36 samples gave figures, 1.20 % and 0.60 % (``signoff sim signoff/pixel.toml threshold_parts``, 2026-12-20). After the parts' keep-outs of D58 moved the logic by 70 nm, all 40 samples gave figures in the CI run at 701a40d, 1.32 % and 0.63 %, so the latch's second solution depends on small shifts of the waveforms and can return.
   * - D71
     - Found in our own review of the floorplan for the pixel whole, after issue 17. The row lines (RR and RA, and by D60 GR and some biases) must cross the whole 40 µm width inside the box. Below y = 16.0 µm the photodiode's region holds every layer from x = 0.5 to 16.0 µm. Above y = 17.0 µm the amplifier's drawn part holds li to met2 from x = 0.5 to 26.3 µm, and the capacitor array holds met3 and met4 from y = 17.04 µm over x = 0.66 to 39.34 µm. The only band with layers free across the width is therefore y = 16.0 to 17.04 µm: met1 and met2 between the front's and the logic's top edge (16.5 µm) and the amplifier's (17.0 µm), one minimum track each, and met3 and met4 between the photodiode's top edge and the array's, one minimum track each (regions of ``src/hadpix/pixel/regions.py``). Every net that crosses from the band beside the photodiode to the amplifier and the array (VIN, VSF, VDIFF, CAS, on_n, off_req) and every column line also needs a free layer where it crosses that band.
     - blocking (layout)
     - Not yet. The edge and track plan of D60 must be laid out against this band before any routing. Only RR and RA must run as rows, and CRON, CROFF and CA as columns, while the supplies, the biases and GR are common to the array and may run in either direction. A plan that fits the regions as they stand runs RR and RA in the band (one on met1 between 16.5 and 17.0 µm, one on met4 between 16.0 and 17.04 µm) and every other line as a column. The columns take met1 and met2 right of the amplifier's drawn part (x = 26.3 to 39.5 µm, once the amplifier's region is cut back to its part) and met3 over the front and the logic between C_f and C_refr (x = 23.6 to 35.9 µm, once their capacitor regions are cut back), and they change layer with a via2 in the band, where RR and RA leave met2 and met3 free. The amplifier's bias pads (DCAS, CAS, DIFF, ON and OFF) lie at y = 21.7 to 22.1 µm and x = 7 to 23 µm inside the part, so the part must bring them to its right edge before a column can reach them. The plan is now data with checks (D60), and it misses three of them as the regions stand: the 14 columns need 8.70 µm at a 0.63 µm pitch where 7.93 µm is free between the capacitor regions (capm.11 kept), the via2 landings in the band lie 0.185 µm from the array's met3 against 0.30 µm, and DCAS, DIFF, ON and OFF lie 3.49 to 5.38 µm from the amplifier. Moving VDD to the top and bottom edges on met1 makes the columns fit and leaves three biases out of reach; the array keeping 0.15 µm inside its bottom edge, or the band moving, would make room for the landings.
     - ``tests/test_tracks.py`` and ``tests/test_floorplan.py``, with the misses above as strict xfails; the pixel's DRC and LVS (step 5, the pixel whole).
   * - D72
     - Found in our own review of the wiring in the sizing (issue 17). With VP's 16 fF of wiring budget added to the photoreceptor's output node, the sizing's three-node model reads the overshoot at 10 nA as 0.2 to 0.8 % over the corners (doc/sizing.md), where the stage's transient on the schematic reads 4.6 to 9.8 % and the latency bench on the four extracted parts 9.1 to 15.5 % (``signoff sim signoff/pixel.toml latency_parts``, 2026-12-20). The model already read low since the fit (D55), and the wiring takes it further from both. On the extracted parts the overshoot passes the 20 % budget but not the 10 % that C_f is sized for.
     - risk (sizing model, overshoot)
     - None yet. C_f is still sized on the schematic stage's transient, which carries no wiring; sizing it on the extracted front, or on the transient with VP's wiring, is the next step, together with the steps rows on the extracted pixel, which a second event after an overshoot would break.
     - Listed in signoff/pending as hadpix:sizing:overshoot_model; the latency_parts bench prints the overshoot at every corner.
   * - D73
     - Issue 27: light held near a trip point left a comparator output mid-rail; the inverters drew 19 to 33 µW.
     - blocking (static_power)
     - Starved first stages; reset-gated keepers snap ON_N and OFF_OUT.
     - Power bench ramps; row static_power_trip.
   * - D74
     - Issue 28: steps rows hold from a reset before each step; without one, or after GR alone, a first −20 % step at 10 pA can miss its OFF event.
     - risk (use)
     - Documented in doc/pixel.md and signoff/pending.
     - The steps bench's resets.
   * - D75
     - The keepers make each path a latch while rst is high. At ngspice's default reltol of 1e-3 the solver jumped into OFF_OUT's latched state during ON events, giving events of both signs in count and threshold decks.
     - risk (simulation)
     - The pixel benches and the sizing's whole-pixel run use reltol = 1e-5; the tests that run bench decks take the benches' options from ``signoff/pixel.toml``.
     - The count, threshold and steps benches at every corner and the 40 σθ samples (``signoff run signoff/pixel.toml``).
   * - D76
     - off_k and on_k rest low on a finger's 1 to 4 nA. A kick on either above an nFET's threshold would close its keeper and fire a false event.
     - risk (function)
     - Not yet. Both nodes stay inside their parts, and no bench reads their coupling.
     - Not yet; step 5 adds their couplings to the pixel's coupling bench.
