import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import merge_parallel

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")


def merged(name):
    with open(os.path.join(CASES, name)) as handle:
        return merge_parallel.merge(handle.readlines())


def devices(lines):
    return {line.split()[0]: dict(field.split("=") for field in line.split()[6:])
            for line in lines if line.startswith("X")}


def test_fingers_sum_with_orientation():
    result = devices(merged("fingers.spice"))
    assert sorted(result) == ["X0", "X2"]
    first = result["X0"]
    assert float(first["w"]) == pytest.approx(2e-6)
    assert first["ng"] == "2"
    # X1 runs from B to A, so its source area joins the drain of X0.
    assert float(first["ad"]) == pytest.approx(1e-12 + 7e-12)
    assert float(first["as"]) == pytest.approx(3e-12 + 5e-12)
    assert float(first["pd"]) == pytest.approx(2e-6 + 8e-6)


def test_other_gate_stays_apart():
    result = devices(merged("fingers.spice"))
    assert float(result["X2"]["w"]) == pytest.approx(1e-6)
    assert result["X2"]["ng"] == "1"


def test_capacitors_kept():
    assert any(line.startswith("C0 A VSS 1f") for line in merged("fingers.spice"))


def test_garbled_width_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merged("garbled.spice")


def test_missing_ends_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([".subckt cell A VSS\n"])
