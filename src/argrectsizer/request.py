"""Sizing request"""

import math
import re
from dataclasses import dataclass, fields

from .variants import VARIANTS

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
# largest stage count that the generator draws
STAGES_MAX = 32

# Each diode blocks about twice the amplitude in its off half-cycle, which must stay within the 1.8 V rating
AMPLITUDE_MAX = 0.9

# rows pce, width and height of the reference request
PCE_PCT = 20.0
SIDE_UM = 150.0

NUMBER = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)\s*")


class RequestError(ValueError):
    """A request field that can't be used, named by the field."""


def parse_value(text, field="value"):
    if isinstance(text, bool):
        raise RequestError(f"{field}: {text!r} is not a number with an engineering unit")
    if isinstance(text, (int, float)):
        try:
            value = float(text)
        except OverflowError:
            raise RequestError(f"{field}: number too large") from None
    else:
        match = NUMBER.fullmatch(str(text))
        if not match:
            raise RequestError(f"{field}: {text!r} is not a number with an engineering unit")
        mantissa, suffix = match.groups()

        # Refuse a bare capital M, because SPICE reads it as milli and a reader as mega
        if suffix == "M":
            raise RequestError(f"{field}: {text!r} is ambiguous, write {mantissa}meg or {mantissa}m")
        if suffix.lower() not in SUFFIXES:
            raise RequestError(f"{field}: {text!r} is not a number with an engineering unit")
        value = float(mantissa) * SUFFIXES[suffix.lower()]
    if not math.isfinite(value):
        raise RequestError(f"{field}: {text!r} is not a finite number")
    return value


def format_value(value):
    if value == 0:
        return "0"
    for suffix, scale in sorted(SUFFIXES.items(), key=lambda item: -item[1]):
        if abs(value) >= scale * (1 - 1e-12):
            break
    else:
        suffix, scale = "f", SUFFIXES["f"]
    return f"{value / scale:.6g}{suffix}"


def _stages(value):
    if value == "auto":
        return value
    if isinstance(value, str) and re.fullmatch(r"\s*[0-9]+\s*", value):
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RequestError(f"stages: {value!r} is neither auto nor a whole number of at least 1")
    if value > STAGES_MAX:
        raise RequestError(f"stages: {value} is above {STAGES_MAX}, the most stages that the generator draws")
    return value


@dataclass(frozen=True)
class Request:
    load: float
    vout: float
    freq: float
    cload: float = 10e-12
    amplitude: float = 0.65
    variant: str = "gate-bulk"
    stages: object = "auto"
    pce: float = PCE_PCT
    side: float = SIDE_UM

    def __post_init__(self):
        # parse and bound each number; pce is the least efficiency in %, side the most width and height in um
        checks = (("load", lambda value: value > 0, "must be above 0 ohm"),
                  ("vout", lambda value: 0 < value <= 1.8, "must be above 0 V and at most 1.8 V"),
                  ("freq", lambda value: value > 0, "must be above 0 Hz"),
                  ("cload", lambda value: value >= 0, "must be at least 0 F"),
                  ("amplitude", lambda value: 0 < value <= AMPLITUDE_MAX,
                   f"must be above 0 V and at most {AMPLITUDE_MAX} V peak, as each diode blocks about twice "
                   f"the amplitude and is rated for 1.8 V"),
                  ("pce", lambda value: 0 < value <= 100, "must be an efficiency above 0 % and at most 100 %"),
                  ("side", lambda value: value > 0, "must be a length above 0 um"))
        for name, within, limit in checks:
            value = parse_value(getattr(self, name), name)
            if not within(value):
                raise RequestError(f"{name}: {getattr(self, name)!r} {limit}")
            object.__setattr__(self, name, value)

        # check the choices
        if not isinstance(self.variant, str) or self.variant not in VARIANTS:
            raise RequestError(f"variant: {self.variant!r} is not one of {', '.join(VARIANTS)}")
        object.__setattr__(self, "stages", _stages(self.stages))

    @property
    def short_variant(self):
        return VARIANTS[self.variant]

    @classmethod
    def from_dict(cls, record):
        if not isinstance(record, dict):
            raise RequestError("request: expected a table of fields")
        known = [item.name for item in fields(cls)]
        for name in record:
            if name not in known:
                raise RequestError(f"{name}: not a request field (expected {', '.join(known)})")
        for name in ("load", "vout", "freq"):
            if name not in record:
                raise RequestError(f"{name}: missing")
        return cls(**record)

    def to_dict(self):
        return {"load": format_value(self.load), "vout": format_value(self.vout), "freq": format_value(self.freq),
                "cload": format_value(self.cload), "amplitude": format_value(self.amplitude), "variant": self.variant,
                "stages": self.stages, "pce": format_value(self.pce), "side": format_value(self.side)}
