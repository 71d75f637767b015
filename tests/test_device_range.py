import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "checks"))
import device_range  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "device_range")


def case(name):
    return os.path.join(CASES, name)


def failures(lines):
    return sorted(line.split(":")[0].split(".")[-1] for line in lines if line.startswith("FAIL"))


def test_spice_numbers_with_suffixes():
    assert device_range.parse_value("0.45u") == pytest.approx(0.45e-6)
    assert device_range.parse_value("450n") == pytest.approx(0.45e-6)
    assert device_range.parse_value("0.5e-6") == pytest.approx(0.5e-6)
    assert device_range.parse_value("2MEG") == pytest.approx(2e6)
    assert device_range.parse_value("3m") == pytest.approx(3e-3)
    assert device_range.parse_value("16") == 16
    for text in ("4x", "{wn}", "u", "1uu", ""):
        with pytest.raises(device_range.RangeError):
            device_range.parse_value(text)


def test_devices_in_range_pass():
    lines, failed = device_range.check(case("good"), case("pending_none"))
    assert not failed
    assert lines[-1].startswith("device range: 5 hv MOS devices, 0 listed misses, 0 failures")


def test_width_per_finger_divides_by_fingers():
    devices = {device[1]: device for device in device_range.read_devices(case("good"))}
    assert devices["MN2"][4] == pytest.approx(10)
    assert devices["MP2"][4] == pytest.approx(10)
    assert devices["MP1"][3] == pytest.approx(0.4)


def test_each_bound_is_caught_on_each_side_for_both_kinds():
    lines, failed = device_range.check(case("bounds"), case("pending_none"))
    assert failed
    assert failures(lines) == sorted(["MN_SHORT", "MN_PMOS_LENGTH", "MN_LONG", "MN_NARROW", "MN_WIDE",
                                      "MP_SHORT", "MP_LONG", "MP_NARROW", "MP_WIDE"])
    text = {line.split(":")[0].split(".")[-1]: line for line in lines if line.startswith("FAIL")}
    assert "L 0.44 um, below the model's 0.45 um" in text["MN_SHORT"]
    assert "L 0.42 um, below the model's 0.45 um" in text["MN_PMOS_LENGTH"]
    assert "L 10.5 um, above the model's 10 um" in text["MN_LONG"]
    assert "W per finger 0.29 um, below the model's 0.3 um" in text["MN_NARROW"]
    assert "W per finger 10.5 um, above the model's 10 um" in text["MN_WIDE"]
    assert "L 0.39 um, below the model's 0.4 um" in text["MP_SHORT"]
    assert "L 12 um, above the model's 10 um" in text["MP_LONG"]
    assert "W per finger 0.29 um, below the model's 0.3 um" in text["MP_NARROW"]
    assert "W per finger 10.5 um, above the model's 10 um" in text["MP_WIDE"]
    assert device_range.main(["--netlists", case("bounds"), "--pending", case("pending_none")]) == 1


def test_a_listed_device_is_a_miss_not_a_failure(capsys):
    assert device_range.main(["--netlists", case("listed"), "--pending", case("pending_listed")]) == 0
    out = capsys.readouterr().out
    assert "listed miss device_range.cell_listed.MQ2: L 24 um, above the model's 10 um" in out
    assert device_range.main(["--netlists", case("listed"), "--pending", case("pending_none")]) == 1


@pytest.mark.parametrize("pending, device", [("pending_stale", "MQ3"), ("pending_gone", "MQ9")])
def test_a_stale_pending_row_fails(pending, device):
    lines, failed = device_range.check(case("listed"), case(pending))
    assert failed
    assert failures(lines) == [device]


@pytest.mark.parametrize("folder", ["garbled", "garbled_nodes"])
def test_a_garbled_device_line_fails(folder):
    with pytest.raises(device_range.RangeError):
        device_range.check(case(folder), case("pending_none"))
    assert device_range.main(["--netlists", case(folder), "--pending", case("pending_none")]) == 1


def test_a_missing_or_empty_netlist_folder_fails(tmp_path):
    assert device_range.main(["--netlists", str(tmp_path / "absent"), "--pending", case("pending_none")]) == 1
    assert device_range.main(["--netlists", str(tmp_path), "--pending", case("pending_none")]) == 1
    (tmp_path / "cell_empty.spice").write_text("")
    assert device_range.main(["--netlists", str(tmp_path), "--pending", case("pending_none")]) == 1


def test_a_missing_pending_list_fails():
    assert device_range.main(["--netlists", case("good"), "--pending", case("no_such_list")]) == 1
