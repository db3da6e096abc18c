"""What splab130 aims at (targets.toml), read by the unmet list and by the reports that judge a
figure against it (pnr/pin_access.py, pnr/flow_report.py): a module of its own, so those reports
and the list that reads them do not import each other."""
from __future__ import annotations

import tomllib
from pathlib import Path

TARGETS = Path(__file__).with_name("targets.toml")


def targets(path: Path = TARGETS) -> dict:
    return tomllib.loads(path.read_text())
