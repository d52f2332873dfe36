# ------------------------------------------------------------------------------
# test_kit.py  kit reader
# ------------------------------------------------------------------------------
import pytest

from katrace import KatraceError
from katrace.kit import Kit, read_header, spice_number


def test_numbers_in_kit_form():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("3") == 3.0


def test_garbled_number_fails():
    with pytest.raises(KatraceError, match="not a SPICE number"):
        spice_number("w1u")


def test_unknown_kit_fails():
    with pytest.raises(KatraceError, match="nokit"):
        Kit("nokit")


def test_twin_devices(kit):
    twin = kit.twin("sky130_fd_sc_hd__inv_1")
    assert twin["ports"] == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    sizes = {device.model: (device.w, device.l) for device in twin["devices"]}
    assert sizes == {"sky130_fd_pr__nfet_01v8": (pytest.approx(0.65), pytest.approx(0.15)),
                     "sky130_fd_pr__pfet_01v8_hvt": (pytest.approx(1.0), pytest.approx(0.15))}


def test_unknown_twin_fails(kit):
    with pytest.raises(KatraceError, match="no twin"):
        kit.twin("sky130_fd_sc_hd__inv_0")


def test_size_from_lef(kit):
    assert kit.size("sky130_fd_sc_hd__inv_1") == (1.38, 2.72)


def test_models_keep_continuous_sections(kit):
    lines = kit.models("ss")
    assert any(line.endswith('continuous/parameters_fet_ss.spice"') for line in lines)
    assert not any("corners/" in line or "rescap/" in line for line in lines)
    with pytest.raises(KatraceError, match="no section"):
        kit.models("xx")


def test_header_facts(cases):
    facts = read_header((cases / "kit_header.lib").read_text(), ["case_inv"])
    assert facts["time_unit"] == "1ns"
    assert facts["capacitive_load_unit"] == [1.0, "pf"]
    assert facts["slew_upper_threshold_pct_fall"] == 80.0
    assert facts["index"]["case_inv"] == {"slew": [0.01, 0.1], "load": [0.0005, 0.01]}


def test_header_without_threshold_fails(cases):
    text = (cases / "kit_header.lib").read_text().replace("slew_lower_threshold_pct_rise : 20.000000000;", "")
    with pytest.raises(KatraceError, match="slew_lower_threshold_pct_rise"):
        read_header(text, ["case_inv"])


def test_twin_without_table_fails(cases):
    with pytest.raises(KatraceError, match="case_other has no delay table"):
        read_header((cases / "kit_header.lib").read_text(), ["case_other"])


def test_missing_cell_fails(cases):
    with pytest.raises(KatraceError, match="no cell case_none"):
        read_header((cases / "kit_header.lib").read_text(), ["case_none"])


def test_facts_are_cached(kit, tmp_path):
    cache = tmp_path / "kit" / "header.json"
    first = kit.facts("sky130_fd_sc_hd__tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"], cache)
    assert cache.is_file()
    assert kit.facts("sky130_fd_sc_hd__tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"], cache) == first
    assert first["index"]["sky130_fd_sc_hd__inv_1"]["slew"][0] == 0.01


def test_twin_power_groups(cases):
    facts = read_header((cases / "kit_header.lib").read_text(), ["case_inv"])
    hidden, output = facts["power"]["case_inv"]
    assert (hidden["pin"], hidden["related"], hidden["when"]) == ("A", "", None)
    assert hidden["rise_power"] == {"index_1": [0.01, 0.1], "values": [[0.001, 0.002]]}
    assert "fall_power" not in hidden
    assert (output["pin"], output["related"]) == ("Y", "A")
    assert output["rise_power"]["index_2"] == [0.0005, 0.01]
    assert output["fall_power"]["values"] == [[-0.002, -0.016], [-0.001, -0.015]]
