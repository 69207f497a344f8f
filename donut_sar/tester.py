import math
import numbers

DECISIONS = 10
VOTES = 9
RANGE_MV = 30.0
RESOLUTION_MV = 0.1
INPUT_DIGITS = 6


class SearchError(Exception):
    """A failed offset search. It carries the frames read so far in log."""

    def __init__(self, message, log=()):
        super().__init__(message)
        self.log = list(log)


# FRAMES

def check_frame(input_mv, decisions):
    """Return the frame's decisions as a list of ints, or raise SearchError."""
    try:
        decisions = list(decisions)
    except TypeError:
        raise SearchError(f"frame at {input_mv:+.4f} mV is not a sequence of decisions") from None
    if len(decisions) != DECISIONS:
        raise SearchError(f"frame at {input_mv:+.4f} mV has {len(decisions)} decisions, not {DECISIONS}")
    for decision in decisions:
        if not isinstance(decision, numbers.Integral) or isinstance(decision, bool) or decision not in (0, 1):
            raise SearchError(f"frame at {input_mv:+.4f} mV has a decision {decision!r} that is not 0 or 1")
    return [int(decision) for decision in decisions]


def majority(decisions):
    """Vote on the last nine decisions, so there is never a tie.

    The first decision of a test-mode frame is taken just after the DAC moves
    to DTEST, so it is left out of the vote.
    """
    votes = decisions[-VOTES:]
    return int(sum(votes) > VOTES // 2)


# SEARCH

def find_offset(frame_source, range_mv=RANGE_MV, resolution_mv=RESOLUTION_MV):
    """Find the comparator's trip point by a successive-approximation search.

    frame_source(input_mv) converts one frame at the differential input
    input_mv and returns its ten decisions, 1 meaning the input is above the
    trip point. Returns (offset_mv, log), where log holds one
    (input_mv, decisions) pair per frame.
    """
    if not (range_mv > 0 and resolution_mv > 0 and resolution_mv < range_mv):
        raise ValueError(f"bad search range {range_mv} mV or resolution {resolution_mv} mV")
    log = []

    def vote(input_mv):
        input_mv = round(input_mv, INPUT_DIGITS)
        try:
            decisions = frame_source(input_mv)
        except SearchError as error:
            raise SearchError(str(error), log) from None
        log.append((input_mv, decisions))
        try:
            decisions = check_frame(input_mv, decisions)
        except SearchError as error:
            raise SearchError(str(error), log) from None
        log[-1] = (input_mv, decisions)
        return majority(decisions)

    # range ends
    low, high = -range_mv, range_mv
    at_low, at_high = vote(low), vote(high)
    if at_low == at_high:
        raise SearchError(
            f"majority {at_low} at both ends of +-{range_mv:g} mV: "
            "the output is stuck or the offset is out of range", log)
    if at_low == 1:
        raise SearchError(
            f"majority 1 at {low:g} mV and 0 at {high:g} mV: the decisions are inverted", log)

    # bisection to the resolution
    steps = math.ceil(math.log2((high - low) / resolution_mv))
    for _ in range(steps):
        middle = (low + high) / 2
        if vote(middle):
            high = middle
        else:
            low = middle

    offset_mv = round((low + high) / 2, INPUT_DIGITS)
    if offset_mv <= -range_mv + resolution_mv or offset_mv >= range_mv - resolution_mv:
        raise SearchError(
            f"trip point {offset_mv:+.3f} mV is within one step of the end of +-{range_mv:g} mV", log)
    return offset_mv, log


# DECISION LOGS

def format_frame(input_mv, decisions):
    return f"{input_mv:+.{INPUT_DIGITS}f} " + " ".join(str(decision) for decision in decisions)


def write_log(path, log, title=None):
    with open(path, "w") as file:
        if title:
            file.write(f"# {title}\n")
        for input_mv, decisions in log:
            file.write(format_frame(input_mv, decisions) + "\n")


def read_log(path):
    """Read a decision log: one frame a line, the input in mV then the decisions.

    Lines starting with # are comments. A malformed line raises SearchError.
    Decisions are returned as written, so find_offset judges their count and values.
    """
    log = []
    try:
        with open(path) as file:
            lines = file.readlines()
    except OSError as error:
        raise SearchError(f"cannot read decision log {path}: {error.strerror}") from None

    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            input_mv = float(fields[0])
            decisions = [int(field) for field in fields[1:]]
        except ValueError:
            raise SearchError(f"{path} line {number} is not an input and decisions: {line.strip()!r}") from None
        if not math.isfinite(input_mv):
            raise SearchError(f"{path} line {number} has an input that is not finite")
        log.append((round(input_mv, INPUT_DIGITS), decisions))

    if not log:
        raise SearchError(f"decision log {path} holds no frames")
    return log


class Replay:
    """A frame source that answers from a decision log."""

    def __init__(self, log):
        self.frames = {}
        for input_mv, decisions in log:
            key = round(input_mv, INPUT_DIGITS)
            if key in self.frames:
                raise SearchError(f"decision log holds two frames at {key:+.4f} mV")
            self.frames[key] = decisions

    @classmethod
    def from_file(cls, path):
        return cls(read_log(path))

    def __call__(self, input_mv):
        key = round(input_mv, INPUT_DIGITS)
        if key not in self.frames:
            raise SearchError(f"decision log holds no frame at {key:+.{INPUT_DIGITS}f} mV")
        return self.frames[key]
