import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join("tests", "cases", "spice")
SCRIPT = os.path.join("rtl", "spice.py")


def generate(name, tmp_path):
    output = tmp_path / f"{name}.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, f"{name}.sv"),
                             "-o", str(output)], cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_known_module_in_kit_pin_order(tmp_path):
    result, output = generate("small", tmp_path)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(ROOT, CASES, "small.spice")) as handle:
        assert output.read_text() == handle.read()


@pytest.mark.parametrize("name, words", [
    ("unknown_cell", "unknown cell sky130_fd_sc_hd__nand2_9"),
    ("garbled", "cannot parse"),
    ("undeclared_net", "net a_c"),
    ("missing_pin", "pin RESET_B"),
])
def test_unmapped_input_fails_in_one_line(tmp_path, name, words):
    result, output = generate(name, tmp_path)
    assert result.returncode != 0
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not output.exists()

