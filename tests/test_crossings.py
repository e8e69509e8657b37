"""Crossings report and core netlist checks"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import crossings  # noqa: E402
import crossings_report as report  # noqa: E402
from crossings_report import FigureError  # noqa: E402

LOOP_LOG = """loop: voltage injection
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 181
gain_db             =  8.317025e+01
crossing_hz         =  3.156492e+06
pm_deg              =  7.848863e+01
"""

FIGURES = {figure.row: figure for figure in report.FIGURES}

CORE = """* core
.subckt lusca_core VDD VSS IBC X
+ SUM
XM1 D1 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5
XM2 D2 A B B sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5
XM4 SUM A X X sky130_fd_pr__nfet_01v8_lvt w=2.5 l=5
.ends lusca_core
"""


def write_run(folder, bench, corner, text, name="run.log"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / name).write_text(text)


# figure parsing

def test_known_figures():
    print("parse the loop bench's log")
    found = report.parse_figures(LOOP_LOG, ["gain_db", "pm_deg"])
    assert found == {"gain_db": [83.17025], "pm_deg": [78.48863]}


def test_missing_figure_fails():
    print("a figure the log never printed")
    with pytest.raises(FigureError, match="no figure pm_deg"):
        report.parse_figures(LOOP_LOG.replace("pm_deg", "pm_at"), ["gain_db", "pm_deg"])


@pytest.mark.parametrize("line", ["pm_deg = 7.8e+01 deg", "pm_deg = ", "pm_deg = 7.8e+O1", "pm_deg = nan"])
def test_garbled_figure_fails(line):
    print(f"garbled line: {line!r}")
    with pytest.raises(FigureError):
        report.parse_figures(LOOP_LOG + line + "\n", ["gain_db", "pm_deg"])


# worst of several values

@pytest.mark.parametrize("values", [[-4.0, 4.5], [4.5, -4.0]])
def test_worst_offset_either_order(values):
    print(f"offsets {values}")
    assert report.worst(FIGURES["offset"], values) == 4.5


@pytest.mark.parametrize("values", [[62.0, 81.0], [81.0, 62.0]])
def test_worst_gain_either_order(values):
    print(f"gains {values}")
    assert report.worst(FIGURES["opamp_gain"], values) == 62.0


@pytest.mark.parametrize("values", [[0.7, 2.9], [2.9, 0.7]])
def test_worst_square_law_either_order(values):
    print(f"square-law errors {values}")
    assert report.worst(FIGURES["square_law"], values) == 2.9


def test_limits():
    print("met and missed at the limits")
    assert FIGURES["offset"].met(-5.0) and not FIGURES["offset"].met(-5.01)
    assert FIGURES["trim_span_neg"].met(24.0) and not FIGURES["trim_span_neg"].met(23.4)
    assert not FIGURES["startup"].met(20.5)


# run folders

def test_collect_marks_every_case(tmp_path):
    print("a run folder with a good, a failed and a missing run")
    write_run(tmp_path, "loop", "fs_cold", LOOP_LOG)
    write_run(tmp_path, "loop", "sf_cold", LOOP_LOG.replace("pm_deg              =  7.848863e+01", "pm_deg = x"))
    write_run(tmp_path, "trim", "fs_cold", "resid_pct = 0.5\nspan_pos_pct = 25\nspan_neg_pct = 23\n", "command.log")
    results = report.collect(str(tmp_path), ["fs_cold", "sf_cold", "ss_hot"])
    assert results[("opamp_pm", "fs_cold")] == (78.48863, True)
    assert results[("opamp_pm", "sf_cold")][0] is None
    assert results[("opamp_pm", "sf_cold")][1].startswith("failed")
    assert results[("opamp_gain", "ss_hot")] == (None, "not run")
    assert results[("trim_residue", "fs_cold")] == (0.5, False)
    assert results[("trim_span_neg", "fs_cold")] == (23.0, False)


def test_document_lists_failures(tmp_path):
    print("the page names missing figures and the script that wrote it")
    write_run(tmp_path, "loop", "fs_cold", LOOP_LOG)
    results = report.collect(str(tmp_path))
    page = report.document(str(tmp_path), results, None)
    assert report.SCRIPT in page
    assert "| opamp_gain | fs_cold |" not in page
    assert "| opamp_gain | sf_cold | not run |" in page
    assert "No run is recorded" in page


# core netlist

def test_core_ports_and_wells():
    print("ports in order and the two isolated bodies")
    assert crossings.check_ports(CORE) == ["VDD", "VSS", "IBC", "X", "SUM"]
    assert crossings.well_nets(CORE) == ("B", "X")


def test_core_ports_out_of_order_fail():
    print("a core whose ports are not in lusca_chain's order")
    with pytest.raises(crossings.RunError):
        crossings.check_ports(CORE.replace("IBC X", "X IBC"))


def test_core_without_well_on_x_fails():
    print("M4's body on VSS")
    with pytest.raises(crossings.RunError, match="body on X"):
        crossings.well_nets(CORE.replace("SUM A X X", "SUM A X VSS"))


def test_junctions_go_inside_the_core():
    print("junction capacitors placed before .ends")
    text = crossings.add_junctions(CORE, [("B", 37.3e-15), ("X", 12e-15)])
    lines = text.splitlines()
    ends = lines.index(".ends lusca_core")
    assert lines[ends - 2] == "Cpw_b B VDD 37.3f"
    assert lines[ends - 1] == "Cpw_x X VDD 12f"


def test_junction_from_area_and_perimeter():
    print("area and perimeter parts add, in farads")
    assert crossings.junction_farads(100, 40, 220, 234) == pytest.approx(31.36e-15, rel=1e-9)
    assert crossings.junction_farads(100, 0, 220, 234) == pytest.approx(22e-15, rel=1e-9)
    assert crossings.junction_farads(0, 40, 220, 234) == pytest.approx(9.36e-15, rel=1e-9)


@pytest.mark.parametrize("text", [None, "cj_area_af_um2 = 220.7\n", "cj_area_af_um2 = 220.7\ncj_perim_af_um = x\n",
                                  "cj_area_af_um2 = 1\ncj_area_af_um2 = 2\ncj_perim_af_um = 3\n"])
def test_junction_density_needs_both_figures_once(monkeypatch, text):
    print("a missing, garbled or repeated pw2dn figure fails")
    monkeypatch.setattr(crossings, "run_signoff", lambda command, log: 0)
    monkeypatch.setattr(crossings.crossings_report, "run_text", lambda folder, bench, corner: text)
    with pytest.raises(crossings.RunError):
        crossings.junction_density("extracted", "build/extracted/lusca_core.spice")


def test_junction_density_reads_figures(monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", lambda command, log: 0)
    monkeypatch.setattr(crossings.crossings_report, "run_text",
                        lambda folder, bench, corner: "cj_area_af_um2      =  2.207027e+02\ncj_perim_af_um = 233.9\n")
    found = crossings.junction_density("extracted", "build/extracted/lusca_core.spice")
    assert found == (pytest.approx(220.7027), pytest.approx(233.9))


def test_junction_density_failed_run(monkeypatch):
    monkeypatch.setattr(crossings, "run_signoff", lambda command, log: 1)
    monkeypatch.setattr(crossings.crossings_report, "run_text",
                        lambda folder, bench, corner: "cj_area_af_um2 = 220\ncj_perim_af_um = 233\n")
    with pytest.raises(crossings.RunError, match="failed"):
        crossings.junction_density("extracted", "build/extracted/lusca_core.spice")


# trim at the corner's own point

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import trim_nominal  # noqa: E402


def trim_log(supply=1.71, temp=85.0, lsb=0.00387, offset=0.0011):
    """A search at the corner's point: the span codes and the codes around the sign change."""
    codes = (0, 31, -31, -1)
    lines = [f"trim_point pick {code} {offset + code * lsb:.6g} 0.95 0.95 {supply} {temp:g}" for code in codes]
    return "\n".join(lines + ["trim_pick pick 0"]) + "\n"


