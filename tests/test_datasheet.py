import math

import pytest

from clampedramp import datasheet, hand
from clampedramp.mim import mim_capacitance
from clampedramp.moscap import oxide_capacitance
from clampedramp.resistor import resistance
from clampedramp.switch import ron_hand

MC = "tt, sigma of 30 samples"


def values_text(sink_sigma=None, charge_sigma=2.0, sink_gm_id=19.4, charge_gm_id=14.9, moscap=1.51, sampler=0.76, hold=2.26, resistor_ratio=1.0,
                resistor_corner="tt", capacitor_ratio=1.03, capacitor_corner="tt", extra=""):
    if sink_sigma is None:
        sink_sigma = hand.pelgrom_ratio_sigma_pct(*datasheet.mirror_fingers("mirror_nfet_sink"), 19.4)
    lines = ["row,where,value,unit,netlist",
             f'sink_ratio_sigma,"{MC}",{sink_sigma},%,layout',
             f'charge_ratio_sigma,"{MC}",{charge_sigma},%,layout',
             f"sink_ref_gm_id,tt,{sink_gm_id},1/V,layout",
             f"charge_ref_gm_id,tt,{charge_gm_id},1/V,layout"]
    for corner in ("tt", "ss_cold", "ff_hot"):
        lines.append(f"sink_ratio_error,{corner},3.1,%,layout")
        lines.append(f"charge_ratio_error,{corner},-0.4,%,layout")
        for voltage in ("0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3"):
            value = moscap if (corner, voltage) == ("tt", "1.2") else 1.4
            lines.append(f"moscap_1p5_cv,{corner} vg={voltage},{value},pF,layout")
    for prefix in ("sampler", "hold"):
        for code, voltage in (("0v9", "0.9"), ("1v2", "1.2")):
            for corner in ("tt", "ss_cold"):
                value = {("sampler", "0v9", "tt"): sampler, ("hold", "1v2", "tt"): hold}.get((prefix, code, corner), 5.0)
                lines.append(f"ron_{prefix}_{code}_{corner},{corner} vin={voltage},{value},kOhm,layout")
    for cell, row, width, length, units, connect in datasheet.RESISTORS:
        for corner in datasheet.CORNERS:
            value = resistance(width, length, units, connect, corner) / 1000
            if (cell, corner) == ("res_rb", resistor_corner):
                value *= resistor_ratio
            lines.append(f"{row},{corner},{value},kOhm,layout")
    for cell, row, units in datasheet.CAPACITORS:
        for corner in datasheet.CORNERS:
            value = mim_capacitance(4.85, 4.85, units, datasheet.CAP_CORNER[corner]) * 1e15 * 1.03
            if (cell, corner) == ("mim_ct", capacitor_corner):
                value *= capacitor_ratio / 1.03
            lines.append(f"{row},{corner},{value},fF,layout")
    return "\n".join(lines) + "\n" + extra


