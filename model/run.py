"""lusca-power model runs"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCES = [os.path.join(HERE, "lusca_power.sv"), os.path.join(HERE, "tb_lusca_power.sv")]
SIMULATORS = ("icarus", "verilator")
CODES = range(-31, 32)
BUILD_JOBS = 2
STEP_RECORD = "step_ns"
DONE_MARK = "tb: done"
FAILED_LINE = re.compile(r"^(\[\d+\] )?(FATAL|ERROR|%Fatal|%Error|assert:)"
                         r"|Assertion|Segmentation fault|Abort|core dumped", re.MULTILINE)

# A caller's compiler flags would reach Verilator's C++ build, -march=native included.
DROPPED_VARIABLES = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST", "OPT_SLOW",
                     "OPT_GLOBAL", "MAKEFLAGS", "MFLAGS")


class ModelError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def check_simulator(simulator):
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")


def step_picoseconds(step_ns):
    """The step in whole picoseconds; the testbench drives its inputs half a step off the model's."""
    try:
        picoseconds = float(step_ns) * 1000
    except (TypeError, ValueError):
        raise ModelError(f"step {step_ns!r} is not a number")
    whole = round(picoseconds) if math.isfinite(picoseconds) else 0
    if whole < 2 or whole % 2 or abs(picoseconds - whole) > 1e-6:
        raise ModelError(f"step {step_ns} ns is not a whole number of 2 ps")
    return whole


def run_logged(command, log_path, cwd, environment=None):
    """Run a command with its output in a log; returns the output and the exit code."""
    try:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error.strerror}")
    with open(log_path, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout)
    return result.stdout, result.returncode


def first_failure(output):
    """The first line that reports a failure, or None."""
    found = FAILED_LINE.search(output)
    if not found:
        return None
    start = output.rfind("\n", 0, found.start()) + 1
    end = output.find("\n", found.start())
    return output[start:end if end >= 0 else len(output)].strip()


def last_line(output):
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


def build(simulator, work, step_ns=1.0):
    """Compile the model and its testbench in a sub-folder of work; returns the runnable."""
    check_simulator(simulator)
    picoseconds = step_picoseconds(step_ns)
    step_text = repr(picoseconds / 1000)
    folder = os.path.abspath(os.path.join(work, f"{simulator}_{picoseconds}ps"))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    log_path = os.path.join(folder, "build.log")
    progress(f"build {simulator} at a {step_text} ns step in {folder}")

    # build
    environment = {name: value for name, value in os.environ.items() if name not in DROPPED_VARIABLES}
    if simulator == "icarus":
        runnable = os.path.join(folder, "lusca_power_tb.vvp")
        command = ["iverilog", "-g2012", "-s", "tb", f"-Ptb.STEP_NS={step_text}", "-o", runnable, *SOURCES]
    else:
        runnable = os.path.join(folder, "lusca_power_tb")
        command = ["verilator", "--binary", "--build-jobs", str(BUILD_JOBS), "--top-module", "tb",
                   f"-GSTEP_NS={step_text}", "--Mdir", folder, "-o", "lusca_power_tb", *SOURCES]
    output, code = run_logged(command, log_path, folder, environment)

    # check
    if code != 0:
        reason = first_failure(output) or last_line(output)
        raise ModelError(f"{simulator} build exited with {code}: {reason} (log {log_path})")
    if "march=native" in output:
        raise ModelError(f"{simulator} build compiled with -march=native (log {log_path})")
    if not os.path.isfile(runnable):
        raise ModelError(f"{simulator} build wrote no {runnable} (log {log_path})")

    with open(os.path.join(folder, STEP_RECORD), "w") as handle:
        handle.write(step_text + "\n")
    return runnable


def built_step_s(runnable):
    """The time step a runnable was built with, from the record build() leaves beside it."""
    path = os.path.join(os.path.dirname(os.path.abspath(runnable)), STEP_RECORD)
    try:
        with open(path) as handle:
            step_ns = float(handle.read())
    except (OSError, ValueError):
        raise ModelError(f"no readable step record {path}; build the model with build()")
    return step_picoseconds(step_ns) / 1000 * 1e-9


