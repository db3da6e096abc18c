"""What a negative test asserts: the check ran and failed on the fault it plants, not for want of
its tool. A check that could not run (a tool missing, crashed or out of time) has its `error` set
and no reasons, so it never satisfies `caught`; a house rule (test_house_negative_tests.py) runs
the negative tests with each tool taken off PATH and expects every one of them to fail."""
from __future__ import annotations

import re


def caught(r, *reasons: str) -> None:
    """r failed as its tool's verdict, with a reason matching one of the regular expressions
    (the rule, the mismatch, the node)."""
    assert not r.error, f"{r.check} did not run: {r.error}"
    assert not r.timed_out, f"{r.check} ran out of time: {r.timed_out}"
    assert not r.passed, f"{r.check} passed: {r.figure}"
    assert any(re.search(p, d) for p in reasons for d in r.details), \
        f"{r.check} failed, but for none of {reasons}: {r.details}"
