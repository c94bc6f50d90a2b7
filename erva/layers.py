"""SG13G2 GDS layers, named as the kit's sg13g2.map and sg13g2.lyp name them."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NWELL_PIN = (31, 2)
PR_BOUNDARY = (189, 4)

# cut layers with their bottom and top layers and the kit's rules (um)
CUTS = {
    "cont_activ": dict(cut=CONT, bottom=ACTIV, top=METAL1, size=0.16, space=0.18, space_array=0.20,
                       array_over=4, bottom_enclosure=(0.07, 0.07), top_enclosure=(0.0, 0.05)),
    "cont_poly": dict(cut=CONT, bottom=GATPOLY, top=METAL1, size=0.16, space=0.18, space_array=0.20,
                      array_over=4, bottom_enclosure=(0.07, 0.07), top_enclosure=(0.0, 0.05)),
    "via1": dict(cut=VIA1, bottom=METAL1, top=METAL2, size=0.19, space=0.22, space_array=0.29,
                 array_over=3, bottom_enclosure=(0.01, 0.05), top_enclosure=(0.05, 0.005)),
    "via2": dict(cut=VIA2, bottom=METAL2, top=METAL3, size=0.19, space=0.22, space_array=0.29,
                 array_over=3, bottom_enclosure=(0.05, 0.005), top_enclosure=(0.005, 0.05)),
}
