"""SKY130 layers, the design rules that the generators draw to, and the model limits."""

from dataclasses import dataclass

from .units import to_nm

KIT = "sky130"
KITS = (KIT,)


# LAYERS (GDS layer, datatype)
@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    label_datatype: int | None = None
    lef: str | None = None


LAYERS = {
    layer.name: layer
    for layer in (
        Layer("nwell", 64, 20),
        Layer("diff", 65, 20),
        Layer("tap", 65, 44),
        Layer("poly", 66, 20),
        Layer("licon", 66, 44),
        Layer("li", 67, 20, 5, "li1"),
        Layer("mcon", 67, 44),
        Layer("met1", 68, 20, 5, "met1"),
        Layer("via1", 68, 44),
        Layer("met2", 69, 20, 5, "met2"),
        Layer("via2", 69, 44),
        Layer("met3", 70, 20, 5, "met3"),
        Layer("via3", 70, 44),
        Layer("met4", 71, 20, 5, "met4"),
        Layer("via4", 71, 44),
        Layer("met5", 72, 20, 5, "met5"),
        Layer("hvi", 75, 20),
        Layer("capm", 89, 44),
        Layer("nsdm", 93, 44),
        Layer("psdm", 94, 20),
        Layer("npc", 95, 20),
    )
}

METALS = ("li", "met1", "met2", "met3", "met4", "met5")


# DESIGN RULES (um), named as in the kit's rule decks
RULES = {
    # diffusion and tap in thick oxide
    "difftap.3": 0.27,     # diffusion to tap spacing
    "difftap.9": 0.34,     # n-diffusion to n-well spacing
    "difftap.11": 0.13,    # p-tap to n-well spacing
    "difftap.14": 0.29,    # diffusion width inside hvi
    "difftap.15a": 0.30,   # diffusion spacing inside hvi
    "difftap.15b": 0.37,   # n-diffusion to p-tap spacing inside hvi
    "difftap.17": 0.33,    # n-well enclosure of p-diffusion inside hvi
    "difftap.19": 0.33,    # n-well enclosure of n-tap inside hvi
    "difftap.20": 0.43,    # p-tap inside hvi to n-well spacing
    "difftap.22": 0.18,    # hvi enclosure of diffusion
    # implants
    "nsd.5a": 0.125,       # nsdm enclosure of diffusion and tap
    "psd.5a": 0.125,       # psdm enclosure of diffusion and tap
    "nsdm.2": 0.38,        # implant width
    "nsdm.1": 0.38,        # implant spacing
    "npc.1": 0.27,
    # poly
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly on field to diffusion spacing
    "poly.7": 0.25,        # diffusion extension beyond the gate
    "poly.8": 0.13,        # poly extension beyond diffusion
    # contacts
    "licon.1": 0.17,       # contact size
    "licon.2": 0.17,       # contact spacing
    "licon.4": 0.09,       # diffusion contact to npc
    "licon.5a": 0.04,      # diffusion enclosure of contact
    "licon.5c": 0.06,      # diffusion enclosure of contact, one direction
    "licon.7": 0.12,       # tap enclosure of contact, one direction
    "licon.8": 0.05,       # poly enclosure of contact
    "licon.8a": 0.08,      # poly enclosure of contact, one direction
    "licon.11": 0.055,     # diffusion contact to gate
    "licon.14": 0.19,      # poly contact to diffusion
    "licon.9_psd.5a": 0.235,  # poly contact to p-diffusion
    "licon.15": 0.10,      # npc enclosure of poly contact
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,          # li enclosure of contact, one direction
    "li.6": 0.0561,        # li area (um2)
    # metal 1 and its contacts
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, two adjacent edges
    "m1.6": 0.083,         # met1 area (um2)
    "via.1a": 0.15,        # via1 size
    "via.2": 0.17,         # via1 spacing
    "via.4a": 0.055,       # met1 enclosure of via1
    "via.5a": 0.085,       # met1 enclosure of via1, two adjacent edges
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,         # met2 enclosure of via1
    "m2.5": 0.085,         # met2 enclosure of via1, two adjacent edges
    "m2.6": 0.0676,        # met2 area (um2)
    # metal 2 to metal 4
    "via2.1a": 0.20,       # via2 size
    "via2.2": 0.20,        # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # met2 enclosure of via2, two adjacent edges
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,         # met3 enclosure of via2
    "via3.1": 0.20,        # via3 size
    "via3.2": 0.20,        # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3, two adjacent edges
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,         # met4 enclosure of via3
    # MIM capacitor (cap_mim_m3_1)
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.2b": 1.2,        # bottom plate spacing
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm spacing to via3 outside it
    "capm.8": 0.14,        # capm spacing to via2
    "capm.11": 1.34,       # capm spacing to unrelated met3 (Magic deck)
    # wells and the thick-oxide marker
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.8": 2.0,        # spacing of a thick-oxide n-well to any n-well
    "hvi.1": 0.6,
    "hvi.2a": 0.7,
}


def rule(name: str) -> float:
    return RULES[name]


def rule_nm(name: str) -> int:
    return to_nm(RULES[name])


# MODEL LIMITS (um)
@dataclass(frozen=True)
class ModelLimits:
    spice: str
    polarity: str
    w_min: float
    w_max: float
    l_min: float
    l_max: float


MIM_MODELS = {
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
MIM_FF_PER_UM2 = 2.0        # area capacitance at tt
MIM_EDGE_UM = 0.15          # sw_cap_mim_dw at tt: the model adds it to each side length

# The longest bins end at lmax = 2.02e-5 m, but ngspice finds no bin for L = 20.2 um itself
# (the scaled length lands just past the edge), so the last length on the grid is 20.195 um.
MODELS = {
    "nfet_g5v0d10v5": ModelLimits("sky130_fd_pr__nfet_g5v0d10v5", "n", 0.42, 1010.0, 0.5, 20.195),
    "pfet_g5v0d10v5": ModelLimits("sky130_fd_pr__pfet_g5v0d10v5", "p", 0.42, 1010.0, 0.5, 20.195),
}
