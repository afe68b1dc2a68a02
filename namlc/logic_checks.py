# ============================================================================
#  logic_checks.py  self-checks of the logic bench
# ============================================================================

import dataclasses
import math

import numpy as np


# ----------------------------------------------------------------------------
#  Rules of the logic
# ----------------------------------------------------------------------------

SEARCH_COUNT     = 192
KEEP_COUNT       = 193
FAIL_BAND1_COUNT = 200
FAIL_BAND7_COUNT = 187
SEARCH_START     = 0b100
GAP_CYCLES       = 4
RELEASE_CYCLES   = 2
WATCHDOG_CYCLES  = 16
DIVIDE_RESET     = 0b01

SETTLE, SEARCH, ACQUIRE, LOCKED, LOST = range(5)

# A window count is SEARCH_COUNT target/f rounded up or down. In the bench
# the oscillator sits within 0.1 MHz of the band's mid-range during the
# search and the window clock's edges within 1 ps of a steady clock, about
# 0.003 counts, so a count only this close to a whole number may also give
# the next one. A wider margin would allow bands that the rule cannot give.
COUNT_MARGIN = 0.02

# Events of the record are placed to its sampling grid and the bridges' edges
EVENT_TOLERANCE_S = 3e-9

BAND    = ("band2", "band1", "band0")
DIV_SEL = ("div_sel1", "div_sel0")
STATE   = ("state2", "state1", "state0")


# ----------------------------------------------------------------------------
#  Check results
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Check:
    name:     str
    observed: str
    expected: str
    passed:   bool

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return f"{verdict} {self.name}: {self.observed} vs {self.expected}"


def equal(name, observed, expected):
    return Check(name, str(observed), str(expected), observed == expected)


def member(name, observed, allowed):
    allowed = sorted(allowed)
    text = str(allowed[0]) if len(allowed) == 1 else " or ".join(map(str, allowed))
    return Check(name, str(observed), text, observed in allowed)


def within(name, observed, low=None, high=None, unit="", digits=4):
    """observed inside [low, high]; None leaves that side open."""
    if observed is None or not math.isfinite(observed):
        return Check(name, "none", _range(low, high, unit, digits), False)
    passed = (low is None or observed >= low) and (high is None or observed <= high)
    return Check(name, f"{observed:.{digits}g}{unit}", _range(low, high, unit, digits), passed)


def _range(low, high, unit, digits):
    if low is None:
        return f"at most {high:.{digits}g}{unit}"
    if high is None:
        return f"at least {low:.{digits}g}{unit}"
    return f"{low:.{digits}g} to {high:.{digits}g}{unit}"


def failed(name, reason):
    """A check that could not be made."""
    return Check(name, reason, "a readable record", False)


def binary(value, width):
    return format(value, f"0{width}b")


def _us(time):
    return "never" if time is None else f"{time * 1e6:.3f} us"


# ----------------------------------------------------------------------------
#  Record of one run
# ----------------------------------------------------------------------------

