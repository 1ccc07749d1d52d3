import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def merged_case():
    devices, capacitors = fingers.parse(CASES / "fingers_two_fingers.spice")
    return fingers.merge(devices), capacitors


def test_swapped_fingers_become_two_copies():
    (merged, others, dropped), _ = merged_case()
    assert dropped == 1
    assert others == []
    assert len(merged) == 2
    pair = merged[0]
    # the finger whose nodes sort first sets the orientation: drain mid, source out
    assert pair["nodes"] == ["mid", "in", "out", "vssa"]
    assert pair["m"] == 2
    # out collects ad of X0 and as of X1, mid the other two, shared over two copies
    assert pair["as"] == pytest.approx((0.3e-12 + 0.3e-12) / 2)
    assert pair["ad"] == pytest.approx((0.4e-12 + 0.5e-12) / 2)
    assert pair["ps"] == pytest.approx((2.6e-6 + 2.6e-6) / 2)
    assert pair["pd"] == pytest.approx((2.8e-6 + 3.2e-6) / 2)


def test_written_netlist_does_not_depend_on_magic_order(tmp_path):
    devices, capacitors = fingers.parse(CASES / "fingers_two_fingers.spice")
    capacitors = capacitors + [("in", "vssa", 1e-15), ("mid", "out", 2e-15)]
    texts = []
    for order in (1, -1):
        merged, others, _ = fingers.merge(devices[::order])
        target = tmp_path / f"order{order}.spice"
        ports = ["in", "out", "mid", "vssa"]
        fingers.write(target, "two", ports, merged, others, capacitors[::order])
        texts.append(target.read_text())
    assert texts[0] == texts[1]


def test_other_gate_is_not_merged():
    (merged, _, _), _ = merged_case()
    assert merged[1]["nodes"] == ["out", "out2", "mid", "vssa"]
    assert merged[1]["m"] == 1


def test_floating_net_folds_into_its_neighbours():
    kept, floating = fingers.drop_floating([("in", "float", 1e-15), ("out", "float", 3e-15), ("out", "vssa", 2e-15)],
                                           [], ["in", "out", "vssa"])
    assert floating == ["float"]
    values = {tuple(sorted((a, b))): v for a, b, v in kept}
    assert values[("in", "out")] == pytest.approx(0.75e-15)
    assert values[("out", "vssa")] == pytest.approx(2e-15)


def test_missing_port_fails(tmp_path):
    (merged, others, _), capacitors = merged_case()
    with pytest.raises(SystemExit):
        fingers.write(tmp_path / "x.spice", "blk", ["out", "in", "absent"], merged, others, capacitors)


def test_written_netlist_keeps_ports_and_devices(tmp_path):
    (merged, others, _), capacitors = merged_case()
    count, wiring, floating = fingers.write(tmp_path / "x.spice", "blk", ["out", "in", "vssa"], merged, others, capacitors)
    text = (tmp_path / "x.spice").read_text()
    assert ".subckt blk out in vssa" in text
    assert count == 2 and floating == 1
    assert wiring == pytest.approx(2e-15 + 0.5e-15)
    assert "m=2" in text


def test_garbled_line_fails():
    with pytest.raises(SystemExit):
        fingers.parse(CASES / "fingers_garbled.spice")


def test_bad_number_fails():
    with pytest.raises(ValueError):
        fingers.number("2uu")
