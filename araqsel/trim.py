"""Bias trim code from one IBIAS reading at 27 C and 1.8 V."""

import math

# the trim bank mirrors FIXED_UNITS + code units against the sense diode, so the
# output current is proportional to FIXED_UNITS + code
FIXED_UNITS = 24
READ_CODE = 8
LAST_CODE = 15
TARGET_UA = 10.0


def current_ua(code, reading_ua, read_code=READ_CODE):
    """IBIAS at a code, from a reading taken at read_code."""
    check_code(code)
    check_code(read_code)
    return reading_ua * (FIXED_UNITS + code) / (FIXED_UNITS + read_code)


def pick_code(reading_ua, target_ua=TARGET_UA, read_code=READ_CODE):
    """The code whose current lies nearest the target, clamped to the trim range."""
    check_code(read_code)
    if not (isinstance(reading_ua, (int, float)) and math.isfinite(reading_ua) and reading_ua > 0):
        raise ValueError(f"IBIAS reading {reading_ua!r} is not a positive current")
    ideal = (FIXED_UNITS + read_code) * target_ua / reading_ua - FIXED_UNITS
    return min(LAST_CODE, max(0, math.floor(ideal + 0.5)))


def check_code(code):
    if not (isinstance(code, int) and 0 <= code <= LAST_CODE):
        raise ValueError(f"trim code {code!r} is outside 0..{LAST_CODE}")