class Record:
    """One run: digital nodes as steps, analog probes as waves.

    events maps a digital node to the (times, values) of its changes, as
    read_vcd gives them. A digital node missing there is read from the
    wrdata column v(p_NAME), whose samples then mark its changes. Analog
    probes are the columns v(NAME).
    """

    def __init__(self, time, vectors, vdd, events=None):
        self.time = np.asarray(time, dtype=float)
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise ValueError("the record needs a rising time scale")
        self.vectors = vectors
        self.vdd = vdd
        self.events = events or {}
        self._steps = {}

    def _column(self, key):
        if key not in self.vectors:
            raise ValueError(f"the record has no column {key}")
        wave = np.asarray(self.vectors[key], dtype=float)
        if wave.size != self.time.size:
            raise ValueError(f"column {key} has {wave.size} samples for {self.time.size} times")
        return wave

    def _sampled(self, name):
        wave = self._column(f"v(p_{name})")
        if np.any(wave < -0.1 * self.vdd) or np.any(wave > 1.1 * self.vdd):
            raise ValueError(f"{name} leaves the logic levels")

        # A sample may fall inside an edge, but never two in a row, while
        # out_undef of the bridge holds vdd/2 for as long as the level is
        # unknown.
        middle = np.abs(wave - 0.5 * self.vdd) < 0.25 * self.vdd
        if np.any(middle[:-1] & middle[1:]):
            at = self.time[np.flatnonzero(middle[:-1] & middle[1:])[0]]
            raise ValueError(f"{name} is unknown at {at * 1e6:.4f} us")
        levels = (wave >= 0.5 * self.vdd).astype(float)
        change = np.flatnonzero(np.diff(levels)) + 1
        return (np.concatenate([self.time[:1], self.time[change]]),
                np.concatenate([levels[:1], levels[change]]))

    def _event(self, name):
        times, values = (np.asarray(array, dtype=float) for array in self.events[name])
        if times.size == 0 or times.size != values.size or np.any(np.diff(times) < 0):
            raise ValueError(f"{name} has no ordered changes in the record")
        late = np.isnan(values) & (times > 0)
        if late.any():
            raise ValueError(f"{name} is unknown at {times[late][0] * 1e6:.4f} us")
        last = np.append(times[1:] != times[:-1], True)
        return times[last], values[last]

    def steps(self, names):
        """(times, values) of a node, or of a word of nodes most significant first.

        A value holds from its time until the next; NaN marks an unknown.
        """
        if isinstance(names, str):
            if names not in self._steps:
                read = self._event if names in self.events else self._sampled
                self._steps[names] = read(names)
            return self._steps[names]
        bits = [self.steps(name) for name in names]
        times = np.unique(np.concatenate([times for times, _ in bits]))
        value = np.zeros(times.size)
        for bit_times, bit_values in bits:
            index = np.searchsorted(bit_times, times, side="right") - 1
            level = np.where(index >= 0, bit_values[np.maximum(index, 0)], np.nan)
            value = 2 * value + level
        return times, value

    def _at(self, names, at):
        times, values = self.steps(names)
        index = int(np.searchsorted(times, at, side="right")) - 1
        if index < 0 or at > self.time[-1]:
            raise ValueError(f"{names} has no value at {at * 1e6:.4f} us")
        if np.isnan(values[index]):
            raise ValueError(f"{names} is unknown at {at * 1e6:.4f} us")
        return index, int(values[index])

    def level(self, name, at):
        return self._at(name, at)[1]

    def word(self, names, at):
        return self._at(names, at)[1]

    def changes(self, names, start=None, stop=None):
        """(time, old, new) of every change of a node or word in [start, stop]."""
        times, values = self.steps(names)
        moved = np.flatnonzero(values[1:] != values[:-1]) + 1
        found = []
        for index in moved:
            time = float(times[index])
            if (start is not None and time < start) or (stop is not None and time > stop):
                continue
            if np.isnan(values[index - 1]) or np.isnan(values[index]):
                raise ValueError(f"{names} is unknown at {time * 1e6:.4f} us")
            found.append((time, int(values[index - 1]), int(values[index])))
        return found

    def first(self, names, value, after, before=None):
        """First time from `after` on at which a node or word equals value, or None."""
        times, values = self.steps(names)
        index = int(np.searchsorted(times, after, side="right")) - 1
        if index >= 0 and values[index] == value:
            return float(after)
        later = np.flatnonzero(values[index + 1:] == value)
        if later.size == 0:
            return None
        time = float(times[index + 1 + later[0]])
        return time if before is None or time <= before else None

    def steady(self, names, value, start, stop):
        """True when a node or word equals value over the whole of [start, stop]."""
        times, values = self.steps(names)
        first = int(np.searchsorted(times, start, side="right")) - 1
        last = int(np.searchsorted(times, stop, side="right")) - 1
        return first >= 0 and bool(np.all(values[first:last + 1] == value))

    def edges(self, name, edge="rise", start=None, stop=None):
        times, values = self.steps(name)
        step = values[1:] - values[:-1]
        found = times[1:][step == (1 if edge == "rise" else -1)]
        if start is not None:
            found = found[found >= start]
        if stop is not None:
            found = found[found <= stop]
        return found

    def wave(self, name):
        return self._column(f"v({name})")

    def value(self, name, at):
        if at < self.time[0] or at > self.time[-1]:
            raise ValueError(f"{at * 1e6:.4f} us lies outside the record")
        return float(np.interp(at, self.time, self.wave(name)))

    def mean(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 2:
            raise ValueError(f"no samples of {name} from {_us(start)} to {_us(stop)}")
        return float(np.mean(self.wave(name)[inside]))

    def period(self, name, start, stop):
        """Mean period of a clock from its rising edges in [start, stop]."""
        edges = self.edges(name, "rise", start, stop)
        if edges.size < 3:
            raise ValueError(f"{name} has fewer than 3 edges from {_us(start)} to {_us(stop)}")
        return float((edges[-1] - edges[0]) / (edges.size - 1))


def fastest_rate(record, name, cycles, start=None, stop=None):
    """Highest mean frequency of a clock over any run of `cycles` cycles."""
    edges = record.edges(name, "rise", start, stop)
    if edges.size <= cycles:
        raise ValueError(f"{name} has {edges.size} edges, fewer than {cycles + 1}")
    spans = edges[cycles:] - edges[:-cycles]
    return float(cycles / spans.min())


def evaluate(name, load, vdd, judge):
    """Checks of one case; a record that cannot be read or judged is one failed check.

    load returns (time, vectors) as read_wrdata gives them, and the events
    of read_vcd or None.
    """
    try:
        (time, vectors), events = load()
        return judge(Record(time, vectors, vdd, events))
    except (ValueError, IndexError, KeyError) as error:
        return [failed(f"{name}.record", str(error))]


# ----------------------------------------------------------------------------
#  Register port
# ----------------------------------------------------------------------------

SPI_HALF_S = 62.5e-9


@dataclasses.dataclass(frozen=True)
class Frame:
    """One 16-bit SPI frame, mode 0: read bit, address, four reserved bits, data."""
    start:   float
    address: int
    data:    int  = 0
    read:    bool = False
    half_s:  float = SPI_HALF_S

    def bits(self):
        word = (int(self.read) << 15) | (self.address << 12) | (self.data & 0xFF)
        return [word >> (15 - bit) & 1 for bit in range(16)]

    def rise(self, bit):
        """Rising sck edge of bit 0 to 15."""
        return self.start + (2 * bit + 1) * self.half_s

    @property
    def end(self):
        return self.start + 33 * self.half_s


def spi_stimulus(frames):
    """d_source table of spi_sck, spi_csn and spi_mosi for the frames."""
    frames = sorted(frames, key=lambda frame: frame.start)
    for frame in frames:
        if not 0 <= frame.address <= 7 or not 0 <= frame.data <= 0xFF:
            raise ValueError(f"frame at {frame.start:.3g} s: address or data out of range")
        if frame.half_s < SPI_HALF_S:
            raise ValueError("the register port runs at 8 MHz at most")
    for first, second in zip(frames, frames[1:]):
        if second.start < first.end + 2 * first.half_s:
            raise ValueError(f"frames at {first.start:.3g} s and {second.start:.3g} s overlap")

    lines = ["* spi_sck spi_csn spi_mosi", "0.0 0s 1s 0s"]
    for frame in frames:
        bits = frame.bits()
        lines.append(f"{frame.start:.12e} 0s 0s {bits[0]}s")
        for bit, value in enumerate(bits):
            lines.append(f"{frame.rise(bit):.12e} 1s 0s {value}s")
            after = bits[bit + 1] if bit < 15 else 0
            lines.append(f"{frame.rise(bit) + frame.half_s:.12e} 0s 0s {after}s")
        lines.append(f"{frame.end:.12e} 0s 1s 0s")
    return "\n".join(lines) + "\n"


def spi_read(record, frame):
    """Data byte of a read frame, miso sampled at the rising sck edges of bits 8 to 15."""
    if not frame.read:
        raise ValueError("the frame is a write")
    value = 0
    for bit in range(8, 16):
        value = 2 * value + record.level("spi_miso", frame.rise(bit))
    return value


def read_back(record, name, frame, expected):
    """A register read through the port against its expected byte."""
    return equal(name, binary(spi_read(record, frame), 8), binary(expected, 8))


def status_word(lock, lost, cal_fail, search_done, band, out_of_window=0):
    return (out_of_window << 7 | band << 4 | search_done << 3 | cal_fail << 2 | lost << 1
            | lock)


# ----------------------------------------------------------------------------
#  Search rule
# ----------------------------------------------------------------------------

def _counts(count, margin):
    """Whole counts that a window of `count` clock periods can give."""
    low = math.floor(count - 1 - margin) + 1
    high = math.ceil(count + 1 + margin) - 1
    if low < 0 or high > 255:
        raise ValueError(f"a count of {count:.1f} does not fit the 8-bit window counter")
    return set(range(low, high + 1))


def final_choice(code, decided, latched):
    """Band after the third step, from the last code counted (xy1) and the keep rule's result.

    xy0 and xy1 are compared on their own latched counts and the one nearer
    SEARCH_COUNT is taken; a tie, or xy of 00, leaves the keep rule's result.
    """
    even = code & 0b110
    if even == 0:
        return decided
    even_offset = abs(latched[even] - SEARCH_COUNT)
    odd_offset = abs(latched[code] - SEARCH_COUNT)
    if even_offset < odd_offset:
        return even
    if odd_offset < even_offset:
        return code
    return decided


def search_ends(counts):
    """Every (band, cal_fail) pair that the search can end on.

    counts maps each code to the whole counts that its window can give. A
    code is counted once, so the same count makes its keep decision and
    the final choice.
    """
    outcomes = set()

    def walk(code, step, latched):
        for count in sorted(counts[code]):
            seen = {**latched, code: count}
            decided = code if count <= KEEP_COUNT else code & ~(1 << step)
            if step > 0:
                walk(decided | (1 << (step - 1)), step - 1, seen)
                continue
            band = final_choice(code, decided, seen)
            if band == 0b111:
                outcomes.add((band, seen[0b111] <= FAIL_BAND7_COUNT))
            elif band == 0b000:
                outcomes.add((band, seen[0b001] >= FAIL_BAND1_COUNT))
            else:
                outcomes.add((band, False))

    walk(SEARCH_START, 2, {})
    return outcomes


def search_outcomes(mid_hz, target_hz, margin=COUNT_MARGIN):
    """Every (band, cal_fail) pair that the search can end on.

    mid_hz holds the frequency of bands 0 to 7 at the search voltage. Each
    window counts SEARCH_COUNT target/f clock periods, rounded either way.
    """
    if len(mid_hz) != 8 or min(mid_hz) <= 0 or target_hz <= 0:
        raise ValueError("eight positive band frequencies and a positive target are needed")
    return search_ends({code: _counts(SEARCH_COUNT * target_hz / hz, margin)
                        for code, hz in enumerate(mid_hz)})


def nearest_excess(mid_hz, target_hz, band):
    """How much further the band's mid-range lies from the target than the nearest band's (Hz)."""
    distance = [abs(hz - target_hz) for hz in mid_hz]
    return distance[band] - min(distance)


# ----------------------------------------------------------------------------
#  Sequences
# ----------------------------------------------------------------------------

def divide_change(record, write_end, until, period):
    """(fall, change, rise, new div_sel) of the output divide after a register write.

    fall is counted from the write's last sck edge, change from the fall
    and rise from the change, all in logic clock periods. None marks a step
    that did not happen before `until`.
    """
    fall = record.first("out_en", 0, write_end, until)
    if fall is None:
        return None, None, None, record.word(DIV_SEL, until)
    moved = record.changes(DIV_SEL, fall, until)
    if not moved:
        return (fall - write_end) / period, None, None, record.word(DIV_SEL, until)
    change = moved[0][0]
    rise = record.first("out_en", 1, change, until)
    return ((fall - write_end) / period, (change - fall) / period,
            None if rise is None else (rise - change) / period, moved[0][2])


def changes_while_enabled(record, resets=(), start=None, stop=None):
    """Times at which div_sel changed while out_en was high, reset aside.

    A reset clears out_en and sets div_sel in the same instant, which the
    post-divider absorbs, so changes at a reset's assertion are left out.
    """
    found = []
    for time, _, _ in record.changes(DIV_SEL, start, stop):
        if any(asserted - EVENT_TOLERANCE_S <= time <= released for asserted, released in resets):
            continue
        if record.level("out_en", time) == 1 or record.level("out_en", time - 1e-12) == 1:
            found.append(time)
    return found


def pump_charge(record, capacitors, at, before, after):
    """Charge delivered into the loop filter between at - before and at + after.

    capacitors maps the probes c1, cp_out and vctrl to their capacitance to
    ground; no other path carries charge while hold is off.
    """
    def total(time):
        return sum(farad * record.value(node, time) for node, farad in capacitors.items())
    return total(at + after) - total(at - before)


# ----------------------------------------------------------------------------
#  Judges of the bench's cases
# ----------------------------------------------------------------------------

def search(record, name, target_hz, mid_hz, after, until, reachable=True):
    """Checks of one band search that starts after `after`; returns (checks, end of search).

    With reachable set the band must also be the one whose mid-range lies
    nearest the target, or a neighbour of it that the rule can give.
    """
    started = record.first(STATE, SEARCH, after, until)
    ended = None if started is None else record.first(STATE, ACQUIRE, started, until)
    if ended is None:
        return [Check(f"{name}.search", f"search {_us(started)}, acquire {_us(ended)}",
                      "a search that ends in acquire", False)], None

    outcomes = search_outcomes(mid_hz, target_hz)
    bands = {found for found, _ in outcomes}
    band = record.word(BAND, ended)
    fails = {int(fail) for found, fail in outcomes if found == band} or {0, 1}
    checks = [
        member(f"{name}.band", band, bands),
        equal(f"{name}.search_done", record.level("search_done", ended), 1),
        member(f"{name}.cal_fail", record.level("cal_fail", ended), fails),
    ]
    if reachable:
        checks.insert(1, nearest(name, band, bands, mid_hz, target_hz))
    return checks, ended


def nearest(name, band, bands, mid_hz, target_hz):
    """The band found against the nearest band and its neighbours that the rule can give.

    A count rounded the other way at a threshold moves the search to the
    neighbouring band, up to about two counts further from the target, so
    no fixed allowance fits every target. The neighbours pass only when
    the rule can end on them for these curves, and a band two away never.
    """
    closest = min(range(8), key=lambda found: abs(mid_hz[found] - target_hz))
    allowed = sorted(found for found in bands if abs(found - closest) <= 1)
    count_hz = target_hz / SEARCH_COUNT

    def place(found):
        return f"band {found} at {(mid_hz[found] - target_hz) / 1e6:+.1f} MHz"

    further = nearest_excess(mid_hz, target_hz, band) / count_hz
    return Check(f"{name}.nearest", f"{place(band)}, {further:.2f} counts further than the nearest",
                 (" or ".join(map(place, allowed)) or "none")
                 + f" (the rule's bands next to the nearest, band {closest})",
                 band in allowed)


def lock_held(record, name, after, until):
    """lock rises after `after` and holds to `until`; returns (check, rise)."""
    rise = record.first("lock", 1, after, until)
    held = rise is not None and record.steady("lock", 1, rise, until)
    observed = f"rose {_us(rise)}" + (", held" if held else ", not held" if rise else "")
    return Check(f"{name}.lock", observed, f"rises after {_us(after)} and holds to {_us(until)}",
                 held), rise


def frequency(record, name, target_hz, until, span=0.5e-6):
    """Mean oscillator frequency over the last span before until, within 0.1 % of the target."""
    ghz = record.mean("freq", until - span, until)
    return within(f"{name}.frequency", ghz, 0.999e-9 * target_hz, 1.001e-9 * target_hz, " GHz",
                  digits=6)


def cold_start(record, name, target_hz, mid_hz, release, until):
    """A search from reset that ends on the predicted band and locks."""
    checks, ended = search(record, name, target_hz, mid_hz, release, until)
    if ended is None:
        return checks
    check, _ = lock_held(record, name, ended, until)
    return checks + [check, frequency(record, name, target_hz, until)]


def calibration_failure(record, name, target_hz, mid_hz, release, until):
    """A search whose end code is out of range; returns (checks, flagged)."""
    checks, ended = search(record, name, target_hz, mid_hz, release, until, reachable=False)
    if ended is None:
        return checks, 0
    raised = record.first("cal_fail", 1, ended, until)
    low = record.steady("lock", 0, release, until)
    acquiring = raised is not None and record.steady(STATE, ACQUIRE, raised, until)
    checks += [
        Check(f"{name}.cal_fail_raised", _us(raised), "raised at the end of the search",
              raised is not None and raised - ended < 0.1e-6),
        Check(f"{name}.lock_low", "low" if low else "rose", "low to the end", low),
        Check(f"{name}.stays_in_acquire", "yes" if acquiring else "no", "yes", acquiring),
    ]
    return checks, int(raised is not None and low)


def divide_writes(record, name, writes, period, until):
    """Output divide after each (frame, div_sel) write of register 0."""
    checks = []
    for number, (frame, requested) in enumerate(writes):
        label = f"{name}.write{number}_{binary(requested, 2)}"
        before = record.word(DIV_SEL, frame.start)
        stop = writes[number + 1][0].start if number + 1 < len(writes) else until
        if requested == before:
            quiet = record.steady("out_en", 1, frame.start, stop) and \
                record.steady(DIV_SEL, before, frame.start, stop)
            checks.append(Check(f"{label}.same", "held" if quiet else "out_en or div_sel moved",
                                "out_en and div_sel held", quiet))
            continue
        fall, change, rise, after = divide_change(record, frame.rise(15), stop, period)
        checks += [
            within(f"{label}.out_en_fall", fall, 1, 8, " cycles", digits=3),
            within(f"{label}.div_sel_gap", change, GAP_CYCLES - 0.3, GAP_CYCLES + 0.3, " cycles",
                   digits=3),
            within(f"{label}.out_en_gap", rise, GAP_CYCLES - 0.3, GAP_CYCLES + 0.3, " cycles",
                   digits=3),
            equal(f"{label}.div_sel", binary(after, 2), binary(requested, 2)),
        ]
    return checks


def divide_quiet(record, name, start, until, resets=()):
    moved = changes_while_enabled(record, resets, start, until)
    return Check(f"{name}.div_sel_while_enabled", f"{len(moved)} changes", "0 changes", not moved)


def reset_at_divide2(record, name, asserted, released, period, until):
    """Reset with the output at /2: div_sel returns to /4 with out_en low, then the gap."""
    before = asserted - EVENT_TOLERANCE_S
    fell = record.first("out_en", 0, before, until)
    moved = record.changes(DIV_SEL, before, until)
    rise = record.first("out_en", 1, released, until)
    delay = None if rise is None else (rise - released) / period
    checks = [
        equal(f"{name}.before", f"div_sel {binary(record.word(DIV_SEL, before), 2)}, "
              f"out_en {record.level('out_en', before)}", "div_sel 00, out_en 1"),
        Check(f"{name}.out_en_at_reset", _us(fell), f"{_us(asserted)} within 3 ns",
              fell is not None and abs(fell - asserted) <= EVENT_TOLERANCE_S),
        Check(f"{name}.div_sel_at_reset",
              ", ".join(f"{binary(new, 2)} {_us(time)}" for time, _, new in moved) or "none",
              f"01 {_us(asserted)} within 3 ns, no other change",
              len(moved) == 1 and moved[0][2] == DIVIDE_RESET
              and abs(moved[0][0] - asserted) <= EVENT_TOLERANCE_S),
        within(f"{name}.out_en_after_release", delay, RELEASE_CYCLES + GAP_CYCLES - 1,
               RELEASE_CYCLES + GAP_CYCLES + EVENT_TOLERANCE_S / period, " cycles", digits=3),
    ]
    if fell is not None and rise is not None:
        low = record.steady("out_en", 0, fell, rise - EVENT_TOLERANCE_S)
        checks.append(Check(f"{name}.out_en_low", "held" if low else "pulsed", "held", low))
    return checks


def reset_mid_search(record, name, asserted, released, period):
    """Reset during the search: reset values while it is low, then settle and a new search."""
    inside = released - EVENT_TOLERANCE_S
    restarted = record.first(STATE, SEARCH, released)
    delay = None if restarted is None else (restarted - released) / period
    return [
        equal(f"{name}.state_before", record.word(STATE, asserted - EVENT_TOLERANCE_S), SEARCH),
        equal(f"{name}.in_reset",
              f"state {record.word(STATE, inside)}, band {binary(record.word(BAND, inside), 3)}, "
              f"hold {record.level('hold', inside)}, cp_en {record.level('cp_en', inside)}, "
              f"search_done {record.level('search_done', inside)}",
              f"state {SETTLE}, band 100, hold 1, cp_en 0, search_done 0"),
        within(f"{name}.search_again", delay, 48 + RELEASE_CYCLES - 1, 48 + RELEASE_CYCLES + 2,
               " cycles", digits=3),
    ]


def override(record, name, frame, band, until):
    """Band override with restart: settle, then acquire on the override band, no search."""
    settled = record.first(STATE, SETTLE, frame.rise(15), until)
    acquired = None if settled is None else record.first(STATE, ACQUIRE, settled, until)
    searched = None if settled is None else record.first(STATE, SEARCH, settled, until)
    checks = [
        Check(f"{name}.restart", f"settle {_us(settled)}, acquire {_us(acquired)}",
              "settle, then acquire", acquired is not None),
        Check(f"{name}.search_skipped", "searched" if searched else "skipped", "skipped",
              searched is None),
    ]
    if acquired is None:
        return checks
    held = record.steady(BAND, band, acquired, until)
    checks += [
        Check(f"{name}.band",
              binary(record.word(BAND, acquired), 3) + (" held" if held else " moved"),
              binary(band, 3) + " held", held),
        equal(f"{name}.search_done", record.level("search_done", acquired), 1),
    ]
    check, _ = lock_held(record, name, acquired, until)
    return checks + [check]


def watchdog(record, name, stopped, restored, window_period, until):
    """Reference stopped: lock falls within the watchdog time; a new search and lock follow."""
    fall = record.first("lock", 0, stopped, until)
    delay = None if fall is None else (fall - stopped) / window_period
    low = fall is not None and record.steady("lock", 0, fall, restored)
    searched = record.first(STATE, SEARCH, restored, until)
    checks = [
        equal(f"{name}.locked_before", record.level("lock", stopped), 1),
        within(f"{name}.lock_cleared", delay, 0, WATCHDOG_CYCLES + 4, " window cycles", digits=3),
        Check(f"{name}.lock_low_while_stopped", "low" if low else "not low", "low", low),
        Check(f"{name}.search_after_restore", _us(searched), "a new search", searched is not None),
    ]
    if searched is not None:
        check, _ = lock_held(record, f"{name}.relock", searched, until)
        checks.append(check)
    return checks


def frequency_jump(record, name, jumped, until):
    """Frequency out of the band: lock falls, the state passes through lost or a new search."""
    fall = record.first("lock", 0, jumped, until)
    searched = None if fall is None else record.first(STATE, SEARCH, fall, until)
    checks = [
        equal(f"{name}.locked_before", record.level("lock", jumped), 1),
        Check(f"{name}.lock_cleared", _us(fall), "cleared after the jump", fall is not None),
        Check(f"{name}.search_after_loss", _us(searched), "a new search", searched is not None),
    ]
    if searched is not None:
        check, _ = lock_held(record, f"{name}.relock", searched, until)
        checks.append(check)
    return checks


def captured(record, frame, period):
    """Status as the logic held it when the read frame captured it."""
    at = frame.rise(7) + frame.half_s + 3 * period
    return status_word(record.level("lock", at), 0, record.level("cal_fail", at),
                       record.level("search_done", at), record.word(BAND, at))


def lost_reads(record, name, first, second, period):
    """Two reads of the status after a loss: lost is set in the first and clear in the second."""
    return [
        equal(f"{name}.status_first", binary(spi_read(record, first), 8),
              binary(captured(record, first, period) | 0b10, 8)),
        equal(f"{name}.status_second", binary(spi_read(record, second), 8),
              binary(captured(record, second, period), 8)),
    ]


def clock_rates(record, name, until, window_hz=44e6, logic_hz=80e6, resolution=1e-5):
    """Fastest window and logic clock over the run; the allowance covers edge time rounding."""
    return [
        within(f"{name}.window_clock", fastest_rate(record, "clk_window", 32, stop=until) / 1e6,
               high=window_hz / 1e6, unit=" MHz"),
        within(f"{name}.logic_clock", fastest_rate(record, "clk_logic", 64, stop=until) / 1e6,
               high=logic_hz * (1 + resolution) / 1e6, unit=" MHz"),
    ]
