import csv
import dataclasses
import math
import os
import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from command_bench import FIGURE, BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic" / "cases.csv"
DECK = ROOT / "benches" / "logic" / "channel.sp"
TESTBENCH = ROOT / "benches" / "logic" / "reset_test.sv"
SOURCES = ROOT / "benches" / "channel_sources.inc"
RTL = (ROOT / "rtl" / "manpd_cal.sv", ROOT / "rtl" / "manpd_cal_cosim.sv")
COSIM = ROOT / "build" / "cosim" / "manpd_cal_cosim.so"
OSDI = ROOT / "build" / "model" / "manpd.osdi"

BITS = 6
TRIM = tuple(f"trim_bit{bit}" for bit in range(BITS))
PARAMETERS = ("vos_zero", "vos_range") + TRIM + ("trim_centre",)
RANGE_COLUMNS = ("range", "range_edge", "range_width")
FIGURES = ("finished", "cycles_to_done", "code", "offset_after_mv", "done_fell")
CHANGE_FIGURES = ("done_before_edge", "done_after_edge", "code_after_edge", "change_to_done", "lines_moved")
PROCESSES = 2
TOOLS = ("ngspice", "iverilog", "vvp")

# SEARCH TIMING, IN RISING EDGES
SYNC_CYCLES = 2                           # reset release to the first trial
RANGE_CYCLES = 3                          # range change to the restart
SEARCH_CYCLES = 6 * 64 + 1                # first trial to done
CYCLES_TO_DONE = SYNC_CYCLES + SEARCH_CYCLES
CHANGE_TO_DONE = RANGE_CYCLES + SEARCH_CYCLES
START_CODE = 2 ** (BITS - 1)
RUN_MARGIN = 18                           # cycles simulated after the last expected done


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    parameters: dict                      # channel model
    range: int                            # level at the reset release
    range_edge: int | None                # cycles from the release to the range change
    range_width: int | None = None        # cycles until range returns, for a pulse

    @property
    def changes(self):
        if self.range_edge is None:
            return ()
        if self.range_width is None:
            return (self.range_edge,)
        return (self.range_edge, self.range_edge + self.range_width)


# CASES
def read_cases(path):
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise BenchError(f"cannot read the cases: {error}")
    if not rows:
        raise BenchError(f"{path} is empty")

    columns = ("name",) + PARAMETERS + RANGE_COLUMNS
    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    unknown = [name for name in header if name not in columns]
    if unknown or len(set(header)) != len(header):
        raise BenchError(f"{path} has an unknown or repeated column: {', '.join(header)}")

    cases = []
    for number, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise BenchError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        fields = dict(zip(header, (field.strip() for field in row)))
        name = fields.pop("name")
        if not name.isidentifier():
            raise BenchError(f"{path}:{number}: case name {name!r} is not a plain word")
        if name in (case.name for case in cases):
            raise BenchError(f"{path}:{number}: case {name} is listed twice")

        level = fields.pop("range")
        if level not in ("0", "1"):
            raise BenchError(f"{path}:{number}: range = {level!r} is neither 0 nor 1")
        edge = fields.pop("range_edge")
        if edge and not (edge.isdigit() and int(edge) > 0):
            raise BenchError(f"{path}:{number}: range_edge = {edge!r} is not a whole number of cycles above 0")
        width = fields.pop("range_width")
        if width and not (width.isdigit() and int(width) > 0):
            raise BenchError(f"{path}:{number}: range_width = {width!r} is not a whole number of cycles above 0")
        if width and not edge:
            raise BenchError(f"{path}:{number}: range_width is given without range_edge")

        parameters = {}
        for key, text in fields.items():
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{path}:{number}: {key} = {text!r} is not a number")
            parameters[key] = value
        # The search assumes that a higher code lowers out and the centring unit raises it.
        if any(parameters[key] >= 0 for key in TRIM) or parameters["trim_centre"] <= 0:
            raise BenchError(f"{path}:{number}: trim bits must be negative and trim_centre positive")
        cases.append(Case(name, parameters, int(level), int(edge) if edge else None, int(width) if width else None))

    if not cases:
        raise BenchError(f"{path} lists no case")
    return cases


