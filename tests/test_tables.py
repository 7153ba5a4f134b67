import pathlib
import tomllib

import pytest

from clampedramp.ramp import tables

CASES = pathlib.Path(__file__).parent / "cases" / "tables"
LIMITS = CASES / "limits.toml"
HEADER = "row,where,value,unit,netlist"
UNITS = {"preset": "mV", "peak": "V", "valley": "V", "peak_delayed": "V", "valley_delayed": "V", "supply_current": "uA", "frequency": "MHz",
         "startup": "us", "delay_sensitivity": "mV", "delay_mechanism": "", "mismatch_yield": "", "step_mv": "mV", "step": "mV", "charge_step": "mV",
         "area": "um2"}
HEAD = "# Ramp\n\nText before the tables.\n\n"
TAIL = "\n\nText after the tables, kept as it is.\n"


def line(row, where, value, netlist="schematic"):
    return f'{row},"{where}",{value},{UNITS[row]},{netlist}'


def settle(where="tt extra_ns=0.0", peaks=(1.202, 1.204), valleys=(0.895, 0.905), supply=21.06, frequency=10.48, startup=1.7):
    lines = [line("peak", where, value) for value in peaks] + [line("valley", where, value) for value in valleys]
    lines += [line("supply_current", where, supply), line("frequency", where, frequency), line("startup", where, startup)]
    return lines


def write(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, lines, document=None, limits=LIMITS):
    values = write(tmp_path, [HEADER] + lines)
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + tables.BEGIN + "\nold\n" + tables.END + TAIL if document is None else document)
    code = tables.main([str(values), "--doc", str(doc), "--limits", str(limits), "--command", "signoff sim test"])
    return code, doc.read_text()


def block(text):
    return text[text.index(tables.BEGIN):text.index(tables.END)]


def table_lines(text, heading):
    lines = block(text).splitlines()
    start = next(index for index, one in enumerate(lines) if one.startswith(f"| {heading}"))
    found = []
    for one in lines[start + 2:]:
        if not one.startswith("|"):
            break
        found.append([cell.strip() for cell in one.strip("|").split("|")])
    return lines[start], found


def settle_rows(text):
    heading, rows = table_lines(text, "Corner | Extra delay")
    names = [cell.strip() for cell in heading.strip("|").split("|")]
    return [dict(zip(names, row)) for row in rows]


# LEAST AND GREATEST
@pytest.mark.parametrize("peaks, valleys", [((1.201, 1.205), (0.893, 0.907)), ((1.205, 1.201), (0.907, 0.893)),
                                            ((1.203, 1.205, 1.201), (0.9, 0.907, 0.893))])
def test_range_runs_from_least_to_greatest(tmp_path, peaks, valleys):
    code, text = run(tmp_path, settle(peaks=peaks, valleys=valleys))
    assert code == 0
    row = settle_rows(text)[0]
    assert row["Peak (V)"] == "1.201 to 1.205, met"
    assert row["Valley (V)"] == "0.893 to 0.907, met"


def test_single_value_and_formats(tmp_path):
    code, text = run(tmp_path, settle(peaks=(1.2034,), supply=21.06, frequency=10.48, startup=1.699))
    assert code == 0
    row = settle_rows(text)[0]
    assert (row["Corner"], row["Extra delay (ns)"]) == ("tt", "0")
    assert row["Peak (V)"] == "1.203, met"
    assert (row["Supply (uA)"], row["Frequency (MHz)"], row["Start-up (us)"]) == ("21.1, met", "10.5, met", "1.70, met")


# LIMITS
@pytest.mark.parametrize("peak, verdict, missed", [(1.2101, "missed", "peak"), (1.2099, "met", "none"),
                                                   (1.1899, "missed", "peak"), (1.1901, "met", "none")])
def test_peak_just_past_and_just_inside(tmp_path, peak, verdict, missed):
    code, text = run(tmp_path, settle(peaks=(1.2, peak)))
    assert code == 0
    row = settle_rows(text)[0]
    assert row["Peak (V)"].endswith(verdict)
    assert row["Rows missed"] == missed


def test_stretch_row_is_marked_but_not_listed_as_missed(tmp_path):
    code, text = run(tmp_path, settle(frequency=13.8, supply=45.1))
    assert code == 0
    row = settle_rows(text)[0]
    assert row["Frequency (MHz)"] == "13.8, missed"
    assert row["Rows missed"] == "supply_current"


def test_rows_missed_in_limits_order(tmp_path):
    code, text = run(tmp_path, settle(peaks=(1.22,), valleys=(0.88,), supply=46))
    assert code == 0
    assert settle_rows(text)[0]["Rows missed"] == "peak, valley, supply_current"


