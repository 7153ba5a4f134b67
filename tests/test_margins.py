import pytest

from clampedramp.ramp import margins
from clampedramp.ramp.tables import InputError, Limit

CEILING = Limit(None, 45.0, False, "uA")
WINDOW = Limit(0.89, 0.91, False, "V")
CONFIG = """include = "signoff/limits.toml"

[[fault]]
name = "tail"
patch = "tail.patch"
fails = "spec:supply_current"

[[fault]]
name = "short"
patch = "short.patch"
fails = "lvs"
"""
LIMITS = """[[spec]]
name = "supply_current"
figure = "settle.supply_ua"
max = 45
unit = "uA"
"""


def project(tmp_path, posts):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ramp.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    for place, text in posts.items():
        path = tmp_path / "run" / "faults" / "tail" / "run" / "spec" / "settle" / place / "post.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return ["--config", str(tmp_path / "signoff" / "ramp.toml"), "--run", str(tmp_path / "run")]


# LIMITS
@pytest.mark.parametrize("value, past", [(45.01, 0.01), (44.99, -0.01)])
def test_a_value_just_past_or_just_inside_a_ceiling(value, past):
    assert margins.Margin("tail", "supply_current", "tt", value, CEILING).past == pytest.approx(past)


@pytest.mark.parametrize("values", [(44.0, 46.0), (46.0, 44.0)])
def test_the_worst_under_a_ceiling_is_the_greatest_in_either_order(values):
    assert margins.worst(values, CEILING) == 46.0


@pytest.mark.parametrize("values", [(0.885, 0.912), (0.912, 0.885)])
def test_the_worst_in_a_window_is_the_farthest_past_either_bar_in_either_order(values):
    assert margins.worst(values, WINDOW) == 0.885
    assert margins.Margin("open", "valley", "tt", 0.885, WINDOW).past == pytest.approx(0.005)


# WHOLE COMMAND
def test_each_place_of_a_spec_fault_gets_its_margin_and_other_faults_are_left_out(tmp_path, capsys):
    options = project(tmp_path, {"tt_extra_ns_0": "supply_ua = 45.9\n", "ss_cold_extra_ns_0": "supply_ua = 37.8\n"})
    assert margins.main(options) == 0
    out = capsys.readouterr().out
    assert "| tail | supply_current | tt_extra_ns_0 | 45.9 uA | max 45 | +0.9 uA | yes |" in out
    assert "| tail | supply_current | ss_cold_extra_ns_0 | 37.8 uA | max 45 | -7.2 uA | no |" in out
    assert "short" not in out


@pytest.mark.parametrize("posts", [{}, {"tt_extra_ns_0": "supply_ua = 45.9\nmeasure failed: EN never rises\n"},
                                   {"tt_extra_ns_0": "peak_v = 1.2\n"}, {"tt_extra_ns_0": "supply_ua = lots\n"}])
def test_a_missing_garbled_or_empty_run_fails(tmp_path, capsys, posts):
    assert margins.main(project(tmp_path, posts)) == 2
    assert "margins failed:" in capsys.readouterr().out


def test_a_configuration_without_a_spec_fault_fails(tmp_path, capsys):
    options = project(tmp_path, {"tt_extra_ns_0": "supply_ua = 45.9\n"})
    (tmp_path / "signoff" / "ramp.toml").write_text(CONFIG.split("[[fault]]")[0])
    assert margins.main(options) == 2
    with pytest.raises(InputError, match="no \\[\\[fault\\]\\]"):
        margins.read_config(tmp_path / "signoff" / "ramp.toml")
