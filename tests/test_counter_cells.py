import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import counter_cells  # noqa: E402
from counter_cells import CellError, netlist, parse  # noqa: E402

ROUTED = (CASES / "counter_routed.v").read_text()
KIT = """.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
.ends
"""
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / \
    "spice" / "sg13g2_stdcell.spice"


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_pins_in_the_kits_order():
    text, count, used = netlist(ROUTED, KIT, "kit.spice", "routed.v")
    found = instances(text)
    assert count == 6 and used == {"sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"}
    assert found["x_07_"] == ["n_gate_sync_0", "tm", "divclk", "vddd", "vss", "sg13g2_nand2_1"]
    assert found["xclkbuf_0_tclk"] == ["n_clknet_0_tclk", "tclk", "vddd", "vss", "sg13g2_buf_1"]
    assert found["xoutput4"][:2] == ["tvalid", "n_gate_sync_0_2"]


def test_ports_in_the_blocks_order_and_supplies_last():
    text, _, _ = netlist(ROUTED, KIT, "kit.spice", "routed.v")
    assert ".subckt huitone_count_cells tclk tm divclk tdo tvalid vddd vss" in text
    assert ".include kit.spice" in text


def test_escaped_and_plain_names_stay_apart():
    found = instances(netlist(ROUTED, KIT, "kit.spice", "routed.v")[0])
    assert found["x_08_"][:2] == ["n_gate_sync_0_2", "n_gate_sync_0"]
    assert found["xlfsr_0___DFF_"][:2] == ["tdo", "n_clknet_0_tclk"]


def test_open_output_gets_its_own_node():
    found = instances(netlist(ROUTED, KIT, "kit.spice", "routed.v")[0])
    assert found["xclkload0"][0] == "open_1"


def test_open_input_fails():
    with pytest.raises(CellError, match="input B"):
        netlist(ROUTED.replace(".B(divclk)", ".B()"), KIT, "kit.spice", "routed.v")


@pytest.mark.parametrize("change, message", [
    (("sg13g2_nand2_1 _07_", "sg13g2_nand9_1 _07_"), "not in the kit"),
    ((".A(tm)", ".Z(tm)"), "has no pin Z"),
    ((".A(tm),", ".A(tm), .A(tm),"), "connected twice"),
    (("input tm;", "input [1:0] tm;"), "bus declaration"),
    ((" output tvalid;", " output tvalid;\n assign tvalid = tm;"), "unparsed statement"),
    ((".X(tvalid));", ".X(tvalid))"), "without a semicolon"),
    (("endmodule", ""), "one module"),
    (("    tvalid);", "    tvalid, extra);"), "without a direction"),
])
def test_garbled_netlist_fails(change, message):
    text = ROUTED.replace(*change)
    assert text != ROUTED
    with pytest.raises(CellError, match=message):
        netlist(text, KIT, "kit.spice", "routed.v")


def test_other_ports_fail():
    text = ROUTED.replace("tvalid", "valid")
    with pytest.raises(CellError, match="ports"):
        netlist(text, KIT, "kit.spice", "routed.v")


def test_kit_without_subcircuits_fails():
    with pytest.raises(CellError, match="no .subckt"):
        netlist(ROUTED, "* empty\n", "kit.spice", "routed.v")


def test_missing_file_fails(tmp_path):
    assert counter_cells.main([str(tmp_path / "none.v"), str(tmp_path / "kit.spice"), str(tmp_path / "out.sp")]) == 1


def test_written_netlist_simulates_its_logic(tmp_path):
    """The typed-out cells on the kit's models: tdo is not tclk, tvalid is not (tm and divclk)."""
    for tool, path in (("ngspice", shutil.which("ngspice")), ("kit cells", KIT_CELLS if KIT_CELLS.is_file() else None)):
        if path is None:
            pytest.fail(f"{tool} is not installed, so the netlist can't be simulated")
    (tmp_path / "routed.v").write_text(ROUTED)
    output = tmp_path / "cells.sp"
    assert counter_cells.main([str(tmp_path / "routed.v"), str(KIT_CELLS), str(output)]) == 0
    models = KIT_CELLS.parents[3] / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    shutil.copy(KIT_CELLS.parents[3] / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    levels = []
    for tclk, tm, divclk in ((1.2, 1.2, 1.2), (0, 0, 1.2)):
        deck = tmp_path / "logic.sp"
        deck.write_text(f"""counter cells
.lib {models} mos_tt
.include {output}
vddd vddd 0 1.2
vtclk tclk 0 {tclk}
vtm tm 0 {tm}
vdivclk divclk 0 {divclk}
xcells tclk tm divclk tdo tvalid vddd 0 huitone_count_cells
.control
op
echo levels $&v(tdo) $&v(tvalid)
.endc
.end
""")
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
        lines = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("levels")]
        assert run.returncode == 0 and len(lines) == 1, run.stdout + run.stderr
        levels.append([float(value) for value in lines[0]])
    assert levels[0][0] < 0.1 and levels[0][1] < 0.1
    assert levels[1][0] > 1.1 and levels[1][1] > 1.1