# EXPECTED CODE
def offset(parameters, code, cal, level):
    total = parameters["vos_zero"] + parameters["vos_range"] * level + parameters["trim_centre"] * cal
    for bit in range(BITS):
        if code >> bit & 1:
            total += parameters[f"trim_bit{bit}"]
    return total


def expected_code(parameters, level):
    above = [code for code in range(2 ** BITS) if offset(parameters, code, 1, level) > 0]
    return max(above, default=0)


# EXPECTED TIMING
# A change at cycle c falls between rising edges c and c + 1 after the release, so the first
# synchronising flop takes it at edge c + 1. A change taken before the edge at which the running
# search would raise done restarts the search at edge c + 3, and done waits for the restart.
# A change taken at that edge or later is held, and done stays high until reset.
def restarting_changes(changes):
    start = SYNC_CYCLES
    taken = []
    for change in changes:
        if change + 1 < start + SEARCH_CYCLES:
            start = change + RANGE_CYCLES
            taken.append(change)
    return taken


def search_starts(changes):
    """Rising edges at which trial cycle 0 of each search falls."""
    return [SYNC_CYCLES] + [change + RANGE_CYCLES for change in restarting_changes(changes)]


def search_level(case):
    """The range level under which the last search runs."""
    taken = restarting_changes(case.changes)
    if not taken:
        return case.range
    flips = sum(change <= taken[-1] for change in case.changes)
    return case.range ^ flips % 2


def expected_timing(changes):
    """Cycles from the release to done, and what the last range change should leave."""
    taken = restarting_changes(changes)
    done = search_starts(changes)[-1] + SEARCH_CYCLES
    if not changes:
        return done, None
    last = changes[-1]
    restarted = bool(taken) and taken[-1] == last
    return done, {
        "done_before_edge": int(last + RANGE_CYCLES - 1 >= done),
        "done_after_edge": int(last + RANGE_CYCLES >= done),
        "code_after_edge": START_CODE if restarted else None,
        "change_to_done": CHANGE_TO_DONE if restarted else 0,
        "restarts": len(taken),
    }


def run_cycles(changes):
    starts = search_starts(changes)
    last_event = max([starts[-1] + SEARCH_CYCLES] + [change + RANGE_CYCLES for change in changes])
    return last_event + RUN_MARGIN


# FIGURES
def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{line.strip()!r} is not a number")
        if name in found and found[name] != number:
            raise BenchError(f"{name} is printed twice with different values")
        found[name] = number
    absent = [name for name in names if name not in found]
    if absent:
        raise BenchError(f"no {', '.join(absent)} in the output")
    return {name: found[name] for name in names}


def whole(figures, name):
    value = figures[name]
    if value != int(value):
        raise BenchError(f"{name} = {value} is not a whole number")
    return int(value)


def figures_of(case):
    return FIGURES + (CHANGE_FIGURES if case.changes else ())


