"""The kit's cells through the same flow scripts as ours (gcd): timing-driven global placement and
repair_timing with buffering run to the end, the logs hold no fallback, RSZ-0501 or crash, and
the block has timing at every corner. Its own worker: the run is as long as ours."""
from __future__ import annotations

import json

import pytest

from pnr_helpers import assert_timing_driven, log_faults
from splab130.pnr import flow

pytestmark = pytest.mark.xdist_group("flow_gcd_kit")


def test_gcd_on_the_kit_runs_the_resizer_without_fallback_or_crash(tmp_path):
    rc = flow.main(["--libs", "kit", "--work", str(tmp_path), "-j", "2", "--checks", "antenna"])
    row = json.loads((tmp_path / "kit" / "flow.json").read_text())
    assert rc == 0, row["results"]
    assert log_faults(tmp_path / "kit" / "logs") == []
    assert_timing_driven(tmp_path / "kit" / "logs")
    assert all(row["sta"][c]["fmax_mhz"] > 0 for c in flow.CORNERS)