# PLACES
def test_corner_and_delay_order(tmp_path):
    lines = []
    for where in ("ff_hot extra_ns=0.0", "lab_corner extra_ns=0.0", "tt extra_ns=2.0", "tt extra_ns=10.0", "tt extra_ns=0.0", "ss_cold extra_ns=0.0"):
        lines += settle(where=where)
    code, text = run(tmp_path, lines)
    assert code == 0
    assert [(row["Corner"], row["Extra delay (ns)"]) for row in settle_rows(text)] == [
        ("tt", "0"), ("tt", "2"), ("tt", "10"), ("ss_cold", "0"), ("ff_hot", "0"), ("lab_corner", "0")]


def test_delayed_rows_share_the_peak_column(tmp_path):
    lines = settle()
    lines += [line("peak_delayed", "tt extra_ns=1.0", value) for value in (1.2, 1.215)]
    lines += [line("valley_delayed", "tt extra_ns=1.0", value) for value in (0.89, 0.9)]
    code, text = run(tmp_path, lines)
    assert code == 0
    heading, _ = table_lines(text, "Corner | Extra delay")
    assert heading.count("Peak") == 1 and "delayed" not in heading
    rows = settle_rows(text)
    assert rows[1]["Peak (V)"] == "1.200 to 1.215, missed"
    assert rows[1]["Valley (V)"] == "0.890 to 0.900, met"
    assert rows[1]["Supply (uA)"] == "not measured"
    assert rows[1]["Rows missed"] == "peak_delayed"


def test_row_missing_at_some_places_is_not_measured(tmp_path):
    lines = settle() + [one for one in settle(where="ss_cold extra_ns=0.0") if not one.startswith("frequency")]
    code, text = run(tmp_path, lines)
    assert code == 0
    assert [row["Frequency (MHz)"] for row in settle_rows(text)] == ["10.5, met", "not measured"]


def test_row_absent_everywhere_has_no_column(tmp_path):
    code, text = run(tmp_path, [one for one in settle() if not one.startswith("startup")])
    assert code == 0
    heading, _ = table_lines(text, "Corner | Extra delay")
    assert "Start-up" not in heading
    assert "startup" in block(text).split("no value in the csv:")[1].splitlines()[0]


def test_step_rows_have_their_columns(tmp_path):
    code, text = run(tmp_path, settle() + [line("charge_step", "tt extra_ns=0.0", 0.18), line("step", "tt extra_ns=0.0", 61.3)])
    assert code == 0
    row = settle_rows(text)[0]
    assert (row["Charge step (mV)"], row["Reconnection step (mV)"]) == ("0.18, met", "61.3, missed")
    assert row["Rows missed"] == "step"


def test_row_without_column_is_named(tmp_path):
    code, text = run(tmp_path, settle() + [line("step_mv", "tt extra_ns=0.0", 6.0)])
    assert code == 0
    assert "Rows with values that no table shows: step_mv." in text
    assert settle_rows(text)[0]["Rows missed"] == "step_mv"


def test_conventional_table(tmp_path):
    lines = [line("delay_sensitivity", "ss_cold", 60.14), line("delay_mechanism", "ss_cold", 0.9081),
             line("delay_sensitivity", "tt", 39.95), line("delay_mechanism", "tt", 0.984)]
    code, text = run(tmp_path, lines)
    assert code == 0
    heading, rows = table_lines(text, "Corner | growth_mv")
    assert rows == [["tt", "40.0, missed", "0.984, met"], ["ss_cold", "60.1, met", "0.908, met"]]


def test_area_sentence(tmp_path):
    code, text = run(tmp_path, settle() + [line("area", "the bounding box of ramp", 8123.4)])
    assert code == 0
    assert "Area (the bounding box of ramp): 8123 um2, met, max 10000 (stretch)." in text


def test_netlist_kind_is_named(tmp_path):
    code, text = run(tmp_path, [one.replace("schematic", "layout") for one in settle()])
    assert code == 0
    assert "`signoff sim test` on the extracted layout" in text


# MISMATCH
def hand_binomial(least, samples, share):
    total = 0.0
    for count in range(least, samples + 1):
        ways = 1.0
        for step in range(count):
            ways = ways * (samples - step) / (step + 1)
        total += ways * share ** count * (1 - share) ** (samples - count)
    return total


