"""The sizing script: every non-MIM size it derives from the tables equals what the cells carry.

Needs the tables in build/sizing/ (`make tables` from the project root). Without them the test
fails and says so; it never skips.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sizing" / "size_blocks.py"
TABLES = [
    "gmid_nfet.dat", "gmid_nfet_ss_cold.dat", "gmid_nfet_ff_hot.dat",
    "delay_n.dat", "delay_n_ss_cold.dat", "delay_pgen.dat", "delay_pgen_ss_cold.dat",
    "triode_nfet.dat",
    *(f"modelcheck/{c}.{end}" for c in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
      for end in ("log", "bsim4v5.out")),
]


_result: list[subprocess.CompletedProcess] = []


def run_script() -> subprocess.CompletedProcess:
    """Run the script once for the module; fail (inside the test) when the tables are missing."""
    missing = [t for t in TABLES if not (ROOT / "build" / "sizing" / t).is_file()]
    if missing:
        pytest.fail(f"sizing tables missing in build/sizing/ ({', '.join(missing)}): "
                    "run `make tables` from the project root first", pytrace=False)
    if not _result:
        _result.append(subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True,
                                      text=True, timeout=120))
    return _result[0]


def test_sizes_equal_the_netlists() -> None:
    run = run_script()
    assert run.returncode == 0, (
        f"size_blocks.py exited {run.returncode}\n--- stderr\n{run.stderr}\n--- stdout\n{run.stdout}")


def test_pulser_mirror_is_200_fingers() -> None:
    run = run_script()
    lines = [ln for ln in run.stdout.splitlines()
             if re.match(r"^pulser \S+ fingers 200 mirror\b", ln)]
    assert lines, f"no pulser line with 200 mirror fingers in:\n{run.stdout}\n{run.stderr}"


def test_every_line_has_the_five_fields() -> None:
    run = run_script()
    assert run.stdout.strip(), f"no output\n{run.stderr}"
    for ln in run.stdout.splitlines():
        assert len(ln.split(maxsplit=4)) == 5, f"not `cell device parameter value reason`: {ln!r}"
