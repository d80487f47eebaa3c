"""Layers and design rules of sky130A, in um, as the kit's decks state them.

Each value is the one in the KLayout deck sky130A_mr.drc (rule names as printed there) or,
where that deck has no such rule, in Magic's sky130A.tech drc section (rule name in its message).
npc.grow and lvtn.grow are the grows of Magic's NPC and LVTN output layers, which have no rule name.
"""

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "prbndry": (235, 4),
}

# rule name: (value in um or um2, deck)
RULES = {
    "difftap.1": (0.15, "klayout"),      # diff and tap width
        "difftap.3": (0.27, "klayout"),      # diff or tap spacing
    "diff/tap.8": (0.18, "magic"),       # nwell enclosure of p diffusion
    "diff/tap.9": (0.34, "magic"),       # n diffusion to nwell
    "diff/tap.10": (0.18, "magic"),      # nwell enclosure of n tap
    "diff/tap.11": (0.13, "magic"),      # p tap to nwell
    "nwell.1": (0.84, "klayout"),
    "nwell.2a": (1.27, "klayout"),
    "poly.1a": (0.15, "klayout"),
    "poly.1b": (0.35, "magic"),          # LVT PMOS gate length
    "poly.2": (0.21, "klayout"),
    "poly.4": (0.075, "magic"),          # field poly to diffusion
    "poly.5": (0.055, "magic"),          # field poly to tap
    "poly.6": (0.30, "magic"),           # butting tap to gate
    "poly.7": (0.25, "magic"),           # diffusion beyond the gate
    "poly.8": (0.13, "magic"),           # poly beyond the gate
    "licon.1": (0.17, "magic"),          # contact size
    "licon.2": (0.17, "klayout"),
    "licon.4": (0.09, "klayout"),        # diffusion contact to npc
    "licon.5a": (0.04, "magic"),         # diffusion enclosure of contact
    "licon.5c": (0.06, "magic"),         # the same, in one direction
    "licon.7": (0.12, "magic"),          # tap enclosure of contact, one direction
    "licon.8": (0.05, "magic"),          # poly enclosure of contact
    "licon.8a": (0.08, "magic"),         # the same, in one direction
    "npc.grow": (0.10, "magic"),         # npc around a poly contact, as Magic's GDS output grows it
    "licon.11": (0.055, "magic"),        # diffusion contact to gate
    "licon.14": (0.19, "magic"),         # poly contact to diffusion
    "licon.9 + psdm.5a": (0.235, "magic"),  # poly contact to p diffusion
    "npc.1": (0.27, "klayout"),
    "npc.2": (0.27, "klayout"),
    "li.1": (0.17, "klayout"),
    "li.3": (0.17, "klayout"),
    "li.5": (0.08, "klayout"),           # li enclosure of contact on two adjacent edges
    "li.6": (0.0561, "klayout"),
    "ct.1_a": (0.17, "klayout"),         # mcon size
    "ct.2": (0.19, "klayout"),
    "m1.1": (0.14, "klayout"),
    "m1.2": (0.14, "klayout"),
    "791_m1.4": (0.03, "klayout"),       # met1 enclosure of mcon
    "m1.5": (0.06, "klayout"),           # the same, on two adjacent edges
    "m1.6": (0.083, "klayout"),          # met1 area
    "via.1a_a": (0.15, "klayout"),
    "via.2": (0.17, "klayout"),
    "via.4a": (0.055, "klayout"),        # met1 enclosure of via
    "via.5a": (0.085, "klayout"),        # the same, on two adjacent edges
    "m2.1": (0.14, "klayout"),
    "m2.2": (0.14, "klayout"),
    "m2.4": (0.055, "klayout"),          # met2 enclosure of via
    "met2.5": (0.085, "magic"),          # the same, in one direction (Magic checks met2.5 - met2.4)
    "m2.6": (0.0676, "klayout"),         # met2 area
    "nsdm.1": (0.38, "klayout"),
    "nsdm.2": (0.38, "klayout"),
    "psdm.1": (0.38, "klayout"),
    "psdm.2": (0.38, "klayout"),
    # enclosure of diffusion or tap by its implant, nsdm and psdm; Magic names these rules only
    # across a butted junction, and the KLayout deck has neither
    "nsd.5a": (0.125, "magic"),
    "psd.5a": (0.125, "magic"),
    "nsd.10b": (0.07011, "magic"),       # tap area
    "lvtn.1a": (0.38, "klayout"),
    "lvtn.2": (0.38, "klayout"),
    "lvtn.grow": (0.18, "magic"),        # lvtn around an LVT gate, as Magic's GDS output grows it
    "LU.2": (15.0, "magic"),             # n diffusion to p tap
}


def rule(name):
    return RULES[name][0]
