# ============================================================================
# test_link16.py  Link block netlist against its generator
# ============================================================================
import importlib.util
import re
from collections import Counter, defaultdict
from pathlib import Path

import pytest

ROOT      = Path(__file__).parent.parent
GENERATOR = ROOT / "block" / "link16.py"
NETLIST   = ROOT / "block" / "link16.v"

INSTANCE  = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", re.M)
PIN       = re.compile(r"\.(\w+)\(([^()]+)\)")


def generator():
    spec = importlib.util.spec_from_file_location("link16", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(text):
    """{instance: (master, {pin: net})} of a structural netlist."""
    found = {}
    for master, name, pins in INSTANCE.findall(text):
        if master == "module":
            continue
        found[name] = (master, dict(PIN.findall(pins)))
    return found


@pytest.fixture(scope="module")
def netlist():
    return instances(NETLIST.read_text())


# ============================================================================
# Committed file
# ============================================================================
def test_committed_equals_generator():
    assert NETLIST.read_text() == generator().netlist()


def test_generator_writes_file(tmp_path):
    out = tmp_path / "link16.v"
    assert generator().main(["--out", str(out)]) == 0
    assert out.read_text() == NETLIST.read_text()


# ============================================================================
# Lanes
# ============================================================================
def test_cell_counts(netlist):
    counts = Counter(master for master, _ in netlist.values())
    assert counts == {"cms_wtx_1": 17, "cms_otx_1": 17, "cms_rx_1": 17, "dly2_1": 1, "dlyp4_1": 1}


def lanes(netlist):
    """{line net: {master: (input net, output net)}} of every current-mode lane."""
    found = defaultdict(dict)
    for master, pins in netlist.values():
        if master in ("cms_wtx_1", "cms_otx_1"):
            assert master not in found[pins["Z"]]
            found[pins["Z"]][master] = (pins["A"], pins["Z"])
        elif master == "cms_rx_1":
            assert master not in found[pins["A"]]
            found[pins["A"]][master] = (pins["A"], pins["Y"])
    return found


def test_seventeen_lanes(netlist):
    found = lanes(netlist)
    assert len(found) == 17
    for line, cells in found.items():
        assert set(cells) == {"cms_wtx_1", "cms_otx_1", "cms_rx_1"}, line
        assert cells["cms_wtx_1"][0] == cells["cms_otx_1"][0], line


def test_data_lanes(netlist):
    ends = {cells["cms_wtx_1"][0]: cells["cms_rx_1"][1] for cells in lanes(netlist).values()}
    for bit in range(16):
        assert ends[f"d[{bit}]"] == f"q[{bit}]"


def test_strobe_lane(netlist):
    by_master = {master: pins for master, pins in netlist.values() if master in ("dly2_1", "dlyp4_1")}
    delay, skew = by_master["dly2_1"], by_master["dlyp4_1"]
    assert delay["A"] == "strobe"
    assert skew["A"] == delay["X"]
    assert (skew["S0"], skew["S1"]) == ("sel[0]", "sel[1]")
    ends = {cells["cms_wtx_1"][0]: cells["cms_rx_1"][1] for cells in lanes(netlist).values()}
    assert ends[skew["X"]] == "strobe_out"


def test_parser_reads_every_instance(netlist):
    text = NETLIST.read_text()
    declared = len(re.findall(r"^\s*(?:cms_\w+|dly\w+)\s", text, re.M))
    assert declared == len(netlist) == 53
