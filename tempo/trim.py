import math
from dataclasses import dataclass, field

TARGET = 250e3
BASE_UNITS = 48  # ring current is 48 + 4/3 code units of 25 nA
LSB_UNITS = 4 / 3
FIRST_CODE = 32
LOWEST_CODE = 0
HIGHEST_CODE = 63
ASSUMED_SLOPE = 0.8  # d log f / d log iout before two codes are measured
MEASUREMENTS = 8


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    code: int
    frequency: float
    measured: dict = field(default_factory=dict)  # code to frequency, in measurement order


def units(code):
    return BASE_UNITS + LSB_UNITS * code


def _predict(measured, target, below, above):
    if len(measured) == 1:
        anchor = next(iter(measured))
        slope = ASSUMED_SLOPE
    else:
        if below and above:
            pair = (max(below), min(above))
        else:
            pair = sorted(measured, key=lambda code: abs(math.log(measured[code] / target)))[:2]
        anchor, other = pair
        slope = (math.log(measured[other] / measured[anchor])
                 / math.log(units(other) / units(anchor)))
        if not (math.isfinite(slope) and slope > 0):
            slope = ASSUMED_SLOPE
    ratio = (target / measured[anchor]) ** (1 / slope)
    return round((units(anchor) * ratio - BASE_UNITS) / LSB_UNITS)


def search(measure, target=TARGET):
    """Trim code whose frequency lies nearest target, in log f, from measure(code) -> Hz.

    Code 32 is measured first, then a code predicted in log f against log iout, then codes
    interpolated from the two measurements nearest target, until the two adjacent codes that
    bracket target have both been measured.
    """
    measured = {}

    def take(code):
        if len(measured) == MEASUREMENTS:
            raise TrimError(f"no bracket of {target / 1e3:g} kHz after {MEASUREMENTS} "
                            f"measurements: {_listing(measured)}")
        frequency = float(measure(code))
        if not (math.isfinite(frequency) and frequency > 0):
            raise TrimError(f"code {code} gave no frequency ({frequency})")
        measured[code] = frequency

    take(FIRST_CODE)
    while True:
        below = [code for code, frequency in measured.items() if frequency < target]
        above = [code for code, frequency in measured.items() if frequency >= target]
        if below and above and max(below) > min(above):
            raise TrimError("frequency does not rise with code: " + _listing(measured))
        if not above and HIGHEST_CODE in measured:
            raise TrimError(f"{target / 1e3:g} kHz lies beyond code {HIGHEST_CODE}: "
                            f"{_listing(measured)}")
        if not below and LOWEST_CODE in measured:
            raise TrimError(f"{target / 1e3:g} kHz lies beyond code {LOWEST_CODE}: "
                            f"{_listing(measured)}")
        if below and above and min(above) - max(below) == 1:
            break

        # Stay strictly inside the open bracket, so that every step measures a new code.
        lowest = max(below) + 1 if below else LOWEST_CODE
        highest = min(above) - 1 if above else HIGHEST_CODE
        code = min(max(_predict(measured, target, below, above), lowest), highest)
        take(code)

    pair = (max(below), min(above))
    code = min(pair, key=lambda code: abs(math.log(measured[code] / target)))
    return Trim(code, measured[code], measured)


def _listing(measured):
    return ", ".join(f"code {code} {frequency / 1e3:.2f} kHz"
                     for code, frequency in measured.items())
