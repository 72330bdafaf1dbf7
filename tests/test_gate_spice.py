import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "gate_spice.py"


def run(netlist, kit=CASES / "gate_kit.spice", top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), top, "--kit-spice", str(kit)],
                          capture_output=True, text=True)


def lines(result):
    assert result.returncode == 0, result.stderr
    return [line for line in result.stdout.splitlines() if not line.startswith("*")]


def test_pins_follow_kit_port_order():
    body = lines(run(CASES / "gate_netlist.json"))
    assert body[0] == ".subckt top a clk q dvdd vss"
    assert "xu0 state_1 a state_0 dvdd vss sg13g2_nand2_1" in body
    assert "xu1 tie_hi state_1 q clk dvdd vss sg13g2_dfrbpq_1" in body
    assert "xtie_hi tie_hi dvdd vss sg13g2_tiehi" in body
    assert "xtie_lo tie_lo dvdd vss sg13g2_tielo" not in body
    assert body[-1] == ".ends top"


def test_kit_order_change_moves_pins(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "gate_kit.spice").read_text().replace("Y A B VDD VSS", "A B Y VDD VSS"))
    body = lines(run(CASES / "gate_netlist.json", kit))
    assert "xu0 a state_0 state_1 dvdd vss sg13g2_nand2_1" in body


def edited(tmp_path, change):
    netlist = json.loads((CASES / "gate_netlist.json").read_text())
    change(netlist["modules"]["top"])
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(netlist))
    return path


def test_unknown_cell_fails(tmp_path):
    path = edited(tmp_path, lambda top: top["cells"]["$abc$1"].update(type="sg13g2_nand9_1"))
    assert run(path).returncode != 0


def test_open_pin_fails(tmp_path):
    path = edited(tmp_path, lambda top: top["cells"]["$abc$1"]["connections"].pop("B"))
    assert run(path).returncode != 0


def test_vector_port_fails(tmp_path):
    path = edited(tmp_path, lambda top: top["ports"]["a"].update(bits=[2, 5]))
    assert run(path).returncode != 0


def test_missing_and_garbled_input_fail(tmp_path):
    assert run(tmp_path / "absent.json").returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "gate_netlist.json").read_text()[:200])
    assert run(garbled).returncode != 0
    assert run(CASES / "gate_netlist.json", top="other").returncode != 0


def test_built_sequencer_uses_kit_cells_whole():
    # make sequencer comes first, and a missing netlist fails here
    built = (ROOT / "build" / "seq" / "eggdoc_sequencer.spice").read_text().splitlines()
    assert built[1] == ".subckt eggdoc_sequencer clk pd cancel_en cancel_fast dvdd vss"
    gates = [line.split() for line in built if line.startswith("xu")]
    assert any(words[-1] == "sg13g2_lgcp_1" for words in gates)
    assert sum(words[-1].startswith("sg13g2_dfrbp") for words in gates) == 11
