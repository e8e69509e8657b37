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

# the recorded squarer sweep was taken in 0.25 uA steps
RECORDED_SWEEP = np.linspace(-10e-6, 10e-6, 81)


def test_real_squarer_sweep_reads():
    ix, isq = bench.read_sweep(os.path.join(CASES, "model_squarer.txt"), ["ix", "isq"], RECORDED_SWEEP)
    assert len(ix) == 81
    # the core sinks more from SUM at either end, and X follows IIN with the splitter's gain
    assert isq[0] > 2e-6 and isq[-1] > 2e-6 and abs(isq[40]) < 1e-8
    assert ix[-1] == pytest.approx(0.955 * 10e-6, rel=0.01)


def test_sweep_figures_of_real_squarer():
    ix, isq = bench.read_sweep(os.path.join(CASES, "model_squarer.txt"), ["ix", "isq"], RECORDED_SWEEP)
    found = bench.squarer_figures(RECORDED_SWEEP, ix, isq)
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


def test_code_lines_set_each_pin_in_place():
    lines = bench.code_lines(-5)
    assert lines == [f"alter @e.xpins.et{bit}[gain] = {level}"
                     for bit, level in zip(range(5, -1, -1), (0, 0, 0, 1, 0, 1))]
    assert bench.code_lines(31)[0] == "alter @e.xpins.et5[gain] = 1"


def test_code_outside_range_fails():
    with pytest.raises(bench.trim.MeasureError):
        bench.code_lines(32)


# decks

def test_every_deck_is_one_thread_at_the_corner_supply():
    decks = [bench.squarer_deck("h.spice", "n.spice"), bench.opamp_deck("h.spice", "n.spice"),
             bench.trim_deck("h.spice", "n.spice"), bench.chain_deck("h.spice", "n.spice"),
             bench.split_ac_deck("h.spice", "n.spice"),
             *[bench.pole_deck("h.spice", "n.spice", freq) for freq in bench.POLE_FREQS],
             *[bench.block_wave_deck("h.spice", "n.spice", freq) for freq in bench.BLOCK_FREQS],
             *[bench.wave_deck("h.spice", "n.spice", name, wave) for name, wave in bench.WAVES.items()]]
    for text in decks:
        assert ".include h.spice" in text and ".include n.spice" in text
        assert "set num_threads=1" in text
        assert "Vdd vdd 0 {vdd}" in text


def test_block_decks_join_blocks_themselves():
    squarer_decks = (bench.squarer_deck("h", "n"), bench.split_ac_deck("h", "n"),
                     bench.block_wave_deck("h", "n", 1e6), bench.pole_deck("h", "n", 1e6))
    opamp = bench.opamp_deck("h", "n")
    trim_text = bench.trim_deck("h", "n")
    for text in (*squarer_decks, opamp, trim_text):
        assert "lusca_chain" not in text and "lusca_power " not in text and "lusca_fixture" not in text
        for cell in ("lusca_bias", "lusca_ota", "lusca_fb"):
            assert f" {cell}" in text
    for text in (*squarer_decks, trim_text):
        assert " lusca_split" in text and " lusca_core" in text
    assert " lusca_trim" in trim_text
    for text in (*squarer_decks, opamp):
        assert " lusca_trim" not in text
    assert " lusca_split" not in opamp and " lusca_core" not in opamp
    # the pins that the splitter and core would hold must not float
    for pin in ("iin", "ibs", "ibc"):
        assert f"Vhold_{pin} {pin} 0 " in opamp


def test_trim_deck_runs_the_codes_asked():
    text = bench.trim_deck("h", "n", bench.PARTIAL_CODES)
    assert text.count("\nop\n") == len(bench.PARTIAL_CODES) == 13
    for code in (0, 1, 16, 31, -31, -8):
        assert f'echo "trim_op {code} ' in text


def test_superposed_currents_of_a_linear_bank():
    # 19.4 nA a code, -1.5 nA at code 0
    measured = {code: -1.5e-9 + 19.4e-9 * code for code in bench.PARTIAL_CODES}
    table = bench.superposed_currents(measured)
    assert sorted(table) == list(range(-31, 32))
    for code in (-31, -13, 3, 23, 31):
        assert table[code] == pytest.approx(-1.5e-9 + 19.4e-9 * code, abs=1e-12)