def test_trim_at_corner_point():
    print("search at 1.71 V, 85 C")
    vdet, picked = trim_nominal.parse_log(trim_log(), 1.71, 85.0)
    found = trim_nominal.figures(vdet, picked)
    assert found["code"] == 0
    assert found["resid_pct"] == pytest.approx(0.22)
    assert found["span_pos_pct"] == pytest.approx(31 * 0.00387 / 0.5 * 100)
    assert found["span_neg_pct"] == pytest.approx(31 * 0.00387 / 0.5 * 100)


def test_trim_at_wrong_temperature_fails():
    print("a search that ran at 27 C where the corner is at 85 C")
    with pytest.raises(trim_nominal.MeasureError, match="temperature"):
        trim_nominal.parse_log(trim_log(temp=27.0), 1.71, 85.0)


def test_trim_with_a_span_code_missing_fails():
    print("code -31 left out")
    text = "\n".join(line for line in trim_log().splitlines() if not line.startswith("trim_point pick -31 "))
    vdet, picked = trim_nominal.parse_log(text, 1.71, 85.0)
    with pytest.raises(trim_nominal.MeasureError, match="span"):
        trim_nominal.figures(vdet, picked)


def test_trim_with_held_points_fails():
    print("a held point in a run that holds none")
    text = trim_log() + "trim_point hold 0 0.0011 0.95 0.95 1.8 27\n"
    with pytest.raises(trim_nominal.MeasureError, match="hold"):
        trim_nominal.parse_log(text, 1.71, 85.0)
