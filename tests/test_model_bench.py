"""Model bench tests"""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCH = os.path.join(HERE, "..", "benches", "model.py")

# benches/model.py shares its name with the model folder, so load it under another
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FS_V = 0.5
LSB_V = 0.774 / 100 * FS_V


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def trim_text(currents):
    lines = ["Circuit: * lusca-power model bench: trim currents", "No. of Data Rows : 1"]
    lines += [f"trim_op {code} {current:.6g}" for code, current in currents.items()]
    return "\n".join(lines) + "\n"


def linear_trim():
    return {code: code * 20e-9 for code in bench.CODES}


def code_levels(lsb_v=LSB_V, offset_v=0.0):
    return np.array([offset_v + code * lsb_v for code in bench.CODES])


# ngspice messages

def test_clean_messages_pass():
    bench.check_messages("No. of Data Rows : 81\n", "Note: Starting dynamic gmin stepping\n")


def test_transient_op_fails():
    with pytest.raises(bench.MeasureError):
        bench.check_messages("", "Note: Transient op started\n")


def test_source_stepping_failure_in_output_fails():
    with pytest.raises(bench.MeasureError):
        bench.check_messages("Warning: source stepping failed\n", "")


def test_error_line_fails():
    with pytest.raises(bench.MeasureError):
        bench.check_messages("", "Error: no such vector isq\n")


# DC sweeps

def test_real_squarer_sweep_reads():
    ix, isq = bench.read_sweep(os.path.join(CASES, "model_squarer.txt"), ["ix", "isq"], bench.IIN_SWEEP)
    assert len(ix) == 81
    # the core sinks more from SUM at either end, and X follows IIN with the splitter's gain
    assert isq[0] > 2e-6 and isq[-1] > 2e-6 and abs(isq[40]) < 1e-8
    assert ix[-1] == pytest.approx(0.955 * 10e-6, rel=0.01)


def test_sweep_figures_of_real_squarer():
    ix, isq = bench.read_sweep(os.path.join(CASES, "model_squarer.txt"), ["ix", "isq"], bench.IIN_SWEEP)
    found = bench.squarer_figures(bench.IIN_SWEEP, ix, isq)
    assert 0.9 < found["alpha"] < 1.0
    assert 1.0 < found["g_loop"] < 1.2
    assert found["fit_resid_pct"] < 1.0


def test_sweep_missing_file(tmp_path):
    with pytest.raises(bench.BenchErrors):
        bench.read_sweep(str(tmp_path / "squarer.txt"), ["ix", "isq"], bench.IIN_SWEEP)


def test_sweep_missing_column(tmp_path):
    path = write_table(tmp_path / "squarer.txt", ["i-sweep", "ix"], [bench.IIN_SWEEP, bench.IIN_SWEEP])
    with pytest.raises(bench.BenchErrors):
        bench.read_sweep(path, ["ix", "isq"], bench.IIN_SWEEP)


def test_sweep_garbled_row(tmp_path):
    path = write_table(tmp_path / "squarer.txt", ["i-sweep", "ix", "isq"],
                       [bench.IIN_SWEEP, bench.IIN_SWEEP, bench.IIN_SWEEP])
    with open(path) as handle:
        lines = handle.readlines()
    lines[20] = lines[20].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(bench.BenchErrors):
        bench.read_sweep(path, ["ix", "isq"], bench.IIN_SWEEP)


def test_sweep_cut_short(tmp_path):
    grid = bench.IIN_SWEEP[:-1]
    path = write_table(tmp_path / "squarer.txt", ["i-sweep", "ix", "isq"], [grid, grid, grid])
    with pytest.raises(bench.BenchErrors):
        bench.read_sweep(path, ["ix", "isq"], bench.IIN_SWEEP)


def test_sweep_on_other_grid(tmp_path):
    grid = bench.IIN_SWEEP + 0.1e-6
    path = write_table(tmp_path / "squarer.txt", ["i-sweep", "ix", "isq"], [grid, grid, grid])
    with pytest.raises(bench.BenchErrors):
        bench.read_sweep(path, ["ix", "isq"], bench.IIN_SWEEP)


# pole runs

def pole_record(freq, amplitude, growth=0.0):
    stop = (bench.SETTLE_PERIODS + bench.MEASURE_PERIODS) / freq
    t = np.linspace(0, stop, 4001)
    isq = 1e-6 + amplitude * (1 + growth * t * freq) * np.cos(4 * math.pi * freq * t) + 0.2e-6 * np.sin(
        2 * math.pi * freq * t)
    return t, isq


