"""The leakage-minimum finder of the leak_search bench.

Given the sense array's leakage at each of the 32 codes and the code (or the toggling pair of codes) at which the
loop settled, it returns how far the settled leakage lies above the minimum over all 32 codes:

    excess_pct      = 100 (max I(settled) / min_c I(c) - 1)      both codes count when the loop toggles
    ratio_zero_bias = max I(settled) / I(0)                       the stretch row, at 125 C

A sweep with a code missing, an extra code, or a value that is not a finite positive number raises
LeakSweepError: no figure is ever made from an incomplete sweep.
"""

import dataclasses
import math

CODES = range(32)


class LeakSweepError(ValueError):
    """The sweep or the settled codes cannot give a figure."""


@dataclasses.dataclass(frozen=True)
class Excess:
    excess_pct: float
    ratio_zero_bias: float
    min_code: int
    min_leak: float
    settled_leak: float


def checked_sweep(leak):
    """The sweep as a list indexed by code, after checking that it holds each code 0..31 once, as a finite, positive value."""
    if not hasattr(leak, "items"):
        raise LeakSweepError("the sweep must map each code 0..31 to its leakage")
    codes = set(leak)
    missing = sorted(set(CODES) - codes)
    extra = sorted(codes - set(CODES), key=str)
    if missing or extra:
        raise LeakSweepError(f"the sweep lacks codes {missing} and has unknown codes {extra}")
    values = []
    for code in CODES:
        value = leak[code]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise LeakSweepError(f"the leakage at code {code} is {value!r}, not a finite positive current")
        values.append(float(value))
    return values


def settle_excess(settled_codes, leak):
    """The excess of the settled code(s) over the sweep's minimum, and the ratio to zero bias."""
    values = checked_sweep(leak)
    settled = list(settled_codes)
    if not settled or any(code not in CODES for code in settled):
        raise LeakSweepError(f"settled codes {settled!r} are not codes 0..31")
    if max(settled) - min(settled) > 1:
        raise LeakSweepError(f"settled codes {sorted(set(settled))} span more than one code: the loop has not settled")
    min_code = min(CODES, key=values.__getitem__)
    settled_leak = max(values[code] for code in settled)
    return Excess(100.0 * (settled_leak / values[min_code] - 1.0), settled_leak / values[0], min_code,
                  values[min_code], settled_leak)
