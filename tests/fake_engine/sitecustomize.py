"""Test-only: on this folder's PYTHONPATH, with SPLAB130_FAKE set, every Python started (the
grader's worker processes among them) finds splab130.verify.runner.check_cell replaced by the
stand-in of tests/grade_fake_runner.py. The product has no switch for it."""
import os

if "SPLAB130_FAKE" in os.environ:
    try:
        import grade_fake_runner
        import splab130.verify.runner as _runner
    except ImportError:          # a Python without the project (a tool's own interpreter)
        pass
    else:
        grade_fake_runner.REAL_ENGINE = _runner.check_cell     # the "real" checks of a plan
        _runner.check_cell = grade_fake_runner.check_cell