def test_tran_reads(tmp_path):
    t, isq = pole_record(1e6, 0.3e-6)
    path = write_table(tmp_path / "pole.txt", ["time", "isq"], [t, isq])
    read_t, read_isq = bench.read_tran(path, 1e6)
    assert read_t[-1] == pytest.approx(4e-6)


def test_tran_cut_short(tmp_path):
    t, isq = pole_record(1e6, 0.3e-6)
    keep = t < 3.5e-6
    path = write_table(tmp_path / "pole.txt", ["time", "isq"], [t[keep], isq[keep]])
    with pytest.raises(bench.BenchErrors):
        bench.read_tran(path, 1e6)


def test_tran_missing_file(tmp_path):
    with pytest.raises(bench.BenchErrors):
        bench.read_tran(str(tmp_path / "pole.txt"), 1e6)


def test_pole_amplitude_of_settled_tone():
    t, isq = pole_record(15e6, 0.25e-6)
    assert bench.pole_amplitude(t, isq, 15e6) == pytest.approx(0.25e-6, rel=1e-3)


def test_pole_amplitude_still_moving():
    t, isq = pole_record(15e6, 0.25e-6, growth=0.1)
    with pytest.raises(bench.BenchErrors):
        bench.pole_amplitude(t, isq, 15e6)


# op-amp runs

def test_ac_reads(tmp_path):
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    path = write_table(tmp_path / "ac.txt", ["frequency", "zdet"], [freqs, 2e5 / np.sqrt(1 + (freqs / 1.6e5) ** 2)])
    read_freqs, zdet = bench.read_ac(path)
    assert len(read_freqs) == 101 and zdet[0] == pytest.approx(2e5, rel=1e-4)


def test_ac_cut_short(tmp_path):
    freqs = 1e3 * 10 ** (np.arange(61) / 20)
    path = write_table(tmp_path / "ac.txt", ["frequency", "zdet"], [freqs, 2e5 / np.sqrt(1 + (freqs / 1.6e5) ** 2)])
    with pytest.raises(bench.BenchErrors):
        bench.read_ac(path)


def test_opamp_figures_of_known_loop():
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    vdet = np.clip(2e5 * bench.TEST_SWEEP - 1e-3, -0.94, 0.83)
    found = bench.opamp_figures(bench.TEST_SWEEP, vdet, freqs, 2e5 / np.sqrt(1 + (freqs * 2 * math.pi * 1e-6) ** 2))
    assert found["r_ohm"] == pytest.approx(2e5, rel=1e-9)
    assert found["vos_v"] == pytest.approx(-1e-3, abs=1e-9)
    assert found["tau_s"] == pytest.approx(1e-6, rel=2e-3)
    assert (found["vdet_min_v"], found["vdet_max_v"]) == pytest.approx((-0.94, 0.83))


# trim currents

def test_real_trim_log_reads():
    with open(os.path.join(CASES, "model_trim.log")) as handle:
        currents = bench.parse_trim(handle.read())
    assert sorted(currents) == bench.CODES
    # positive codes sink from SUM and raise Vdet
    assert currents[31] > 0.5e-6 and currents[-31] < -0.5e-6
    assert currents[1] - currents[0] == pytest.approx(21e-9, rel=0.1)


def test_trim_parse_good():
    currents = bench.parse_trim(trim_text(linear_trim()))
    assert currents[-7] == pytest.approx(-140e-9)


def test_trim_missing_code():
    currents = linear_trim()
    del currents[12]
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(trim_text(currents))


def test_trim_code_twice():
    text = trim_text(linear_trim()) + "trim_op 3 6e-08\n"
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(text)


def test_trim_garbled_current():
    text = trim_text(linear_trim()).replace("trim_op 5 1e-07", "trim_op 5 1e-0x7")
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(text)


def test_trim_extra_word():
    text = trim_text(linear_trim()).replace("trim_op 5 1e-07", "trim_op 5 1e-07 A")
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(text)


def test_trim_code_out_of_range():
    text = trim_text(linear_trim()) + "trim_op 32 6e-07\n"
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(text)


def test_trim_empty_output():
    with pytest.raises(bench.MeasureError):
        bench.parse_trim("")