def test_superposed_currents_of_a_compressed_sink_side():
    # the positive side loses 0.01 % a code squared, which the fit must carry
    def current(code):
        return 19.4e-9 * code * (1 - 1e-4 * code * code) if code > 0 else 19.4e-9 * code
    table = bench.superposed_currents({code: current(code) for code in bench.PARTIAL_CODES})
    assert table[29] == pytest.approx(current(29), rel=1e-3)
    assert table[29] < 19.4e-9 * 29 * 0.95


def test_superposed_currents_need_every_bit_code():
    measured = {code: 19.4e-9 * code for code in bench.PARTIAL_CODES if code != -4}
    with pytest.raises(bench.MeasureError):
        bench.superposed_currents(measured)


def test_parse_trim_refuses_a_code_not_run():
    text = 'trim_op 0 1e-9\ntrim_op 3 5e-8\n'
    with pytest.raises(bench.MeasureError):
        bench.parse_trim(text, (0, 1))


def test_trim_deck_sets_every_code():
    text = bench.trim_deck("h", "n")
    assert text.count("\nop\n") == 63
    assert text.count('echo "trim_op') == 63
    # a reset re-reads the whole netlist, so the codes are altered in place
    assert "reset" not in text and "alterparam" not in text
    assert text.count("alter @e.xpins.et") == 63 * 6


def test_opamp_deck_without_ac():
    sweep = np.linspace(-0.4e-6, 2.0e-6, 13)
    text = bench.opamp_deck("h", "n", sweep, ac=False)
    assert "dc Itest -4e-07 2e-06 2e-07" in text
    assert "ac dec" not in text and "opamp_ac.txt" not in text
    assert "dc Itest -7.5e-06 7.5e-06 2.5e-07" in bench.opamp_deck("h", "n")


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
    for text in (bench.split_ac_deck("h", "n"), bench.block_wave_deck("h", "n", 2.5e6)):
        assert "Viq sum_core sum_held 0" in text and "-i(viq)" in text
    whole = bench.wave_deck("h", "n", "sine_1mhz", bench.WAVES["sine_1mhz"])
    assert "Vic core sum 0" in whole and "let icore = -i(vic)" in whole
    assert "core sum vout lusca_fixture_open" in whole


# waveforms

def wave_record(wave, vdet_of_t, icore_of_t=None, step=0.5e-9):
    t = np.arange(int(round(wave.stop / step)) + 1) * step
    icore = icore_of_t(t) if icore_of_t else np.zeros_like(t)
    return t, vdet_of_t(t), icore


def test_sine_points_follow_source():
    wave = bench.WAVES["sine_2p5mhz"]
    assert wave.source() == "sin(0 1e-05 2.5e+06)"
    points = wave.points()
    assert points[0] == (0.0, 0.0, 0)
    assert points[-1][0] == pytest.approx(wave.stop)
    quarter = int(round(0.1e-6 / bench.WAVE_STEP_S))
    assert points[quarter][1] == pytest.approx(10e-6, rel=1e-9)


