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


def test_run_text_joins_logs(tmp_path):
    print("a deck's run.log and post.log, and no log at all")
    write_run(tmp_path, "core_dc", "fs_cold", "sq_err_pct = 0.7\n")
    (tmp_path / "spec" / "core_dc" / "fs_cold" / "post.log").write_text("gain = 4.9\n")
    text = report.run_text(str(tmp_path), "core_dc", "fs_cold")
    assert "sq_err_pct = 0.7" in text and "gain = 4.9" in text
    assert report.run_text(str(tmp_path), "core_dc", "ss_hot") is None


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


# sign-off's table of a run

CONFIG = """
[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.71
temp = 0

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[spec]]
name = "opamp_gain"
figure = "loop.gain_db"
min = 60
about = "op-amp DC gain in its loop"

[[spec]]
name = "trim_span_neg"
figure = "trim.span_neg_pct"
min = 24
about = "Vdet(0) - Vdet(-31)"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| op-amp DC gain in its loop | at least 60 | 81.722 | dB | ss_hot | 81.722 | 83.17 | met on the netlist |
| Vdet(0) - Vdet(-31) | at least 24 | 23.4 | %FS | ss_hot | 23.4 | 27.25 | missed on the netlist |
"""

VALUES = """row,where,value,unit,netlist
opamp_gain,fs_cold,83.17025,dB,netlist
opamp_gain,ss_hot,81.72239,dB,netlist
trim_span_neg,fs_cold,27.25,%FS,netlist
trim_span_neg,ss_hot,23.4,%FS,netlist
"""


def write_signoff_run(folder, table=TABLE, values=VALUES):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    config = folder / "crossings.toml"
    config.write_text(CONFIG)
    return str(config)


def test_escaped_bar_in_a_cell():
    print("sign-off writes a bar inside a cell as \\|")
    cells = report.split_row(r"| error, \|Iin\| <= 8 uA | at most 3 | 1.05 | %FS | ss_hot | 0.59 | 1.05 | met |")
    assert cells[0] == "error, |Iin| <= 8 uA" and cells[1] == "at most 3" and len(cells) == 8


def test_values_and_verdicts_from_signoff(tmp_path):
    print("each crossing's value from values.csv, the verdict from table.md")
    config = write_signoff_run(tmp_path)
    corners, results = report.collect(str(tmp_path), config)
    assert [corner["name"] for corner in corners] == ["fs_cold", "ss_hot"]
    gain, span = results
    assert gain["values"]["fs_cold"][0] == 83.17025 and gain["values"]["ss_hot"][0] == 81.72239
    assert gain["verdict"]["Status"] == "met on the netlist"
    assert span["verdict"]["Worst"] == "23.4" and span["verdict"]["Where"] == "ss_hot"
    assert [result["row"] for result in report.not_met(results)] == ["trim_span_neg"]
    assert report.missing(results) == []


def test_page_lists_the_missed_row(tmp_path):
    print("the page names the row sign-off did not mark met, and the script that wrote it")
    config = write_signoff_run(tmp_path)
    corners, results = report.collect(str(tmp_path), config)
    page = report.document(str(tmp_path), corners, results, None)
    assert report.SCRIPT in page
    assert "| trim_span_neg | 27.25 | 23.4 | at least 24 %FS | 23.4 | ss_hot | missed on the netlist |" in page
    assert "- trim_span_neg: missed on the netlist, worst 23.4 %FS at ss_hot" in page
    assert "- opamp_gain" not in page
    assert "No run is recorded" in page


def test_missing_value_is_listed(tmp_path):
    print("a crossing with no value and a row with no verdict")
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("opamp_gain,ss_hot")) + "\n"
    table = "\n".join(line for line in TABLE.splitlines() if "Vdet(0)" not in line) + "\n"
    config = write_signoff_run(tmp_path, table, values)
    corners, results = report.collect(str(tmp_path), config)
    assert report.missing(results) == [("opamp_gain", "ss_hot"), ("trim_span_neg", None)]
    assert "missing" in report.document(str(tmp_path), corners, results, None)


def test_missing_value_fails_the_report(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("trim_span_neg,fs_cold")) + "\n"
    config = write_signoff_run(tmp_path, values=values)
    (tmp_path / "run.json").write_text("{}")
    assert report.main([str(tmp_path), "--config", config, "--output", str(tmp_path / "page.md")]) == 1


def test_complete_run_passes_the_report(tmp_path):
    config = write_signoff_run(tmp_path)
    (tmp_path / "run.json").write_text("{}")
    assert report.main([str(tmp_path), "--config", config, "--output", str(tmp_path / "page.md")]) == 0


@pytest.mark.parametrize("name, text", [
    ("table.md", "| Row | Limit | Worst |\n|---|---|---|\n"),
    ("table.md", TABLE + "| broken | row |\n"),
    ("values.csv", "row,where,value\nopamp_gain,fs_cold,83\n"),
    ("values.csv", VALUES + "opamp_gain,fs_cold,x,dB,netlist\n"),
    ("values.csv", VALUES + "opamp_gain,fs_cold,83,dB,netlist\n"),
])
def test_garbled_signoff_files_fail(tmp_path, name, text):
    print(f"garbled {name}")
    config = write_signoff_run(tmp_path)
    (tmp_path / "spec" / name).write_text(text)
    with pytest.raises(FigureError):
        report.collect(str(tmp_path), config)


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_signoff_file_fails(tmp_path, name):
    config = write_signoff_run(tmp_path)
    (tmp_path / "spec" / name).unlink()
    with pytest.raises(FigureError, match="no sign-off"):
        report.collect(str(tmp_path), config)


def test_shipped_config_reads():
    print("benches/crossings.toml gives seven corners and its rows")
    corners, rows = report.read_config(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                                    report.CONFIG))
    assert len(corners) == 7 and {"square_law", "trim_span_pos"} <= {row["name"] for row in rows}


# core netlist

def test_core_ports_and_wells():
    print("ports in order and the two isolated bodies")
    assert crossings.check_ports(CORE) == ["VDD", "VSS", "IBC", "X", "SUM"]
    assert crossings.well_nets(CORE) == ("B", "X")


def test_wells_of_a_resistance_extraction():
    print("body nets split into NET__ pieces by the resistance extraction")
    pieces = CORE.replace("VSS VSS sky130", "VSS VSS__label4xt6 sky130").replace("B B sky130", "B B__w_6768_4040t1 sky130")
    pieces = pieces.replace("SUM A X X", "SUM A X X__label1xt0")
    assert crossings.well_nets(pieces) == ("B", "X")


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
