# Prints the bounding box of the top cell of a GDS file in nm, for klayout -b
import pya

layout = pya.Layout()
layout.read(gds)
box = layout.top_cell().bbox()
scale = round(layout.dbu * 1000)
print(f"bbox = {box.left * scale} {box.bottom * scale} {box.right * scale} {box.top * scale}")
