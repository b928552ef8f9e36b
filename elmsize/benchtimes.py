import re
from dataclasses import dataclass

from . import benches

# the decks print sums such as 3e-09 + 1e-05 as Python floats, so times this close are equal
TOLERANCE = 1e-15

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
TIME = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)
PWL = re.compile(r"\S+\s+\S+\s+\S+\s+pwl\s*\((.*)\)", re.IGNORECASE)
POINTS = re.compile(r"(?:\s*(?:\{[^{}]*\}|[^\s{}]+))*\s*")
POINT = re.compile(r"\{[^{}]*\}|[^\s{}]+")
TIME_KEYS = ("at", "from", "to", "td")


def fail(bench, message):
    raise benches.BenchError(f"{bench}: {message}")


def seconds(bench, text, unreadable):
    found = TIME.fullmatch(text)
    if not found:
        fail(bench, unreadable)
    return float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)


def ns(time):
    return f"{time * 1e9:g}"


@dataclass
class Measure:
    name: str
    times: list


@dataclass
class Source:
    name: str
    points: list

    def segments(self):
        """(first, last) time of each run of points at one level"""
        runs = []
        for index, (time, value) in enumerate(self.points):
            if index and value == self.points[index - 1][1]:
                runs[-1][1] = time
            else:
                runs.append([time, time])
        return [tuple(run) for run in runs]


@dataclass
class Deck:
    bench: str
    stop: float
    sources: set
    pwl: dict
    measures: list

    def segments(self, name, measure):
        if name not in self.sources:
            fail(self.bench, f"measure {measure.name} is timed by {name}, which the deck does not have")
        if name not in self.pwl:
            fail(self.bench, f"measure {measure.name} is timed by {name}, which is not a pwl source")
        return self.pwl[name].segments()

    def edges(self):
        """(name, first edge's start, last edge's end) of every pwl source that switches"""
        found = []
        for source in self.pwl.values():
            segments = source.segments()
            if len(segments) > 1:
                found.append((source.name, segments[0][1], segments[-1][0]))
        return found


# parsing

