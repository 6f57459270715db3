# ============================================================================
# test_control_meter.py  Device meters of the power-down block and comparator
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import control_meter  # noqa: E402

TOP = control_meter.TOP.read_text()


def terms(text, vector):
    """The abs() terms of one meter source, continuation lines joined."""
    joined = re.sub(r"\n\+ ", "", text)
    line = next(line for line in joined.splitlines() if line.startswith(f"B{vector} "))
    return re.findall(r"abs\(([^()]*(?:\([^()]*\)[^()]*)*)\)", line)


def test_committed_file_is_the_generators_output():
    assert control_meter.OUT.read_text() == control_meter.meters(TOP)


@pytest.mark.parametrize("block, vector", sorted(control_meter.BLOCKS.items()))
def test_every_device_pair_is_metered(block, vector):
    instance, mapping = control_meter.instance_nets(TOP, block)
    found = control_meter.devices(block, instance, mapping)
    text = (ROOT / "cells" / f"{block}.spice").read_text()
    listed = [line.split()[0] for line in text.splitlines()
              if re.search(r"\ssky130_fd_pr__[np]fet_01v8(_hvt|_lvt)?\s", line)]
    assert [name for name, _ in found] == listed

    metered = set(terms(control_meter.OUT.read_text(), vector))
    for name, nodes in found:
        for first, second in control_meter.pairs(nodes):
            assert control_meter.difference((first, second))[4:-1] in metered, (name, first, second)


def test_ports_reach_the_bench_nets():
    _, mapping = control_meter.instance_nets(TOP, "glodub_powerdown")
    assert mapping["VDD"] == "vdd"
    assert mapping["VSS"] == "0"
    assert mapping["VOUT"] == "vout"
    assert mapping["VPUMP"] == "xdut.vpump"


def test_rail_pairs_are_left_out_and_order_does_not_matter():
    assert control_meter.pairs(["vdd", "0", "vdd", "0"]) == []
    assert control_meter.pairs(["a", "b", "b", "a"]) == [("a", "b")]
    assert control_meter.pairs(["b", "a", "0", "0"]) == [("a", "b"), ("0", "b"), ("0", "a")]
    assert control_meter.difference(("0", "x")) == "abs(v(x))"
    assert control_meter.difference(("a", "b")) == "abs(v(a)-v(b))"


def test_largest_holds_every_term_once():
    expression = control_meter.largest([f"t{index}" for index in range(7)])
    assert sorted(re.findall(r"t\d", expression)) == [f"t{index}" for index in range(7)]
    assert expression.count("max(") == 6


def test_a_device_without_four_terminals_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "glodub_powerdown.spice").write_text(
        ".subckt glodub_powerdown A B\nXM1 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    monkeypatch.setattr(control_meter, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="four terminals"):
        control_meter.devices("glodub_powerdown", "xpd", {})


def test_a_missing_instance_fails():
    with pytest.raises(SystemExit, match="0 instances"):
        control_meter.instance_nets(".subckt glodub VDD VSS\n.ends glodub\n", "glodub_powerdown")
