import json
import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from octant.plant import check_parameters, load_parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TYPICAL = ROOT / "tests" / "cases" / "logic_typical.json"
TOP = "octant_logic"
MODULE = "logic_bench"
LOCK_CASES = ["test_lock_from_power_up", "test_loss_and_return"]


class BenchError(RuntimeError):
    pass


# RESULTS

def read_results(path):
    """(tests, failures) from cocotb's JUnit results file; a failure or an error counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: unreadable results ({error})") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"{path}: no test cases in the results")
    failures = sum(1 for case in cases if case.find("failure") is not None or case.find("error") is not None)
    return len(cases), failures


# RUN

def bench_tests():
    """Names of the bench's cocotb tests, in file order."""
    source = (BENCH / f"{MODULE}.py").read_text()
    names = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (test_\w+)", source, re.MULTILINE)
    if not names:
        raise BenchError("no cocotb tests found in the bench")
    return names


def run(parameters, folder, testcases=None):
    """Build the RTL and run each cocotb test in a simulator of its own in `folder`;
    returns (tests, failures, figures)."""
    from cocotb_tools.runner import get_runner

    parameters = check_parameters(parameters)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plant_file = folder / "plant.json"
    plant_file.write_text(json.dumps(parameters, indent=1))
    figures_file = folder / "figures.json"
    figures_file.unlink(missing_ok=True)
    testcases = bench_tests() if testcases is None else list(testcases)

    # the bench module and octant reach the simulator through sys.path
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["OCTANT_PLANT"] = str(plant_file)
    os.environ["OCTANT_FIGURES"] = str(figures_file)

    runner = get_runner("icarus")
    runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOP, build_dir=folder / "build",
                 timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                 log_file=folder / "build.log")
    tests = failures = 0
    for name in testcases:
        results = folder / f"{name}.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "build",
                        test_dir=folder, results_xml=str(results), testcase=name, seed=1,
                        log_file=folder / f"{name}.log")
        except RuntimeError as error:
            raise BenchError(f"{name}: simulation crashed: {error} (log {folder / name}.log)") from None
        counted, failed = read_results(results)
        tests += counted
        failures += failed
        print(f"{name}: {'FAIL' if failed else 'pass'}", flush=True)
    figures = json.loads(figures_file.read_text()) if figures_file.is_file() else {}
    return tests, failures, figures


def lock_times(parameters, folder):
    """Lock from power-up and relock after the reference returns, in us, measured by the bench."""
    tests, failures, figures = run(parameters, folder, LOCK_CASES)
    if tests != len(LOCK_CASES) or failures:
        raise BenchError(f"lock cases: {failures} of {tests} failed (logs in {folder})")
    missing = [name for name in ("lock_us", "relock_us") if name not in figures]
    if missing:
        raise BenchError(f"the bench recorded no {', '.join(missing)}")
    return {"lock_us": float(figures["lock_us"]), "relock_us": float(figures["relock_us"])}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    parameters = load_parameters(TYPICAL)
    started = time.monotonic()
    tests, failures, figures = run(parameters, folder)
    print(f"plant: {parameters['run']}")
    for name, value in sorted(figures.items()):
        print(f"measured {name}: {value:.2f}")
    print(f"run time: {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"tests = {tests}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
