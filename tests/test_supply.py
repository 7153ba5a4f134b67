import pathlib

import numpy
import pytest

from clampedramp.ramp import supply
from clampedramp.ramp.tables import InputError, write_doc

CASES = pathlib.Path(__file__).parent / "cases" / "supply"
HEAD = "# Ramp schematic\n\n## Supply current by sub-block\n\nText before the table.\n\n"
TAIL = "\n\nText after the table.\n"


def split_of(name):
    return supply.split_netlist((CASES / name).read_text())


def found(total, summed):
    average = dict.fromkeys(supply.GROUPS, 0.0) | {"bias": summed}
    return supply.Split(average, dict(average), total, total, 0.0, 1e-6)


# NETLIST
def test_each_group_has_a_source_of_its_own_and_every_element_on_vdd_moves_to_it():
    text, groups = split_of("block.spice")
    lines = text.splitlines()
    sources = [line for line in lines if line.startswith("V")]
    assert sources == [f"V{group} VDD vdd_{group} 0" for group in supply.GROUPS]
    assert groups == {"X1": "bias", "XM2": "charge", "XM18": "sink", "X31": "comparator_h", "X32": "comparator_l",
                      "X37": "power_on", "X43": "power_on", "XM33": "power_on", "X44": "control",
                      "X45": "bootstrap_h", "X51": "bootstrap_l", "X48": "gm_h", "X54": "gm_l",
                      "X47": "switches", "X62": "switches"}
    assert "XM2 RAMP pbias vdd_charge vdd_charge sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 mult=16 m=16" in lines
    assert ("X44 CMPH_IN CMPL_IN EN ready LOOPEN DCH sink hs hsb ls lsb hh hhb lh lhb pre preb prev prevb "
            "prel prelb conn connb vdd_control VSS ramp_control") in lines
    inside = lines[lines.index(".subckt ramp VDD VSS VH VL EN LOOPEN RAMP DCH CMPH_OUT CMPH_IN CMPL_OUT CMPL_IN"):]
    assert not [line for line in inside if " VDD " in line and not line.startswith(("V", ".subckt"))]


def test_the_shared_bootstrap_of_earlier_netlists_splits_into_h_and_l():
    _, shared = split_of("block_shared_bootstrap.spice")
    _, separate = split_of("block.spice")
    assert shared == separate


def test_one_shared_bootstrap_beside_the_valley_cell_fails():
    text = (CASES / "block.spice").read_text().replace("ramp_bootstrap_peak\n", "ramp_bootstrap\n")
    with pytest.raises(InputError, match="1 instances of the bootstrap"):
        supply.split_netlist(text)


def test_the_rest_of_the_netlist_is_left_as_it_was():
    original = (CASES / "block.spice").read_text().replace("\n+ ", " ")
    text, _ = split_of("block.spice")
    undone = [line for line in text.splitlines() if not line.startswith(tuple(f"V{group} " for group in supply.GROUPS))]
    for group in supply.GROUPS:
        undone = [line.replace(f" vdd_{group}", " VDD") for line in undone]
    assert "\n".join(undone) + "\n" == original


@pytest.mark.parametrize("name, element", [("stray_instance.spice", "X70"), ("stray_transistor.spice", "XM70")])
def test_an_element_on_vdd_that_fits_no_group_fails_with_its_name(name, element):
    with pytest.raises(InputError, match=f"^{element} .*fits no sub-block"):
        split_of(name)


def test_a_third_comparator_fails():
    text = (CASES / "block.spice").read_text().replace("X37 ", "X36 vlp RAMP x nbias VDD VSS ramp_comparator\nX37 ")
    with pytest.raises(InputError, match="3 instances of the comparator"):
        supply.split_netlist(text)


def test_the_deck_saves_and_writes_the_group_currents_after_its_own_results():
    original = (CASES / "deck.sp").read_text().splitlines()
    lines = supply.split_deck((CASES / "deck.sp").read_text()).splitlines()
    vectors = " ".join(f"i(v.x1.v{group})" for group in supply.GROUPS)
    assert lines[lines.index(".save v(ramp) v(dch) i(Vsupply)") + 1] == f".save {vectors}"
    assert lines[lines.index(".endc") - 1] == f"wrdata supply.txt v(dch) i(Vsupply) {vectors}"
    assert [line for line in lines if not line.startswith((".save i(", "wrdata supply"))] == original
    assert supply.supply_voltage("\n".join(lines)) == 1.8


# CURRENTS
def test_a_current_file_gives_each_group_its_own_figures():
    result = supply.split(supply.read_currents(CASES / "currents.txt"), 1.8)
    assert [round(result.average[group], 6) for group in supply.GROUPS] == list(range(1, 13))
    assert [round(result.median[group], 6) for group in supply.GROUPS] == list(range(1, 13))
    assert result.total == pytest.approx(78)
    assert (result.start, result.stop) == pytest.approx((5.5e-9, 45.5e-9))


