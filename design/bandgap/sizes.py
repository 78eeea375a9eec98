"""Device sizes of the bandgap cells.

The schematic writer reads this table, and the layouts of the cells will read
it too, so that both views carry the same unit counts. Lengths and widths are
in um.
"""

# core resistors, one res_high_po unit for all four
RES_UNIT = {"model": "res_high_po_1p41", "w": 1.41, "l": 7.5}
R_UNITS = {"R1": 28, "R2": 112, "R3": 26, "R4": 3}
# the same string in res_xhigh_po, laid out to prove that string but not simulated
XHIGH_UNIT = {"model": "res_xhigh_po_1p41", "w": 1.41, "l": 7.5}

# output filter
RC_UNIT = {"model": "res_high_po_0p35", "w": 0.35, "l": 47.0}
RC_UNITS = 8
C0_UNIT = {"model": "cap_mim_m3_1", "w": 25.0, "l": 25.0}
C0_UNITS = 49

# pfet_01v8_lvt mirror on the gate bus
MIRROR_UNIT = {"w": 20.0, "l": 16.0}
QUARTER_UNIT = {"w": 5.0, "l": 16.0}
M1_UNITS = 8
# M2, the reference of A1's tail mirror
TAIL_REFERENCE = {"w": 10.0, "l": 16.0}
M10_UNITS = 5

# dominant-pole MOS capacitor, pfet_01v8_lvt returned to VDD
CDOM_UNIT = {"w": 20.0, "l": 8.0}
CDOM_UNITS = 32

# A1: nfet_01v8_lvt quad, pfet_01v8_lvt load, nfet_01v8 1 : 14 tail mirror from a half-unit M2
A1_INPUT = {"w": 60.0, "l": 8.0}
A1_LOAD = {"w": 35.0, "l": 8.0}
A1_TAIL_UNIT = {"w": 5.0, "l": 2.0}
A1_TAIL_UNITS = 14
A1_LIMIT = {"w": 1.0, "l": 4.0}

# A2: nfet_01v8 quad, pfet_01v8_lvt load, nfet_01v8 1 : 2 tail mirror, then a
# pfet_01v8_lvt common-source stage into one tail unit that drives M11's gate
A2_INPUT = {"w": 2.0, "l": 2.0}
A2_LOAD = {"w": 4.0, "l": 2.0}
A2_TAIL_UNIT = {"w": 2.0, "l": 4.0}
A2_TAIL_UNITS = 2
A2_DRIVER = {"w": 4.0, "l": 2.0}
A2_SINK_UNITS = 1

# turn-on switch
M11 = {"w": 2.0, "l": 2.0}

# start-up: M4's current mirrored 1 : 4 against a long pfet reference
SENSE_UNIT = {"w": 2.0, "l": 4.0}
SENSE_COPIES = 4
STARTUP_REFERENCE = {"w": 0.42, "l": 16.0}
STARTUP_REFERENCE_UNITS = 3
PULL_DOWN = {"w": 1.0, "l": 1.0}
