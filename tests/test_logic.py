import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cells_to_spice  # noqa: E402

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def test_sequencer_bench_passes(tmp_path):
    result = subprocess.run(["bash", os.path.join(ROOT, "scripts", "logic_bench.sh")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, check=True)
    assert re.search(r"^failures = 0$", result.stdout, re.M)
    assert re.search(r"^reset_unknowns = 0$", result.stdout, re.M)


def test_cells_keep_the_kit_pin_order():
    verilog = """module top(a, y, clk);
  input a; input clk; output y;
  wire n1;
  sg13g2_inv_1 _1_ ( .A(a), .Y(n1) );
  sg13g2_dfrbpq_1 _2_ ( .CLK(clk), .D(n1), .Q(y), .RESET_B(1'h1) );
endmodule
"""
    text = cells_to_spice.convert(verilog, KIT, "top")
    assert ".subckt top a y clk vdd vss" in text
    assert "x_1_ n1 a vdd vss sg13g2_inv_1" in text
    assert "x_2_ y clk n1 vdd vdd vss sg13g2_dfrbpq_1" in text


def test_unknown_cell_or_open_pin_fails():
    verilog = "module top(a);\n  input a;\n  sg13g2_nand9_1 _1_ ( .A(a) );\nendmodule\n"
    with pytest.raises(SystemExit, match="not in the kit"):
        cells_to_spice.convert(verilog, KIT, "top")
    verilog = "module top(a);\n  input a;\n  sg13g2_inv_1 _1_ ( .A(a) );\nendmodule\n"
    with pytest.raises(SystemExit, match="open"):
        cells_to_spice.convert(verilog, KIT, "top")


def settle_count(path, pattern):
    with open(os.path.join(ROOT, path)) as handle:
        found = re.findall(pattern, handle.read(), re.M)
    assert len(found) == 1, f"{path}: {len(found)} settling counts"
    return int(found[0])


def test_bench_timeline_follows_the_settling_count():
    rtl = settle_count("rtl/sequencer.sv", r"parameter int SETTLE_CYCLES\s*=\s*(\d+)")
    bench = settle_count("benches/timeline.inc", r"^\.param settle_clocks=(\d+)$")
    assert bench == rtl
