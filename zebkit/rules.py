"""SKY130 widths, spacings and enclosures used by the primitives, in nm.

Each constant is named after its rule in the kit's periphery rules.
"""

NWELL_1 = 840          # nwell width
NWELL_2A = 1270        # nwell spacing
DIFFTAP_3 = 270        # diff and tap spacing
DIFFTAP_10 = 180       # nwell enclosure of n+ tap
DIFFTAP_11 = 130       # nwell spacing to p+ tap
LICON_1 = 170          # licon size
LICON_2 = 170          # licon spacing
LICON_5A = 40          # diff enclosure of licon
LICON_7 = 120          # tap enclosure of licon, one direction
LI_1 = 170             # li width
LI_3 = 170             # li spacing
LI_5 = 80              # li enclosure of licon on two adjacent edges
CT_1 = 170             # mcon size
CT_2 = 190             # mcon spacing
M1_1 = 140             # metal1 width
M1_2 = 140             # metal1 spacing
M1_5 = 60              # metal1 enclosure of mcon on two adjacent edges
VIA_1A = 150           # via size
VIA_5A = 85            # metal1 enclosure of via on two adjacent edges
M2_1 = 140             # metal2 width
M2_2 = 140             # metal2 spacing
M2_5 = 85              # metal2 enclosure of via on two adjacent edges
