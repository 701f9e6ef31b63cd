# ------------------------------------------------------------------------------
# edges.py  clk periods and pulses from enable to park
# ------------------------------------------------------------------------------

import bisect

from jujrc.clock import ClockError, crossings

NAMES = ["clk", "en", "range", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd"]
TRIM_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
SETTING_PINS = ["range"] + TRIM_PINS

MID_SHARE       = 0.5
LOW_SHARE       = 0.1
HIGH_SHARE      = 0.9
CHANGE_GAP_S    = 20e-9
PARK_MARGIN_S   = 200e-9
SEGMENT_PERIODS = 4
SETTLED_PERIODS = 3


# ------------------------------------------------------------------------------
# Levels and pins
# ------------------------------------------------------------------------------

def supply_of(columns):
    """The supply S of every threshold: the largest value of the vdd column."""
    supply = max(columns["vdd"])
    if supply <= 0.0:
        raise ClockError("vdd never rises above 0 V")
    return supply


def value_at(time, values, t):
    """Waveform value at t, linearly interpolated."""
    k = bisect.bisect_right(time, t)
    if k == 0:
        return values[0]
    if k == len(time):
        return values[-1]
    t0, t1 = time[k - 1], time[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def between(edges, start, stop, closed=False):
    """Edges in [start, stop), or in [start, stop] when closed."""
    last = bisect.bisect_right(edges, stop) if closed else bisect.bisect_left(edges, stop)
    return edges[bisect.bisect_left(edges, start):last]


def pin_events(time, values, level, name):
    """(state at the start, crossing times, state after each) of one pin.

    A pin is high above level; its crossings are the times it changes.
    """
    rising = [(t, True) for t in crossings(time, values, level, True)]
    falling = [(t, False) for t in crossings(time, values, level, False)]
    events = sorted(rising + falling)
    start = values[0] > level
    state = start
    for t, new in events:
        if new == state:
            raise ClockError(f"{name} crosses {level:.4g} V twice the same way by {t * 1e6:.6f} us")
        state = new
    return start, [t for t, _ in events], [new for _, new in events]


def read_pins(time, columns, supply):
    """Events of en and of the setting pins at the 50 % level."""
    return {name: pin_events(time, columns[name], MID_SHARE * supply, name)
            for name in ["en"] + SETTING_PINS}


def state_at(pin, t, inclusive=True):
    """Pin state at t; inclusive counts a crossing at t itself."""
    start, times, states = pin
    find = bisect.bisect_right if inclusive else bisect.bisect_left
    k = find(times, t)
    return states[k - 1] if k else start


def setting_at(pins, t, inclusive=True):
    """(range bit, trim code) at t, the code from trim4 down to trim0."""
    code = 0
    for name in TRIM_PINS:
        code = 2 * code + int(state_at(pins[name], t, inclusive))
    return int(state_at(pins["range"], t, inclusive)), code


def setting_name(setting):
    return f"{'high' if setting[0] else 'low'} range code {setting[1]}"


def setting_changes(pins):
    """Pin changes as (first, last, setting before, setting after).

    Crossings of the range and trim pins closer than 20 ns to the one before
    make one change spanning its first to its last crossing. The codes inside
    a span are no setting: before is the setting ahead of the first crossing,
    after the one following the last.
    """
    times = sorted(t for name in SETTING_PINS for t in pins[name][1])
    spans = []
    for t in times:
        if spans and t - spans[-1][1] < CHANGE_GAP_S:
            spans[-1][1] = t
        else:
            spans.append([t, t])
    return [(first, last, setting_at(pins, first, inclusive=False), setting_at(pins, last))
            for first, last in spans]


# ------------------------------------------------------------------------------
# Enable and park
# ------------------------------------------------------------------------------

def enable_stretches(en):
    """(rise, fall) of each en-high stretch; en must start and end low."""
    start, times, states = en
    if start:
        raise ClockError("en is high at the start of the record")
    if not times:
        raise ClockError("en never rises")
    if len(times) == 1:
        raise ClockError("en never falls")
    if states[-1]:
        raise ClockError(f"en is high at the end of the record, since {times[-1] * 1e6:.6f} us")
    return list(zip(times[0::2], times[1::2]))


def stays_below(time, values, start, stop, level):
    """True when values get below level after start and stay below through stop."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    k = first
    while k < last and values[k] >= level:
        k += 1
    if k == last:
        return False
    if any(value >= level for value in values[k:last]):
        return False
    return value_at(time, values, stop) < level


def park_after(time, clk, fall, limit, rises, falls, supply):
    """Park after one en fall.

    The park is the first clk falling edge at or after the en fall after which
    clk stays below 0.1 S until limit (the next en rise or the end of the
    record). When clk is already low at the en fall and does not fall again,
    the park is the en fall itself.
    """
    failure = f"clk not parked after the en fall at {fall * 1e6:.6f} us"

    # clk cannot stay low after a falling edge that has another one after it,
    # so the last falling edge before limit is the only candidate
    later = between(falls, fall, limit)
    if later:
        park = later[-1]
    elif value_at(time, clk, fall) < MID_SHARE * supply:
        park = fall
    else:
        raise ClockError(f"{failure}: clk stays high")

    if any(t > park for t in between(rises, park, limit)):
        raise ClockError(f"{failure}: clk rises again")
    if not stays_below(time, clk, park, limit, LOW_SHARE * supply):
        raise ClockError(f"{failure}: clk does not stay below {LOW_SHARE * supply:.4g} V")
    return park


def running_windows(time, clk, stretches, rises, supply):
    """en-high stretches, joined where en rises again before clk has parked.

    A parked clk is low. When clk is still high at the next en rise and the
    en-low time is shorter than the last period before the en fall, the
    disable was withdrawn inside the running pulse, so the clock runs on and
    the two stretches are one window. Any other clk high at an en rise is
    left to the park check, which fails it.
    """
    windows = [list(stretches[0])]
    for rise, fall in stretches[1:]:
        start, low_from = windows[-1]
        before = between(rises, start, low_from)
        running = (value_at(time, clk, rise) >= MID_SHARE * supply and len(before) >= 2
                   and rise - low_from < before[-1] - before[-2])
        if running:
            windows[-1][1] = fall
        else:
            windows.append([rise, fall])
    return [tuple(window) for window in windows]


def parks_of(time, clk, stretches, rises, falls, supply):
    """Park after each en fall; the record must run on 200 ns past the last."""
    parks = []
    for k, (_, fall) in enumerate(stretches):
        limit = stretches[k + 1][0] if k + 1 < len(stretches) else time[-1]
        parks.append(park_after(time, clk, fall, limit, rises, falls, supply))
    margin = time[-1] - parks[-1]
    if margin < PARK_MARGIN_S:
        raise ClockError(f"clk not parked: the record ends {margin * 1e9:.4g} ns after the last park, "
                         f"{PARK_MARGIN_S * 1e9:.4g} ns needed")
    return parks


# ------------------------------------------------------------------------------
# Settled periods and references
# ------------------------------------------------------------------------------

def held_segments(rise, fall, changes):
    """Parts of an en-high stretch between pin changes, as (start, stop)."""
    segments, start = [], rise
    for first, last, _, _ in changes:
        if last < rise or first >= fall:
            continue
        if first > start:
            segments.append((start, first))
        start = max(start, last)
    if start < fall:
        segments.append((start, fall))
    return segments


def settled_periods(stretches, changes, pins, rises):
    """Settled period of each setting held through an en-high segment.

    A segment counts with at least 4 rising-to-rising periods wholly inside
    it. The segment of a setting with the most periods (the later on a tie)
    gives the mean of its last 3 periods.
    """
    best = {}
    for rise, fall in stretches:
        for start, stop in held_segments(rise, fall, changes):
            edges = between(rises, start, stop)
            lengths = [b - a for a, b in zip(edges, edges[1:])]
            if len(lengths) < SEGMENT_PERIODS:
                continue
            setting = setting_at(pins, start)
            rank = (len(lengths), start)
            if setting not in best or rank > best[setting][0]:
                best[setting] = (rank, sum(lengths[-SETTLED_PERIODS:]) / SETTLED_PERIODS)
    return {setting: period for setting, (_, period) in best.items()}


def reference(start, stop, changes, pins, settled):
    """T_ref of the interval (start, stop].

    It is the settled period of the setting at stop. Where pin changes reach
    into the interval, it is the shortest settled period of the settings
    before and after every one of them.
    """
    involved = set()
    for first, last, before, after in changes:
        if first <= stop and last > start:
            involved.update((before, after))
    if not involved:
        involved.add(setting_at(pins, stop))
    for setting in sorted(involved):
        if setting not in settled:
            raise ClockError(f"{setting_name(setting)} has no settled segment of "
                             f"{SEGMENT_PERIODS} periods")
    return min(settled[setting] for setting in involved)


# ------------------------------------------------------------------------------
# Runts
# ------------------------------------------------------------------------------

def runs(values, inside):
    """Number of unbroken runs of values for which inside holds."""
    count, previous = 0, False
    for value in values:
        now = inside(value)
        if now and not previous:
            count += 1
        previous = now
    return count


def samples(time, values, start, stop):
    return values[bisect.bisect_right(time, start):bisect.bisect_left(time, stop)]


def is_runt(time, clk, start, stop, high, supply):
    """True for a runt: a pulse between two 50 % crossings that never gets
    past 0.9 S (high) or 0.1 S (low), or gets past, comes back and gets past
    again. A runt counts as a pulse of width 0."""
    inside = samples(time, clk, start, stop)
    if high:
        top = HIGH_SHARE * supply
        return not any(value > top for value in inside) or runs(inside, lambda value: value >= top) > 1
    bottom = LOW_SHARE * supply
    return not any(value < bottom for value in inside) or runs(inside, lambda value: value <= bottom) > 1


def has_excursion(time, clk, start, stop, supply):
    """True when clk, low throughout, leaves 0.1 S and comes back below it."""
    bottom = LOW_SHARE * supply
    return runs(samples(time, clk, start, stop), lambda value: value <= bottom) > 1


# ------------------------------------------------------------------------------
# Periods and pulses
# ------------------------------------------------------------------------------

def judged_periods(stretches, rises, falls):
    """(start, stop) of every rising-to-rising and falling-to-falling period
    with both edges inside one en-high stretch; an interval that holds an
    en-low stretch, or ends at a park after the en fall, is no period."""
    found = []
    for rise, fall in stretches:
        for edges in (between(rises, rise, fall), between(falls, rise, fall)):
            found.extend(zip(edges, edges[1:]))
    return found


def pulse_shares(time, clk, rise, park, rises, falls, supply, refer):
    """Width of each clk pulse from an en rise to its park, in % of its T_ref.

    Pulses run between successive edges through the park, so the last high
    pulse and any pulse after the en fall are judged. The low time from the
    en rise to the first rising edge, and from a last falling edge to a park
    at the en fall, is no pulse, but an excursion above 0.1 S inside it counts
    as a pulse of width 0, as does any runt.
    """
    if value_at(time, clk, rise) >= MID_SHARE * supply:
        raise ClockError(f"clk is high at the en rise at {rise * 1e6:.6f} us")
    edges = sorted([(t, True) for t in between(rises, rise, park, closed=True)]
                   + [(t, False) for t in between(falls, rise, park, closed=True)])
    for (t, rising), (_, next_rising) in zip([(rise, False)] + edges, edges):
        if rising == next_rising:
            raise ClockError(f"clk edges out of order at {t * 1e6:.6f} us")

    shares = []
    first = edges[0][0] if edges else park
    if has_excursion(time, clk, rise, first, supply):
        shares.append(0.0)
    if edges and edges[-1][0] < park and has_excursion(time, clk, edges[-1][0], park, supply):
        shares.append(0.0)
    for (start, rising), (stop, _) in zip(edges, edges[1:]):
        if is_runt(time, clk, start, stop, rising, supply):
            shares.append(0.0)
        else:
            shares.append(100.0 * (stop - start) / refer(start, stop))
    return shares


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, columns):
    """Edge figures of one record.

    Only clk edges from the first en rise to the park after the last en fall
    count. fast_low_pct and fast_high_pct are the largest (T_ref / T - 1) * 100 of
    the periods judged in each range, by the range at the period's end;
    short_pulse_pct the smallest pulse width in % of T_ref; first_edge_us the
    time from the first en rise to the first clk rising edge; park_ns the
    largest time from an en fall to its park. An en-low time that ends inside
    the running pulse joins its two en-high stretches into one window. A
    record without a period judged in either range decides nothing.
    """
    for name in NAMES:
        if name not in columns:
            raise ClockError(f"no {name} column")
    supply = supply_of(columns)
    clk = columns["clk"]
    pins = read_pins(time, columns, supply)
    changes = setting_changes(pins)
    rises = crossings(time, clk, MID_SHARE * supply, True)
    falls = crossings(time, clk, MID_SHARE * supply, False)
    stretches = running_windows(time, clk, enable_stretches(pins["en"]), rises, supply)
    parks = parks_of(time, clk, stretches, rises, falls, supply)

    # start-up
    first_rise, first_fall = stretches[0]
    started = between(rises, first_rise, first_fall)
    if not started:
        raise ClockError("clk does not rise while en is first high")

    settled = settled_periods(stretches, changes, pins, rises)

    def refer(start, stop):
        return reference(start, stop, changes, pins, settled)

    # periods by range
    fastest = {0: [], 1: []}
    periods = judged_periods(stretches, rises, falls)
    for start, stop in periods:
        high = int(state_at(pins["range"], stop))
        fastest[high].append(100.0 * (refer(start, stop) / (stop - start) - 1.0))
    for high, name in ((0, "low"), (1, "high")):
        if not fastest[high]:
            raise ClockError(f"no {name}-range period judged")

    # pulses
    shares = []
    for (rise, _), park in zip(stretches, parks):
        shares.extend(pulse_shares(time, clk, rise, park, rises, falls, supply, refer))
    if not shares:
        raise ClockError("no clk pulse judged")

    return {
        "fast_low_pct":    max(fastest[0]),
        "fast_high_pct":   max(fastest[1]),
        "short_pulse_pct": min(shares),
        "first_edge_us":   (started[0] - first_rise) * 1e6,
        "park_ns":         max(park - fall for (_, fall), park in zip(stretches, parks)) * 1e9,
        "periods":         len(periods),
    }
