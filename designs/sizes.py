"""Fixed spread of sizes for the layout generator"""

import sys
from pathlib import Path

from argrectsizer import design

HERE = Path(__file__).resolve().parent / "sizes"
MIM_FF_PER_UM2 = 2.0
GRID_UM = 0.005
VARIANT_NAMES = {"gb": "gate-bulk", "trad": "traditional"}

# name: variant, stages, (W, fingers, L) of M1 and M2, Cc and Cs as (pF, width in um) or None where PLATES
# gives their plates, what the cell covers
SPREAD = {
    "size_gb_n2_w10": ("gb", 2, (10, 2, 0.15), (10, 2, 0.15), (1, 20), (1, 20),
                       "two stages of the narrowest devices in two wide fingers, Cc = Cs = 1 pF"),
    "size_trad_n2_w10": ("trad", 2, (10, 2, 0.15), (10, 2, 0.15), (1, 20), (1, 20),
                         "the traditional twin of size_gb_n2_w10"),
    "size_gb_n3_cc5_cs1": ("gb", 3, (60, 12, 0.15), (60, 12, 0.15), (5, 40), (1, 20),
                           "the widest devices in twelve fingers, Cc five times Cs"),
    "size_trad_n3_cc1_cs5": ("trad", 3, (20, 4, 0.5), (20, 4, 0.5), (1, 20), (5, 40),
                             "L = 0.5 um, Cs five times Cc"),
    "size_gb_n4_l05": ("gb", 4, (20, 4, 0.5), (20, 4, 0.5), (2, 25), (3, 30),
                       "L = 0.5 um, Cs above Cc by half"),
    "size_gb_n8_w10_f12": ("gb", 8, (10.2, 12, 0.15), (10.2, 12, 0.15), (1, 15), (1, 15),
                           "eight stages of narrow fingers (0.85 um) with 1 pF capacitors"),
    "size_trad_n8_w10_f12": ("trad", 8, (10.2, 12, 0.15), (10.2, 12, 0.15), (1, 15), (1, 15),
                             "the traditional twin of size_gb_n8_w10_f12"),
    "size_gb_n4_min_finger": ("gb", 4, (5.04, 12, 0.15), (5.04, 12, 0.15), (1, 10), (1, 10),
                              "fingers of 0.42 um, the kit's least width, and Cc and Cs 10 um wide"),
    "size_trad_n4_min_finger": ("trad", 4, (3.36, 8, 0.5), (3.36, 8, 0.5), (1, 5), (2, 20),
                                "fingers of 0.42 um at L = 0.5 um, Cc only 5 um wide"),
    "size_gb_n5_unequal_roles": ("gb", 5, (30, 6, 0.25), (20, 4, 0.35), (3, 30), (2, 25),
                                 "M1 and M2 of other W, fingers and L, Cc above Cs"),
    "size_trad_n5_f6": ("trad", 5, (30, 6, 0.35), (30, 6, 0.35), (1.5, 20), (4.5, 40),
                        "six fingers at L = 0.35 um, Cs three times Cc"),
    "size_gb_n6_w10_f8": ("gb", 6, (10, 8, 0.15), (10, 8, 0.15), (2, 20), (2, 20),
                          "fingers of 1.25 um, too narrow for the first generator's drain vias, with a 0.5 um tie diode"),
    "size_trad_n6_w10_f8": ("trad", 6, (10, 8, 0.15), (10, 8, 0.15), (2, 20), (2, 20),
                            "the traditional twin of size_gb_n6_w10_f8, which has no tie diode"),
    "size_gb_n7_w40": ("gb", 7, (40, 8, 0.15), (40, 8, 0.15), (4, 25), (1.5, 25),
                       "seven stages of the reference devices, tall Cc"),
    "size_gb_n4_stacked": ("gb", 4, (20, 4, 0.15), (20, 4, 0.15), (1, 4), (3, 25),
                           "Cc and Cs stacked, cap_mim_m3_2 over cap_mim_m3_1, and Cc only 4 um wide"),
    "size_trad_n3_stacked_cs": ("trad", 3, (30, 6, 0.15), (30, 6, 0.15), (1.5, 20), (4, 20),
                                "only Cs stacked, at more than twice Cc"),
    "size_gb_n2_narrow_m1": ("gb", 2, (9.76, 16, 0.5), (12.62, 2, 0.45), None, None,
                             "M1 in sixteen fingers of 0.61 um beside an M2 of two 6.31 um fingers, whose rings"
                             " differ by 2.85 um in height across the 37 um between the stages"),
}

