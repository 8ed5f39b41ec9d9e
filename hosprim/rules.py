# SKY130 layout rules

from dataclasses import dataclass

SOURCE = "SkyWater SKY130 PDK documentation, Periphery Rules"


@dataclass(frozen=True)
class Rule:
    value: float
    rule: str
    text: str

    @property
    def cite(self):
        return f"{SOURCE}, rule {self.rule}"


# Every value is in micrometres.
RULES = {
    # diffusion and tap
    "diff_width": Rule(0.15, "difftap.1", "width of diff or tap"),
    "diff_space": Rule(0.27, "difftap.3", "spacing of diff to diff, tap to tap, or non-abutting diff to tap"),
    "nwell_enclose_pdiff": Rule(0.18, "difftap.8", "enclosure of p+ diff by nwell"),
    "ndiff_to_nwell": Rule(0.34, "difftap.9", "spacing of n+ diff to nwell"),
    "nwell_enclose_ntap": Rule(0.18, "difftap.10", "enclosure of n+ tap by nwell"),
    "ptap_to_nwell": Rule(0.13, "difftap.11", "spacing of p+ tap to nwell"),
    # n-well
    "nwell_width": Rule(0.84, "nwell.1", "width of nwell"),
    "nwell_space": Rule(1.27, "nwell.2a", "spacing of nwell to nwell"),
    # poly
    "poly_width": Rule(0.15, "poly.1a", "width of poly"),
    "poly_space": Rule(0.21, "poly.2", "spacing of poly to poly"),
    "poly_to_diff": Rule(0.075, "poly.4", "spacing of poly on field to diff"),
    "diff_extend_gate": Rule(0.25, "poly.7", "extension of diff beyond poly (source and drain)"),
    "poly_endcap": Rule(0.13, "poly.8", "extension of poly beyond diff (end cap)"),
    # local interconnect contact
    "licon_size": Rule(0.17, "licon.1", "width and length of licon"),
    "licon_space": Rule(0.17, "licon.2", "spacing of licon to licon"),
    "diff_enclose_licon": Rule(0.04, "licon.5a", "enclosure of licon by diff"),
    "diff_enclose_licon_end": Rule(0.06, "licon.5c", "enclosure of licon by diff on one of two adjacent sides"),
    "tap_enclose_licon_end": Rule(0.12, "licon.7", "enclosure of licon by tap in one direction"),
    "poly_enclose_licon": Rule(0.05, "licon.8", "enclosure of poly licon by poly"),
    "poly_enclose_licon_end": Rule(0.08, "licon.8a", "enclosure of poly licon by poly on one of two adjacent sides"),
    "licon_to_gate": Rule(0.055, "licon.11", "spacing of diff licon to gate"),
    "poly_licon_to_diff": Rule(0.19, "licon.14", "spacing of poly licon to diff or tap"),
    # local interconnect
    "li_width": Rule(0.17, "li.1", "width of li1"),
    "li_space": Rule(0.17, "li.3", "spacing of li1 to li1"),
    "li_enclose_licon_end": Rule(0.08, "li.5", "enclosure of licon by li1 on one of two adjacent sides"),
    # mcon
    "mcon_size": Rule(0.17, "ct.1", "width and length of mcon"),
    "mcon_space": Rule(0.19, "ct.2", "spacing of mcon to mcon"),
    # metal 1
    "m1_width": Rule(0.14, "m1.1", "width of met1"),
    "m1_space": Rule(0.14, "m1.2", "spacing of met1 to met1"),
    "m1_enclose_mcon": Rule(0.03, "m1.4", "enclosure of mcon by met1"),
    "m1_enclose_mcon_end": Rule(0.06, "m1.5", "enclosure of mcon by met1 on one of two adjacent sides"),
    # via 1
    "via_size": Rule(0.15, "via.1a", "width and length of via"),
    "via_space": Rule(0.17, "via.2", "spacing of via to via"),
    "m1_enclose_via": Rule(0.055, "via.4a", "enclosure of via by met1"),
    "m1_enclose_via_end": Rule(0.085, "via.5a", "enclosure of via by met1 on one of two adjacent sides"),
    # metal 2
    "m2_width": Rule(0.14, "m2.1", "width of met2"),
    "m2_space": Rule(0.14, "m2.2", "spacing of met2 to met2"),
    "m2_enclose_via": Rule(0.055, "m2.4", "enclosure of via by met2"),
    "m2_enclose_via_end": Rule(0.085, "m2.5", "enclosure of via by met2 on one of two adjacent sides"),
    # implants, drawn by Magic from the diffusion types
    "implant_width": Rule(0.38, "nsd.1", "width of nsdm or psdm"),
    "implant_enclose_diff": Rule(0.125, "nsd.5a", "enclosure of diff by nsdm or psdm"),
}

# Manufacturing grid
GRID = 0.005


def rule(name):
    return RULES[name].value


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        whole = int(steps) + 1
    return round(whole * GRID, 3)
