import argparse
import glob
import os
import re
import sys
import time
from pathlib import Path

from .. import tomlfile
from . import RuleError, judge_one, lu_b, wide_metal

VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")

# names that a signoff configuration takes from the environment when [vars] does not set them
ENVIRONMENT = ("PDK_ROOT", "FLOW_HOME")

RULES = (("LU.b", lu_b.judge), ("wide metal", wide_metal.judge))


def expand(text, names, where, depth=0):
    if depth > len(names) + 1:
        raise RuleError(f"{where}: the variables in {text!r} refer to each other in a loop")

    def value(match):
        name = match.group(1) or match.group(2)
        if name in names:
            return expand(str(names[name]), names, where, depth + 1)
        if name in ENVIRONMENT and name in os.environ:
            return os.environ[name]
        raise RuleError(f"{where}: ${name} is set neither in [vars] nor by -D")

    return VARIABLE.sub(value, str(text))


def read_tables(config, defines, root):
    """Every table of the configuration and its includes, with the variables they set and -D overrides."""
    tables = []
    names = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        table = tomlfile.read(path, RuleError)
        tables.append((path, table))

        # included files add up, and none may set a variable that another sets otherwise
        for name, value in table.get("vars", {}).items():
            if name in names and names[name] != value and name not in defines:
                raise RuleError(f"{path}: [vars] sets {name} = {value!r}, but an earlier file set {names[name]!r}")
            names[name] = value
        names.update(defines)

        included = table.get("include", [])
        included = [included] if isinstance(included, str) else included
        if not isinstance(included, list):
            raise RuleError(f"{path}: include is neither a path nor a list of paths")
        for entry in included:
            pending.append(root / expand(entry, names, f"{path}: include"))
    return tables, names


def layouts(config, defines, root):
    """The layout of every [[cell]] of the configuration, or the reason why it cannot be named."""
    tables, names = read_tables(config, defines, root)
    found = []
    for path, table in tables:
        cells = table.get("cell", [])
        if not isinstance(cells, list) or not all(isinstance(cell, dict) for cell in cells):
            raise RuleError(f"{path}: cell is not a list of [[cell]] tables")
        for cell in cells:
            label = cell.get("name", "?")
            where = f"{path}: cell {label}"
            try:
                label = expand(label, names, where)
                if "layout" not in cell:
                    raise RuleError(f"{where}: has no layout")
                pattern = str(root / expand(cell["layout"], names, where))
                matches = sorted(glob.glob(pattern)) if "*" in pattern else [pattern]
                if not matches:
                    raise RuleError(f"{where}: no file matches {pattern}")
                found += [(label, Path(match), None) for match in matches]
            except RuleError as error:
                found.append((label, None, str(error)))
    if not found:
        raise RuleError(f"{config}: lists no [[cell]] with a layout")
    return found


def define(text):
    name, equals, value = text.partition("=")
    if not equals or not name:
        raise argparse.ArgumentTypeError(f"-D takes NAME=VALUE, not {text!r}")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elmsize.rules",
                                     description="LU.b and wide-metal space on every layout of a signoff configuration")
    parser.add_argument("config")
    parser.add_argument("-D", dest="defines", type=define, action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--root", default=".", help="the project's root, which the configuration's paths start from")
    args = parser.parse_args(argv)
    root = Path(args.root)

    try:
        listed = layouts(root / args.config, dict(args.defines), root)
    except Exception as error:
        reason = str(error) if isinstance(error, RuleError) else f"{type(error).__name__}: {error}"
        print(f"rules: {args.config} cannot be read: {reason}", file=sys.stderr)
        return 2

    status = 0
    rows = []
    seconds = {title: 0.0 for title, _ in RULES}
    for label, path, problem in listed:
        if problem:
            print(f"{label}: cannot be judged: {problem}", file=sys.stderr)
            rows.append((label, "-", ["cannot be judged"] * len(RULES)))
            status = 2
            continue
        results = []
        for title, judge in RULES:
            start = time.process_time()
            verdict = judge_one(path, judge, title)
            seconds[title] += time.process_time() - start
            if verdict is None:
                results.append("cannot be judged")
                status = 2
            else:
                results.append(("pass: " if verdict.passed else "FAIL: ") + verdict.figures)
                status = max(status, 0 if verdict.passed else 1)
        rows.append((label, path, results))

    print()
    print(f"rules on the layouts of {args.config}:")
    for label, path, results in rows:
        print(f"  {label} ({path})")
        for (title, _), result in zip(RULES, results):
            print(f"    {title}: {result}")
    times = ", ".join(f"{title} {spent:.2f} s" for title, spent in seconds.items())
    verdict = {0: "pass", 1: "FAIL: a rule is violated", 2: "FAIL: a layout cannot be judged"}[status]
    print(f"rules: {len(rows)} layouts, CPU time {times}; {verdict}")
    return status
