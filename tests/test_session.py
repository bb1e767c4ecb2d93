import os
import re

import pytest

from gemrail.session import LOGIC, SpiceError, batch_failures, check_logic, place_logic, run_batch

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VDD = 1.2


def logic_deck(cosim):
    """A deck of the logic alone: clock, reset, a low comparator and the d_cosim lines of COSIM."""
    lines = [
        "gemrail logic load check",
        f".param vdd={VDD}",
        "vclk clk 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)",
        "vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})",
        "vcmp cmp 0 0",
    ]
    lines += [f"vtin{bit} tin{bit} 0 0" for bit in range(5)]
    lines += [cosim, ".control", "set num_threads=1", "tran 5n 1.5u",
              "let dac8_high = vecmax(v(l_dac8))", "print dac8_high", ".endc", ".end", ""]
    return "\n".join(lines)


def cosim_lines():
    """The model and instance lines of the logic in the whole-circuit frame."""
    text = open(os.path.join(ROOT, "benches", "cosim.inc")).read()
    return text.split("* Kit buffers")[0]


def run_ngspice(folder, text):
    deck = os.path.join(folder, "logic.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    output, status = run_batch(deck, folder, os.path.join(folder, "logic.log"))
    assert status == 0, output
    return output


# LOGIC LOADS FROM A PATH WITH CAPITALS
def test_logic_loads_in_folder_with_capitals(tmp_path):
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    text = place_logic(cosim_lines(), ROOT, str(folder))
    assert (folder / LOGIC).is_file()
    output = run_ngspice(str(folder), logic_deck(text))
    assert batch_failures(output) == []
    high = re.search(r"dac8_high\s*=\s*([-+0-9.eE]+)", output)
    assert high, output
    assert float(high.group(1)) > VDD / 2


# A LOGIC THAT FAILS TO LOAD STOPS THE BENCH
def test_unloaded_logic_stops_with_its_name(tmp_path):
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    missing = str(folder / "Logic" / LOGIC)
    text = cosim_lines().replace("$ROOT/build/rtl/gr_sar.vvp", missing)
    with pytest.raises(SpiceError, match=LOGIC):
        run_ngspice(str(folder), logic_deck(text))


def test_missing_logic_build_names_the_file(tmp_path):
    with pytest.raises(SpiceError, match=re.escape(os.path.join(str(tmp_path), "build", "rtl", LOGIC))):
        place_logic(cosim_lines(), str(tmp_path), str(tmp_path))


def test_load_warning_raises():
    with pytest.raises(SpiceError, match="did not load"):
        check_logic("Note: /tmp/caps/logic/gr_sar.vvp: Unable to open input file.\n")
    with pytest.raises(SpiceError, match="did not load"):
        check_logic("Warning: mismatched XSPICE/co-simulator input counts: 8/0\n")
    check_logic("Circuit: gemrail logic load check\n")
