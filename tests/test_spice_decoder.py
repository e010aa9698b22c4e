import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PORTS = (".SUBCKT test_decoder vdd vss rst_n test_en test_sel1 test_sel0 dac_code4 dac_code3 "
         "dac_code2 dac_code1 dac_code0 ch_on3 ch_on2 ch_on1 ch_on0 ch_off3 ch_off2 ch_off1 "
         "ch_off0 code4 code3 code2 code1 code0 code_b4 code_b3 code_b2 code_b1 code_b0")


def yosys(script, *args):
    return subprocess.run(["yosys", "-q", "-c", str(ROOT / "scripts" / script), "--"] + [str(a) for a in args],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("synth") / "test_decoder.v"
    result = yosys("synth_decoder.tcl", path, ROOT / "rtl" / "test_decoder.sv")
    assert result.returncode == 0, result.stderr
    return path.read_text()


def kit_pins(cell):
    spice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for line in spice.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{cell} not in the kit")


def convert(tmp_path, text):
    source = tmp_path / "in.v"
    source.write_text(text)
    out = tmp_path / "out.sp"
    return yosys("spice_decoder.tcl", out, source), out


def test_decoder_subcircuit(tmp_path, netlist):
    result, out = convert(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    lines = [line for line in out.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == PORTS
    assert lines[-1] == ".ENDS test_decoder"
    cells = lines[1:-1]
    assert len(cells) == len(re.findall(r"^\s*sg13g2_\w+ ", netlist, re.M))
    for line in cells:
        words = line.split()
        assert words[0].startswith("X") and words[-1].startswith("sg13g2_")
        assert words[-3:-1] == ["vdd", "vss"]


def test_pin_order_follows_kit(tmp_path, netlist):
    # The inverter on test_sel0 has pins Y A VDD VSS in the kit, output first.
    assert kit_pins("sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    result, out = convert(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    inverters = [line.split() for line in out.read_text().splitlines() if line.endswith(" sg13g2_inv_1")]
    assert [1 for words in inverters if words[2] == "test_sel0" and words[1].startswith("net")]
    assert [1 for words in inverters if words[1:3] == ["code_b3", "code3"]]


def test_unknown_cell_fails(tmp_path, netlist):
    text = netlist.replace("sg13g2_inv_1 ", "sg13g2_nokit_1 ", 1)
    assert text != netlist
    result, out = convert(tmp_path, text)
    assert result.returncode != 0
    assert not out.exists()


def test_open_pin_fails(tmp_path, netlist):
    text, count = re.subn(r"\.A\(test_sel\[0\]\),?", "", netlist, count=1)
    assert count == 1
    result, out = convert(tmp_path, text)
    assert result.returncode != 0
    assert "open pin" in result.stderr + result.stdout
    assert not out.exists()