def judge(case, figures):
    level = search_level(case)
    want = expected_code(case.parameters, level)
    want_cycles, want_change = expected_timing(case.changes)
    finished = whole(figures, "finished")
    fell = whole(figures, "done_fell")
    cycles = whole(figures, "cycles_to_done")
    code = whole(figures, "code")
    if finished not in (0, 1) or fell not in (0, 1) or not 0 <= code < 2 ** BITS:
        raise BenchError(f"case {case.name}: finished = {finished}, done_fell = {fell} and code = {code} are out of range")

    misses = []
    if not finished:
        misses.append("no done")
    elif cycles != want_cycles:
        misses.append(f"done after {cycles} cycles against {want_cycles}")
    if code != want:
        misses.append(f"code {code} against {want}")
    if fell:
        misses.append("done fell with rst_n high")

    change = ""
    if case.changes:
        for name in ("done_before_edge", "done_after_edge", "change_to_done"):
            value = whole(figures, name)
            if value != want_change[name]:
                misses.append(f"{name} {value} against {want_change[name]}")
        # A held code is the code of the last search.
        want_edge_code = want if want_change["code_after_edge"] is None else want_change["code_after_edge"]
        edge_code = whole(figures, "code_after_edge")
        if edge_code != want_edge_code:
            misses.append(f"code {edge_code} after the last change against {want_edge_code}")
        moved = whole(figures, "lines_moved")
        if want_change["restarts"] == 0 and moved != 0:
            misses.append(f"{moved} outputs moved after a change with done high")
        if want_change["restarts"] > 0 and moved == 0:
            misses.append("no output moved after a restart")
        pulse = f"+{case.range_width}" if case.range_width else ""
        change = f" to {1 - case.range} at {case.range_edge}{pulse}"

    verdict = "MISS, " + ", ".join(misses) if misses else "ok"
    line = (f"{case.name:24s} vos_zero {case.parameters['vos_zero'] * 1e3:+8.3f} mV  range {case.range}{change:14s}  "
            f"searched in {level}  expected {want:2d}  code {code:2d}  cycles {cycles:3d}  "
            f"offset after {figures['offset_after_mv']:+7.3f} mV  {verdict}")
    return bool(misses), line


# RUNS
def check_tools(tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")


def check_files():
    for path in (CASES, DECK, TESTBENCH, SOURCES) + RTL:
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; run openvaf model/manpd.va -o {OSDI.relative_to(ROOT)}")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM.relative_to(ROOT)} is missing; run make cosim")
    # A library older than the RTL would run the previous logic in ngspice while Icarus runs the new one.
    for source in RTL:
        if source.stat().st_mtime > COSIM.stat().st_mtime:
            raise BenchError(f"{COSIM.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; run make cosim")


def case_deck(template, case):
    title, body = template.split("\n", 1)
    cycles = run_cycles(case.changes)
    edge = case.range_edge or cycles
    width = case.range_width or cycles + 10 - edge
    values = dict(case.parameters, range=case.range, range_edge=edge, range_width=width, run_cycles=cycles)
    line = " ".join(f"{key}={value!r}" for key, value in values.items())
    return f"{title}\n.param {line}\n{body.replace('$ROOT', str(ROOT))}"


def run(command, folder, log_name):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    log_path = folder / log_name
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log_path}")
    return result.stdout, log_path


def run_case(case, template, folder):
    deck_path = folder / f"{case.name}.sp"
    deck_path.write_text(case_deck(template, case))
    output, log_path = run(["ngspice", "-b", str(deck_path)], folder, f"{case.name}.log")
    try:
        return read_figures(output, figures_of(case))
    except BenchError as error:
        raise BenchError(f"case {case.name}: {error}; see {log_path}")


def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(RTL[0])], folder, "reset_test_build.log")
    output, log_path = run(["vvp", "-n", str(image)], folder, "reset_test.log")
    try:
        failures = whole(read_figures(output, ("reset_failures",)), "reset_failures")
    except BenchError as error:
        raise BenchError(f"reset test: {error}; see {log_path}")
    return failures, [line for line in output.splitlines() if not FIGURE.match(line)]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        check_tools(TOOLS)
        check_files()
        cases = read_cases(CASES)
        template = DECK.read_text()
        folder.mkdir(parents=True, exist_ok=True)

        # RESET TEST IN ICARUS
        reset_failures, reset_lines = run_reset_test(folder)
        for line in reset_lines:
            print(line)

        # SEARCH ON THE CHANNEL MODEL
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            runs = [pool.submit(run_case, case, template, folder) for case in cases]
            results = [job.result() for job in runs]
        logic_failures = 0
        for case, figures in zip(cases, results):
            missed, line = judge(case, figures)
            logic_failures += missed
            print(line)
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

    print(f"logic_cases = {len(cases)}")
    print(f"logic_failures = {logic_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {logic_failures + reset_failures}")


if __name__ == "__main__":
    main()
