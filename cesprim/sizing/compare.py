"""Prediction against simulation"""

import math

FACTOR = 2.0


class ComparisonFailed(Exception):
    pass


def linear(gain_db):
    """A gain in dB as a finite linear ratio, refusing anything else"""
    if isinstance(gain_db, str):
        try:
            gain_db = float(gain_db)
        except ValueError as error:
            raise ComparisonFailed(f"gain {gain_db!r} is not a number") from error
    if gain_db is None or isinstance(gain_db, bool) or not isinstance(gain_db, (int, float)):
        raise ComparisonFailed(f"gain {gain_db!r} is not a number")
    if not math.isfinite(gain_db):
        raise ComparisonFailed(f"gain {gain_db!r} is not finite")
    return 10 ** (gain_db / 20)


def ratio(predicted_db, simulated_db):
    """Predicted over simulated linear gain"""
    return linear(predicted_db) / linear(simulated_db)


def within(predicted, simulated, factor=FACTOR):
    """True when two positive figures lie within the factor of each other, either way round"""
    for figure in (predicted, simulated):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure) \
                or not figure > 0:
            raise ComparisonFailed(f"{figure!r} is not a positive number")
    return 1 / factor <= predicted / simulated <= factor


def agrees(predicted_db, simulated_db, factor=FACTOR):
    """True when the linear gains lie within the factor of each other, either way round"""
    return within(linear(predicted_db), linear(simulated_db), factor)


def simulated_gain(result):
    """The gain of a transient result, which fails when the run failed or printed none"""
    if not isinstance(result, dict) or "error" in result:
        raise ComparisonFailed(f"the simulation failed: {result.get('error') if isinstance(result, dict) else result}")
    if "gain_db" not in result:
        raise ComparisonFailed("the simulation printed no gain")
    linear(result["gain_db"])
    return result["gain_db"]