@pytest.mark.parametrize("share, expected", [(0.9, 0.629), (0.975, 0.997)])
def test_binomial_against_hand_sum(share, expected):
    found = tables.binomial_at_least(36, 40, share)
    assert found == pytest.approx(hand_binomial(36, 40, share), rel=1e-12)
    assert round(found, 3) == expected


def test_yield_from_mean(tmp_path):
    code, text = run(tmp_path, settle() + [line("mismatch_yield", "tt extra_ns=0.0, mean of 40 samples", 0.875)])
    assert code == 0
    _, rows = table_lines(text, "Corner | Extra delay (ns) | In window")
    assert rows == [["tt", "0", "35 of 40", "0.875, missed", "36 of 40", f"{hand_binomial(36, 40, 0.875):.3f}"]]
    assert settle_rows(text)[0]["Rows missed"] == "mismatch_yield"


def test_yield_from_samples(tmp_path):
    lines = [line("mismatch_yield", f"tt extra_ns=0.0 sample {seed}", 0 if seed in (3, 7) else 1) for seed in range(1, 41)]
    code, text = run(tmp_path, lines)
    assert code == 0
    _, rows = table_lines(text, "Corner | Extra delay (ns) | In window")
    assert rows[0][2:5] == ["38 of 40", "0.950, met", "36 of 40"]


@pytest.mark.parametrize("lines", [
    [line("mismatch_yield", "tt extra_ns=0.0, mean of 40 samples", 0.9125)],
    [line("mismatch_yield", "tt extra_ns=0.0", 0.9)],
    [line("mismatch_yield", "tt extra_ns=0.0 sample 1", 0.5), line("mismatch_yield", "tt extra_ns=0.0 sample 2", 1)],
    [line("mismatch_yield", "tt extra_ns=0.0 sample 1", 1), line("mismatch_yield", "tt extra_ns=0.0 sample 1", 1)],
])
def test_unreadable_yield_fails(tmp_path, lines):
    assert run(tmp_path, lines)[0] == 1


# FAILURES
def fails_with_one_line(capsys, code, words):
    printed = capsys.readouterr().out.strip().splitlines()
    assert code == 1
    assert len(printed) == 1 and words in printed[0]


def test_missing_csv_fails(tmp_path, capsys):
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + tables.BEGIN + tables.END + TAIL)
    code = tables.main([str(tmp_path / "absent.csv"), "--doc", str(doc), "--limits", str(LIMITS), "--command", "x"])
    fails_with_one_line(capsys, code, "absent.csv")
    assert doc.read_text() == HEAD + tables.BEGIN + tables.END + TAIL


@pytest.mark.parametrize("text, words", [
    ("", "not a values table"),
    (HEADER + "\n", "holds no values"),
    ("row;where;value;unit;netlist\npeak;tt;1.2;V;schematic\n", "not a values table"),
    ("row,place,value,unit,netlist\npeak,tt,1.2,V,schematic\n", "not a values table"),
    (HEADER + "\npeak,tt extra_ns=0.0,1.2O,V,schematic\n", "unreadable value"),
    (HEADER + "\npeak,tt extra_ns=0.0,nan,V,schematic\n", "not finite"),
    (HEADER + "\npeak,tt extra_ns=0.0,1.2,V\n", "header's columns"),
    (HEADER + "\npeak,tt extra_ns=0.0,1.2,V,schematic,spare\n", "header's columns"),
    (HEADER + "\npeak,tt extra_ns=0.0,1.2,V,schematic\npeak,tt extra_ns=0.0,1.2,V,layout\n", "several netlists"),
    (HEADER + "\npeak,tt extra_ns=0.0,1.2,V,configured\n", "unknown netlist"),
    (HEADER + "\npeak_mv,tt extra_ns=0.0,1.2,mV,schematic\n", "not in the limits file"),
    (HEADER + "\npeak,tt extra_ns=0.0,1200,mV,schematic\n", "limits file gives"),
    (HEADER + "\npeak,tt extra_ns,1.2,V,schematic\n", "unreadable place"),
    (HEADER + "\npeak,,1.2,V,schematic\n", "unreadable place"),
    (HEADER + '\npeak,"tt extra_ns=0.0, worst of all",1.2,V,schematic\n', "unreadable place"),
    (HEADER + "\npeak,tt extra_ns=0.0 extra_ns=1.0,1.2,V,schematic\n", "given twice"),
])
def test_bad_csv_fails(tmp_path, capsys, text, words):
    values = tmp_path / "values.csv"
    values.write_text(text)
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + tables.BEGIN + tables.END + TAIL)
    code = tables.main([str(values), "--doc", str(doc), "--limits", str(LIMITS), "--command", "x"])
    fails_with_one_line(capsys, code, words)
    assert doc.read_text() == HEAD + tables.BEGIN + tables.END + TAIL