@pytest.mark.parametrize("name, message", [("absent.txt", "no such file"), ("empty.txt", "empty"),
                                           ("garbled.txt", "unreadable table")])
def test_a_missing_empty_or_garbled_current_file_fails(name, message):
    with pytest.raises(InputError, match=message):
        supply.read_currents(CASES / name)


def test_an_error_in_the_ngspice_log_fails_the_run():
    with pytest.raises(InputError, match="Timestep too small"):
        supply.check_log(CASES / "timestep.txt")
    supply.check_log(CASES / "clean.txt")


def test_a_missing_run_folder_fails_with_the_file(tmp_path):
    with pytest.raises(InputError, match="absent/run.sp"):
        supply.prepare(CASES / "absent", tmp_path)


def test_the_sum_check_fails_just_past_its_tolerance_and_passes_just_inside():
    supply.check(found(40.0, 40.049))
    supply.check(found(40.0, 39.951))
    with pytest.raises(InputError, match="more than 0.05 uA apart"):
        supply.check(found(40.0, 40.051))
    with pytest.raises(InputError, match="more than 0.05 uA apart"):
        supply.check(found(40.0, 39.949))


@pytest.mark.parametrize("levels, durations, median", [((2, 10), (3, 1), 2), ((10, 2), (1, 3), 2),
                                                        ((2, 10), (1, 3), 10), ((10, 2), (3, 1), 10)])
def test_the_median_weighs_each_level_by_its_time(levels, durations, median):
    time = numpy.array([0, durations[0], durations[0] + 1e-6, durations[0] + durations[1]])
    current = numpy.array([levels[0], levels[0], levels[1], levels[1]], dtype=float)
    assert supply.weighted_median(time, current) == median


# DOCUMENT
def run(average):
    values = dict.fromkeys(supply.GROUPS, average)
    return supply.Run(pathlib.Path("build/supply/spec/settle/ff_hot_extra_ns_0.0"), "base", "ff, 1.8 V, 125 C",
                      supply.Split(values, values, 12 * average, average, 0.0, 1e-6))


def test_the_table_replaces_the_marked_text(tmp_path):
    doc = tmp_path / "ramp.md"
    doc.write_text(HEAD + supply.BEGIN + "\nformer table\n" + supply.END + TAIL)
    write_doc(doc, supply.table([run(1.0)], "python3 -m clampedramp.ramp.supply RUN"), supply.BEGIN, supply.END)
    text = doc.read_text()
    assert text.startswith(HEAD + supply.BEGIN) and text.endswith(supply.END + TAIL)
    assert "former" not in text
    assert "| Charge source | 1.000 | 1.000 |" in text
    assert "design run" in text and "ff, 1.8 V, 125 C" in text


def test_two_runs_stand_side_by_side():
    after = supply.Run(pathlib.Path("after"), "long", "ff", run(2.0).split)
    text = supply.table([run(1.0), after], "python3 -m clampedramp.ramp.supply A:base B:long")
    assert "| Sub-block | Average (uA), base | Median (uA), base | Average (uA), long | Median (uA), long |" in text
    assert "| Gm_L | 1.000 | 1.000 | 2.000 | 2.000 |" in text


@pytest.mark.parametrize("document", [HEAD + TAIL, HEAD + supply.BEGIN + TAIL, HEAD + supply.END + "\n" + supply.BEGIN + TAIL])
def test_the_doc_writer_fails_on_missing_or_broken_markers(tmp_path, document):
    doc = tmp_path / "ramp.md"
    doc.write_text(document)
    with pytest.raises(InputError, match="markers"):
        write_doc(doc, supply.table([run(1.0)], "python3 -m clampedramp.ramp.supply RUN"), supply.BEGIN, supply.END)
    assert doc.read_text() == document


# COMMAND
def test_runs_take_their_labels_from_the_colon_or_their_folder():
    assert supply.parse_runs(["a/ff_hot:before", "b/ff_hot:after"], None) == [
        (pathlib.Path("a/ff_hot"), "before"), (pathlib.Path("b/ff_hot"), "after")]
    assert supply.parse_runs(["a/ff_hot_extra_ns_0.0"], None) == [(pathlib.Path("a/ff_hot_extra_ns_0.0"), "ff_hot_extra_ns_0.0")]
    assert supply.parse_runs(["a/ff_hot"], "base") == [(pathlib.Path("a/ff_hot"), "base")]
    with pytest.raises(InputError, match="same label"):
        supply.parse_runs(["a/x:one", "b/y:one"], None)
    with pytest.raises(InputError, match="--label"):
        supply.parse_runs(["a/x", "b/y"], "base")
