# check/lefpins.py -- every LEF pin rectangle lies on its pin's shape in the layout.
#
#   klayout -b -r check/lefpins.py -rd pairs="a.lef=a.gds b.lef=b.gds ..."
#
# For each MACRO of each LEF (a merged LEF is fine), the GDS cell of the same
# name is read. A pin's net in the layout is grown from its label (text on
# li1 67/5 or met1 68/5, nwell 64/5) through the shapes of that layer that
# touch the label and through li1 (67/20) - mcon (67/44) - met1 (68/20)
# contacts, to a fixpoint. Every RECT of the pin on li1, met1 or nwell must be
# covered entirely by the net's shapes on that layer. pwell pins are
# label-only in GDS and are not checked (counted as "unchecked").
# A LEF pin with no label in the layout, a signal label with no LEF pin, or a
# MACRO with no GDS cell is a failure.
# The OBS rectangles on layer mcon must cover exactly the GDS mcon cuts
# (67/44): a router that cannot see an in-cell cut lands its own via partly
# on it.
# Prints "LEFPINS NAME ok pins=N rects=N unchecked=N" or
# "LEFPINS NAME FAIL why" (one line per fault), then "LEFPINSDONE N".
# Exit code 0 = all pins on their shapes, 1 = some fault, 2 = input error.
import os
import re
import sys
import pya

DRAW = {"li1": (67, 20), "met1": (68, 20), "nwell": (64, 20)}
TEXT = {(67, 5): "li1", (67, 16): "li1", (68, 5): "met1", (68, 16): "met1",
        (64, 5): "nwell", (64, 16): "nwell", (64, 59): "pwell", (122, 16): "pwell"}
MCON = (67, 44)
OBS_KEY = " OBS"  # not a legal pin name


def die(msg):
    print("LEFPINSERROR " + msg)
    sys.stdout.flush()
    os._exit(2)


def parse_lef(path):
    """{macro: {pin: [(layer, x0, y0, x1, y1), ...]}} in microns; the OBS
    rectangles of a macro are kept under the key OBS_KEY."""
    macros = {}
    macro = pin = layer = None
    with open(path) as fh:
        for line in fh:
            w = line.replace(";", " ").split()
            if not w:
                continue
            if w[0] == "MACRO":
                macro = w[1]
                macros[macro] = {}
                pin = None
            elif w[0] == "PIN" and macro:
                pin = w[1]
                macros[macro][pin] = []
            elif w[0] == "OBS" and macro:
                pin = OBS_KEY
                macros[macro][pin] = []
            elif w[0] == "LAYER":
                layer = w[1]
            elif w[0] == "RECT" and pin:
                macros[macro][pin].append((layer,) + tuple(float(v) for v in w[1:5]))
            elif w[0] == "END" and len(w) > 1:
                if w[1] == pin:
                    pin = None
                elif w[1] == macro:
                    macro = None
    return macros


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def labels(ly, cell):
    """{name: [(layer, Point), ...]}"""
    out = {}
    for ld, lay in TEXT.items():
        li = ly.find_layer(*ld)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.setdefault(t.string, []).append((lay, pya.Point(t.x, t.y)))
            it.next()
    return out


def net(shapes, seeds):
    """Grow a net from seed points {layer: [Point]} through li1-mcon-met1."""
    got = {k: pya.Region() for k in DRAW}
    for lay, pts in seeds.items():
        for p in pts:
            probe = pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            got[lay] += shapes[lay].interacting(probe)
    while True:
        n0 = sum(got[k].count() for k in ("li1", "met1"))
        via = shapes["mcon"].interacting(got["li1"]) + shapes["mcon"].interacting(got["met1"])
        got["li1"] = (got["li1"] + shapes["li1"].interacting(via)).merged()
        got["met1"] = (got["met1"] + shapes["met1"].interacting(via)).merged()
        got["li1"] = shapes["li1"].interacting(got["li1"])
        got["met1"] = shapes["met1"].interacting(got["met1"])
        if sum(got[k].count() for k in ("li1", "met1")) == n0:
            return got