def deck_lines(text):
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _measure(bench, line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    if len(words) < 3 or words[1].lower() != "tran" or not NAME.fullmatch(words[2]):
        fail(bench, f"cannot read the measure's name in {line.strip()!r}")
    name = words[2]
    times = []
    seen = set()
    for word in words[3:]:
        # a trig/targ measure may give td= once for each of its two parts
        if word.lower() == "targ":
            seen = set()
        key, equals, text = word.partition("=")
        if equals and key.lower() in TIME_KEYS:
            if key.lower() in seen:
                fail(bench, f"measure {name} names {key.lower()}= twice")
            seen.add(key.lower())
            times.append((key.lower(), text, seconds(bench, text, f"measure {name} {key}={text} is not a time")))
    return Measure(name, times)


def _pwl(bench, name, line):
    found = PWL.fullmatch(line.strip())
    if not found or not POINTS.fullmatch(found[1]):
        fail(bench, f"cannot read the pwl of {name}")
    words = POINT.findall(found[1])
    if not words or len(words) % 2:
        fail(bench, f"the pwl of {name} has {len(words)} numbers, not time and value pairs")
    points = [(seconds(bench, time, f"the pwl of {name} has a time {time!r} that cannot be read"), value)
              for time, value in zip(words[::2], words[1::2])]
    for (before, _), (time, _) in zip(points, points[1:]):
        if time < before:
            fail(bench, f"the pwl of {name} goes back from {ns(before)} to {ns(time)} ns")
    return Source(name, points)


def parse(bench, text):
    stops, sources, pwl, measures = [], set(), {}, []
    control = False
    for line in deck_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        elif head in ("tran", ".tran"):
            if len(words) < 3:
                fail(bench, f"cannot read the run's stop in {line.strip()!r}")
            stops.append(seconds(bench, words[2], f"the tran line's stop {words[2]!r} is not a time"))
        elif head in ("meas", "measure", ".meas", ".measure"):
            measures.append(_measure(bench, line))
        elif not control and head[0] in "vi":
            sources.add(words[0])
            if re.search(r"\bpwl\s*\(", line, re.IGNORECASE):
                pwl[words[0]] = _pwl(bench, words[0], line)

    if not stops:
        fail(bench, "the deck has no tran line")
    if len(stops) > 1:
        fail(bench, f"the deck has {len(stops)} tran lines")
    return Deck(bench, stops[0], sources, pwl, measures)


# rules

def _window(deck, measure):
    """{"from": (text, time), "to": (text, time)} of a measure that must have exactly those two"""
    if sorted(key for key, _, _ in measure.times) != ["from", "to"]:
        fail(deck.bench, f"measure {measure.name} needs exactly one from= and one to=")
    return {key: (text, time) for key, text, time in measure.times}


def _inside(deck, measure, start, end, what):
    for key, text, time in measure.times:
        if time < start - TOLERANCE or time > end + TOLERANCE:
            fail(deck.bench, f"measure {measure.name} {key}={text} lies outside {what}")


@dataclass(frozen=True)
class Run:
    def check(self, deck, measure):
        _inside(deck, measure, 0.0, deck.stop, f"the run (0 to {ns(deck.stop)} ns)")


@dataclass(frozen=True)
class During:
    source: str
    first: int
    last: int | None = None

    def check(self, deck, measure):
        segments = deck.segments(self.source, measure)
        last = self.first if self.last is None else self.last
        span = f"segment {self.first}" if last == self.first else f"segments {self.first} to {last}"
        if not 0 <= self.first <= last < len(segments):
            fail(deck.bench, f"measure {measure.name} is timed by {self.source}'s {span}, but that pwl has "
                             f"segments 0 to {len(segments) - 1}")
        start = segments[self.first - 1][1] if self.first else 0.0
        end = segments[last][1] if last < len(segments) - 1 else deck.stop
        _inside(deck, measure, start, end,
                f"the evaluation of {self.source}'s {span} ({ns(start)} to {ns(end)} ns)")


@dataclass(frozen=True)
class Quiet:
    def check(self, deck, measure):
        edges = deck.edges()
        if not edges:
            return
        name, _, start = max(edges, key=lambda edge: edge[2])
        _inside(deck, measure, start, deck.stop,
                f"the quiet end of the run after {name}'s last edge ({ns(start)} to {ns(deck.stop)} ns)")


@dataclass(frozen=True)
class Covers:
    def check(self, deck, measure):
        window = _window(deck, measure)
        edges = deck.edges()
        if edges:
            name, start, _ = min(edges, key=lambda edge: edge[1])
            text, time = window["from"]
            if time > start + TOLERANCE:
                fail(deck.bench, f"measure {measure.name} from={text} starts after {name}'s first edge at "
                                 f"{ns(start)} ns")
            name, _, end = max(edges, key=lambda edge: edge[2])
            text, time = window["to"]
            if time < end - TOLERANCE:
                fail(deck.bench, f"measure {measure.name} to={text} ends before {name}'s last edge has ended at "
                                 f"{ns(end)} ns")


@dataclass(frozen=True)
class Spans:
    """a window that opens by the start of the source's first edge and closes after the end of its last"""
    source: str

    def check(self, deck, measure):
        window = _window(deck, measure)
        segments = deck.segments(self.source, measure)
        if len(segments) < 2:
            fail(deck.bench, f"measure {measure.name} is timed by {self.source}, which does not switch")
        text, time = window["from"]
        if time > segments[0][1] + TOLERANCE:
            fail(deck.bench, f"measure {measure.name} from={text} starts after {self.source}'s first edge at "
                             f"{ns(segments[0][1])} ns")
        text, time = window["to"]
        if time < segments[-1][0] - TOLERANCE:
            fail(deck.bench, f"measure {measure.name} to={text} ends before {self.source}'s last edge has ended "
                             f"at {ns(segments[-1][0])} ns")


# every measure that a cell bench deck may contain, with the part of the run that its times must lie in; every
# measure must also lie within the run
RULES = {
    "cim": {
        "t_in": Run(),
        **dict.fromkeys(("out_start", "out_least", "out_a_eval", "out_b_eval", "out_c_eval", "out_d_eval", "t_out"),
                        During("vin_a", 1)),
        "victim_v": During("vprst", 1),
        "a_energy": Covers(),
        "b_energy": Covers(),
    },
    "read": {
        **dict.fromkeys(("one_low_max", "zero_low_max"), Spans("vwl")),
        **dict.fromkeys(("one_bl", "one_blb", "zero_bl", "zero_blb"), During("vwl", 1)),
        **dict.fromkeys(("one_q_end", "one_qb_end", "zero_q_end", "zero_qb_end"), Quiet()),
        **dict.fromkeys(("one_energy", "zero_energy"), Covers()),
    },
    "write": {
        **dict.fromkeys(("t_wl", "t_w1", "t_w0"), Run()),
        **dict.fromkeys(("w1_end", "w0_end"), Quiet()),
        **dict.fromkeys(("w1_energy", "w0_energy"), Covers()),
    },
    "hold": dict.fromkeys(("one_high_min", "one_high_max", "one_low_max", "zero_high_min", "zero_high_max",
                           "zero_low_max", "one_fall", "zero_fall"), Quiet()),
    "bitline_low": {
        **dict.fromkeys(("one_high_min", "zero_high_min"), Spans("vdrive")),
        **dict.fromkeys(("one_gap_max", "zero_gap_max", "one_back", "zero_back"), During("vpch", 2)),
    },
    "drift": dict.fromkeys(("one_qb_max", "zero_qb_min"), Run()),
}


def check(bench, text):
    """every measure of a cell bench deck against its rule"""
    if bench not in RULES:
        fail(bench, "no timing rules for this bench")
    deck = parse(bench, text)
    for measure in deck.measures:
        rule = RULES[bench].get(measure.name)
        if rule is None:
            fail(bench, f"measure {measure.name} has no timing rule")
        Run().check(deck, measure)
        rule.check(deck, measure)


def check_run(bench, text, stop):
    """every measure of a deck within the planned run, which the deck's own run must reach"""
    deck = parse(bench, text)
    if deck.stop < stop - TOLERANCE:
        fail(bench, f"the run stops at {ns(deck.stop)} ns, before the planned {ns(stop)} ns")
    for measure in deck.measures:
        _inside(deck, measure, 0.0, stop, f"the planned run (0 to {ns(stop)} ns)")
