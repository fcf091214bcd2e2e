"""Order check of the sequencer's LOCK and STOP, run in Icarus from the RTL."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_order_check(folder):
    image = folder / "order.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_order_tb", "-o", str(image),
                    str(ROOT / "rtl" / "sequencer_order_tb.sv"), str(ROOT / "rtl" / "sequencer.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


def test_order_check_passes(tmp_path):
    output = run_order_check(tmp_path)
    assert "ORDER CHECK PASS" in output
    assert "FAIL" not in output


def test_order_check_reads_the_lock_pattern(tmp_path):
    output = run_order_check(tmp_path)
    lines = [line for line in output.splitlines() if line.startswith("LOCK launches from the first edge")]
    assert len(lines) == 1
    assert "L.L.L.LLLLLLL" in lines[0]
    assert lines[0].endswith("READY on edge 12")


def test_order_check_catches_a_short_fine_part(tmp_path):
    source = (ROOT / "rtl" / "sequencer.sv").read_text()
    assert source.count("localparam int FINE_CYCLES = 7;") == 1
    changed = tmp_path / "sequencer.sv"
    changed.write_text(source.replace("localparam int FINE_CYCLES = 7;", "localparam int FINE_CYCLES = 6;"))
    image = tmp_path / "order.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_order_tb", "-o", str(image),
                    str(ROOT / "rtl" / "sequencer_order_tb.sv"), str(changed)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert "ORDER CHECK FAIL" in output
