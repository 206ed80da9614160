"""Which reltol a run takes when a deck's own options meet signoff's header line."""

import re
import subprocess

import pytest

HEADER = ".option seed=1 reltol=1e-4\n"
CIRCUIT = """v1 in 0 sin(0 1 10meg)
r1 in out 1k
d1 out 0 diode
c1 out 0 10p
.model diode d is=1e-14
"""


def points(folder, name, before="", after="", control="", header=True):
    """Accepted time points of a transient whose step only the truncation error limits."""
    (folder / "header.spice").write_text(HEADER)
    include = ".include header.spice\n" if header else ""
    deck = (f"* {name}\n{before}{include}{CIRCUIT}{after}.control\n{control}"
            "tran 1n 1u 0 100n\nlet points = length(time)\necho points = $&points\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^points = (\d+)", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return int(found[0])


@pytest.fixture
def reference(tmp_path):
    return {tol: points(tmp_path, f"alone_{tol}", after=f".option reltol={tol}\n", header=False) for tol in ("1e-4", "1e-3")}


def test_reltol_changes_the_fingerprint(reference):
    assert reference["1e-3"] < reference["1e-4"]


def test_deck_line_after_the_header_wins(tmp_path, reference):
    assert points(tmp_path, "after", after=".option reltol=1e-3\n") == reference["1e-3"]


def test_deck_line_before_the_header_loses(tmp_path, reference):
    assert points(tmp_path, "before", before=".option reltol=1e-3\n") == reference["1e-4"]


def test_control_option_wins_until_reset(tmp_path, reference):
    assert points(tmp_path, "control", control="option reltol=1e-3\n") == reference["1e-3"]
    assert points(tmp_path, "reset", control="option reltol=1e-3\nreset\n") == reference["1e-4"]
