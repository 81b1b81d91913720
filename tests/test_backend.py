"""The back end through d_cosim (Verilator) with ideal sources: tests/cases/backend_smoke.sp.
Needs `make backend` (build/rtl/gf_backend_cosim.so); `make test` builds it first."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SO = os.path.join(ROOT, "build", "rtl", "gf_backend_cosim.so")


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    if not os.path.exists(SO):
        pytest.fail(f"{SO} is missing: run `make backend` first")
    wd = tmp_path_factory.mktemp("backend")
    with open(os.path.join(ROOT, "tests", "cases", "backend_smoke.sp")) as f:
        deck = f.read().replace("$ROOT", ROOT)
    (wd / "smoke.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=wd, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figs = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    return figs


def test_ready_after_24_edges(smoke):
    assert smoke["ready_clocks"] == "24"


def test_codes_and_bubbles(smoke):
    assert int(smoke["codes_ok"]) == 22
    assert int(smoke["codes_bad"]) == 0


def test_parked_in_pd(smoke):
    assert int(smoke["park_bad"]) == 0
