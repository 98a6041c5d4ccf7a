"""Test of layout/rule_margins.py on generated layouts whose margins are known."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_margins.py"
GENERATOR = ROOT / "tests" / "cases" / "rules" / "make_rule_cases.py"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# LU.b comes from a bisection on grown ties and may be a few nm short
TOLERANCE = {"lu_b_margin_um": 0.015}
DEFAULT_TOLERANCE = 0.0005


def run(gds, top):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), top],
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def check_case(gds, expected_path):
    problems = []
    expected = figures(expected_path.read_text())
    result = run(gds, "rule_case")
    printed = figures(result.stdout)

    exit_wanted = int(expected.pop("exit"))
    if (result.returncode != 0) != (exit_wanted != 0):
        problems.append(f"exit {result.returncode}, wanted {exit_wanted}: {result.stderr.strip()}")
    if result.returncode != 0 and not result.stderr.strip():
        problems.append("failed with nothing on stderr")

    for name, value in expected.items():
        if value == "absent":
            if name in printed:
                problems.append(f"{name} printed as {printed[name]}, wanted no line")
        elif name not in printed:
            problems.append(f"{name} missing, wanted {value}")
        elif abs(float(printed[name]) - float(value)) > TOLERANCE.get(name, DEFAULT_TOLERANCE):
            problems.append(f"{name} = {printed[name]}, wanted {value}")
    return problems


def check_unreadable(directory):
    problems = []
    for gds, top, what in [
        (directory / "no_such_file.gds", "rule_case", "a missing file"),
        (GENERATOR, "rule_case", "a file that is no layout"),
        (directory / "clean.gds", "no_such_cell", "a missing top cell"),
    ]:
        result = run(gds, top)
        if result.returncode == 0 or not result.stderr.strip():
            problems.append(f"{what} gave exit {result.returncode}")
    return problems


def main():
    directory = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "rules_dev" / "cases")
    subprocess.run([sys.executable, str(GENERATOR), str(directory)], check=True,
                   stdout=subprocess.DEVNULL)

    failed = False
    cases = sorted(directory.glob("*.expected"))
    if not cases:
        print(f"no cases in {directory}", file=sys.stderr)
        return 1
    results = [(path.stem, check_case(path.with_suffix(".gds"), path)) for path in cases]
    results.append(("unreadable", check_unreadable(directory)))
    for name, problems in results:
        print(f"{'FAIL' if problems else 'ok'} {name}")
        for problem in problems:
            print(f"    {problem}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