def write_pattern(path, points):
    """Write (t_s, iin_a, code) points, times strictly increasing from 0."""
    lines = ["# t_s iin_a code"]
    previous = None
    for point in points:
        try:
            time_s, iin_a, code = point
            time_s, iin_a = float(time_s), float(iin_a)
        except (TypeError, ValueError):
            raise ModelError(f"pattern point {point!r} is not (t_s, iin_a, code)")
        if not (math.isfinite(time_s) and math.isfinite(iin_a)):
            raise ModelError(f"pattern point {point!r} is not finite")
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise ModelError(f"pattern code {code!r} is not a whole number in -31..31")
        if previous is None and time_s != 0:
            raise ModelError(f"the pattern starts at {time_s} s, not at 0")
        if previous is not None and time_s <= previous:
            raise ModelError(f"pattern time {time_s} s does not increase")
        previous = time_s
        lines.append(f"{time_s!r} {iin_a!r} {int(code)}")
    if previous is None:
        raise ModelError("the pattern holds no points")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def pattern_end_s(path):
    """Time of a pattern's last point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read pattern {path}: {error}")
    for line in reversed(lines):
        words = line.split()
        if words and not words[0].startswith("#"):
            try:
                return float(words[0])
            except ValueError:
                raise ModelError(f"garbled last point in {path}: {line!r}")
    raise ModelError(f"{path} holds no points")


def read_output(path, count, every_s=None):
    """Times and Vdet of a run's output, which must hold count samples, every every_s if given."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read model output {path}: {error}")
    lines = text.splitlines()
    if len(lines) != count:
        raise ModelError(f"{path} holds {len(lines)} lines where {count} were due")
    try:
        values = np.loadtxt(lines, comments=None, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path} holds a garbled line: {error}")
    if values.shape != (count, 2):
        raise ModelError(f"{path} holds {values.shape[0]} rows of {values.shape[1]} where {count} of 2 "
                         "were due")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path} holds a value that is not finite")
    times = values[:, 0]
    if not np.all(np.diff(times) > 0):
        raise ModelError(f"{path}: times do not increase")
    if every_s is not None and np.max(np.abs(times - np.arange(count) * every_s)) > 1e-6 * every_s:
        raise ModelError(f"{path} does not hold a sample every {every_s} s")
    return times, values[:, 1]


def simulate(simulator, runnable, params_path, pattern_path, out_path, every=1):
    """Run a pattern through the model; returns the sample times and Vdet as arrays."""
    check_simulator(simulator)
    if isinstance(every, bool) or not isinstance(every, (int, np.integer)) or every < 1:
        raise ModelError(f"every = {every!r} is not a positive whole number")
    if not os.path.isfile(runnable):
        raise ModelError(f"no runnable {runnable}; build the model first")
    step_s = built_step_s(runnable)
    out_path = os.path.abspath(out_path)
    log_path = os.path.splitext(out_path)[0] + ".log"
    if log_path == out_path:
        log_path += ".log"
    if os.path.exists(out_path):
        os.remove(out_path)

    # run
    plusargs = [f"+params={os.path.abspath(params_path)}", f"+pattern={os.path.abspath(pattern_path)}",
                f"+out={out_path}", f"+every={int(every)}"]
    if simulator == "icarus":
        command = ["vvp", "-n", os.path.abspath(runnable), *plusargs]
    else:
        command = [os.path.abspath(runnable), *plusargs]
    output, code = run_logged(command, log_path, os.path.dirname(out_path))

    # check the log
    failure = first_failure(output)
    if code != 0 or failure:
        reason = failure or last_line(output)
        raise ModelError(f"{simulator} run exited with {code}: {reason} (log {log_path})")
    done = [line for line in output.splitlines() if line.startswith(DONE_MARK)]
    if len(done) != 1:
        raise ModelError(f"{simulator} run did not finish (log {log_path})")

    # check the output against the pattern
    last_step = math.floor(pattern_end_s(pattern_path) / step_s + 1e-6)
    count = last_step // int(every) + 1
    if done[0] != f"{DONE_MARK}, {count} samples":
        raise ModelError(f"{simulator} run ended with {done[0]!r} where {count} samples were due "
                         f"(log {log_path})")
    return read_output(out_path, count, int(every) * step_s)


def hold_levels(simulator, runnable, params_path, work, levels, hold_s=20e-6):
    """Hold each (iin_a, code) level for hold_s in turn; returns Vdet at the end of each hold."""
    step_s = built_step_s(runnable)
    steps = round(hold_s / step_s)
    if steps < 2 or abs(steps * step_s - hold_s) > 1e-6 * step_s:
        raise ModelError(f"a hold of {hold_s} s is not two or more whole steps of {step_s} s")
    levels = list(levels)
    if not levels:
        raise ModelError("no levels to hold")

    # Each level starts on a step and ends one step before the next, and Vdet at a step
    # depends only on the inputs of earlier steps, so a sample every hold reads each hold's end.
    points = []
    for index, level in enumerate(levels):
        try:
            iin_a, code = level
        except (TypeError, ValueError):
            raise ModelError(f"level {level!r} is not (iin_a, code)")
        points.append((index * steps * step_s, iin_a, code))
        points.append((((index + 1) * steps - 1) * step_s, iin_a, code))
    points.append((len(levels) * steps * step_s, *levels[-1]))

    os.makedirs(work, exist_ok=True)
    stem = os.path.join(work, f"hold_{os.path.splitext(os.path.basename(params_path))[0]}_{simulator}")
    write_pattern(stem + ".pattern", points)
    progress(f"{simulator} holds {len(levels)} levels for {hold_s * 1e6:g} us each")
    _, vdet = simulate(simulator, runnable, params_path, stem + ".pattern", stem + ".out", every=steps)
    return vdet[1:]
