"""SKY130 layers, grid and the rule values the drawers use, each named by its rule.

Rule names and values are those of the SKY130 periphery rules (the kit's KLayout deck
sky130A_mr.drc and Magic's sky130A.tech carry the same names). All lengths in um.
"""
from __future__ import annotations

KIT = "sky130"
DBU = 0.001          # um per database unit
GRID = 0.005         # manufacturing grid, x.1b

# GDS layer/datatype pairs
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "boundary": (235, 4),
}

# rule name -> value in um
RULES: dict[str, float] = {
    "difftap.1": 0.15,    # diff/tap width
    "difftap.3": 0.27,    # diff/tap spacing
    "difftap.8": 0.18,    # n-well enclosure of p+ diffusion
    "difftap.9": 0.34,    # n+ diffusion to n-well spacing
    "difftap.10": 0.18,   # n-well enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap to n-well spacing
    "nwell.1": 0.84,      # n-well width
    "nwell.2a": 1.27,     # n-well spacing
    "poly.1a": 0.15,      # poly width (also the shortest 1.8 V channel)
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # poly on field to diffusion spacing
    "poly.7": 0.25,       # diffusion extension beyond a gate
    "poly.8": 0.13,       # poly extension beyond diffusion (end cap)
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5a": 0.04,     # diffusion enclosure of licon
    "licon.5c": 0.06,     # diffusion enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.11": 0.055,    # diffusion licon to gate spacing
    "licon.14": 0.19,     # poly licon to diffusion spacing
    "licon.15": 0.10,     # npc enclosure of poly licon
    "npc.1": 0.27,        # npc width
    "nsd.5a": 0.125,      # implant enclosure of diffusion (nsdm; psdm the same, psd.5a)
    "nsd.1": 0.38,        # implant width (nsdm and psdm)
    "li.1": 0.17,         # li width
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon on one of two adjacent edges
    "li.6": 0.0561,       # li area, um2
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon on one of two adjacent edges
    "m1.6": 0.083,        # met1 area, um2
    "via.1a": 0.15,       # via size
    "via.2": 0.17,        # via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via on one of two adjacent edges
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via on one of two adjacent edges
    "m2.6": 0.0676,       # met2 area, um2
    "via2.1a": 0.20,      # via2 size
    "via2.2": 0.20,       # via2 spacing
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.4a": 0.085,     # met2 enclosure of via2 on one of two adjacent edges
    "m3.1": 0.30,         # met3 width
    "m3.2": 0.30,         # met3 spacing
    "m3.4": 0.065,        # met3 enclosure of via2
    "m3.6": 0.24,         # met3 area, um2
}

# Device limits of the two models this library uses (sky130_fd_pr, 1.8 V core devices).
DEVICES = {
    "n": {"model": "sky130_fd_pr__nfet_01v8", "w_min": 0.42, "l_min": 0.15},
    "p": {"model": "sky130_fd_pr__pfet_01v8", "w_min": 0.42, "l_min": 0.15},
}


def rule(name: str) -> float:
    """The value of a named rule in um; an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in inirow_cells.tech") from None


def layer(name: str) -> tuple[int, int]:
    """GDS layer and datatype of a named layer; an unknown name is an error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}") from None


def snap(x_um: float) -> float:
    """Round a length in um to the manufacturing grid."""
    return round(round(x_um / GRID) * GRID, 6)


def on_grid(x_um: float) -> bool:
    return abs(x_um / GRID - round(x_um / GRID)) < 1e-6
