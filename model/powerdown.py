#------------------------------------------------------------------------------
# powerdown.py  power-down current, phase levels and wake-up
#------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from model.measure import MeasureError, falling_crossings, read_wave, wave_path

COLUMNS   = ["vdd", "supply", "pd", "outd", "outcm", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]
PHASES    = ["p1", "p1d", "p2", "p2d"]
INVERSES  = ["p1b", "p1db", "p2b", "p2db"]
TONE      = 100e3
BOUND     = 6e-3
READ_TIME = 20e-6
AVERAGE   = 1e-6
SETTLED   = 16


#------------------------------------------------------------------------------
# Edges and windows
#------------------------------------------------------------------------------
def half_supply(wave):
    time = wave["time"]
    return 0.5 * np.median(wave["vdd"][time > time[-1] / 2])


def pd_edges(wave):
    """Times at which PD rises and falls through half the supply, exactly one each."""
    time, level = wave["time"], wave["pd"]
    half = half_supply(wave)
    rises = falling_crossings(time, -level, -half)
    falls = falling_crossings(time, level, half)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"PD must rise once and then fall once (rises {len(rises)}, falls {len(falls)})")
    return rises[0], falls[0]


def mean_over(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def p2_samples(wave, start, stop, offset=1e-9):
    """Instants OFFSET before each fall of P2 in [START, STOP), and the output there."""
    time = wave["time"]
    instants = falling_crossings(time, wave["p2"], half_supply(wave)) - offset
    instants = instants[(instants >= start) & (instants < stop)]
    return instants, np.interp(instants, time, wave["outd"])


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def wake_up(wave, rise, fall, period=1 / TONE, bound=BOUND):
    """Time after the fall of PD from which the output stays within BOUND of its value
    a whole number of tone PERIODs earlier, in the last period before PD rose."""
    reference_times, reference = p2_samples(wave, rise - period, rise)
    if len(reference_times) < SETTLED:
        raise MeasureError(f"{len(reference_times)} P2 samples in the reference period")
    times, values = p2_samples(wave, fall, wave["time"][-1])
    if len(times) < SETTLED:
        raise MeasureError(f"{len(times)} P2 samples after PD fell")

    errors = []
    for instant, value in zip(times, values):
        earlier = instant - math.ceil((instant - rise) / period) * period
        nearest = np.argmin(np.abs(reference_times - earlier))
        if abs(reference_times[nearest] - earlier) > 2e-9:
            raise MeasureError(f"no reference sample near {earlier:g} s for the sample at {instant:g} s")
        errors.append(abs(value - reference[nearest]))
    errors = np.array(errors)

    outside = np.nonzero(errors > bound)[0]
    if len(outside) == 0:
        return times[0] - fall, errors
    if outside[-1] >= len(times) - SETTLED:
        raise MeasureError(f"the output is still {1e3 * errors[-1]:.1f} mV from its earlier value "
                           f"{1e6 * (times[-1] - fall):.2f} us after PD fell")
    return times[outside[-1] + 1] - fall, errors


def entry_advance(wave, rise):
    """Time from the fall of the phase that is high when PD rises to the fall of its delayed phase."""
    time, half = wave["time"], half_supply(wave)
    for phase in ("p1", "p2"):
        if np.interp(rise - 1e-9, time, wave[phase]) > half:
            early = falling_crossings(time, wave[phase], half)
            late = falling_crossings(time, wave[phase + "d"], half)
            early, late = early[early > rise - 1e-9], late[late > rise - 1e-9]
            if len(early) == 0 or len(late) == 0:
                raise MeasureError(f"{phase} or its delayed phase does not fall after PD rises")
            return late[0] - early[0]
    raise MeasureError("PD rises while neither P1 nor P2 is high")


def figures(wave):
    rise, fall = pd_edges(wave)
    read = rise + READ_TIME
    if read > fall:
        raise MeasureError(f"PD falls {1e6 * (fall - rise):.2f} us after it rose, before the current is read")
    time = wave["time"]

    supply = mean_over(time, wave["vdd"], rise - 1 / TONE, rise)
    common = mean_over(time, wave["outcm"], rise - 1 / TONE, rise) - supply / 2
    current = mean_over(time, wave["supply"], read - AVERAGE, read)

    # distance of each phase line from its off level while PD is high
    window = (time >= read - AVERAGE) & (time <= read)
    level = wave["vdd"][window]
    off = max([float(np.max(np.abs(wave[name][window]))) for name in PHASES]
              + [float(np.max(np.abs(level - wave[name][window]))) for name in INVERSES])

    wake, errors = wake_up(wave, rise, fall)
    return [("cm_error_mv", 1e3 * abs(common)),
            ("pd_current_ua", 1e6 * current),
            ("pd_phase_off_v", off),
            ("pd_entry_advance_ns", 1e9 * entry_advance(wave, rise)),
            ("wake_us", 1e6 * wake),
            ("wake_first_error_mv", 1e3 * float(errors[0]))]


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.powerdown",
                                     description="Figures of the PHALF power-down bench from wave.txt.")
    parser.add_argument("--wave", help="waveform file (default $SIGNOFF_DIR/wave.txt)")
    options = parser.parse_args(arguments)

    try:
        results = figures(read_wave(wave_path(options.wave), COLUMNS))
    except MeasureError as error:
        print(f"powerdown: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
