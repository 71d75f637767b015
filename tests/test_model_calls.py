"""The model's command line and calls by corner, its block decks and the record of the unseen steps."""

import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)

from model import calls, parameters, static  # noqa: E402
from test_model import RATIO, load_bench  # noqa: E402

SYNTHETIC = os.path.join(CASES, "synthetic.json")


def as_corner(tmp_path, corner="tt", made=True):
    p = parameters.load(SYNTHETIC)
    p["corner"] = corner
    if made:
        p["generated_by"] = {"command": "tests/cases/model/make_cases.py", "commit": "none"}
    else:
        p.pop("generated_by", None)
    path = tmp_path / f"parameters_{corner}.json"
    path.write_text(json.dumps(p))
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT, capture_output=True, text=True)


def test_current_in_microamps(tmp_path):
    result = run("current", "--corner", "tt", "--code", "31", "--vout", "1.0", "--parameters", as_corner(tmp_path))
    assert result.returncode == 0, result.stderr
    expected = (RATIO * 31 * 3.2e-6 - 10e-6 * 1e-3) * 1e6
    assert f"I_OUT = {expected:.4f} uA at code 31" in result.stdout


def test_step_gives_each_edge(tmp_path):
    out = tmp_path / "step.txt"
    result = run("step", "--corner", "tt", "--from", "2", "--to", "31", "--parameters", as_corner(tmp_path),
                 "--out", str(out))
    assert result.returncode == 0, result.stderr
    # the synthetic loop is first order with 50 ns, and 1 % of the step takes 50 ns ln 100
    rise = float(result.stdout.split("rise to 1 % of the step")[1].split()[0])
    assert rise == pytest.approx(50 * 4.605, rel=0.05)
    assert out.read_text().startswith("time iout")


