#!/usr/bin/env python3
"""Sinc3 decimator benches in Icarus"""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "decimator"
sys.path.insert(0, str(BENCH_DIR))
from sinc3_reference import RATIO  # noqa: E402

RTL = ROOT / "rtl" / "sulcus_sinc3.sv"
TOP = "sulcus_sinc3"
RESET_TB = BENCH_DIR / "sinc3_reset_tb.sv"
TEST_MODULE = "test_sinc3"
SEED = 1
RESET_CLOCKS = 4
RUN_CLOCKS = 640


class BenchError(RuntimeError):
    pass


def count_failures(results_xml, expected_tests):
    """Failed tests in a cocotb results file, with every expected test present.

    A test that is missing, skipped or ends in an error counts as a fault of the run,
    not as a pass.
    """
    try:
        root = ElementTree.parse(results_xml).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"can't read {results_xml}: {error}") from error

    cases = root.findall(".//testcase")
    if len(cases) != expected_tests:
        raise BenchError(f"{results_xml} holds {len(cases)} tests, expected {expected_tests}")
    failures = 0
    for case in cases:
        if case.find("skipped") is not None:
            raise BenchError(f"test {case.get('name')} was skipped")
        if case.find("failure") is not None or case.find("error") is not None:
            failures += 1
    return failures


def read_reset_log(text, checked_edges, valid_words):
    """Unknown output bits from the reset test's log, once the run is shown complete."""
    figures = {}
    for name, value in re.findall(r"^reset\.(\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name in figures:
            raise BenchError(f"reset.{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"reset.{name} = {value} is no count")
        figures[name] = int(value)

    for name in ("checked_edges", "valid_words", "unknown_bits"):
        if name not in figures:
            raise BenchError(f"reset.{name} missing from the reset test's log")
    if figures["checked_edges"] != checked_edges:
        raise BenchError(f"reset test checked {figures['checked_edges']} edges of {checked_edges}")
    if figures["valid_words"] != valid_words:
        raise BenchError(f"reset test saw {figures['valid_words']} words of {valid_words}")
    return figures["unknown_bits"]


def run(command, log, cwd):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"can't run {command[0]}: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


def reset_test(work):
    print("reset test: compiling", flush=True)
    binary = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), f"-Psinc3_reset_tb.RESET_CLOCKS={RESET_CLOCKS}",
         f"-Psinc3_reset_tb.RUN_CLOCKS={RUN_CLOCKS}", str(RTL), str(RESET_TB)],
        work / "reset_build.log", work)

    print("reset test: running", flush=True)
    log = work / "reset.log"
    run(["vvp", "-n", str(binary)], log, work)
    unknown = read_reset_log(log.read_text(), RESET_CLOCKS + RUN_CLOCKS, RUN_CLOCKS // RATIO)
    print(f"reset test: {unknown} unknown output bits", flush=True)
    return unknown


def cocotb_bench(work):
    try:
        from cocotb_tools.runner import get_runner
        from test_sinc3 import STIMULI
    except ImportError as error:
        raise BenchError(f"can't load the cocotb bench: {error}") from None

    runner = get_runner("icarus")
    print("cocotb bench: building", flush=True)
    runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=work / "sim_build",
                 timescale=("1ns", "1fs"), always=True)

    print(f"cocotb bench: running {len(STIMULI)} streams", flush=True)
    results = work / "results.xml"
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(results), seed=SEED,
                    extra_env={"PYTHONDONTWRITEBYTECODE": "1"}, log_file=work / "cocotb.log")
    except SystemExit as stop:
        raise BenchError(f"simulation exited with {stop.code}, see {work / 'cocotb.log'}") from None
    failures = count_failures(results, len(STIMULI))
    print(f"cocotb bench: {failures} of {len(STIMULI)} tests failed", flush=True)
    return failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"decimator bench in {work}", flush=True)

    try:
        unknown = reset_test(work)
        failures = cocotb_bench(work)
    except BenchError as error:
        print(f"decimator bench failed: {error}", file=sys.stderr)
        return 1

    print("decimator bench done", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
