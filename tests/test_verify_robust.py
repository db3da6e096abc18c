"""Bad input and tool trouble give a failed result with one line of reason, never a traceback."""
import subprocess
import sys
from pathlib import Path

from verify_fixtures import ROOT, run, subjects  # noqa: F401  (fixture)

ALL = ["magic_drc", "klayout_drc", "lvs", "sim_tt", "sim_ss", "template", "kit_xor"]


def test_timeout_gives_failed_checks_with_reason(subjects, tmp_path):
    res = run(subjects["inv"], subjects["tap"], tmp_path, ["magic_drc", "klayout_drc", "lvs", "sim_tt"],
              timeout=0.01)
    for r in res.values():
        assert not r.passed, r.line()
        assert "timed out" in r.error and "\n" not in r.error, r.error


def test_wrong_cell_name_fails_every_check(subjects, tmp_path):
    from splab130.verify.runner import check_cell
    s = subjects["inv"]
    res = check_cell(s["gds"], "no_such_cell", s["data"], tmp_path, checks=ALL, cdl=s["cdl"],
                     tap_gds=subjects["tap"]["gds"])
    assert len(res) == len(ALL)
    for r in res:
        assert not r.passed and r.error, r.line()


def test_junk_gds_fails_cleanly(subjects, tmp_path):
    from splab130.verify.runner import check_cell
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a gds file at all")
    s = subjects["inv"]
    res = check_cell(junk, s["cell"], s["data"], tmp_path / "w", checks=ALL, cdl=s["cdl"],
                     tap_gds=subjects["tap"]["gds"])
    for r in res:
        assert not r.passed and r.error and "\n" not in r.error, r.line()


def test_missing_tap_fails_drc_with_reason(subjects, tmp_path):
    res = run(subjects["inv"], {"gds": tmp_path / "none.gds"}, tmp_path, ["magic_drc"])
    assert not res["magic_drc"].passed and "no such GDS" in res["magic_drc"].error


def test_truth_table_must_cover_every_input(subjects, tmp_path):
    s = subjects["inv"]
    bad = tmp_path / "bad.toml"
    bad.write_text(Path(s["data"]).read_text().split("[truth]")[0]
                   + '[truth]\ncolumns = ["%s", "%s"]\nrows = [[0, 1]]\n' % (_first(s, "inputs"), _first(s, "outputs")))
    s2 = dict(s, data=bad)
    res = run(s2, subjects["tap"], tmp_path / "w", ["sim_tt"])
    assert not res["sim_tt"].passed and "no row" in res["sim_tt"].error


def _first(s, key):
    import tomllib
    return tomllib.loads(Path(s["data"]).read_text())[key][0]


def test_cli_runs_writes_report_and_rejects_bad_input(subjects, tmp_path):
    s = subjects["inv"]
    cmd = [sys.executable, "-m", "splab130", "check", str(s["gds"]), "--cell", s["cell"], "--cdl", str(s["cdl"]),
           "--data", str(s["data"]), "--tap", str(subjects["tap"]["gds"]), "--workdir", str(tmp_path),
           "--checks", "lvs,template,kit_xor"]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    assert len([l for l in p.stdout.splitlines() if l.startswith("PASS")]) == 3
    assert "| lvs | pass |" in (tmp_path / "report.md").read_text()
    p = subprocess.run(cmd[:4] + ["/nonexistent.gds"] + cmd[5:], cwd=ROOT, capture_output=True, text=True, timeout=60)
    p = subprocess.run([sys.executable, "-m", "splab130", "check", "/nonexistent.gds", "--cell", "x", "--cdl", "y"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1, p.stderr