def run(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return datasheet.main([str(path)])


def sink_hand(gm_id=19.4):
    return hand.pelgrom_ratio_sigma_pct(*datasheet.mirror_fingers("mirror_nfet_sink"), gm_id)


def test_clean_values_pass(tmp_path):
    assert run(tmp_path, values_text()) == 0


@pytest.mark.parametrize("ratio, verdict", [(1.49, 0), (1.51, 1), (0.68, 0), (0.66, 1)])
def test_band_edges(tmp_path, ratio, verdict):
    assert run(tmp_path, values_text(sink_sigma=ratio * sink_hand())) == verdict


@pytest.mark.parametrize("ratio, verdict", [(1.49, 0), (1.51, 1), (0.66, 1)])
def test_moscap_band_edges(tmp_path, ratio, verdict):
    hand_pf = oxide_capacitance(4.0, 4.0, 12) * 1e12
    assert run(tmp_path, values_text(moscap=ratio * hand_pf)) == verdict


@pytest.mark.parametrize("ratio, verdict", [(1.49, 0), (1.51, 1), (0.68, 0), (0.66, 1)])
def test_switch_band_edges(tmp_path, ratio, verdict):
    hand_kohm = ron_hand("tg", 2.0, 0.15, 1.2, fingers=2, corrected=True) / 1000
    assert run(tmp_path, values_text(hold=ratio * hand_kohm)) == verdict


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("ratio, verdict", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_resistor_band_edges(tmp_path, corner, ratio, verdict):
    assert run(tmp_path, values_text(resistor_ratio=ratio, resistor_corner=corner)) == verdict


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("ratio, verdict", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_capacitor_band_edges(tmp_path, corner, ratio, verdict):
    assert run(tmp_path, values_text(capacitor_ratio=ratio, capacitor_corner=corner)) == verdict


def test_one_bad_row_fails_in_either_place(tmp_path):
    charge_hand = hand.pelgrom_ratio_sigma_pct(*datasheet.mirror_fingers("mirror_pfet_charge"), 14.9)
    assert run(tmp_path, values_text(sink_sigma=3 * sink_hand(), charge_sigma=charge_hand)) == 1
    assert run(tmp_path, values_text(sink_sigma=sink_hand(), charge_sigma=3 * charge_hand)) == 1


def test_missing_row_fails(tmp_path):
    text = "\n".join(line for line in values_text().splitlines() if not line.startswith("charge_ref_gm_id"))
    assert run(tmp_path, text) == 1


def test_repeated_row_fails(tmp_path):
    assert run(tmp_path, values_text(extra="sink_ref_gm_id,tt,19.4,1/V,layout\n")) == 1


def test_garbled_value_fails(tmp_path):
    assert run(tmp_path, values_text(sink_gm_id="nan-ish")) == 1


def test_zero_gm_id_fails(tmp_path):
    assert run(tmp_path, values_text(sink_gm_id=0)) == 1


def test_schematic_figure_fails(tmp_path):
    text = values_text().replace("sink_ref_gm_id,tt,19.4,1/V,layout", "sink_ref_gm_id,tt,19.4,1/V,schematic")
    assert run(tmp_path, text) == 1


def test_wrong_columns_fail(tmp_path):
    assert run(tmp_path, "name,value\nsink,1\n") == 1


def test_missing_and_binary_files_fail(tmp_path):
    assert datasheet.main([str(tmp_path / "absent.csv")]) == 1
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\xfa")
    assert datasheet.main([str(binary)]) == 1


def test_doc_block_is_rewritten(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"# Title\n\n{datasheet.BEGIN}\nstale table\n{datasheet.END}\n\nTail.\n")
    path = tmp_path / "values.csv"
    path.write_text(values_text())
    assert datasheet.main([str(path), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "stale table" not in text and text.startswith("# Title") and text.endswith("Tail.\n")
    assert "mirror_nfet_sink (1:30)" in text


def test_doc_without_block_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("# Title\n")
    path = tmp_path / "values.csv"
    path.write_text(values_text())
    assert datasheet.main([str(path), "--doc", str(doc)]) == 1


# HAND FORMULAS
def test_pelgrom_against_a_worked_number():
    factor = (0.008 * 4 + 0.992) * (0.035 * 3.5 + 0.965) * (0.001 * 14 + 0.999)
    finger = 3.356 * factor / math.sqrt(4.0)
    expected = 100 * 20.0 * finger * math.sqrt(1 / 2 + 1 / 60) / 1000
    assert hand.pelgrom_ratio_sigma_pct("nfet_01v8", 2.0, 2.0, 2, 60, 20.0) == pytest.approx(expected)


def test_pfet_has_no_geometry_factor():
    assert hand.geometry_factor("pfet_01v8", 0.42, 0.15) == 1.0
    assert hand.geometry_factor("nfet_01v8", 0.42, 2.0) == pytest.approx(1.689, abs=0.001)


@pytest.mark.parametrize("arguments", [
    dict(w=0.0), dict(l=-1.0), dict(fingers_ref=0), dict(gm_id=0.0), dict(gm_id=float("nan")),
])
def test_pelgrom_rejects_bad_inputs(arguments):
    base = dict(device="nfet_01v8", w=2.0, l=2.0, fingers_ref=2, fingers_out=60, gm_id=20.0)
    base.update(arguments)
    with pytest.raises(ValueError):
        hand.pelgrom_ratio_sigma_pct(**base)
