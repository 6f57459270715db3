# ============================================================================
# test_branch_top.py  The metered top level that eqsave simulates
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import branch_top  # noqa: E402


def top_body(text):
    """Lines of the glodub subcircuit, comments and blank lines dropped."""
    lines = text.splitlines()
    start, end = branch_top.top_span(lines)
    return [line.split("$")[0].split() for line in lines[start:end + 1]
            if line.strip() and not line.startswith("*")]


def test_committed_file_is_the_generators_output():
    committed = branch_top.OUT.read_text()
    assert committed == branch_top.branch_top(branch_top.TOP.read_text())


def test_meters_change_nothing_but_the_supply_pins():
    product = top_body(branch_top.TOP.read_text())
    metered = top_body(branch_top.OUT.read_text())
    sources = [fields for fields in metered if fields[0].upper().startswith("VX")]
    rest = [fields for fields in metered if not fields[0].upper().startswith("VX")]
    assert len(rest) == len(product)
    inner = {}
    for fields in sources:
        name, outer, node, value = fields
        assert value == "0" and outer in branch_top.SUPPLIES
        inner[node] = outer
    for mine, theirs in zip(rest, product):
        assert [inner.get(net, net) for net in mine] == theirs
    # every block pin on a supply is metered: ctrl, phase, comparator and
    # powerdown on VDD, and each stage on VDD and VPUMP
    assert len(sources) == 10


def test_a_block_with_a_port_too_few_is_refused():
    text = branch_top.TOP.read_text().replace(" VPUMP VDD VSS  glodub_stage2", " VDD VSS  glodub_stage2")
    try:
        branch_top.branch_top(text)
    except SystemExit as stop:
        assert "ports" in str(stop)
    else:
        raise AssertionError("a short instance line was accepted")
