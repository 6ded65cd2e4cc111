"""nunloop.extracted: Magic's fingers merged into multi-finger devices, areas kept on their nets."""

import os

import pytest

from nunloop import extracted

CASE = os.path.join("tests", "cases", "extracted_fingers.spice")


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict((k, float(v)) for k, v in (w.split("=") for w in words[6:]))


def test_parallel_fingers_in_either_orientation_become_one_device_with_each_area_on_its_net():
    merged = devices(extracted.merge(open(CASE).read()))
    words = merged["X0"]
    assert words[1:6] == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    p = params(words)
    assert p["w"] == 8 and p["nf"] == 2 and p["l"] == 0.5
    # X0's drain and X1's source are on Y, X0's source and X1's drain on VSS
    assert p["ad"] == pytest.approx(1.25) and p["pd"] == pytest.approx(8.5)
    assert p["as"] == pytest.approx(2.5) and p["ps"] == pytest.approx(11.0)
    assert "X1" not in merged


def test_another_gate_width_or_model_stays_apart_and_other_lines_are_kept():
    text = extracted.merge(open(CASE).read())
    merged = devices(text)
    assert set(merged) == {"X0", "X2", "X3", "X4", "X6", "X7", "X8"}
    assert params(merged["X2"])["nf"] == 1 and params(merged["X3"])["w"] == 2
    assert merged["X7"] == "X7 A Y VSS sky130_fd_pr__res_high_po_0p35 l=10".split()
    assert "Cw0 A Y 1.5e-16" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_a_shorted_dummy_splits_its_area_between_its_sides():
    p = params(devices(extracted.merge(open(CASE).read()))["X4"])
    assert p["nf"] == 2 and p["w"] == 8
    assert p["ad"] == pytest.approx(2.0) and p["as"] == pytest.approx(2.0)
    assert p["pd"] == pytest.approx(6.0) and p["ps"] == pytest.approx(6.0)


def test_spice_scale_suffixes_are_read():
    assert extracted.number("1.05804k") == pytest.approx(1058.04)
    assert extracted.number("650000u") == pytest.approx(0.65)
    assert extracted.number("2Meg") == pytest.approx(2e6)
    assert extracted.number("-1.5e-3") == pytest.approx(-1.5e-3)
    with pytest.raises(ValueError):
        extracted.number("1.2kk")


@pytest.mark.parametrize("bad", [
    "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 w=4",             # no length
    "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2",         # already multiplied
    "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=four l=0.5",          # garbled number
    "+ w=4 l=0.5",                                                  # a continuation line
])
def test_a_garbled_transistor_fails(bad):
    with pytest.raises(extracted.ExtractionError):
        extracted.merge(f"* c, extracted by Magic\n.subckt c Y A VSS\n{bad}\n.ends c\n")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(extracted.ExtractionError):
        extracted.merge("* c, extracted by Magic\n.subckt c Y A VSS\n")


def test_the_command_writes_the_merged_netlist_and_fails_on_a_missing_or_foreign_file(tmp_path):
    out = tmp_path / "merged.spice"
    assert extracted.main(["extracted", CASE, str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("* cell, extracted by Magic") and "merged" in first
    assert extracted.main(["extracted", str(tmp_path / "absent.spice"), str(out)]) == 1
    foreign = tmp_path / "foreign.spice"
    foreign.write_text("* a schematic\n.subckt c A\n.ends c\n")
    assert extracted.main(["extracted", str(foreign), str(out)]) == 1
