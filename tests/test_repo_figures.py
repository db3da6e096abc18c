"""House rule: a figure the documents state is the figure its run wrote, and names that run.

The README's CI paragraph states what `make ci-time` wrote to reports/ci.json (total, tests,
failures, cores, commit, date, the longest stages) and nothing else but the budget and the gcd
routing time it cites from their own files; reports/bench.md names the command, commit and date of
its run; lab 5's comparison table and lab 9's areas are the datasheet's; every commit a document
cites is one of the repository's.
"""
from __future__ import annotations

import json
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from splab130.characterize import datasheet

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
COMMIT = re.compile(r"\b(?=[0-9a-f]*[a-f])(?=[0-9a-f]*[0-9])[0-9a-f]{7,40}\b")
DATE = re.compile(r"\b\d{4}-\d{2}-\d{2}\b")


def ci_paragraph() -> str:
    section = README.split("## What CI checks", 1)[1]
    return section.split("\n| stage", 1)[0]


def is_commit(sha: str) -> bool:
    return subprocess.run(["git", "cat-file", "-e", f"{sha}^{{commit}}"], cwd=ROOT,
                          capture_output=True).returncode == 0


def numbers(text: str) -> list[str]:
    """The figures of a text, its commits and dates taken out first."""
    return re.findall(r"(?<![\w.])\d[\d,]*(?:\.\d+)?", DATE.sub(" ", COMMIT.sub(" ", text)))


def test_readme_ci_figures_are_ci_json():
    ci = json.loads((ROOT / "reports" / "ci.json").read_text())
    text = " ".join(ci_paragraph().split())
    # what the paragraph must carry, as .ci/measure wrote it
    must = ["`make ci-time`", f"commit {ci['commit']}", ci["date"], f"{ci['wall_s'] / 60:.1f} min",
            f"on {ci['cores']} cores", f"{ci['tests']} tests", f"{ci['failed']} failed"]
    assert not [m for m in must if m not in text], [m for m in must if m not in text]
    stated = {stage: float(m.group(1)) for stage in ci["stages_s"]
              if (m := re.search(rf"{re.escape(stage)} (\d+(?:\.\d+)?) s\b", text))}
    assert stated, "the CI paragraph states no stage's time"
    assert stated == {k: ci["stages_s"][k] for k in stated}, stated
    # every other figure it states comes from the file it names
    ci_t = tomllib.loads((ROOT / "src" / "splab130" / "unmet" / "targets.toml").read_text())["ci"]
    gcd = json.loads((ROOT / "reports" / "routing.json").read_text())["gcd"]["ours"]["route"]
    known = {f"{ci['wall_s'] / 60:.1f}", str(ci["cores"]), str(ci["tests"]), str(ci["failed"]),
             *(str(s) for s in ci["stages_s"].values()), str(ci_t["minutes_max"]), str(ci_t["cores"]),
             f"{gcd['wall_s']:.1f}", str(gcd["cpu_s"])}
    unknown = [n for n in numbers(text) if n not in known]
    assert not unknown, f"figures in the README's CI paragraph that no measured file holds: {unknown}"
    assert f"{ci_t['minutes_max']}-minute budget" in text
    assert f"{gcd['wall_s']:.1f} s wall and {gcd['cpu_s']} CPU-s" in text


def test_bench_names_its_run():
    head = (ROOT / "reports" / "bench.md").read_text().split("\n## ", 1)[0]
    line = next((ln for ln in head.split("\n\n") if "`make bench`" in ln), "")
    assert line, "reports/bench.md names no command"
    assert COMMIT.search(line) and DATE.search(line), f"reports/bench.md names no commit or date: {line!r}"


DOCS = [ROOT / "README.md", ROOT / "reports" / "bench.md", *sorted((ROOT / "docs").glob("*.md")),
        *sorted((ROOT / "labs").glob("*.md")), *sorted((ROOT / "labs").glob("*/README.md"))]


@pytest.mark.parametrize("doc", DOCS, ids=lambda p: str(p.relative_to(ROOT)))
def test_cited_commits_exist(doc):
    cited = set(COMMIT.findall(doc.read_text()))
    missing = sorted(c for c in cited if not is_commit(c))
    assert not missing, f"{doc.name} cites commits the repository does not have: {missing}"


def sheet() -> dict[str, dict[str, str]]:
    return datasheet.parse((ROOT / "reports" / "datasheet.md").read_text())


def ours_kit(text: str) -> tuple[str, str]:
    a, _, b = text.partition(" / ")
    return a.strip(), b.strip("* ")


def test_lab5_table_is_the_datasheet():
    ds = sheet()
    lab = (ROOT / "labs" / "lab5" / "README.md").read_text()
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.strip().strip("|").split("|")[1:]]
            for ln in lab.splitlines() if ln.startswith("| ") and "splab130__gdi_mux2_1" not in ln}
    g, m = ds["splab130__gdi_mux2_1"], ds["splab130__mux2_1"]
    for row, key in (("delay tt / ss (ps)", "delay"), ("energy per transition tt / ss (fJ)", "energy")):
        unit = "ps" if key == "delay" else "fJ"
        tt_g, tt_k = ours_kit(g[f"{key} tt {unit}"])
        ss_g, ss_k = ours_kit(g[f"{key} ss {unit}"])
        tt_m, ss_m = ours_kit(m[f"{key} tt {unit}"])[0], ours_kit(m[f"{key} ss {unit}"])[0]
        assert rows[row] == [f"{tt_g} / {ss_g}", f"{tt_m} / {ss_m}", f"{tt_k} / {ss_k}"], (row, rows[row])
    area_g, area_k = ours_kit(g["area um2"])
    assert rows["area (um2)"][0].startswith(area_g) and rows["area (um2)"][2].startswith(area_k)
    assert rows["area (um2)"][1].startswith(ours_kit(m["area um2"])[0])


def test_lab9_areas_are_the_datasheet():
    ds = sheet()
    lab = " ".join((ROOT / "labs" / "lab9" / "README.md").read_text().split())
    cpl, kit = ours_kit(ds["splab130__fa_cpl_1"]["area um2"])
    tg = ours_kit(ds["splab130__fa_1"]["area um2"])[0]
    assert f"= {float(cpl):.1f} um2" in lab and f"{cpl} um2 for splab130__fa_cpl_1" in lab
    assert f"{kit} um2 for the kit's" in lab and f"{tg} um2 for the transmission-gate adder" in lab
