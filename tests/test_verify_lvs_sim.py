"""LVS and the truth-table simulation: good cells pass; an opened node and swapped inputs fail both."""
from verify_fixtures import run, subjects  # noqa: F401  (fixture)
from verify_twins import open_ground, swap_labels

from splab130.verify.sim import drive_order

CHECKS = ["lvs", "sim_tt", "sim_ss"]


def test_good_inverter_matches_and_simulates(subjects, tmp_path):
    res = run(subjects["inv"], subjects["tap"], tmp_path, CHECKS)
    for name in CHECKS:
        assert res[name].passed, (res[name].line(), res[name].details)
    # one input: both levels, and every transition between them, are driven
    n = len(drive_order(1))
    assert res["sim_tt"].figure == f"{n}/{n} vectors" and n == 5


def test_good_two_input_cell_matches_and_simulates(subjects, tmp_path):
    res = run(subjects["two_input"], subjects["tap"], tmp_path, CHECKS)
    for name in CHECKS:
        assert res[name].passed, (res[name].line(), res[name].details)


def test_tap_ties_the_wells(subjects, tmp_path):
    res = run(subjects["tap"], subjects["tap"], tmp_path, CHECKS)
    for name in CHECKS:
        assert res[name].passed, (res[name].line(), res[name].details)


def test_open_ground_contact_is_caught_by_lvs_and_simulation(subjects, tmp_path):
    s = subjects["inv"]
    twin = open_ground(s["gds"], s["cell"], tmp_path / "open.gds")
    res = run(s, subjects["tap"], tmp_path / "w", CHECKS, gds=twin)
    for name in CHECKS:
        assert not res[name].passed, res[name].line()
    assert not res["lvs"].error and res["lvs"].figure == "mismatch"
    # the simulation ran and read a wrong level, it did not just fail to run
    assert not res["sim_tt"].error and res["sim_tt"].details, res["sim_tt"].line()


def test_swapped_inputs_are_caught_by_lvs_and_simulation(subjects, tmp_path):
    s = subjects["two_input"]
    a, b = s["swap"]
    twin = swap_labels(s["gds"], s["cell"], a, b, tmp_path / "swap.gds")
    res = run(s, subjects["tap"], tmp_path / "w", CHECKS, gds=twin)
    assert not res["lvs"].passed and not res["lvs"].error, res["lvs"].line()
    assert res["lvs"].figure == "mismatch" and res["lvs"].details
    for name in ("sim_tt", "sim_ss"):
        assert not res[name].passed and not res[name].error, res[name].line()
        assert any(d.startswith("vector") for d in res[name].details)