def um_region(rects, dbu):
    r = pya.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(pya.Box(int(round(x0 / dbu)), int(round(y0 / dbu)),
                         int(round(x1 / dbu)), int(round(y1 / dbu))))
    return r.merged()


def check(name, pins, ly, cell):
    faults = []
    pins = dict(pins)
    obs = pins.pop(OBS_KEY, [])
    shapes = {k: region(ly, cell, ld) for k, ld in DRAW.items()}
    shapes["mcon"] = region(ly, cell, MCON)
    labs = labels(ly, cell)
    rects = unchecked = 0
    dbu = ly.dbu
    for pin in sorted(pins):
        if pin not in labs:
            faults.append("pin %s has no label in the layout" % pin)
            continue
        seeds = {}
        for lay, p in labs[pin]:
            if lay in DRAW:
                seeds.setdefault(lay, []).append(p)
        n = net(shapes, seeds)
        for lay, x0, y0, x1, y1 in pins[pin]:
            if lay == "pwell":
                unchecked += 1
                continue
            if lay not in DRAW:
                faults.append("pin %s RECT %.3f %.3f %.3f %.3f on layer %s, not li1/met1/nwell/pwell"
                              % (pin, x0, y0, x1, y1, lay))
                continue
            rects += 1
            box = pya.Region(pya.Box(int(round(x0 / dbu)), int(round(y0 / dbu)),
                                     int(round(x1 / dbu)), int(round(y1 / dbu))))
            off = box - n[lay]
            if not off.is_empty():
                faults.append("pin %s RECT %s %.3f %.3f %.3f %.3f is off its shape (%.4f um2 uncovered)"
                              % (pin, lay, x0, y0, x1, y1, off.area() * dbu * dbu))
    lefcut = um_region([r[1:] for r in obs if r[0] == "mcon"], dbu)
    miss = shapes["mcon"] - lefcut
    extra = lefcut - shapes["mcon"]
    if not miss.is_empty():
        b = miss.bbox()
        faults.append("%d mcon cut(s) of the layout not in the LEF OBS (first near %.3f %.3f)"
                      % (miss.count(), b.left * dbu, b.bottom * dbu))
    if not extra.is_empty():
        faults.append("LEF OBS mcon where the layout has no cut (%.4f um2)" % (extra.area() * dbu * dbu))
    for lab, where in sorted(labs.items()):
        if lab not in pins and any(l in ("li1", "met1") for l, _ in where):
            faults.append("label %s has no LEF pin" % lab)
    if faults:
        for f in faults:
            print("LEFPINS %s FAIL %s" % (name, f))
    else:
        print("LEFPINS %s ok pins=%d rects=%d unchecked=%d" % (name, len(pins), rects, unchecked))
    return not faults


def main():
    pairs = globals().get("pairs", "") or os.environ.get("BATIK_LEFPINS", "")
    if not pairs.split():
        die('no pairs given (-rd pairs="a.lef=a.gds ...")')
    bad = n = 0
    for pair in pairs.split():
        if "=" not in pair:
            die("expected LEF=GDS, got %s" % pair)
        lef, gds = pair.split("=", 1)
        try:
            macros = parse_lef(lef)
        except Exception as e:
            die("cannot read %s: %s" % (lef, e))
        ly = pya.Layout()
        try:
            ly.read(gds)
        except Exception as e:
            die("cannot read %s: %s" % (gds, e))
        for name in sorted(macros):
            cell = ly.cell(name)
            if cell is None:
                if len(macros) == 1:
                    n += 1
                    print("LEFPINS %s FAIL no cell %s in %s" % (name, name, gds))
                    bad += 1
                continue
            n += 1
            if not check(name, macros[name], ly, cell):
                bad += 1
    print("LEFPINSDONE %d" % n)
    sys.stdout.flush()
    os._exit(1 if bad else 0)


main()
