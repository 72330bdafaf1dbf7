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


LIBERTY = """library (kit) {
  cell (sg13g2_nand2_1) {
    pin (A) { direction : input; capacitance : 0.0025; rise_capacitance : 0.0026; }
    pin (B) { direction : input; capacitance : 0.0030; }
    pin (Y) { direction : output; max_capacitance : 0.3; timing () { capacitance : 9; } }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) { direction : input; capacitance : 0.0040; }
    pin (D) { direction : input; capacitance : 0.0020; }
    pin (RESET_B) { direction : input; capacitance : 0.0010; }
    pin (Q) { direction : output; }
  }
}
"""

KIT = """.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740n l=130n
XN1 n1 B VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 RESET_B D Q CLK VDD VSS
XN15 Q net1 VSS VSS sg13_lv_nmos w=740n l=130n ad=1p
XP15 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130n ad=2p
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""


def logic(tmp_path, netlist=None, kit=KIT):
    (tmp_path / "kit.spice").write_text(kit)
    (tmp_path / "kit.lib").write_text(LIBERTY)
    source = json.loads((netlist or CASES / "gate_netlist.json").read_text())
    directions = {"sg13g2_nand2_1": {"A": "input", "B": "input", "Y": "output"},
                  "sg13g2_dfrbpq_1": {"CLK": "input", "D": "input", "Q": "output", "RESET_B": "input"}}
    for cell in source["modules"]["top"]["cells"].values():
        cell.setdefault("port_directions", directions[cell["type"]])
    path = tmp_path / "netlist.json"
    path.write_text(json.dumps(source))
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "top", "--kit-spice", str(tmp_path / "kit.spice"),
                           "--liberty", str(tmp_path / "kit.lib"), "--logic", "$ROOT/build/top.vvp"],
                          capture_output=True, text=True)


def test_logic_view_loads_inputs_and_drives_outputs(tmp_path):
    body = lines(logic(tmp_path))
    assert body[0] == ".subckt top_logic a clk q dvdd vss"
    assert "xload_a a vss cparasitic c=2.5f" in body
    assert "xload_clk clk vss cparasitic c=4f" in body
    assert 'sim_args=["$ROOT/build/top.vvp"]' in " ".join(body)
    assert "agates [a_logic clk_logic] [q_logic] gates" in body
    assert "bgate_q q_gate vss v=v(dvdd,vss)*(1-v(q_level))" in body
    assert "xn_q q q_gate vss vss sg13_lv_nmos w=740n l=130n ad=1p" in body
    assert "xp_q q q_gate dvdd dvdd sg13_lv_pmos w=1.12u l=130n ad=2p" in body


def test_logic_view_needs_an_inverter_at_each_output(tmp_path):
    def swap(top):
        top["cells"]["$abc$1"]["connections"]["Y"] = [4]
        top["cells"]["$auto$2"]["connections"]["Q"] = [7]
    result = logic(tmp_path, edited(tmp_path, swap))
    assert result.returncode != 0
    assert "not driven by an inverter" in result.stderr


def test_logic_view_fails_without_directions_or_pin_capacitance(tmp_path):
    path = edited(tmp_path, lambda top: top["cells"]["$abc$1"].update(port_directions={"B": "input", "Y": "output"}))
    assert logic(tmp_path, path).returncode != 0
    assert logic(tmp_path).returncode == 0
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "kit.lib").write_text(LIBERTY.replace("capacitance : 0.0040;", ""))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "netlist.json"), "top", "--kit-spice",
                             str(tmp_path / "kit.spice"), "--liberty", str(broken / "kit.lib"), "--logic", "x.vvp"],
                            capture_output=True, text=True)
    assert result.returncode != 0
