import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path


class DrcError(Exception):
    pass


@dataclass(frozen=True)
class Marker:
    rule: str
    where: str


@dataclass(frozen=True)
class Result:
    database: Path
    markers: tuple

    @property
    def clean(self):
        return not self.markers

    def summary(self):
        if self.clean:
            return f"{self.database}: no violation"
        rules = sorted({marker.rule for marker in self.markers})
        return f"{self.database}: {len(self.markers)} violations of {', '.join(rules)}"


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise DrcError(f"{path}: DRC report is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{path}: DRC report is not readable XML ({error})") from None
    if root.tag != "report-database":
        raise DrcError(f"{path}: not a KLayout report database (root {root.tag!r})")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise DrcError(f"{path}: DRC report has no categories or items section")
    if len(categories) == 0:
        raise DrcError(f"{path}: DRC report lists no rules, so the deck did not run")
    markers = []
    for item in items:
        category = item.find("category")
        if category is None or not (category.text or "").strip():
            raise DrcError(f"{path}: a DRC item has no rule name")
        values = item.find("values")
        where = ""
        if values is not None and len(values):
            where = (values[0].text or "").strip()
        markers.append(Marker(category.text.strip().strip("'"), where))
    return Result(path, tuple(markers))


def run(gds, topcell, run_dir, kit, timeout=900):
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise DrcError(f"{gds}: layout to check is missing")
    if shutil.which("klayout") is None:
        raise DrcError("klayout is not on PATH, so the kit's DRC deck cannot run")
    script = kit.drc_script
    if not script.is_file():
        raise DrcError(f"{script}: the kit's DRC script is missing")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={topcell}",
               f"--run_dir={run_dir}", "--no_density"]
    try:
        finished = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DrcError(f"{gds}: the kit's DRC did not finish in {timeout} s") from None
    (run_dir / "run_drc.out").write_text(finished.stdout + finished.stderr)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"{gds}: the kit's DRC left {len(reports)} full reports in {run_dir} (exit {finished.returncode})")
    result = parse(reports[0])
    if result.clean and finished.returncode != 0:
        raise DrcError(f"{gds}: the kit's DRC exited {finished.returncode} with an empty report; see {run_dir}/run_drc.out")
    return result
