"""The sizing's targets and budgets, its candidate values and the area figures of the 40 um pixel."""

import math

from ..regions import PIXEL_UM

# TARGETS AND BUDGETS
THETA_ON = (0.10, 0.125, 0.15)      # window and target at tt, measured
THETA_OFF = (0.12, 0.15, 0.18)
GAIN = (19.5, 20.5)                 # closed-loop, with the amplifier's finite gain
A_OL_MIN = 1000
OVERSHOOT_MAX = 0.20                # photoreceptor, 1 nA to 100 nA
OVERSHOOT_TARGET = 0.10             # what C_f is sized for, half the budget, for the whole pixel's margin (D55)
LATENCY_MAX = {1e-9: 30e-6, 10e-9: 15e-6}
POWER_MAX = 450e-9                  # at 100 nA, the ON comparator at I_ON
POWER_TRIP_MAX = 500e-9             # at 100 nA, a comparator output held at a trip point
SIGMA_THETA_MAX = 1.5               # % at tt
HEADROOM_MIN = 0.15                 # V across Mb2 at 10 pA
LEAKAGE_MARGIN = 10                 # I_REFR over the NAND stack's leakage at ff_hot
REFRACTORY_MAX = 80e-6              # count bench: ramps up to 0.05 theta over the dead time, about 75 /s
SPREAD_MAX = 1e-3                   # V, stored level after short and long resets and after an event
REQUEST_LOW = 0.1                   # request lines below VDD/10 against the 1 Mohm pull-ups
DRAIN_MIN_UT = 4                    # V_DS of the amplifier devices in units of U_T
INVERTER_INPUT = 2e-15              # F, the restoring inverter's gate on each comparator output
ON_N_LOAD = 6e-15                   # F, ON_N's gates, drains and wire to the logic, an estimate
FINGER_CHOICES = ((1.0, 4.0), (0.5, 4.0), (1.0, 2.0), (0.5, 2.0))   # W, L of Mdp's, MONp's and MOFFp's finger
STAGE_BUDGET = {"photoreceptor": 6e-6, "follower": 5e-6, "differencing": 13e-6, "comparator": 6e-6}  # at 1 nA
I_DIFF_CHOICES = [5e-9, 10e-9, 15e-9, 20e-9]
I_SF_CHOICES = [4e-9, 6e-9, 8e-9]
I_REFR_CHOICES = [0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9]
C1_UNIT_CHOICES = [18, 20, 22]      # even, so that C2's single unit takes the array's centre
C_REFR_CHOICES = [1.5, 1.75, 2.0, 2.25, 2.5, 3.0]  # side of the NAND output's MIM square (um)
PASSES = 8                          # the last pass is reported as it stands
DARK_MARGIN = 0.005                 # contrast left over the threshold at 10 pA and 85 C
FILL_FACTOR = 9.4                   # %, the stretch row, with the shield opening 0.5 um inside the well
SHIELD_INSET_UM = 0.5
STEP_ON, STEP_OFF = math.log(1.2), math.log(1 / 0.8)

# DRAWN AREA: the mismatch of Mpr, Mb2, Mfb and Msf does not reach the thresholds (the differencing stage
# removes the offsets of Mfb and Msf, and Mpr and Mb2 set only bias currents), so they are drawn smaller at the
# same W/L until the front fits its region; each pair scales Mpr's W and L, then Mb2's, Mfb's and Msf's,
# largest first
FRONT_SCALES = ((1, 1), (0.5, 1), (0.5, 0.5), (0.25, 0.5), (0.25, 0.25))
LENGTH_MIN_UM = 0.5                 # the thick-oxide devices' shortest gate
WIDTH_MIN_UM = 0.42

# PIXEL AREA for the capacitor array beside a corner photodiode
PD_CLEARANCE_UM = 1.5               # guard ring and well spacing on each side of the photodiode
ARRAY_PITCH_EXTRA = (1.48, 1.745)   # CapArray's pitch over the unit side, in x and y


def fill_factor(pd_um: float) -> float:
    return 100 * (pd_um - 2 * SHIELD_INSET_UM) ** 2 / PIXEL_UM ** 2
