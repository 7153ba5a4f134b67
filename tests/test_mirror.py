import pytest

from clampedramp.checks.rings import check_rings
from clampedramp.mirror import arrangement, mirror


def centroid(order, device):
    places = [k for k, unit in enumerate(order) if unit == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("ratios", [(1, 1), (1, 3), (3, 1), (1, 30), (1, 1, 3), (2, 5)])
def test_arrangement_is_symmetric_and_keeps_the_ratio(ratios):
    order, counts = arrangement(ratios)
    assert order == order[::-1]
    assert [order.count(k) for k in range(len(ratios))] == counts
    scale = counts[0] / ratios[0]
    assert all(count == scale * ratio for count, ratio in zip(counts, ratios))
    middle = (len(order) - 1) / 2
    for device in range(len(ratios)):
        assert centroid(order, device) == pytest.approx(middle)


def test_single_odd_count_is_not_doubled():
    order, counts = arrangement((1, 30))
    assert counts == [1, 30] and order[15] == 0


@pytest.mark.parametrize("ratios, message", [
    ((1,), "at least one output"),
    ((1, 0), "at least 1"),
    ((1, 2.0), "whole numbers"),
    ((1, 128), "128"),
])
def test_bad_ratios_raise(ratios, message):
    with pytest.raises(ValueError, match=message):
        mirror("bad", ratios=ratios)


def test_netlist_counts_fingers_per_device():
    _, netlist = mirror("m", ratios=(1, 3))
    text = netlist.render()
    assert text.splitlines()[0] == ".subckt m REF OUT1 S B"
    assert text.count(" REF REF S B ") == 4
    assert text.count(" OUT1 REF S B ") == 12
    assert text.count(" B B S B ") == 2


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_mirror_is_ringed(device, tmp_path):
    canvas, _ = mirror("m", device=device, w=0.42, l=0.15, ratios=(1, 1, 3))
    path = tmp_path / "m.gds"
    canvas.write(path)
    assert check_rings(path, "m") == []
