import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402


def write_logs(folder, bench, corner, run_log="", post_log=None):
    logs = folder / "spec" / bench / corner
    logs.mkdir(parents=True)
    (logs / "run.log").write_text(run_log)
    if post_log is not None:
        (logs / "post.log").write_text(post_log)
    return str(folder)


FOOTER = "Not a sign-off. Schematic of sink_bias, sink_core; runs in x/spec\n"


def test_figures_come_from_the_logs_past_the_summary(tmp_path):
    folder = write_logs(tmp_path, "step", "sf_cold", "Doing analysis at TEMP = 27\nv(a) = 1\n",
                        "settle_ns = 51.29\nsettle_final_ns = 529.7\novershoot_pct = 0.65\n")
    stdout = "step sf_cold: settle_ns=51.29, settle_final_ns=529.7 and 1 more\n" \
             "row c_settle_final, missed on the schematic: 529.7 ns (at most 500) at sf_cold\n" + FOOTER
    result = crossings.parse_run("step", "sf_cold", 1, stdout, "", folder)
    assert not result["failed"]
    assert result["figures"] == {"settle_ns": [51.29], "settle_final_ns": [529.7], "overshoot_pct": [0.65]}


def test_a_count_that_does_not_match_fails(tmp_path):
    folder = write_logs(tmp_path, "step", "tt", "", "settle_ns = 51.29\n")
    stdout = "step tt: settle_ns=51.29 and 2 more\n" + FOOTER
    assert crossings.parse_run("step", "tt", 0, stdout, "", folder)["failed"]


def test_an_ngspice_error_fails_whatever_the_exit_code(tmp_path):
    folder = write_logs(tmp_path, "ota_ac", "tt")
    stdout = "ota_ac tt: ngspice: Error: unknown subckt: xota vdd 0 vbo inp inn out sink_ota, " \
             "Simulation interrupted due to error! and 1 more; see run.log\n" + FOOTER
    for code in (0, 1):
        result = crossings.parse_run("ota_ac", "tt", code, stdout, "", folder)
        assert result["failed"]
        assert "unknown subckt" in result["problems"][-1]


def test_a_crash_or_a_silent_run_fails(tmp_path):
    folder = write_logs(tmp_path, "codes", "tt", "", "error_max_pct = 0.05\n")
    assert crossings.parse_run("codes", "tt", 2, "codes tt: error_max_pct=0.05\n", "Traceback", folder)["failed"]
    assert crossings.parse_run("codes", "tt", 0, FOOTER, "", folder)["failed"]
    folder = write_logs(tmp_path / "nan", "codes", "tt", "", "error_max_pct = nan\n")
    assert crossings.parse_run("codes", "tt", 0, "codes tt: error_max_pct=nan\n", "", folder)["failed"]


@pytest.mark.parametrize("value, missed", [(499, False), (501, True)])
def test_a_maximum_row(value, missed):
    assert crossings.misses({"max": 500}, value) is missed


@pytest.mark.parametrize("value, missed", [(1.9, True), (2.1, False)])
def test_a_minimum_row(value, missed):
    assert crossings.misses({"min": 2}, value) is missed


@pytest.mark.parametrize("value, missed", [(-3.1, True), (-2.9, False), (2.9, False), (3.1, True)])
def test_a_window_row(value, missed):
    assert crossings.misses({"min": -3, "max": 3}, value) is missed


def test_a_name_printed_twice_counts_once_and_keeps_both_values(tmp_path):
    folder = write_logs(tmp_path, "mirror_op", "tt", "crossover           =  5.76e+06\npm = 59.4\n"
                        "crossover           =  6.06e+06\npm_out3 = 58.2\n")
    stdout = "mirror_op tt: crossover=5.76e+06 and 2 more\n" + FOOTER
    result = crossings.parse_run("mirror_op", "tt", 0, stdout, "", folder)
    assert not result["failed"]
    assert result["figures"]["crossover"] == [5.76e6, 6.06e6]


def test_the_record_reads_each_run_again_from_its_log(tmp_path):
    run = tmp_path / "codes" / "tt"
    write_logs(run, "codes", "tt", "", "error_max_pct = 0.05\n")
    (run / "netlists").mkdir()
    (run / "netlists" / "sink_bias.schematic.spice").write_text("")
    (run / "netlists" / "sink_core.spice").write_text("")
    log = tmp_path / "codes" / "tt.log"
    log.write_text("signoff sim x codes --corner tt\nexit 0\ncodes tt: error_max_pct=0.05\n" + FOOTER)
    result = crossings.reread(str(tmp_path), "codes", "tt")
    assert not result["failed"]
    assert result["figures"] == {"error_max_pct": [0.05]}
    assert result["schematic"] == ["sink_bias"] and result["extracted"] == ["sink_core"]
    log.write_text("garbled")
    with pytest.raises(crossings.RecordError):
        crossings.reread(str(tmp_path), "codes", "tt")
    with pytest.raises(crossings.RecordError):
        crossings.reread(str(tmp_path), "codes", "sf_cold")


def test_the_record_says_when_a_netlist_changed_during_the_run():
    same = {"schematic": ["sink_ccii"], "extracted": [], "netlist_hashes": {"sink_ccii.schematic.spice": "a"}}
    other = dict(same, netlist_hashes={"sink_ccii.schematic.spice": "b"})
    manifest = {"name": "make crossings", "results": [same, same]}
    assert "changed" not in crossings.netlists(manifest)
    assert "schematic figures" in crossings.netlists(manifest)
    manifest["results"] = [same, other]
    assert "The netlist of sink_ccii changed while the run went on (2 versions)" in crossings.netlists(manifest)
    manifest["results"] = [{"schematic": [], "extracted": []}]
    with pytest.raises(crossings.RecordError):
        crossings.netlists(manifest)
