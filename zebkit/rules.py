"""SKY130 widths, spacings and enclosures used by the primitives, in nm.

Each constant is named after its rule in the kit's periphery rules.
"""

NWELL_2A = 1270        # nwell spacing
DIFFTAP_3 = 270        # diff and tap spacing
DIFFTAP_11 = 130       # nwell spacing to p+ tap
PSD_5A = 125           # psdm and nsdm enclosure of diff and tap
LICON_1 = 170          # licon size
LICON_7 = 120          # tap enclosure of licon, one direction
LI_5 = 80              # li enclosure of licon on two adjacent edges
CT_1 = 170             # mcon size
M1_5 = 60              # metal1 enclosure of mcon on two adjacent edges
VIA_1A = 150           # via size
VIA_4A = 55            # metal1 enclosure of via
VIA_5A = 85            # metal1 enclosure of via on two adjacent edges
RPM_3 = 200            # rpm and urpm enclosure of the poly resistor
POLY_9 = 480           # poly resistor spacing to poly and to diff and tap
CAPM_1 = 1000          # capm width
CAPM_2A = 840          # capm spacing
CAPM_3 = 140           # metal3 enclosure of capm
CAPM_11 = 1340         # capm spacing to unrelated metal3
MET3_2 = 300           # metal3 spacing
MET4_1 = 300           # metal4 width
VIA2_1A = 200          # via2 size
VIA3_1 = 200           # via3 size
VIA2_4 = 40            # metal2 enclosure of via2
VIA3_4 = 60            # metal3 enclosure of via3

# Magic's contact regions carry the lower metal's enclosure around the cut
VIA1_REGION = VIA_1A + 2 * VIA_4A
VIA2_REGION = VIA2_1A + 2 * VIA2_4
VIA3_REGION = VIA3_1 + 2 * VIA3_4
# a metal pad around a via1 cut with the enclosure of two adjacent edges
VIA1_PAD = VIA_1A + 2 * VIA_5A