def test_csv_that_is_not_text_fails(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_bytes(b"row,where,value,unit,netlist\n\xff\xfe,tt,1,V,schematic\n")
    doc = tmp_path / "doc.md"
    doc.write_text(tables.BEGIN + tables.END)
    fails_with_one_line(capsys, tables.main([str(values), "--doc", str(doc), "--limits", str(LIMITS), "--command", "x"]), "not text")


@pytest.mark.parametrize("limits, words", [("absent.toml", "absent.toml"), ("garbled.toml", "not a TOML file"),
                                           ("nameless.toml", "has no name"), ("wordy.toml", "not numbers")])
def test_bad_limits_fail(tmp_path, capsys, limits, words):
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = 'peak'\n")
    (tmp_path / "nameless.toml").write_text("[[spec]]\nmin = 1\n")
    (tmp_path / "wordy.toml").write_text("[[spec]]\nname = 'peak'\nmax = '1.21'\nunit = 'V'\n")
    code, _ = run(tmp_path, settle(), limits=tmp_path / limits)
    fails_with_one_line(capsys, code, words)


@pytest.mark.parametrize("document", [
    "# Ramp\n\nNo markers here.\n",
    HEAD + tables.BEGIN + "\n" + TAIL,
    HEAD + tables.END + "\n" + tables.BEGIN + TAIL,
    HEAD + (tables.BEGIN + tables.END) * 2 + TAIL,
])
def test_doc_without_one_marker_pair_fails_unchanged(tmp_path, capsys, document):
    code, text = run(tmp_path, settle(), document=document)
    fails_with_one_line(capsys, code, "markers")
    assert text == document


def test_missing_doc_fails(tmp_path, capsys):
    values = write(tmp_path, [HEADER] + settle())
    code = tables.main([str(values), "--doc", str(tmp_path / "absent.md"), "--limits", str(LIMITS), "--command", "x"])
    fails_with_one_line(capsys, code, "absent.md")


# SPLICE
def test_splice_keeps_text_outside_the_markers(tmp_path):
    code, text = run(tmp_path, settle())
    assert code == 0
    assert text.startswith(HEAD + tables.BEGIN)
    assert text.endswith(tables.END + TAIL)
    assert "\nold\n" not in text
    code, again = run(tmp_path, settle(), document=text)
    assert (code, again) == (0, text)


# COLUMNS AGAINST THE PROJECT'S LIMITS
def test_every_column_row_is_in_the_ramp_limits_or_its_own_rows():
    names = set()
    for name in ("ramp.limits.toml", "ramp.toml"):
        with open(pathlib.Path(__file__).parents[1] / "signoff" / name, "rb") as stream:
            names |= {entry["name"] for entry in tomllib.load(stream).get("spec", [])}
    wanted = {row for columns in (tables.SETTLE, tables.CONVENTIONAL, tables.SIZES) for _, rows, _ in columns for row in rows}
    assert wanted | {tables.YIELD} <= names


# OWN ROWS
OWN = '[[spec]]\nname = "preset"\ncell = "ramp"\nfigure = "settle.preset_error_mv"\nmax = 1\nunit = "mV"\n'


def test_own_rows_join_the_limits(tmp_path):
    own = tmp_path / "own.toml"
    own.write_text(OWN)
    values = write(tmp_path, [HEADER] + settle() + [line("preset", "tt extra_ns=0.0", 1.01)])
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + tables.BEGIN + "\nold\n" + tables.END + TAIL)
    code = tables.main([str(values), "--doc", str(doc), "--limits", str(LIMITS), "--own", str(own), "--command", "signoff sim test"])
    assert code == 0
    assert "preset" in settle_rows(doc.read_text())[0]["Rows missed"]


def test_own_rows_without_the_option_or_named_twice_fail(tmp_path, capsys):
    values = write(tmp_path, [HEADER] + settle() + [line("preset", "tt extra_ns=0.0", 0.5)])
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + tables.BEGIN + "\nold\n" + tables.END + TAIL)
    assert tables.main([str(values), "--doc", str(doc), "--limits", str(LIMITS), "--command", "c"]) == 1
    own = tmp_path / "own.toml"
    own.write_text(OWN.replace("preset", "peak"))
    assert tables.main([str(values), "--doc", str(doc), "--limits", str(LIMITS), "--own", str(own), "--command", "c"]) == 1
    assert "is in" in capsys.readouterr().out
