# ============================================================================
# test_control_meter.py  Device meters of the control blocks and the drivers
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
    assert control_meter.DRIVER_OUT.read_text() == control_meter.driver_meters(TOP)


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


@pytest.mark.parametrize("block, vector", sorted(control_meter.DRIVERS.items()))
def test_every_driver_pair_is_metered(block, vector):
    # Every 1.8 V MOSFET between the "Plate drivers" heading and the next
    # section, and no device outside it; one source a terminal pair, and
    # every source in the benches' list.
    instance, mapping = control_meter.instance_nets(TOP, block)
    found = control_meter.devices(block, instance, mapping, control_meter.DRIVER_SECTION)
    lines = (ROOT / "cells" / f"{block}.spice").read_text().splitlines()
    head = lines.index("* Plate drivers")
    end = next(i for i in range(head + 2, len(lines)) if lines[i].startswith("* ---"))
    listed = [line.split()[0] for line in lines[head:end]
              if re.search(r"\ssky130_fd_pr__[np]fet_01v8(_hvt|_lvt)?\s", line)]
    assert listed and [name for name, _ in found] == listed

    text = control_meter.DRIVER_OUT.read_text()
    sources = dict(re.findall(r"^B(\S+) \1 0 V = abs\((.*)\)$", text, re.M))
    joined = re.sub(r"\n\+", "", text)
    listing = re.search(r"^set driver_vectors = \((.*)\)$", joined, re.M).group(1).split()
    assert sorted(listing) == sorted(sources)
    for name, nodes in found:
        for pair in control_meter.pairs(nodes):
            pair_vector = control_meter.pair_name(vector, pair, instance)
            assert sources[pair_vector] == control_meter.difference(pair)[4:-1], (name, pair)


def cell_in(tmp_path, monkeypatch, block, body):
    """A cells/ folder holding one block of the given body line."""
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{block}.spice").write_text(f".subckt {block} A B\n{body}\n.ends\n")
    monkeypatch.setattr(control_meter, "ROOT", tmp_path)


def test_a_missing_driver_section_fails(tmp_path, monkeypatch):
    cell_in(tmp_path, monkeypatch, "glodub_stage2", "XM1 A B A B sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    with pytest.raises(SystemExit, match="0 sections headed 'Plate drivers'"):
        control_meter.devices("glodub_stage2", "xs2", {}, control_meter.DRIVER_SECTION)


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
    cell_in(tmp_path, monkeypatch, "glodub_powerdown", "XM1 A B sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    with pytest.raises(SystemExit, match="four terminals"):
        control_meter.devices("glodub_powerdown", "xpd", {})


def test_a_missing_instance_fails():
    with pytest.raises(SystemExit, match="0 instances"):
        control_meter.instance_nets(".subckt glodub VDD VSS\n.ends glodub\n", "glodub_powerdown")
