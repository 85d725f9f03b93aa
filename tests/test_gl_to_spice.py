"""Gate-level Verilog to SPICE on small netlists"""

import subprocess
import sys

CASES = "tests/cases"


def convert(tmp_path, netlist):
    output = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, "scripts/gl_to_spice.py", "--cells", f"{CASES}/cells_inverter.spice",
                           "-o", str(output), f"{CASES}/{netlist}"], capture_output=True, text=True)
    return done, output


def test_two_inverters_keep_pin_order(tmp_path):
    done, output = convert(tmp_path, "gl_buffer.v")
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in output.read_text().split("\n") if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "phase_seq", "vdd", "vss", "a", "y"]
    cells = {line[0]: line[1:] for line in lines if line[0].startswith("x")}
    assert sorted(cells.values()) == sorted([["a", "vss", "vss", "vdd", "vdd", "mid", "sky130_fd_sc_hd__inv_1"],
                                             ["mid", "vss", "vss", "vdd", "vdd", "y", "sky130_fd_sc_hd__inv_1"]])
    assert lines[-1] == [".ends", "phase_seq"] or lines[-1] == [".ends"]


def test_unknown_cell_fails(tmp_path):
    done, output = convert(tmp_path, "gl_unknown_cell.v")
    assert done.returncode != 0
    assert "nokit" in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    done, output = convert(tmp_path, "absent.v")
    assert done.returncode != 0
    assert not output.exists()
