GRID = 0.005

# METAL 1 AND VIA
M1_1 = 0.14           # width
M1_2 = 0.14           # spacing
M1_6 = 0.083          # area, um2
VIA_1A = 0.15         # exact via size
VIA_2 = 0.17          # spacing
VIA_4A = 0.055        # met1 enclosure
VIA_5A = 0.085        # met1 enclosure on two adjacent edges
M2_4 = 0.055          # met2 enclosure of via
M2_5 = 0.085          # met2 enclosure of via on two adjacent edges

# METAL 2 AND VIA2
M2_1 = 0.14
M2_2 = 0.14
M2_6 = 0.0676
VIA2_1A = 0.2
VIA2_2 = 0.2
VIA2_4 = 0.04         # met2 enclosure
VIA2_5 = 0.085        # met2 enclosure on two adjacent edges
M3_4 = 0.065          # met3 enclosure of via2

# METAL 3 AND VIA3
M3_1 = 0.3
M3_2 = 0.3
M3_3CD = 0.4          # spacing next to wide met3
M3_6 = 0.24
VIA3_1 = 0.2
VIA3_2 = 0.2
VIA3_4 = 0.06         # met3 enclosure
VIA3_5 = 0.09         # met3 enclosure on two adjacent edges
M4_3 = 0.065          # met4 enclosure of via3

# METAL 4
M4_1 = 0.3
M4_2 = 0.3
M4_4A = 0.24
M4_5AB = 0.4          # spacing next to wide met4

# MIM CAPACITOR
CAPM_1 = 1.0          # width
CAPM_2A = 0.84        # spacing
CAPM_2B = 1.2         # spacing between bottom plates
CAPM_2B_A = 1.2       # bottom plate to unrelated met3
CAPM_3 = 0.14         # met3 enclosure of capm
CAPM_4 = 0.14         # capm enclosure of via3
CAPM_5 = 0.14         # capm spacing to via3
CAPM_8 = 0.1          # capm spacing to via2
CAPM_11 = 0.5         # capm spacing to met3 not over capm

# Magic's rule for capm.11 measures from capm to any unrelated met3 and is the larger.
CAPM_11_MAGIC = 1.34

# SUBSTRATE TAP
DIFFTAP_1 = 0.15      # tap width
LICON_1 = 0.17        # exact contact size
LICON_2 = 0.17        # spacing
LICON_7 = 0.12        # tap enclosure of licon
PSD_5A = 0.125        # psdm enclosure of diff and tap
LI_1 = 0.17           # width
LI_3 = 0.17           # spacing
LI_5 = 0.08           # li enclosure of licon
CT_1 = 0.17           # exact mcon size
CT_2 = 0.19           # spacing
CT_4 = 0.06           # met1 enclosure of mcon on two adjacent edges

# DIFFUSION AND WELL
DIFFTAP_2 = 0.42      # transistor width
DIFFTAP_3 = 0.27      # diff and tap spacing
DIFFTAP_8 = 0.18      # nwell enclosure of p diff
DIFFTAP_9 = 0.34      # n diff to nwell
DIFFTAP_10 = 0.18     # nwell enclosure of n tap
DIFFTAP_11 = 0.13     # p tap to nwell
NSD_2 = 0.38          # nsdm spacing
PSD_2 = 0.38          # psdm spacing
NSD_5A = 0.125        # nsdm enclosure of diff and tap

NWELL_1 = 0.84         # nwell width
NWELL_2A = 1.27        # nwell spacing

# LOW THRESHOLD IMPLANT
LVTN_1A = 0.38        # width
LVTN_2 = 0.38         # spacing
LVTN_4B = 0.18        # lvtn enclosure of gate

# POLY
POLY_1A = 0.15        # width, and the shortest gate
POLY_1B = 0.35        # shortest gate of the low-threshold pfet
POLY_2 = 0.21
POLY_4 = 0.075        # field poly to diff
POLY_5 = 0.055        # field poly to tap
POLY_7 = 0.25         # diff extension past a gate
POLY_8 = 0.13         # poly extension past diff

# CONTACTS ON DIFFUSION AND POLY
LICON_5C = 0.06       # diff enclosure of licon in one direction
LICON_8 = 0.05        # poly enclosure of licon
LICON_8A = 0.08       # poly enclosure of licon in one direction
LICON_9 = 0.11        # poly licon to psdm; adds psd.5a towards p diff
LICON_11 = 0.055      # diff licon to gate
LICON_14 = 0.19       # poly licon to diff
LICON_15 = 0.1        # npc enclosure of poly licon
M1_4 = 0.03           # met1 enclosure of mcon
