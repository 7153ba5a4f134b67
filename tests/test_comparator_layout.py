import collections
import copy

import klayout.db as kdb
import pytest

from clampedramp.checks.cuts import check_cuts
from clampedramp.checks.implants import check_implants
from clampedramp.checks.rings import check_rings
from clampedramp.netlist import fmt
from clampedramp.ramp import cells, comparator
from clampedramp.ramp.cells import read_sizes
from clampedramp.row import STRIP
from clampedramp.tech import LAYERS

SIZES = read_sizes()


def devices(text):
    """{name: (D, G, S, B, model, L, W)} and {name: junction sizes} of a subcircuit's lines."""
    terminals, junctions = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=") for word in words[6:])
        terminals[words[0]] = tuple(words[1:6]) + (values["L"], values["W"])
        junctions[words[0]] = {key: float(values[key]) for key in ("ad", "as", "pd", "ps")}
    return terminals, junctions


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("comparator") / "ramp_comparator.gds"
    comparator.draw(SIZES).write(path)
    return path


# NETLIST
def circuit(sizes):
    """The comparator's fingers as the schematic has always had them, (D, G, S, B, model, L, W) each."""
    size, unit = sizes["comparator"], sizes["bias"]["unit"]
    models = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

    def finger(kind, d, g, s, device, count=None):
        b = "VSS" if kind == "n" else "VDD"
        line = (d, g, s, b, models[kind], fmt(device["l"]), fmt(device["w"]))
        return [line] * (count or device.get("fingers", 1))

    return collections.Counter(
        finger("n", "o1", "INP", "tail", size["pair"]) + finger("n", "d1", "INN", "tail", size["pair"])
        + finger("n", "tail", "NBIAS", "VSS", unit, unit["fingers"] * size["tail_units"])
        + finger("p", "d1", "d1", "VDD", size["load"]) + finger("p", "o1", "d1", "VDD", size["load"])
        + finger("p", "o2", "o1", "VDD", size["second"]) + finger("n", "o2", "NBIAS", "VSS", size["second_sink"])
        + finger("p", "o3", "o2", "VDD", size["inverter_p"]) + finger("n", "o3", "o2", "VSS", size["inverter_n"])
        + finger("p", "OUT", "o3", "VDD", size["inverter_p"]) + finger("n", "OUT", "o3", "VSS", size["inverter_n"]))


def test_the_netlist_is_the_circuit_plus_four_dummies():
    ours, _ = devices(comparator.netlist(SIZES))
    drawn = collections.Counter(line for name, line in ours.items() if not name.startswith("XDUM"))
    assert drawn == circuit(SIZES)
    assert collections.Counter(line[:4] for name, line in ours.items() if name.startswith("XDUM")) == {
        ("VSS", "VSS", "d1", "VSS"): 2, ("VDD", "VDD", "d1", "VDD"): 1, ("VDD", "VDD", "o1", "VDD"): 1}
    assert comparator.netlist(SIZES).splitlines()[0] == ".subckt ramp_comparator INP INN OUT NBIAS VDD VSS"


def test_junctions_come_from_the_drawn_rows():
    _, junctions = devices(comparator.netlist(SIZES))
    w = SIZES["comparator"]["pair"]["w"]
    # XM1 is an INP finger between two shared strips, XDUM1 a dummy on an end strip.
    assert junctions["XM1"]["ad"] == pytest.approx(w * STRIP / 2)
    assert junctions["XM1"]["as"] == pytest.approx(w * STRIP / 2)
    assert junctions["XM1"]["pd"] == pytest.approx(STRIP + w)
    assert junctions["XDUM1"]["ad"] == pytest.approx(w * STRIP)
    assert junctions["XDUM1"]["pd"] == pytest.approx(2 * STRIP + 2 * w)
    # XM13, a finger of the second stage, shares o2 and has VDD to itself.
    w = SIZES["comparator"]["second"]["w"]
    assert (junctions["XM13"]["ad"], junctions["XM13"]["as"]) == pytest.approx((w * STRIP / 2, w * STRIP))


# MATCHING
def test_the_pair_is_interleaved_between_two_dummies():
    row = comparator.rows_of(SIZES)["pair"][0]
    nets = [gate.net for gate in row.gates]
    assert nets == ["VSS", "INN", "INP", "INP", "INN", "VSS"]
    assert row.tie == "VSS" and row.strips[0] == row.strips[-1] == "VSS"
    centroids = [sum(k for k, name in enumerate(nets) if name == net) / nets.count(net) for net in ("INP", "INN")]
    assert centroids[0] == centroids[1]


def test_the_load_sits_between_two_dummies():
    row = comparator.rows_of(SIZES)["load"][0]
    assert [gate.net for gate in row.gates] == ["VDD", "d1", "d1", "VDD"]
    assert row.strips == ["VDD", "o1", "VDD", "d1", "VDD"]


def test_four_pair_fingers_repeat_the_order():
    sizes = copy.deepcopy(SIZES)
    sizes["comparator"]["pair"]["fingers"] = 4
    row = comparator.rows_of(sizes)["pair"][0]
    assert [gate.net for gate in row.gates][1:-1] == ["INN", "INP", "INP", "INN"] * 2


# LAYOUT
def test_the_layout_passes_the_ring_implant_and_cut_checks(gds):
    assert check_rings(gds, "ramp_comparator") == []
    assert check_implants(gds, "ramp_comparator") == []
    assert check_cuts(gds, "ramp_comparator") == []


def test_every_port_is_labelled_on_metal_in_the_top_cell(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    labels = set()
    for metal in ("met1", "met2"):
        index = layout.find_layer(*LAYERS[f"{metal}.label"])
        labels |= {text.string for text in kdb.Texts(cell.begin_shapes_rec(index)).each()}
    assert labels == set(comparator.PORTS)
    assert len(layout.top_cells()) == 1 and cell.child_cells() == 0


def test_main_writes_the_gds_and_the_netlist(tmp_path):
    assert cells.main([str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "ramp_comparator.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "ramp_comparator.spice").read_text() == comparator.netlist(SIZES)


# BAD SIZES
@pytest.mark.parametrize("key, value, words", [
    ("pair.fingers", 3, "comparator.pair.fingers = 3 must be even"),
    ("load.fingers", 3, "comparator.load.fingers = 3 must be 1 or even"),
    ("second.fingers", 0, "comparator.second.fingers = 0 is outside"),
    ("second_sink.l", 0.1, "comparator.second_sink: L = 0.1 um is outside"),
    ("inverter_p.l", 0.255, "comparator.inverter_p.l = 0.255 um is no multiple of 0.010 um"),
])
def test_a_size_the_rows_cannot_draw_is_refused_by_name(key, value, words):
    sizes = copy.deepcopy(SIZES)
    table, name = key.split(".")
    sizes["comparator"][table][name] = value
    for function in (comparator.draw, comparator.netlist):
        with pytest.raises(ValueError) as error:
            function(sizes)
        assert words in str(error.value)