# model against transistors

def test_dc_error_worse_simulator_either_order():
    reference = np.linspace(0, 0.5, 81)
    small, large = reference.copy(), reference.copy()
    small[10] += 0.005
    large[70] -= 0.010
    assert bench.worst_dc_error(reference, {"icarus": small, "verilator": large}) == pytest.approx(2.0)
    assert bench.worst_dc_error(reference, {"icarus": large, "verilator": small}) == pytest.approx(2.0)


def test_dc_error_length_mismatch():
    reference = np.zeros(81)
    with pytest.raises(bench.MeasureError):
        bench.worst_dc_error(reference, {"icarus": np.zeros(80), "verilator": np.zeros(81)})


def test_simulator_gap_over_both_sweeps():
    sweep, codes = np.zeros(81), np.zeros(63)
    wide = codes.copy()
    wide[5] = 0.004
    narrow = sweep.copy()
    narrow[3] = -0.001
    assert bench.simulator_gap([sweep, codes], [narrow, wide]) == pytest.approx(0.8)
    assert bench.simulator_gap([narrow, wide], [sweep, codes]) == pytest.approx(0.8)


def test_simulator_gap_length_mismatch():
    with pytest.raises(bench.MeasureError):
        bench.simulator_gap([np.zeros(81)], [np.zeros(80)])


def test_trim_steps_of_even_codes():
    smallest, largest = bench.trim_steps({"icarus": code_levels(), "verilator": code_levels()})
    assert smallest == pytest.approx(1.0) and largest == pytest.approx(1.0)


def test_trim_steps_sign_follows_vdet():
    smallest, largest = bench.trim_steps({"icarus": code_levels(-LSB_V)})
    assert smallest == pytest.approx(-1.0) and largest == pytest.approx(-1.0)


def test_trim_steps_worse_simulator_either_order():
    narrow, wide = code_levels(), code_levels()
    narrow[31:] += 0.4 * LSB_V          # step from 0 to 1 grows to 1.4 LSB
    wide[10:] -= 0.3 * LSB_V            # one step shrinks to 0.7 LSB
    wide[50:] += 0.2 * LSB_V            # another grows to 1.2 LSB
    for order in ((narrow, wide), (wide, narrow)):
        smallest, largest = bench.trim_steps(dict(zip(("icarus", "verilator"), order)))
        assert smallest == pytest.approx(0.7)
        assert largest == pytest.approx(1.4)


def test_trim_steps_missing_code():
    with pytest.raises(bench.MeasureError):
        bench.trim_steps({"icarus": code_levels()[:-1]})


# decks

def test_every_deck_is_one_thread_at_the_corner_supply():
    decks = [bench.squarer_deck("h.spice", "n.spice"), bench.opamp_deck("h.spice", "n.spice"),
             bench.trim_deck("h.spice", "n.spice"), bench.chain_deck("h.spice", "n.spice"),
             *[bench.pole_deck("h.spice", "n.spice", freq) for freq in bench.POLE_FREQS]]
    for text in decks:
        assert ".include h.spice" in text and ".include n.spice" in text
        assert "set num_threads=1" in text
        assert "Vdd vdd 0 {vdd}" in text


def test_block_decks_join_blocks_themselves():
    for text in (bench.squarer_deck("h", "n"), bench.opamp_deck("h", "n"), bench.trim_deck("h", "n")):
        assert "lusca_chain" not in text and "lusca_power " not in text and "lusca_fixture" not in text
        for cell in ("lusca_bias", "lusca_split", "lusca_core", "lusca_trim", "lusca_ota", "lusca_fb"):
            assert f" {cell}" in text


def test_trim_deck_sets_every_code():
    text = bench.trim_deck("h", "n")
    assert text.count("\nop\n") == 63
    assert text.count('echo "trim_op') == 63


# whole script

def test_bench_without_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, BENCH], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_ammeters_read_current_sunk_from_sum():
    # a 0 V source's current flows from its first node, here the block's output, into SUM
    squarer = bench.squarer_deck("h", "n")
    assert "Viq sum_core sum_held 0" in squarer and "let isq = -i(viq)" in squarer
    trim_deck = bench.trim_deck("h", "n")
    assert "Vit sum_trim sum_held 0" in trim_deck and "let itrim = -i(vit)" in trim_deck
    assert "Itest sum 0 dc 0" in bench.opamp_deck("h", "n")
