"""Model parameter file tests"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import params  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "model_known.params")


def measured_values():
    """A full set with irregular values, as a fit would leave them."""
    values = {
        "fs_hz": 3.05e6 / 7,
        "ds": 0.0286 / 3,
        "fp_hz": 23.7e6 / 3,
        "fa_hz": 1.4e6 / 3,
        "ga": 0.0266 / 7,
        "ca_per_a2": 3.1e9 / 7,
        "a0_a": -1.234567890123e-9,
        "a1": 1.9e-3 / 7,
        "a2_per_a": 24871.3,
        "a3_per_a2": -2.9e7 / 11,
        "r_ohm": 201345.6,
        "tau_s": 1.0065e-6,
        "vos_v": -2.2e-3 / 3,
        "vdet_min_v": -0.1523,
        "vdet_max_v": 0.5587,
    }
    for code in params.CODES:
        values[params.trim_key(code)] = 19.35e-9 * code * (1.02 if code > 0 else 0.99) + 0.3e-9
    return values


def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def known_lines():
    with open(KNOWN) as handle:
        return handle.read().splitlines()


# round trip

def test_round_trip(tmp_path):
    print("write irregular values and read them back")
    values = measured_values()
    path = tmp_path / "round.params"
    params.write(path, values, "round trip")
    found = params.read(path)
    assert list(found) == list(params.KEYS)
    for key, value in values.items():
        assert found[key] == pytest.approx(value, rel=1e-12, abs=0), key


def test_written_file_has_title_and_one_line_per_key(tmp_path):
    print("layout of a written file")
    path = tmp_path / "layout.params"
    params.write(path, measured_values(), "tt corner")
    lines = path.read_text().splitlines()
    assert lines[0] == "# tt corner"
    assert [line.split()[0] for line in lines[1:]] == list(params.KEYS)
    assert len(params.KEYS) == 15 + 63


def test_known_case_reads():
    print("the known case: unequal trim at +5 and -5")
    found = params.read(KNOWN)
    assert found["a2_per_a"] == 2.5e4
    assert found["trim_5_a"] > 0 > found["trim_-5_a"]
    assert abs(found["trim_5_a"]) != pytest.approx(abs(found["trim_-5_a"]), rel=1e-3)


def test_comments_and_blank_lines_are_skipped(tmp_path):
    print("comments and blank lines between keys")
    lines = known_lines()
    path = tmp_path / "commented.params"
    write_lines(path, ["", "   # a comment", *lines[:5], "", "#fp_hz 1", *lines[5:]])
    assert params.read(path) == params.read(KNOWN)


# broken files

def test_missing_key(tmp_path):
    print("tau_s left out")
    path = tmp_path / "missing.params"
    write_lines(path, [line for line in known_lines() if not line.startswith("tau_s ")])
    with pytest.raises(params.ParamError, match="missing parameters: tau_s"):
        params.read(path)


def test_missing_trim_code(tmp_path):
    print("trim_-31_a left out")
    path = tmp_path / "missing_trim.params"
    write_lines(path, [line for line in known_lines() if not line.startswith("trim_-31_a ")])
    with pytest.raises(params.ParamError, match="trim_-31_a"):
        params.read(path)


def test_unknown_key(tmp_path):
    print("trim_32_a is not a code")
    path = tmp_path / "unknown.params"
    write_lines(path, known_lines() + ["trim_32_a 1e-9"])
    with pytest.raises(params.ParamError, match="unknown parameters: trim_32_a"):
        params.read(path)


def test_repeated_key(tmp_path):
    print("vos_v twice")
    path = tmp_path / "repeated.params"
    write_lines(path, known_lines() + ["vos_v 1e-3"])
    with pytest.raises(params.ParamError, match="vos_v given twice"):
        params.read(path)


@pytest.mark.parametrize("word", ["3e-3x", "abc", "3,0e-3", "nan", "inf", "1e999"])
def test_garbled_value(tmp_path, word):
    print(f"vos_v {word}")
    path = tmp_path / "garbled.params"
    write_lines(path, [f"vos_v {word}" if line.startswith("vos_v ") else line for line in known_lines()])
    with pytest.raises(params.ParamError, match="vos_v"):
        params.read(path)


def test_garbled_line(tmp_path):
    print("a trailing word after the value")
    path = tmp_path / "words.params"
    write_lines(path, [line + " V" if line.startswith("vos_v ") else line for line in known_lines()])
    with pytest.raises(params.ParamError, match="expected 'name value'"):
        params.read(path)


def test_missing_file(tmp_path):
    print("no file")
    with pytest.raises(params.ParamError, match="cannot read"):
        params.read(tmp_path / "absent.params")


def test_binary_file(tmp_path):
    print("bytes that are not text")
    path = tmp_path / "binary.params"
    path.write_bytes(b"fp_hz \xff\xfe\x00\x01\n")
    with pytest.raises(params.ParamError, match="not a text file"):
        params.read(path)


# values out of range

@pytest.mark.parametrize("key", ["tau_s", "fs_hz", "fp_hz", "fa_hz", "r_ohm"])
@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_non_positive(tmp_path, key, value):
    print(f"{key} = {value}")
    values = measured_values()
    values[key] = value
    with pytest.raises(params.ParamError, match=f"{key} must be positive"):
        params.check(values)
    path = tmp_path / "non_positive.params"
    with pytest.raises(params.ParamError):
        params.write(path, values, "refused")
    assert not path.exists()
    write_lines(path, [f"{key} {value!r}" if line.startswith(f"{key} ") else line for line in known_lines()])
    with pytest.raises(params.ParamError, match=f"{key} must be positive"):
        params.read(path)


@pytest.mark.parametrize("share", [1.0, -1.0, 1.5])
def test_loss_share_out_of_range(share):
    print(f"ds = {share}")
    values = measured_values()
    values["ds"] = share
    with pytest.raises(params.ParamError, match="ds must lie between -1 and 1"):
        params.check(values)


@pytest.mark.parametrize("share", [0.0, -0.05, 0.999])
def test_loss_share_in_range(share):
    print(f"ds = {share}")
    values = measured_values()
    values["ds"] = share
    assert params.check(values)["ds"] == share


@pytest.mark.parametrize("low, high", [(0.55, -0.15), (0.2, 0.2)])
def test_inverted_range(low, high):
    print(f"range {low} to {high} V")
    values = measured_values()
    values["vdet_min_v"], values["vdet_max_v"] = low, high
    with pytest.raises(params.ParamError, match="vdet_min_v must lie below vdet_max_v"):
        params.check(values)


def test_write_refuses_an_extra_key(tmp_path):
    print("an extra key is not written")
    values = measured_values()
    values["gain"] = 1.0
    path = tmp_path / "extra.params"
    with pytest.raises(params.ParamError, match="unknown parameters: gain"):
        params.write(path, values, "refused")
    assert not path.exists()
