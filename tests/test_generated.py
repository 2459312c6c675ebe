import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_cdac_schematic_is_the_generator_output():
    typed = subprocess.run([sys.executable, str(ROOT / "xschem" / "cdac.py")], check=True,
                           capture_output=True, text=True).stdout
    assert typed == (ROOT / "xschem" / "cdac.sch").read_text()