def test_square_points_follow_pulse():
    wave = bench.WAVES["square_4mhz"]
    assert wave.source() == "pulse(-7.07e-06 7.07e-06 0 1e-08 1e-08 1.15e-07 2.5e-07)"
    points = wave.points()
    assert points[:5] == [(0.0, -7.07e-6, 0), (10e-9, 7.07e-6, 0), (125e-9, 7.07e-6, 0),
                          (135e-9, -7.07e-6, 0), (250e-9, -7.07e-6, 0)]
    times = [point[0] for point in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(wave.stop)


def test_unknown_wave_shape():
    with pytest.raises(bench.MeasureError):
        bench.Wave("triangle", 1e6, 1e-5)


def test_period_mean_ignores_ripple():
    t = np.linspace(0, 2e-6, 3001)
    y = 0.25 + 0.02 * np.sin(2 * math.pi * 2.5e6 * t) + 0.01 * np.cos(2 * math.pi * 5e6 * t)
    assert bench.period_mean(t, y, 2.5e6, 5) == pytest.approx(0.25, abs=1e-7)


def test_period_mean_uses_last_periods():
    t = np.linspace(0, 4e-6, 4001)
    y = np.where(t < 2e-6, 0.0, 0.3)
    assert bench.period_mean(t, y, 1e6, 2) == pytest.approx(0.3, abs=1e-12)


def test_period_mean_record_too_short():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(bench.MeasureError):
        bench.period_mean(t, np.zeros_like(t), 1e6, 2)


def test_tone_phase_and_size():
    t = np.linspace(0, 3e-6, 6001)
    y = 1e-7 * np.sin(2 * math.pi * 1e6 * t) + 3e-8 * np.cos(2 * math.pi * 2e6 * t)
    assert bench.tone(t, y, 1e6, 2) == pytest.approx(-1e-7j, abs=1e-11)
    assert bench.tone(t, y, 2e6, 2) == pytest.approx(3e-8, abs=1e-11)


def test_ripple_at_f_and_2f():
    wave = bench.WAVES["sine_1mhz"]
    t, vdet, _ = wave_record(wave, lambda t: 0.24 + 0.0036 * np.sin(2 * math.pi * 1e6 * t)
                             + 0.019 * np.cos(2 * math.pi * 2e6 * t))
    first, second = bench.ripple(t, vdet, wave)
    assert first == pytest.approx(0.0072, rel=1e-4)
    assert second == pytest.approx(0.038, rel=1e-4)


def test_wave_reads(tmp_path):
    wave = bench.WAVES["square_4mhz"]
    t, vdet, icore = wave_record(wave, lambda t: 0.2 + 0 * t, lambda t: 1e-6 + 0 * t)
    path = write_table(tmp_path / "square.txt", ["time", "vdet", "icore"], [t, vdet, icore])
    read_t, read_vdet, read_icore = bench.read_wave(path, wave)
    assert read_t[-1] == pytest.approx(wave.stop) and read_icore[0] == pytest.approx(1e-6)


def test_wave_cut_short(tmp_path):
    wave = bench.WAVES["square_4mhz"]
    t, vdet, icore = wave_record(wave, lambda t: 0.2 + 0 * t)
    keep = t < wave.stop - 1e-7
    path = write_table(tmp_path / "square.txt", ["time", "vdet", "icore"], [t[keep], vdet[keep], icore[keep]])
    with pytest.raises(bench.BenchErrors):
        bench.read_wave(path, wave)


def test_wave_missing_column(tmp_path):
    wave = bench.WAVES["sine_1mhz"]
    t, vdet, _ = wave_record(wave, lambda t: 0.2 + 0 * t)
    path = write_table(tmp_path / "sine.txt", ["time", "vdet"], [t, vdet])
    with pytest.raises(bench.BenchErrors):
        bench.read_wave(path, wave)


def test_mean_error_worse_wave_and_simulator_either_order():
    reference = {"sine_2p5mhz": 0.240, "square_4mhz": 0.213}
    close = {"sine_2p5mhz": 0.241, "square_4mhz": 0.213}
    far = {"sine_2p5mhz": 0.240, "square_4mhz": 0.206}
    for order in ((close, far), (far, close)):
        runs = dict(zip(("icarus", "verilator"), order))
        assert bench.worst_mean_error(reference, runs) == pytest.approx(1.4)


def test_mean_error_sign_does_not_hide():
    reference = {"sine_2p5mhz": 0.240, "square_4mhz": 0.213}
    low = {"sine_2p5mhz": 0.235, "square_4mhz": 0.213}
    assert bench.worst_mean_error(reference, {"icarus": low}) == pytest.approx(1.0)


def test_mean_error_missing_wave():
    with pytest.raises(bench.MeasureError):
        bench.worst_mean_error({"sine_2p5mhz": 0.24, "square_4mhz": 0.21}, {"icarus": {"sine_2p5mhz": 0.24}})


def test_mean_error_without_runs():
    with pytest.raises(bench.MeasureError):
        bench.worst_mean_error({"sine_2p5mhz": 0.24}, {})


def test_ripple_error_worse_harmonic_and_simulator_either_order():
    reference = [0.0072, 0.038]
    small_f = [0.00125, 0.0393]
    large_2f = [0.0072, 0.076]
    for order in ((small_f, large_2f), (large_2f, small_f)):
        runs = dict(zip(("icarus", "verilator"), order))
        assert bench.worst_ripple_error(reference, runs) == pytest.approx(100.0)
    assert bench.worst_ripple_error(reference, {"icarus": small_f}) == pytest.approx((1 - 0.00125 / 0.0072) * 100)


def test_ripple_error_needs_reference_ripple():
    with pytest.raises(bench.MeasureError):
        bench.worst_ripple_error([0.0, 0.038], {"icarus": [0.001, 0.038]})


def test_ripple_error_length_mismatch():
    with pytest.raises(bench.MeasureError):
        bench.worst_ripple_error([0.0072, 0.038], {"icarus": [0.0072]})


# splitter and core

def test_split_ac_reads(tmp_path):
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    hx = 0.955 / (1 + 1j * freqs / 60e6)
    hq = -2.2e-3 + 0 * freqs
    path = write_table(tmp_path / "split_ac.txt", ["frequency", "ix_re", "ix_im", "isq_re", "isq_im"],
                       [freqs, hx.real, hx.imag, hq.real, hq.imag])
    read_freqs, read_hx, read_hq = bench.read_split_ac(path)
    assert read_hx[-1] == pytest.approx(hx[-1], rel=1e-9) and read_hq[0] == pytest.approx(-2.2e-3)


def test_split_ac_cut_short(tmp_path):
    freqs = 1e3 * 10 ** (np.arange(81) / 20)
    path = write_table(tmp_path / "split_ac.txt", ["frequency", "ix_re", "ix_im", "isq_re", "isq_im"],
                       [freqs, freqs * 0 + 0.95, freqs * 0, freqs * 0, freqs * 0])
    with pytest.raises(bench.BenchErrors):
        bench.read_split_ac(path)


def test_block_reads_and_cut_short(tmp_path):
    stop = bench.block_stop(1e6)
    t = np.linspace(0, stop, 4001)
    isq = 1.2e-6 * (1 - np.cos(4 * math.pi * 1e6 * t))
    path = write_table(tmp_path / "block.txt", ["time", "isq"], [t, isq])
    read_t, _ = bench.read_block(path, 1e6)
    assert read_t[-1] == pytest.approx(stop)
    path = write_table(tmp_path / "short.txt", ["time", "isq"], [t[:-400], isq[:-400]])
    with pytest.raises(bench.BenchErrors):
        bench.read_block(path, 1e6)


def test_block_tones_of_known_output():
    runs = {}
    for freq in bench.BLOCK_FREQS:
        t = np.linspace(0, bench.block_stop(freq), 8001)
        runs[freq] = (t, 1.2e-6 + 0.1e-6 * np.sin(2 * math.pi * freq * t) - 1.2e-6 * np.cos(4 * math.pi * freq * t))
    for mean, first, second in bench.block_tones(runs).values():
        assert mean == pytest.approx(1.2e-6, rel=1e-6)
        assert first == pytest.approx(0.1e-6, rel=1e-4)
        assert second == pytest.approx(1.2e-6, rel=1e-4)


def test_dynamic_figures_recover_known_blocks():
    print("a made-up splitter and core whose 10 uA runs follow the model exactly")
    fs, ds, fx, fp, fa, ga, ca = 3e6, 0.03, 60e6, 30e6, 1.4e6, 0.027, 3e9
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    s = 1j * freqs
    loss = 1 - ds * (s / fs) / (1 + s / fs)
    hx = 0.955 * loss / (1 + s / fx)
    hq = (-2.2e-3 + ga * (s / fa) / (1 + s / fa)) * loss / (1 + s / fp)
    amplitudes = [0.3e-6 * abs(1 - ds * (1j * f / fs) / (1 + 1j * f / fs)) ** 2 / (1 + (f / fp) ** 2)
                  for f in bench.POLE_FREQS]
    squarer = {"coefficients": [0.0, -2.2e-3, 2.47e4, 3.4e6]}
    values = {"fs_hz": fs, "ds": ds, "fp_hz": fp, "fa_hz": fa, "a0_a": 0.0, "a1": -2.2e-3, "a2_per_a": 2.47e4,
              "a3_per_a2": 3.4e6, "ga": ga}
    runs = {}
    for freq in bench.BLOCK_FREQS:
        step = 0.5e-9
        t = np.arange(int(round(bench.block_stop(freq) / step)) + 1) * step
        base, term = bench.fit.squarer_response(step, 10e-6 * np.sin(2 * math.pi * freq * t), values)
        runs[freq] = (t, base + ca * term)
    found, found_fx, replica = bench.dynamic_figures(squarer, amplitudes, (freqs, hx, hq), runs)
    assert found["fs_hz"] == pytest.approx(fs, rel=1e-4)
    assert found["ds"] == pytest.approx(ds, rel=1e-3)
    assert found_fx == pytest.approx(fx, rel=1e-3)
    assert found["fp_hz"] == pytest.approx(fp, rel=1e-3)
    assert found["fa_hz"] == pytest.approx(fa, rel=2e-3)
    assert found["ga"] == pytest.approx(ga, rel=2e-3)
    assert found["ca_per_a2"] == pytest.approx(ca, rel=0.02)
    for freq, (t, isq) in runs.items():
        assert abs(replica[freq]) == pytest.approx(abs(bench.tone(t, isq, freq, bench.BLOCK_PERIODS)), rel=2e-3)


def test_sum_shift_in_full_scale(tmp_path):
    wave = bench.WAVES["sine_1mhz"]
    t, vdet, icore = wave_record(wave, lambda t: 0.245 + 0 * t,
                                 lambda t: 1.2253e-6 - 1.2e-6 * np.cos(4 * math.pi * 1e6 * t))
    write_table(tmp_path / "sine_1mhz.txt", ["time", "vdet", "icore"], [t, vdet, icore])
    tones = {1e6: (1.2250e-6, 1.16e-7, 1.22e-6)}
    assert bench.sum_shift(str(tmp_path), tones, 2e5) == pytest.approx(0.3e-9 * 2e5 / 0.5 * 100, rel=1e-3)
    tones = {1e6: (1.2256e-6, 1.16e-7, 1.22e-6)}
    assert bench.sum_shift(str(tmp_path), tones, 2e5) == pytest.approx(0.3e-9 * 2e5 / 0.5 * 100, rel=1e-3)


def test_sum_shift_without_block_run(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.sum_shift(str(tmp_path), {2.5e6: (1e-6, 0, 0)}, 2e5)


# job slots

@pytest.mark.parametrize("text, count", [(None, 1), ("3", 3)])
def test_job_count(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv(bench.JOBS_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(bench.JOBS_VARIABLE, text)
    assert bench.job_count() == count


@pytest.mark.parametrize("text", ["0", "two", "-1", ""])
def test_job_count_refuses(monkeypatch, text):
    monkeypatch.setenv(bench.JOBS_VARIABLE, text)
    with pytest.raises(bench.MeasureError):
        bench.job_count()


def test_one_slot_runs_a_heavy_job():
    slots = bench.Slots(1)
    results = bench.run_jobs({"build": (2, lambda: "built"), "deck": (1, lambda: "ran")}, slots)
    assert results == {"build": "built", "deck": "ran"}


def test_wave_missing_file(tmp_path):
    with pytest.raises(bench.BenchErrors):
        bench.read_wave(str(tmp_path / "sine_1mhz.txt"), bench.WAVES["sine_1mhz"])


def test_split_ac_missing_column(tmp_path):
    freqs = 1e3 * 10 ** (np.arange(101) / 20)
    path = write_table(tmp_path / "split_ac.txt", ["frequency", "ix_re", "ix_im", "isq_re"],
                       [freqs, freqs * 0 + 0.95, freqs * 0, freqs * 0])
    with pytest.raises(bench.BenchErrors):
        bench.read_split_ac(path)


def test_block_missing_file(tmp_path):
    with pytest.raises(bench.BenchErrors):
        bench.read_block(str(tmp_path / "block_1mhz.txt"), 1e6)


def test_tone_record_too_short():
    t = np.linspace(0, 1.5e-6, 1001)
    with pytest.raises(bench.MeasureError):
        bench.tone(t, np.sin(2 * math.pi * 1e6 * t), 1e6, 2)
