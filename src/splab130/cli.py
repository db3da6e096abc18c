"""`python -m splab130 COMMAND ...`: one front door; each command lives in its concern's package.

Bad input ends in one clear line and exit code 2, never a traceback.
"""
from __future__ import annotations

import importlib
import sys

from .errors import InputError, ToolError

# command -> (module, help). Each module has main(argv) -> int.
COMMANDS = {
    "rules": ("splab130.rules.report", "write reports/yield_rules.md from the tech file and the rule-criteria document"),
    "cells": ("splab130.cells.build", "build every cell of both generator paths into build/ and write build/manifest.json"),
    "check": ("splab130.verify.cli", "run every check on one cell GDS"),
    "grade": ("splab130.grade.cli", "grade a student's submission for one lab"),
    "grade-class": ("splab130.grade.classrun", "grade every student folder of a class for one lab: reports and a gradebook"),
    "starter": ("splab130.grade.starter", "build the starter of one lab into build/"),
    "views": ("splab130.characterize.views", "write LEF, Liberty and Verilog views"),
    "datasheet": ("splab130.characterize.datasheet", "write reports/datasheet.md beside sky130_fd_sc_hd"),
    "block": ("splab130.pnr.block", "place and route a block of every cell with OpenROAD, then DRC and LVS it"),
    "pin-access": ("splab130.pnr.pin_access", "write reports/pin_access.md: the router's access points per pin and met1 share, beside the kit"),
    "flow": ("splab130.pnr.flow", "synthesize, place, route and sign off a design (default gcd) on our cells or the kit's"),
    "unmet": ("splab130.unmet", "write reports/unmet.md: the figures not yet met, from the measured ones"),
    "bench": ("splab130.bench", "time each step: checks, grading, CI stages"),
}


def usage() -> str:
    rows = "\n".join(f"  {k:10} {h}" for k, (_, h) in COMMANDS.items())
    return f"usage: python -m splab130 COMMAND [args]\n{rows}"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(usage(), file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    try:
        return int(module.main(argv[1:]) or 0)
    except (InputError, ToolError) as e:
        print(f"splab130 {argv[0]}: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
