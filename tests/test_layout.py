"""Matching rules of the drawn DAC"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
ELEMENTS = 18
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
VIAS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]
MIM = 36
TEXTS = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
CLOCKS = ("phi1", "phi1b", "phi2", "phi2b", "phi1e", "phi2e")


class Extraction:
    """Nets of the DAC's wiring alone, MOS and MIM devices left out."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        numbers = {**METALS, **VIAS}
        self.regions = {name: self.l2n.make_layer(self.layout.layer(number, 0), name)
                        for name, number in numbers.items()}
        texts = {name: self.l2n.make_text_layer(self.layout.layer(number, 25), name + "_text")
                 for name, number in TEXTS.items()}
        for name in STACK:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for name, text in texts.items():
            self.l2n.connect(self.regions[name], text)
        self.l2n.extract_netlist()
        self.mims = list(db.Region(top.begin_shapes_rec(self.layout.layer(MIM, 0))).each())
        self.labels = {}
        for name, number in TEXTS.items():
            shapes = top.begin_shapes_rec(self.layout.layer(number, 25))
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    self.labels[text.string] = (name, db.Point(text.x, text.y))
                shapes.next()

    def net_at(self, name):
        layer, point = self.labels[name]
        return self.l2n.probe_net(self.regions[layer], point)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.regions[layer], True)

    def mim_of(self, net):
        plate = self.shapes(net, "Metal5")
        found = [mim for mim in self.mims if not (db.Region(mim) & plate).is_empty()]
        assert len(found) == 1, f"{net.name}: {len(found)} MIM on its bottom plate"
        return found[0]


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "dac.gds"
    print("drawing the DAC")
    subprocess.run([sys.executable, str(ROOT / "layout" / "dac.py"), str(gds)], check=True, cwd=ROOT)
    print("extracting the wiring")
    return Extraction(gds)


def halves(extraction):
    return [(element, side, extraction.net_at(f"bottom{element}{side}"))
            for element in range(ELEMENTS) for side in "pn"]


def test_halves_point_symmetric(extraction):
    assert len(extraction.mims) == 64
    boxes = [extraction.mim_of(net).bbox() for _, _, net in halves(extraction)]
    left, bottom = min(b.left for b in boxes), min(b.bottom for b in boxes)
    right, top = max(b.right for b in boxes), max(b.top for b in boxes)
    for element in range(ELEMENTS):
        positive = extraction.mim_of(extraction.net_at(f"bottom{element}p")).bbox()
        negative = extraction.mim_of(extraction.net_at(f"bottom{element}n")).bbox()
        print(f"element {element}: {positive.center()} and {negative.center()}")
        assert positive.width() == negative.width() and positive.height() == negative.height()
        assert positive.left + negative.right == left + right, f"element {element} not symmetric in x"
        assert positive.bottom + negative.top == bottom + top, f"element {element} not symmetric in y"


def test_bottom_plate_wiring_equal(extraction):
    wiring = {}
    for element, side, net in halves(extraction):
        metals = tuple(extraction.shapes(net, name).area() for name in METALS if not name.startswith("Top"))
        vias = tuple(extraction.shapes(net, name).count() for name in ("Via1", "Via2", "Via3", "Via4"))
        wiring[(element, side)] = (metals, vias)
    reference = wiring[(0, "p")]
    print(f"areas (dbu^2) Metal1 to Metal5 {reference[0]}, vias Via1 to Via4 {reference[1]}")
    unequal = [key for key, value in wiring.items() if value != reference]
    assert not unequal, f"halves wired unlike element 0: {unequal}"


def test_top_plate_wiring_equal(extraction):
    straps = extraction.regions["TopMetal2"]
    vias = extraction.regions["TopVia2"]
    areas, counts = set(), set()
    for element, side, net in halves(extraction):
        mim = db.Region(extraction.mim_of(net))
        areas.add((straps & mim).area())
        counts.add((vias & mim).count())
    print(f"strap over each unit {sorted(areas)} dbu^2, TopVia2 on each {sorted(counts)}")
    assert len(areas) == 1 and len(counts) == 1


def test_dummies_tied_to_vssa(extraction):
    vssa = extraction.net_at("vssa")
    units = {extraction.mim_of(net).bbox() for _, _, net in halves(extraction)}
    dummies = [mim for mim in extraction.mims if mim.bbox() not in units]
    assert len(dummies) == 28
    for mim in dummies:
        centre = mim.bbox().center()
        bottom = extraction.l2n.probe_net(extraction.regions["Metal5"], centre)
        top = extraction.l2n.probe_net(extraction.regions["TopMetal1"], centre)
        assert bottom.cluster_id == vssa.cluster_id, f"dummy at {centre}: bottom plate not on vssa"
        assert top.cluster_id == vssa.cluster_id, f"dummy at {centre}: top plate not on vssa"


def test_top_plate_wires_shielded_outside_array(extraction):
    vssa = extraction.net_at("vssa")
    shield = extraction.shapes(vssa, "Metal5") + extraction.shapes(vssa, "TopMetal1")
    sites = db.Region(db.Region(extraction.mims).bbox().enlarged(1200))
    drops = extraction.regions["TopVia2"] - sites
    for name in ("topp", "topn"):
        net = extraction.l2n.probe_net(extraction.regions["TopMetal2"], strap_point(extraction, name))
        outside = extraction.shapes(net, "TopMetal2") - sites - drops.sized(1500)
        bare = outside - shield
        print(f"{name}: {outside.area() / 1e6:.1f} um2 of TopMetal2 outside the array, "
              f"{bare.area() / 1e6:.2f} um2 of it over no vssa shield")
        assert bare.is_empty()


def strap_point(extraction, name):
    """A point on a strap of one top plate: the centre of that side's element-0 half."""
    mim = extraction.mim_of(extraction.net_at("bottom0" + name[-1])).bbox()
    return mim.center()


def test_no_clock_wire_under_or_over_top_plates(extraction):
    plates = db.Region()
    for name in ("topp", "topn"):
        net = extraction.l2n.probe_net(extraction.regions["TopMetal2"], strap_point(extraction, name))
        for layer in METALS:
            plates += extraction.shapes(net, layer)
    for clock in CLOCKS:
        net = extraction.net_at(clock)
        wires = db.Region()
        for layer in METALS:
            wires += extraction.shapes(net, layer)
        print(f"{clock}: {wires.area() / 1e6:.1f} um2 of wiring")
        assert wires.area() > 0
        assert (wires & plates).is_empty(), f"{clock} crosses a top-plate wire"