# tie diodes other than the default
TIE_DIODES = {"size_gb_n6_w10_f8": 0.5}

# stacked capacitors, which hold their capacitance on half the area
STACKED = {"size_gb_n4_stacked": {"cc": True, "cs": True}, "size_trad_n3_stacked_cs": {"cs": True},
           "size_gb_n2_narrow_m1": {"cs": True}}

# Plates as (width, height) in um, for cells that hold a drawn design's exact sizes, which side() would round
# off from a capacitance. size_gb_n2_narrow_m1 is a random draw from the sizing study's space that failed
# Magic's met1.3a.
PLATES = {"size_gb_n2_narrow_m1": {"cc": (71.02, 66.77), "cs": (71.02, 59.45)}}

# tapers: name: variant, stages, (W first, W last, fingers, L), (Cc first, Cc last, width), (Cs first, Cs last, width)
TAPERS = {
    "size_gb_n6_taper": ("gb", 6, (60, 20, 12, 0.15), (5, 1, 30), (3, 3, 30),
                         "devices taper from 60 um to 20 um and Cc from 5 pF to 1 pF along the chain"),
    "size_trad_n6_taper": ("trad", 6, (16, 40, 8, 0.15), (2, 2, 25), (1, 4, 25),
                           "devices grow from 16 um to 40 um and Cs from 1 pF to 4 pF along the chain"),
}


def side(picofarads, width, layers=1):
    """Height of a capm of the given width that holds the capacitance at the kit's nominal density."""
    return round(picofarads * 1000 / MIM_FF_PER_UM2 / layers / width, 2)


def request(variant, stages):
    return {"load": "400k", "cload": "10p", "vout": 1.2, "freq": 900e6, "variant": VARIANT_NAMES[variant], "stages": stages}


def notes(text):
    return f"Generated by designs/sizes.py; do not edit by hand. A cell of the layout generator's fixed spread: {text}."


def spread_design(name, variant, stages, m1, m2, cc, cs, text):
    stacked = STACKED.get(name, {})
    layers = {kind: 2 if stacked.get(kind) else 1 for kind in ("cc", "cs")}

    # plates from the capacitance, unless given in um
    plates = dict(PLATES.get(name, {}))
    for kind, given in (("cc", cc), ("cs", cs)):
        if kind not in plates:
            plates[kind] = (given[1], side(*given, layers[kind]))
    built = design.build(name, variant, stages, {"m1": m1[0], "m2": m2[0]}, {"m1": m1[2], "m2": m2[2]},
                         {"m1": m1[1], "m2": m2[1]}, plates["cc"], plates["cs"],
                         request=request(variant, stages), notes=notes(text), stacked=stacked)
    built.tie_diode_um = TIE_DIODES.get(name, built.tie_diode_um)
    return built


def taper_design(name, variant, stages, devices, cc, cs, text):
    first, last, fingers, length = devices
    built = design.build(name, variant, stages, {"m1": first, "m2": first}, {"m1": length, "m2": length},
                         {"m1": fingers, "m2": fingers}, (cc[2], side(cc[0], cc[2])), (cs[2], side(cs[0], cs[2])),
                         request=request(variant, stages), notes=notes(text))

    # set each stage on a straight line from the first value to the last
    for stage in range(1, stages + 1):
        share = (stage - 1) / (stages - 1)
        for device in built.devices:
            if device.stage == stage:
                # keep each finger on the 5 nm grid
                finger = round((first + share * (last - first)) / fingers / GRID_UM) * GRID_UM
                device.w_um = round(finger * fingers, 3)
        for capacitor in built.capacitors:
            if capacitor.stage == stage:
                low, high, width = cc if capacitor.name.startswith("cc") else cs
                capacitor.w_um, capacitor.l_um = width, side(low + share * (high - low), width)
    return built


def designs():
    built = [spread_design(name, *values) for name, values in SPREAD.items()]
    built += [taper_design(name, *values) for name, values in TAPERS.items()]
    return built


def main():
    HERE.mkdir(exist_ok=True)
    for item in designs():
        path = HERE / f"{item.name}.json"
        design.save(design.from_dict(design.to_dict(item)), path)
        print(f"wrote {path.relative_to(HERE.parent)}")
    # the first cut shares the folder, but make firstcut writes it
    stale = {path.stem for path in HERE.glob("*.json")} - {item.name for item in designs()} - {"size_firstcut_gb"}
    if stale:
        sys.exit(f"sizes: files outside the spread in designs/sizes: {', '.join(sorted(stale))}")


if __name__ == "__main__":
    main()
