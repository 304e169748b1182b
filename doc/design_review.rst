Design review findings
======================

This table carries every finding on the pixel plan: D1 to D16 from the first review round, D17 to D19 from the cases of the second review (issue 6), and D20 to D25 from our own sizing runs, which changed the plan's circuit in places; those were not put to outside reviewers, and are entered here in the same form. Each row names the failing case, how much it matters, the fix or the reason for none, and the test or run that covers it. Where that test or run does not exist yet, the row says so and names the build step that adds it. The steps are those of the plan: 1 core, Mos and mirrors; 2 pairs, capacitor array and guard rings; 3 sizing code; 4 pixel netlist and schematic benches; 5 pixel layout and extracted benches; 6 faults and geometric checks; 7 views and datasheet.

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
     - Not yet. Steps 4 and 5 add the steps and count benches at ss_hot and the reset-settling figure of the refractory bench.
   * - D3
     - The steps bench resets through GR before each step, so reset_open (Mr never conducts) cannot fail the steps rows.
     - blocking
     - The reset_open fault names spec:theta_agreement_on and spec:theta_agreement_off, which come from the count bench with no reset between events.
     - Not yet. Step 6 adds the two [[fault]] entries; the fault is listed in signoff/pending.
   * - D4
     - Counting the total contrast over N events includes the unfinished last interval and every dead time, so the count θ is biased (ratio 1.27 at 1 nA with five events).
     - blocking
     - Count θ is the contrast between the first and the last event over N − 1, with N ≥ 10 and the temporal contrast times the dead time below 0.05 θ.
     - Not yet. Step 4 adds a unit test of that arithmetic on a synthetic event list against a hand calculation, and the count bench at every corner.
   * - D5
     - Taking κ_sf equal to κ_fb ignores the follower gain of 0.745, so a θ_on sized for 0.13 comes out at 0.086.
     - risk
     - The sizing code takes the follower gain and κ_fb from simulated operating points.
     - In part. ``doc/sizing.md`` prints θ_on from equation (3) both ways at tt (0.257 with κ_sf = κ_fb, 0.167 with the follower gain of 0.749) beside the measured 0.125. Step 4 compares the sizing's θ with the threshold bench at tt within 15 %.
   * - D6
     - I_DIFF = 2 nA alone needs 48 to 56 µs to reach 71 % of the swing, which sets a latency floor.
     - blocking
     - I_DIFF of about 10 nA from a per-stage latency budget.
     - In part. The sizing code chooses I_DIFF = 10 nA as the smallest current whose differencing stage meets its 13 µs share of the 30 µs at 1 nA at every corner, and reports the latency per stage (``doc/sizing.md``). Steps 4 and 5 add the latency bench at every corner, compared at tt with that per-stage latency.
   * - D7
     - Reset injection (15 to 17 mV, ±0.03 of θ) and photoreceptor overshoot (28 to 53 %) are left out of equations (3) and (4).
     - risk
     - The θ windows apply to measured θ, the sizing code includes injection, overshoot is held under 20 %, and the refractory period covers photoreceptor and reset settling.
     - In part. The sizing code measures the trip points and the injection (−23 to −34 mV over the corners) at every corner and sets I_ON and I_OFF on the sum; θ_on lies in 0.113 to 0.134 and θ_off in 0.141 to 0.170 (``doc/sizing.md``). The overshoot is at most 8.8 % (D21), and the refractory period (4.5 to 6.0 µs) exceeds the reset settling (2.2 to 3.2 µs) at every corner. Steps 4 and 5 add the threshold and steps benches and an overshoot figure from the latency bench.
   * - D8
     - Switch leakage drifts Vdiff at up to 11 V/s at 85 °C, so a single-step gain bench reads about 18.6 for a true 20.0.
     - risk
     - The gain is the mean magnitude over equal up and down steps well below θ, with windows of at most 0.5 ms at 85 °C.
     - Not yet. Step 4 adds the gain bench at ss_hot and ff_hot, and a comparison at tt with the extracted capacitance ratio and the simulated open-loop gain.
   * - D9
     - The smallest drawable Mpr (0.42/20.2) cuts I_PR only 14 times, so pr_shrunk adds about 3 µs at 1 nA and cannot break the 100 µs latency row.
     - process
     - None to the design. The fault is run once before its row is committed and stays a listed miss if it is not caught.
     - Not yet. Step 6 adds the [[fault]] run; the fault is listed in signoff/pending.
   * - D10
     - A minimum-size MONp gives σθ of 3.4 to 4.0 %, close to the 4 % row, and a 40-sample σ scatters by about ±11 %.
     - process
     - None to the design. The patch is run through the 40-sample Monte Carlo on the schematic first and stays a listed miss if it passes.
     - Not yet. Step 6 adds that run and the [[fault]] entry.
   * - D11
     - The rows and faults need about 160 bench runs, not 120, which puts the 45-minute CI at risk.
     - process
     - Each bench gets its seconds per run measured early and a ``minutes`` bound; the count and range benches are timed first.
     - CI time is recorded in every closing note. In the CI run of 2026-12-19 on a clean clone (8 cores) the whole of .ci/run took 63 s, the primitive sign-off's checks 18 s of it (drc 8 s, spec 5 s); the pixel benches start in step 4.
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
     - In part. The sizing code takes I_REFR = 500 pA, the smallest choice at least ten times the stack's worst leakage (30 pA at ff_hot) that keeps the refractory period under 10 µs. Steps 4 and 5 add the refractory and steps benches at ff_hot.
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
     - In part. The sizing code counts the ON comparator at I_ON (15.2 nA) and gives 449 nW at 100 nA at every corner, against the 450 nW budget. The power bench (step 4) is listed in signoff/pending with this rule.
   * - D19
     - The steps and threshold benches reset through GR, whose inverter releases Mgr on a fast edge, while after an event Mr is released by the slow refractory ramp. In the study run (``benches/review/reset_injection.sp`` at tt, 27 °C, ``make review``, with a behavioural amplifier of A_ol = 1000), the fast release moves Vdiff by −27.5 mV and the slow one by −6.7 mV, which is 0.034 and 0.008 of θ. θ_on after the pixel's own reset is thus about 0.026 higher than after GR, enough to lose the single ON event for a +20 % step at 10 pA and 85 °C (worth 0.159) while every row still passes. The hand estimate of the fast case, half the channel charge of a 0.42/0.5 switch at 1.5 V of overdrive onto C2, is about −19 mV, the same sign and size.
     - blocking
     - The steps and threshold benches release GR once at the start and then reset the pixel before each stimulus by pulsing RA and CA together and waiting out the refractory period.
     - Not built yet: the steps and threshold benches (step 4) are listed in signoff/pending with this rule. In the sized pixel the two releases inject alike (−28.9 mV by Mr on the 5 µs refractory ramp and −29.8 mV by Mgr at tt, ``doc/sizing.md``), because the count bench keeps the ramp short; the rule still holds for the benches.
   * - D20
     - The g5v0d10v5 models' longest bins end at lmax = 2.02e-5 m, but ngspice, in the kit's compatibility mode that signoff uses, finds no bin for L = 20.2 µm itself and stops with "could not find a valid modelname". A bias master drawn at 20.2 µm voided the first sizing run.
     - blocking
     - The record's last length is 20.195 µm for both types.
     - ``tests/test_device.py``: the record refuses 20.2 µm, and ``test_models_end_below_20_2`` runs ngspice at 20.195 µm (found) and 20.2 µm (not found) for both types.
   * - D21
     - The photoreceptor of the plan rings. Its loop has the input pole at PD, the amplifier's output pole and the cascode node's pole; with I_PR = 3 nA a step at 1 nA or 10 nA overshoots 16 to 32 % over the corners in the three-node model, and a transient step at 10 nA and tt gives 24 % with only 2.6 fF from Vp to PD.
     - risk
     - A MIM capacitor C_f from Vp to PD of κ·C_pd/(1 − κ) (one 4.3 µm unit, 40 fF at tt) puts a zero on the input pole at every photocurrent; the overshoot is then at most 8.8 % from 1 nA to 100 nA at every corner. The sizing judges the three-node loop, because the two-node model of Fig. 9(a) reads low at 10 nA.
     - ``tests/test_sizing.py``: the three-node model against a transient step at 10 nA, with C_f (7.6 % and 8.9 %) and without it (25.6 % and 24.2 %), within 0.04; the three-node model reduces to Fig. 9(a) when the cascode node vanishes. The latency bench's overshoot figure comes in step 4.
   * - D22
     - Current ratios set by drawn width do not hold for thick-oxide pFETs: at the gate voltage where a 4/4 device carries 10 nA, a 1/4 device carries about 10 nA instead of 2.5 nA. MONp's reset current, and with it I_ON and the static power, came out four times the plan.
     - risk
     - Mdp, MONp and MOFFp are built from one 1/4 finger (8, 1 and 8 fingers), so every comparator ratio is a finger count, and every bias master is a set of copies of the device it biases.
     - The sizing code refuses comparator pFETs whose finger differs from Mdp's (``capability``); the masters in ``hadpix.pixel.design`` are copies. Measured: MONp carries 2.2 nA at the reset level for 10 nA in Mdp.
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
     - None yet. The binding latency row (100 µs at 1 nA) has a budget of 30 µs, met with 23 to 26 µs.
     - Listed in signoff/pending under the stretch row; the latency bench of step 4 measures it.
