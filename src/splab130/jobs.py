"""How many jobs to run side by side by default: the cores this process may use (its CPU
affinity, so a run pinned with taskset or limited by a container counts what it really has)."""
from __future__ import annotations

import os


def cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this system
        return os.cpu_count() or 1