@pytest.mark.parametrize("args, message", [
    (["current", "--corner", "nokit", "--code", "3"], "unknown corner 'nokit'"),
    (["current", "--corner", "tt", "--code", "32"], "code 32 is outside 0 to 31"),
    (["current", "--corner", "tt", "--code", "-1"], "code -1 is outside 0 to 31"),
    (["current", "--corner", "tt", "--code", "3", "--vout", "3.5"], "V_OUT 3.5 V is outside"),
    (["step", "--corner", "tt", "--from", "31", "--to", "2"], "does not"),
    (["current", "--corner", "ss_hot", "--code", "3"], "holds corner tt, not ss_hot"),
])
def test_bad_input_is_refused(tmp_path, args, message):
    result = run(*args, "--parameters", as_corner(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_parameter_file_is_refused(tmp_path):
    result = run("current", "--corner", "tt", "--code", "3", "--parameters", str(tmp_path / "none.json"))
    assert result.returncode != 0 and "none.json" in result.stderr


def test_file_that_does_not_say_how_it_was_made_is_refused(tmp_path):
    result = run("current", "--corner", "tt", "--code", "3", "--parameters", as_corner(tmp_path, made=False))
    assert result.returncode != 0 and "generated_by" in result.stderr


def test_unknown_corner_names_the_known_ones():
    with pytest.raises(calls.CallError, match="tt, ss_cold, ss_hot, ff_hot"):
        calls.parameter_file("nokit")


@pytest.mark.parametrize("corner", calls.CORNERS)
def test_committed_parameter_files(corner):
    p = calls.load_corner(corner)
    assert p["generated_by"]["command"] and p["generated_by"]["commit"]
    assert 0.98 * 31 * 64e-6 < calls.output_current_a(p, 31, 1.0) < 1.02 * 31 * 64e-6


# Code 0 from the equations

def fed(current=20e-9):
    p = parameters.load(SYNTHETIC)
    p["conveyor"]["rest_a"] = [current, current]
    return p


def test_code_0_is_what_the_conveyor_puts_into_a():
    p = parameters.load(SYNTHETIC)
    # with nothing into A, M20's table does not reach down to code 0
    with pytest.raises(ArithmeticError, match="code 0"):
        static.output_current(p, 0)
    fed = copy.deepcopy(p)
    fed["conveyor"]["rest_a"] = [20e-9, 20e-9]
    assert static.output_current(fed, 0) == pytest.approx(RATIO * 20e-9 - 10e-6 * 1e-3, rel=1e-6)
    # the same current at code 4 moves it by its share only
    assert static.output_current(fed, 4) - static.output_current(p, 4) == pytest.approx(RATIO * 20e-9, rel=1e-6)


def test_inl_with_mismatch_lies_above_the_systematic():
    bench = load_bench()
    p = fed()
    high, mean = bench.inl_with_mismatch(p, [1.0] * 32, samples=200, seed=1)
    assert 0 < mean < high
    # the kit's spread halved halves the INL
    quiet = copy.deepcopy(p)
    for name in ("nmos_avt_v_um", "nmos_abeta_um", "pmos_avt_v_um", "pmos_abeta_um"):
        quiet["mismatch"][name] /= 2
    assert bench.inl_with_mismatch(quiet, [1.0] * 32, samples=200, seed=1)[0] == pytest.approx(high / 2, rel=0.02)


# Block decks

def test_plain_deck_gets_the_corner_and_absolute_includes(tmp_path):
    bench = load_bench()
    env = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    text = bench.plain_deck(os.path.join(ROOT, "benches", "model", "loop.sp"), env).splitlines()
    assert text[0].startswith("* Tausink model")
    assert text[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f'.include "{ROOT}/top/tausink.spice"' in text
    assert f'.include "{ROOT}/benches/drive.spice"' in text
    assert "set num_threads=1" in text

    untitled = tmp_path / "untitled.sp"
    untitled.write_text(".include x\n")
    with pytest.raises(bench.BenchError, match="title"):
        bench.plain_deck(str(untitled), env)
    with pytest.raises(bench.BenchError):
        bench.plain_deck(str(tmp_path / "none.sp"), env)


def test_every_block_deck_sets_one_thread():
    folder = os.path.join(ROOT, "benches", "model")
    for name in os.listdir(folder):
        if name.endswith(".sp"):
            with open(os.path.join(folder, name)) as handle:
                assert "set num_threads=1" in handle.read(), name


def test_worker_count_setting(monkeypatch):
    bench = load_bench()
    monkeypatch.delenv("TAUSINK_MODEL_JOBS", raising=False)
    assert bench.workers() == 2
    monkeypatch.setenv("TAUSINK_MODEL_JOBS", "4")
    assert bench.workers() == 4
    monkeypatch.setenv("TAUSINK_MODEL_JOBS", "0")
    with pytest.raises(bench.BenchError):
        bench.workers()


# Record of the unseen steps

def test_record_lists_a_missing_corner_and_fails(tmp_path):
    bench = load_bench()
    run_folder = tmp_path / "tt" / "spec" / "model" / "tt"
    run_folder.mkdir(parents=True)
    figures = {}
    for edge in ("rise", "fall", "final_rise", "final_fall"):
        figures.update({f"model_settle_{edge}_ns": 40.0, f"transistor_settle_{edge}_ns": 50.0,
                        f"settle_error_{edge}_pct": 20.0})
    (run_folder / "figures.json").write_text(json.dumps(figures))
    edges = {"rise": 40e-9, "fall": 40e-9, "final_rise": 40e-9, "final_fall": 40e-9}
    step = {"model_s": edges, "transistors_s": edges, "error_pct": {edge: 0.0 for edge in edges}}
    (run_folder / "unseen.json").write_text(json.dumps({
        "corner": "tt", "generated_by": {"command": "make model-unseen", "commit": "abc"},
        "steps": {"2_16": step, "8_31": step}}))
    with pytest.raises(bench.BenchError, match="ss_cold"):
        bench.record_unseen(str(tmp_path))
    text = (tmp_path / "model_unseen.rst").read_text()
    assert "Corners with no result: ss_cold" in text
    assert "make model-unseen at commit abc" in text
    assert text.count("   * - tt") == 12
