# check/render.py -- PNG pictures of cell layouts with the kit's layer colours.
#
#   klayout -zz -r check/render.py -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp \
#       -rd ppu=PIXELS_PER_UM -rd pairs="a.gds=a.png b.gds=b.png ..."
#
# Each GDS's top cell is drawn with all hierarchy levels, zoomed to fit, at
# PIXELS_PER_UM (image size follows the cell's box). scripts/datasheet.tcl
# runs it with ppu from batik/template.tcl (views picture_px_per_um).
# Prints "RENDER NAME path.png" per picture, then "RENDERDONE N".
# Exit code 0, or 2 on an unreadable input.
import os
import sys
import pya


def main():
    lyp = globals().get("lyp", "")
    ppu = float(globals().get("ppu", "0") or 0)
    pairs = globals().get("pairs", "")
    if not lyp or not os.path.exists(lyp) or ppu <= 0 or not pairs.split():
        print("RENDERERROR need -rd lyp=FILE -rd ppu=N -rd pairs=\"a.gds=a.png ...\"")
        sys.stdout.flush()
        os._exit(2)
    n = 0
    for pair in pairs.split():
        gds, png = pair.split("=", 1)
        lv = pya.LayoutView()
        try:
            lv.load_layout(gds, True)
        except Exception as e:
            print("RENDERERROR %s: %s" % (gds, e))
            sys.stdout.flush()
            os._exit(2)
        lv.load_layer_props(lyp)
        lv.max_hier()
        ly = lv.cellview(0).layout()
        top = lv.cellview(0).cell
        box = top.dbbox()
        lv.zoom_box(box)
        w = max(1, int(round(box.width() * ppu)))
        h = max(1, int(round(box.height() * ppu)))
        d = os.path.dirname(png)
        if d:
            os.makedirs(d, exist_ok=True)
        lv.save_image_with_options(png, w, h, 0, 0, 0, box, False)
        print("RENDER %s %s" % (top.name, png))
        n += 1
    print("RENDERDONE %d" % n)
    sys.stdout.flush()
    os._exit(0)


main()
