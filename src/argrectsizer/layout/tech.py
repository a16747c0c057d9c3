"""SKY130 layers and rules"""

# GDS layer, datatype
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
CAPM2 = (97, 44)
DIODE = (81, 23)
BOUNDARY = (235, 4)

# label purpose of each metal
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# wells
NWELL_WIDTH = 0.84            # nwell.1
NWELL_SPACE = 1.27            # nwell.2a
DNWELL_WIDTH = 3.0            # dnwell.1
NWELL_OVER_DNWELL = 0.4       # nwell.5a, outside the dnwell edge
DNWELL_OVER_HOLE = 1.03       # nwell.6, dnwell around a hole in nwell
NWELL_OVER_NTAP = 0.18        # difftap.8
NWELL_TO_NDIFF = 0.34         # difftap.9
NWELL_TO_PTAP = 0.13          # difftap.11
NWELL_OVER_PDIFF = 0.18       # difftap.10

# diffusion and poly
DIFF_WIDTH = 0.15             # difftap.1
DIFFTAP_SPACE = 0.27          # difftap.3
TAP_TO_NDIFF = 0.13           # difftap.7, butting excepted
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_TO_DIFF = 0.075          # poly.4
POLY_TO_TAP = 0.055           # poly.5
DIFF_PAST_POLY = 0.25         # poly.7
POLY_ENDCAP = 0.13            # poly.8
SD_LENGTH = 0.29              # contacted diffusion column between gates
TAP_RING_WIDTH = 0.29         # licon.1 with licon.5a on both sides, rounded up

# contacts
LICON_SIZE = 0.17             # licon.1
LICON_SPACE = 0.17            # licon.2
DIFF_OVER_LICON = 0.04        # licon.5a
DIFF_OVER_LICON_END = 0.06    # licon.5c
TAP_OVER_LICON_END = 0.12     # licon.7
POLY_OVER_LICON = 0.05        # licon.8
POLY_OVER_LICON_END = 0.08    # licon.8a
LICON_TO_GATE = 0.055         # licon.11
NPC_OVER_LICON = 0.1          # licon.15
LICON_TO_NPC = 0.09           # licon.13, diff contacts
POLY_LICON_TO_DIFF = 0.19     # licon.14

# implants
IMPLANT_WIDTH = 0.38          # nsd.1, psd.1
IMPLANT_SPACE = 0.38          # nsd.2, psd.2
IMPLANT_OVER_DIFF = 0.125     # nsd.5a, psd.5a
IMPLANT_OVER_TAP = 0.125      # nsd.5b, psd.5b
LVTN_WIDTH = 0.38             # lvtn.1a
LVTN_OVER_GATE = 0.18         # lvtn.4b
LVTN_TO_PDIFF = 0.235         # lvtn.9, not enclosed
NPC_WIDTH = 0.27              # npc.1

# local interconnect
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_OVER_LICON_END = 0.08      # li.5
LI_AREA = 0.0561              # li.6
MCON_SIZE = 0.17              # ct.1
MCON_SPACE = 0.19             # ct.2
MET1_OVER_MCON = 0.03         # m1.4
MET1_OVER_MCON_END = 0.06     # m1.5

# metals and vias
MET1_WIDTH = 0.14             # m1.1
MET1_SPACE = 0.14             # m1.2
MET1_WIDE_SPACE = 0.28        # m1.3ab
MET1_LARGE_WIDTH = 3.0        # m1.3ab, met1.3a in Magic, met1 wider than this is large
MET1_AREA = 0.083             # m1.6
VIA1_SIZE = 0.15              # via.1a
VIA1_SPACE = 0.17             # via.2
MET1_OVER_VIA1 = 0.055        # via.4a
MET1_OVER_VIA1_END = 0.085    # via.5a
MET2_WIDTH = 0.14             # m2.1
MET2_SPACE = 0.14             # m2.2
MET2_WIDE_SPACE = 0.28        # m2.3ab
MET2_OVER_VIA1 = 0.055        # m2.4
MET2_OVER_VIA1_END = 0.085    # m2.5
VIA2_SIZE = 0.2               # via2.1a
VIA2_SPACE = 0.2              # via2.2
MET2_OVER_VIA2 = 0.04         # via2.4
MET2_OVER_VIA2_END = 0.085    # via2.5
MET3_OVER_VIA2 = 0.065        # met3.4
MET3_WIDTH = 0.3              # met3.1
MET3_SPACE = 0.3              # met3.2
MET3_WIDE_SPACE = 0.4         # met3.3cd
VIA3_SIZE = 0.2               # via3.1
VIA3_SPACE = 0.2              # via3.2
MET3_OVER_VIA3 = 0.06         # via3.4
MET3_OVER_VIA3_END = 0.09     # via3.5
MET4_OVER_VIA3 = 0.065        # met4.3
MET4_WIDTH = 0.3              # met4.1
MET4_SPACE = 0.3              # met4.2
MET4_WIDE_SPACE = 0.4         # met4.5ab
VIA4_SIZE = 0.8               # via4.1a, also the largest (via4.1b)
VIA4_SPACE = 0.8              # via4.2
MET4_OVER_VIA4 = 0.19         # via4.4
MET5_WIDTH = 1.6              # met5.1
MET5_SPACE = 1.6              # met5.2
MET5_OVER_VIA4 = 0.31         # met5.3
MET5_AREA = 4.0               # met5.4

# MIM capacitor
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
PLATE_SPACE = 1.2             # capm.2b, between bottom plates and to other met3
MET3_OVER_CAPM = 0.14         # capm.3
CAPM_OVER_VIA3 = 0.14         # capm.4
CAPM_TO_VIA3 = 0.14           # capm.5
CAPM_TO_MET3 = 0.5            # capm.11

# stacked MIM capacitor, named cap2m in the kit's decks
CAPM2_WIDTH = 1.0             # cap2m.1
CAPM2_SPACE = 0.84            # cap2m.2a
PLATE2_SPACE = 1.2            # cap2m.2b, between met4 bottom plates, and in Magic to any other met4
MET4_OVER_CAPM2 = 0.14        # cap2m.3
CAPM2_OVER_VIA4 = 0.2         # cap2m.4
CAPM2_TO_VIA4 = 0.2           # cap2m.5
CAPM2_TO_VIA3 = 0.14          # cap2m.8 in Magic's deck, via3 outside capm
CAPM2_TO_MET4 = 0.5           # cap2m.11

# kit figures used for the budget
MIM_FF_PER_UM2 = 2.0          # cap_mim_m3_1 and cap_mim_m3_2 alike, nominal

# core
CORE_MAX_UM = 150.0
