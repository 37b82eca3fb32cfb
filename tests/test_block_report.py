# ============================================================================
# test_block_report.py  Block size, cells and line lengths from the database
# ============================================================================
import copy
import json
from pathlib import Path

import pytest

from odrac import blockreport
from odrac.blockreport import ReportError

CASES = Path(__file__).parent / "cases" / "block"


@pytest.fixture
def data():
    return json.loads((CASES / "small.json").read_text())


# ============================================================================
# Hand-worked case
# ============================================================================
def test_summary_by_hand(data):
    block = blockreport.summary(data)
    assert block["die"] == (100.0, 50.0)
    assert block["core"] == (90.0, 40.0)
    assert block["core_area"] == pytest.approx(3600.0)
    # 2 x 3.84 x 3.36 + 4 x 0.96 x 3.36 = 38.7072 um2 without fill_1
    assert block["utilisation"] == pytest.approx(38.7072 / 3600)
    assert block["filled"] == pytest.approx((38.7072 + 10 * 0.48 * 3.36) / 3600)
    assert block["cells"]["cms_rx_1"] == {"count": 2, "area": pytest.approx(25.8048)}


def test_line_by_hand(data):
    [line] = blockreport.lines(data)
    assert line["net"] == "line_0"
    assert line["length"] == pytest.approx(80.5)
    # the strong driver's pin ends at 4.0 um, nearer than the weak one's at 2.0
    assert line["gap"] == pytest.approx(81.0 - 4.0)
    assert line["layers"] == ["Metal2", "Metal3"]
    assert line["vias"] == 4


def test_tables_print_every_line(data):
    text = blockreport.tables(data)
    assert "line_0" in text and "80.50" in text and "77.00" in text


# ============================================================================
# Routed length against the pin gap
# ============================================================================
@pytest.mark.parametrize("metal3, fails", [(75000, False), (74999, True)])
def test_length_at_the_pin_gap(data, metal3, fails):
    data["lines"][0]["lengths"]["Metal3"] = metal3
    if fails:
        with pytest.raises(ReportError, match="shorter than"):
            blockreport.lines(data)
    else:
        assert blockreport.lines(data)[0]["length"] == pytest.approx(77.0)


@pytest.mark.parametrize("weak, strong", [(0, 1), (1, 0)])
def test_nearer_driver_sets_the_gap_in_both_orders(data, weak, strong):
    # A wire that enters the nearer driver's pin and leaves it again is
    # shorter than the far driver's gap, as in a routed block.
    pins = data["lines"][0]["pins"]
    pins[weak]["master"], pins[strong]["master"] = "cms_wtx_1", "cms_otx_1"
    data["lines"][0]["lengths"] = {"Metal2": 1000, "Metal3": 77000}
    line = blockreport.lines(data)[0]
    assert line["gap"] == pytest.approx(77.0)
    assert line["length"] == pytest.approx(78.0)


def test_weak_driver_alone_sets_the_gap(data):
    del data["lines"][0]["pins"][1]
    assert blockreport.lines(data)[0]["gap"] == pytest.approx(79.0)


@pytest.mark.parametrize("first, second, gap", [
    ([0, 0, 10, 10], [30, 0, 40, 10], 20),
    ([30, 0, 40, 10], [0, 0, 10, 10], 20),
    ([0, 0, 10, 10], [20, 25, 30, 35], 25),
    ([20, 25, 30, 35], [0, 0, 10, 10], 25),
    ([0, 0, 10, 10], [5, 5, 15, 15], 0),
])
def test_pin_gap_in_both_orders(first, second, gap):
    assert blockreport._gap(first, second) == gap


def test_receiver_end_moved_away_fails(data):
    data["lines"][0]["pins"][2]["box"] = [181000, 1000, 182000, 4000]
    with pytest.raises(ReportError, match="shorter than"):
        blockreport.lines(data)


# ============================================================================
# Missing and garbled input
# ============================================================================
@pytest.mark.parametrize("key", ["dbu", "die", "core", "masters"])
def test_missing_block_field_fails(data, key):
    del data[key]
    with pytest.raises(ReportError, match=key):
        blockreport.summary(data)


def test_missing_lines_fail(data):
    del data["lines"]
    with pytest.raises(ReportError, match="lines"):
        blockreport.lines(data)


def test_no_line_fails(data):
    data["lines"] = []
    with pytest.raises(ReportError, match="no net"):
        blockreport.lines(data)


@pytest.mark.parametrize("change, message", [
    (lambda line: line["pins"].pop(2), "no cms_rx_1/A"),
    (lambda line: line["pins"].pop(0), "no cms_wtx_1/Z"),
    (lambda line: line["pins"].append(copy.deepcopy(line["pins"][0])), "more than one"),
    (lambda line: line["lengths"].update({"Metal9": 10}), "unknown layer"),
    (lambda line: line["lengths"].update({"Metal2": "2000"}), "not a whole number"),
    (lambda line: line.update({"lengths": {}}), "not routed"),
    (lambda line: line["pins"][0].update({"box": [1000, 1000, 1000, 4000]}), "empty"),
    (lambda line: line["pins"][0].update({"box": [1000, 1000, 2000]}), "four whole numbers"),
    (lambda line: line.pop("vias"), "vias"),
])
def test_garbled_line_fails(data, change, message):
    change(data["lines"][0])
    with pytest.raises(ReportError, match=message):
        blockreport.lines(data)


@pytest.mark.parametrize("change, message", [
    (lambda masters: masters["fill_1"].update({"count": 0}), "above zero"),
    (lambda masters: masters["tap_1"].update({"width": 9.6}), "whole number"),
    (lambda masters: masters["fill_1"].update({"count": 100000}), "more than the core"),
    (lambda masters: masters.clear(), "no cell"),
])
def test_garbled_cells_fail(data, change, message):
    change(data["masters"])
    with pytest.raises(ReportError, match=message):
        blockreport.summary(data)


def test_garbled_json_fails(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text((CASES / "small.json").read_text()[:200])
    with pytest.raises(ReportError, match="report.json"):
        blockreport.main(["blockreport", str(path)])


def test_missing_json_fails(tmp_path):
    with pytest.raises(OSError):
        blockreport.main(["blockreport", str(tmp_path / "none.json")])
