# Pixel

The pixel is the temporal-contrast event pixel of section II-A of the 128×128 temporal contrast vision sensor paper, rebuilt in nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V. A logarithmic photoreceptor with cascode feedback holds the n-well photodiode at a virtual ground, a source follower buffers its output onto C1, and a cascoded differencing amplifier with C2 in feedback amplifies the change since the last reset by C1/C2 = 20. Two comparators watch Vdiff against the ON and OFF thresholds, and the address-event logic requests the row and column, then resets the pixel through the pFET switch Mr once both acknowledges arrive. The starved NAND that drives Mr sets the refractory period.

The sizing code has chosen the devices, currents and capacitors (doc/sizing.md). Against the plan it adds a feedback capacitor C_f from Vp to PD that keeps the photoreceptor from ringing, cascodes both sides of the differencing amplifier (DCAS for the pFET cascode, CAS shared for the nFET cascode), and builds Mdp and the comparator pFETs from one 1/4 finger so that their ratios are finger counts (design review D21 to D23). The netlist is step 4 and the layout step 5 of the build order, and signoff/pending lists every row that waits for them. The rules below came out of the design review (doc/design_review.rst) and bind the parts that are still to be built.

## Rules for the parts still to be built

| Part | Rule | Finding |
|---|---|---|
| Pixel layout and tile | RR, RA, CRON, CROFF and CA lie wholly inside the 40 µm cell box. Only supplies and bias lines may sit on the cell edges at half width, to be shared by abutment. When the pixel is mirrored into quads, every row and every column keeps its own request and acknowledge lines. | D17 |
| Sizing | The ON comparator is budgeted at I_ON, the current of MONp at the threshold, and MONp's reset-level current is scaled down with it. The static power budget holds with the light just below θ_on. | D18 |
| Power bench | static_nw is read with Vdiff held just short of the ON threshold (light raised by slightly less than θ_on after a reset), where the ON comparator draws most, as well as at the reset level. | D18 |
| Steps and threshold benches | GR is released once at the start. Before each stimulus the pixel is reset as it is in use, by pulsing RA and CA high together, and the bench waits out the refractory period. | D19 |
