"""The datasheet's rows table from a sign-off table."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB bandwidth | at least 282, at most 318 | 315.9 | MHz | ff | 290.81 | 315.9 | met on the schematic |
| Calibrated bandwidth, model against transistors | at most 3 |  | % |  |  |  | not measured |
"""


def run(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts/rows.py"), str(tmp_path / "table.md"), str(tmp_path / "rows.rst")],
                          capture_output=True, text=True)


def test_each_row_becomes_a_list_table_row_with_empty_cells_kept(tmp_path):
    assert run(tmp_path, TABLE).returncode == 0
    text = (tmp_path / "rows.rst").read_text()
    assert text.count("   * - ") == 3
    assert "     - 315.9\n" in text
    assert "   * - Calibrated bandwidth, model against transistors\n     - at most 3\n     -  \n" in text


def test_a_file_without_a_table_fails(tmp_path):
    done = run(tmp_path, "SIGNOFF OPEN\n")
    assert done.returncode != 0 and "no markdown table" in done.stderr


def test_a_ragged_table_fails(tmp_path):
    done = run(tmp_path, TABLE + "| one | two |\n")
    assert done.returncode != 0 and "another width" in done.stderr
