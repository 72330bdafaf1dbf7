import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sequencer.py"
sys.path.insert(0, str(SCRIPT.parent))

import sequencer  # noqa: E402

LOG = """model output 158.800 mV before cancel_en, 0.003 mV at 6 us, 0.000 mV settled
FAIL 2.0 ns: pd at power-up: cancel_en = 0, cancel_fast = 0, expected 0, 1
failures = 12
sequencer_tb.sv:327: $finish called at 4137326000 (1ps)
"""

LIBRARY = """module sg13g2_inv_1 (Y, A);
endmodule

module sg13g2_lgcp_1 (GCLK, CLK, GATE);
	output GCLK;
endmodule

module sg13g2_lgcp_1_other (GCLK, CLK, GATE);
endmodule
"""


def test_count_is_read():
    assert sequencer.figure(LOG, "failures") == 12
    assert sequencer.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    LOG.replace("failures = 12", ""),
    LOG.replace("failures = 12", "failures = twelve"),
    LOG.replace("failures = 12", "failures = -12"),
    LOG.replace("failures = 12", "failures = 12 3"),
    LOG.replace("failures = 12", "failures: 12"),
    LOG + "failures = 0\n",
    LOG.replace("model output", "FATAL: sequencer_tb.sv:330: sequencer_tb did not finish\nmodel output"),
])
def test_bad_log_fails(text):
    with pytest.raises(sequencer.BenchError):
        sequencer.figure(text, "failures")


def test_cell_is_cut_from_library(tmp_path):
    library = tmp_path / "cells.v"
    library.write_text(LIBRARY)
    out = tmp_path / "cell.v"
    sequencer.extract_cell(library, out)
    assert out.read_text() == "module sg13g2_lgcp_1 (GCLK, CLK, GATE);\n\toutput GCLK;\nendmodule\n"


def fake_tools(tmp_path, output, returncode=0):
    """A kit with the two model files, and Icarus stand-ins that print the given output."""
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models.mkdir(parents=True)
    (models / "sg13g2_stdcell.v").write_text(LIBRARY)
    (models / "sg13g2_udp.v").write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {returncode}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "kit"), SIGNOFF_DIR=str(tmp_path / "run"),
                       PATH=f"{tools}:{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                          env=environment)


def test_script_passes_counts_through(tmp_path):
    result = fake_tools(tmp_path, "failures = 3\nunknown_outputs = 2")
    assert result.returncode == 0
    assert result.stdout == "failures = 6\nunknown_outputs = 2\n"


@pytest.mark.parametrize("output, returncode", [
    ("failures = 3\nunknown_outputs = 2", 1),
    ("", 0),
    ("failures = x\nunknown_outputs = 0", 0),
])
def test_script_fails_on_bad_run(tmp_path, output, returncode):
    assert fake_tools(tmp_path, output, returncode).returncode != 0


def test_script_fails_without_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                            env=environment)
    assert result.returncode != 0
    assert "missing" in result.stderr
