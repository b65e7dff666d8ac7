"""Start-up settling time"""

import bisect
import math
import os
import re
import sys

LO_PERIOD = 1 / 99e6
GRID_STEP = 1e-9
BAND_DB = 1.0
MINIMUM_ROWS = 1000
MINIMUM_SWING = 1.0
COLUMNS = 6
FIGURE = "settle_us"

# One period of the 2 MHz residual that unequal instances leave on the
# envelope, so the final value's mean holds none of it.
FINAL_WINDOW = 0.5e-6
# an envelope that still moves by more than this between the last two windows has not settled
DRIFT_DB = 0.1

# The trapezoid average over one LO period only nulls the ripple while each
# ripple period holds many samples, so a deck with a loose maximum step fails.
STEP_LIMIT = LO_PERIOD / 20

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SettleError(Exception):
    pass


def read(path):
    """Time, vi, vq and pd from a wrdata file with a time column before each vector"""
    with open(path, "rb") as stream:
        data = stream.read()
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as error:
        raise SettleError(f"{path}: not a text file, byte {error.start} is not ASCII")
    if not text.strip():
        raise SettleError(f"{path}: empty")
    lines = text.split("\n")

    # reject a file cut inside a row
    if lines[-1] != "":
        raise SettleError(f"{path}: line {len(lines)} has no line end, the file is truncated")
    lines.pop()

    # parse and check each row
    times, vi, vq, pd = [], [], [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise SettleError(f"{path}: line {number} has {len(fields)} numbers, not {COLUMNS}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise SettleError(f"{path}: line {number}: {field!r} is not a finite number")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise SettleError(f"{path}: line {number}: a number overflows")
        if not values[0] == values[2] == values[4]:
            raise SettleError(f"{path}: line {number}: the three time columns differ")
        if times and values[0] <= times[-1]:
            raise SettleError(f"{path}: line {number}: time {values[0]:g} s does not follow {times[-1]:g} s")
        times.append(values[0])
        vi.append(values[1])
        vq.append(values[3])
        pd.append(values[5])

    # check the row count and the widest step
    if len(times) < MINIMUM_ROWS:
        raise SettleError(f"{path}: {len(times)} rows, fewer than {MINIMUM_ROWS}")
    widest = max(later - earlier for earlier, later in zip(times, times[1:]))
    if widest > STEP_LIMIT:
        raise SettleError(f"{path}: a time step of {widest * 1e9:.3f} ns, wider than "
                          f"{STEP_LIMIT * 1e9:.3f} ns (a twentieth of the LO period)")
    return times, vi, vq, pd


def enable_time(times, pd, latest):
    """The first downward crossing of pd's midpoint between its first and last values"""
    high, low = pd[0], pd[-1]
    if high - low < MINIMUM_SWING:
        raise SettleError(f"pd never falls by {MINIMUM_SWING:g} V: it starts at {high:g} V "
                          f"and ends at {low:g} V")

    # interpolate the first fall through the midpoint
    middle = (high + low) / 2
    index = next(index for index, level in enumerate(pd) if level < middle)
    before, after = pd[index - 1], pd[index]
    crossing = times[index - 1] + (before - middle) / (before - after) * (times[index] - times[index - 1])
    if crossing >= latest:
        raise SettleError(f"pd falls at {crossing * 1e6:.4f} us, not before the final window "
                          f"from {latest * 1e6:.4f} us")
    return crossing


class Integral:
    """Trapezoid integral of a sampled waveform from its first sample to any time"""

    def __init__(self, times, values):
        self.times = times
        self.values = values
        self.sums = [0.0]
        for k in range(1, len(times)):
            self.sums.append(self.sums[-1] + (times[k] - times[k - 1]) * (values[k] + values[k - 1]) / 2)

    def to(self, moment):
        k = min(max(bisect.bisect_right(self.times, moment) - 1, 0), len(self.times) - 2)
        width = self.times[k + 1] - self.times[k]
        slope = (self.values[k + 1] - self.values[k]) / width
        offset = moment - self.times[k]
        return self.sums[k] + offset * (self.values[k] + slope * offset / 2)

    def mean(self, start, stop):
        return (self.to(stop) - self.to(start)) / (stop - start)


def envelope(integral):
    """The average over one LO period centred on each point of a 1 ns grid"""
    times = integral.times
    first = times[0] + LO_PERIOD / 2
    count = int((times[-1] - LO_PERIOD / 2 - first) / GRID_STEP) + 1
    grid = [first + step * GRID_STEP for step in range(count)]
    averages = [integral.mean(moment - LO_PERIOD / 2, moment + LO_PERIOD / 2) for moment in grid]
    return grid, averages


def last_exit(grid, averages, lower, upper, enabled, settled):
    """The time the envelope last crosses into the band, and the side it comes from"""
    outside = [k for k, level in enumerate(averages) if not lower <= level <= upper]

    # require an exit after pd falls and none in the final window
    if not outside or grid[outside[-1]] < enabled:
        raise SettleError("the envelope never leaves the band after pd falls, "
                          "so the block did not start from power-down")
    k = outside[-1]
    if grid[k] >= settled:
        raise SettleError(f"not settled by the end: the envelope is {averages[k]:.6g} V at "
                          f"{grid[k] * 1e6:.4f} us, outside {lower:.6g} V to {upper:.6g} V")

    # interpolate the crossing of the edge it comes from
    side, edge = ("above", upper) if averages[k] > upper else ("below", lower)
    share = (averages[k] - edge) / (averages[k] - averages[k + 1])
    return grid[k] + share * (grid[k + 1] - grid[k]), side


def measure(times, vi, vq, pd):
    """Settling time from pd's 50 % point to the envelope's last exit from the band"""
    # place the final window and pd's 50 % point
    settled = times[-1] - FINAL_WINDOW
    if settled < times[0]:
        raise SettleError(f"the record of {(times[-1] - times[0]) * 1e6:.4f} us is shorter than "
                          f"the {FINAL_WINDOW * 1e6:g} us final window")
    enabled = enable_time(times, pd, settled)

    # average the I/Q magnitude over one LO period
    integral = Integral(times, [math.hypot(i, q) for i, q in zip(vi, vq)])
    grid, averages = envelope(integral)

    # find the final value and the band
    final = integral.mean(settled, times[-1])
    if not final > 0:
        raise SettleError(f"the final envelope is {final:g} V, not positive")

    # refuse an envelope still drifting at the end, which would stay inside the band around its own mean
    before = settled - FINAL_WINDOW
    if before < enabled:
        raise SettleError(f"the record leaves no {FINAL_WINDOW * 1e6:g} us window between pd's 50 % point and "
                          f"the final window, so the drift cannot be judged")
    previous = integral.mean(before, settled)
    drift = 20 * math.log10(final / previous) if previous > 0 else math.inf
    if not abs(drift) <= DRIFT_DB:
        raise SettleError(f"not settled by the end: the envelope moves {drift:+.3f} dB between the last two "
                          f"{FINAL_WINDOW * 1e6:g} us windows, more than {DRIFT_DB:g} dB")
    lower, upper = final * 10 ** (-BAND_DB / 20), final * 10 ** (BAND_DB / 20)

    # read the last exit from the band
    crossing, side = last_exit(grid, averages, lower, upper, enabled, settled)
    return {"settle_us": (crossing - enabled) * 1e6, "enabled": enabled, "exit": crossing, "side": side,
            "final": final, "lower": lower, "upper": upper}


def main(arguments):
    if len(arguments) > 1:
        print("settle: usage: python3 benches/settle.py [FILE]", file=sys.stderr)
        return 2

    # take the file given or the run folder's
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt")
    else:
        print("settle: SIGNOFF_DIR is not set and no file is given", file=sys.stderr)
        return 1

    # report any failure in one line, without the figure
    try:
        result = measure(*read(path))
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"settle: {path}: {error.strerror}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"settle: {path}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"{FIGURE} = {result['settle_us']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
