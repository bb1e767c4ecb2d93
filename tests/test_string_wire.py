import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import string_wire


def netlist(join_ohm, units=40, garble=False):
    nets = ["sense"] + [f"chain{k}" for k in range(1, units)] + ["vss"]
    lines = [".subckt gr_bias VREF TAPL VB NBIAS PBIAS VDD VSS"]
    for k in range(1, units + 1):
        lines.append(f"X{k} {nets[k - 1]}__t{k}b {nets[k]}__t{k}a VSS rppd l=7.47u w=2u")
    for k in range(1, units):
        lines.append(f"Rj{k} {nets[k]}__t{k}a {nets[k]}__t{k + 1}b {join_ohm(k)}")
    lines += [
        "X100 SENSE__feed PBIAS VDD VDD sg13_lv_pmos w=20u l=1u",
        "X101 RIGHT SENSE__gate TAIL TAIL sg13_lv_pmos w=5u l=2u",
        "Rs1 SENSE__feed SENSE__plate 10",
        "Rs2 SENSE__plate sense__t1b 2",
        "Rs3 SENSE__plate SENSE__gate 7",
        f"Rv1 vss__t{units}a VSS {'3x' if garble else '3'}",
        "Rv2 VSS VSS__ring 50",
        "X200 TAPL__h source__h VSS rppd l=7.47u w=2u",
        "X201 VB__a replica_gate__a VSS rppd l=7.47u w=2u",
        "X202 VB__b replica_gate__b VSS rppd l=7.47u w=2u",
        "X203 VB__d replica_gate__g source__s source__s sg13_lv_pmos w=10u l=2u",
        "X204 replica_gate__k CASCODE DRAIN VSS sg13_lv_nmos w=8u l=4u",
        "Rt1 TAPL TAPL__h 4",
        "Rt2 source__h source__s 1.5",
        "Rb1 VB VB__a 2",
        "Rb2 VB VB__b 2",
        "Rg1 replica_gate__a replica_gate__p 1",
        "Rg2 replica_gate__b replica_gate__p 1",
        "Rg3 replica_gate__p replica_gate__g 5",
        "Rg4 replica_gate__p replica_gate__k 20",
        ".ends gr_bias",
    ]
    return lines


def figures(tmp_path, lines):
    path = tmp_path / "gr_bias.spice"
    path.write_text("\n".join(lines) + "\n")
    parts = string_wire.read(str(path))
    return string_wire.string_wire(*parts), string_wire.replica_wire(*parts)


def test_string_known_answer(tmp_path):
    string, _ = figures(tmp_path, netlist(lambda k: 1.0 + 0.01 * k))
    assert sum(string["joins"]) == pytest.approx(sum(1.0 + 0.01 * k for k in range(1, 40)))
    assert string["feed_ohm"] == pytest.approx(12.0)
    assert string["tap_ohm"] == pytest.approx(2.0)
    assert string["vss_ohm"] == pytest.approx(3.0)
    assert string["series_ohm"] == pytest.approx(sum(string["joins"]) + 5.0)


@pytest.mark.parametrize("join_ohm", [lambda k: 1.0 + 0.01 * k, lambda k: 1.4 - 0.01 * k])
def test_joins_in_both_orders(tmp_path, join_ohm):
    string, _ = figures(tmp_path, netlist(join_ohm))
    assert min(string["joins"]) == pytest.approx(min(join_ohm(k) for k in range(1, 40)))
    assert max(string["joins"]) == pytest.approx(max(join_ohm(k) for k in range(1, 40)))


def test_replica_known_answer(tmp_path):
    _, replica = figures(tmp_path, netlist(lambda k: 1.0))
    assert replica["tapl_ohm"] == pytest.approx(4.0)
    assert replica["source_ohm"] == pytest.approx(1.5)
    assert replica["vb_ohm"] == pytest.approx(1.0)
    assert replica["sink_ohm"] == pytest.approx(20.5)
    assert replica["gate_tap_ohm"] == pytest.approx(0.5)


def test_short_string_fails(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path, netlist(lambda k: 1.0, units=39))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path, netlist(lambda k: 1.0, garble=True))
