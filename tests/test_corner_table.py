import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """include = "limits.toml"
[[spec]]
name = "gain"
figure = "dda.gain_db"
min = 66.0
unit = "dB"
"""

LIMITS = """[[spec]]
name = "ratio"
figure = "ac.fo_ratio"
min = 7.36
max = 8.64
"""

VALUES = """row,where,value,unit,netlist
ratio,tt,7.8,,schematic
ratio,ss_cold,7.5,,schematic
ratio,ff_hot,8.2,,schematic
ratio,"ss_cold, 3sigma of 30 samples",6.9,,schematic
ratio,"ss_cold, 3sigma of 30 samples",8.9,,schematic
gain,ff_hot vdd=0.55,68.8,dB,extracted
gain,tt,76.3,dB,extracted
"""


def run(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(values)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "corner_table.py"), "config.toml",
                           "values.csv"], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_table_by_corner(tmp_path):
    result = run(tmp_path, VALUES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("| row | limit | tt | ss_cold | ff_hot | least | greatest |")
    ratio = next(line for line in lines if line.startswith("| ratio "))
    cells = [cell.strip() for cell in ratio.strip("|").split("|")]
    assert cells[1] == ">= 7.36, <= 8.64"
    assert cells[2] == "7.8"
    assert cells[3] == "7.5; 6.9..8.9 (3sigma of 30 samples)"
    assert cells[4] == "8.2"
    assert cells[5:8] == ["6.9", "8.9", "schematic"]
    gain = next(line for line in lines if line.startswith("| gain "))
    cells = [cell.strip() for cell in gain.strip("|").split("|")]
    assert cells[1] == ">= 66 dB"
    assert cells[2] == "76.3" and cells[4] == "68.8 (vdd=0.55)"
    assert cells[5:8] == ["68.8", "76.3", "extracted"]


def test_table_fails(tmp_path):
    for values in ("row,where,value,unit,netlist\n",
                   VALUES + "unknown,tt,1,,schematic\n",
                   VALUES + "ratio,nowhere,1,,schematic\n",
                   VALUES + "ratio,tt,seven,,schematic\n"):
        result = run(tmp_path, values)
        assert result.returncode != 0
        assert result.stdout == ""
