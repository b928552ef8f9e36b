import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
VERDICTS = ("SIGNOFF PASS", "SIGNOFF OPEN", "SIGNOFF PARTIAL", "SIGNOFF FAIL", "SIGNOFF ERROR")


class AttemptError(Exception):
    pass


def commit(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        # the records of doc/attempts are this command's own output and do not make the tree dirty
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                ":(exclude)doc/attempts"], cwd=root, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head}+changes" if dirty else head


def record(name, copy, sizes_text, log, table):
    """The markdown record of one attempt from signoff's log and spec table; a run without a verdict or a
    table fails."""
    lines = [line for line in log.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(VERDICTS):
        raise AttemptError(f"{copy}/signoff.log ends without a signoff verdict")
    if not table.startswith("| Row |"):
        raise AttemptError(f"{copy}: signoff wrote no spec table")
    source = next((line.split("=", 1)[1].strip().strip('"') for line in sizes_text.splitlines()
                   if line.startswith("source")), "not given")
    return "\n".join([
        f"# Attempt {name}",
        "",
        f"Written by `make attempt ATTEMPT={name}` on commit {commit()}: doc/attempts/{name}.toml built in a copy of the "
        "project and judged by `signoff run signoff/cim.toml --only drc,lvs,pex,spec`.",
        "",
        f"Sizes: {source}",
        "",
        f"Verdict: {lines[-1]}",
        "",
        table.strip(),
        "",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m elmsize.sizing.attempt NAME COPY OUT", file=sys.stderr)
        return 2
    name, copy, out = argv[0], Path(argv[1]), Path(argv[2])
    try:
        log = (copy / "signoff.log").read_text()
        table = (copy / "build" / "signoff" / "cim" / "spec" / "table.md").read_text()
        sizes_text = (copy / "sizes" / "cim4t2t.toml").read_text()
        out.write_text(record(name, copy, sizes_text, log, table))
    except (OSError, AttemptError) as error:
        print(f"elmsize: attempt {name}: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {log.splitlines()[-1] if log else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
