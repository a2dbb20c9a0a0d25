import math

# KIT LIMITS FOR nfet_01v8
MIN_W_UM = 0.42
MIN_L_UM = 0.15


class RecordError(ValueError):
    pass


def check_fields(cell, record, fields):
    if not isinstance(record, dict):
        raise RecordError(f"{cell}: the sizing record must be a table of fields, not {type(record).__name__}")
    missing = [name for name in fields if name not in record]
    if missing:
        raise RecordError(f"{cell}: the sizing record is missing {', '.join(missing)}")
    unknown = sorted(set(record) - set(fields))
    if unknown:
        raise RecordError(f"{cell}: the sizing record has unknown fields {', '.join(unknown)}")


def length(cell, field, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{cell}: {field} must be a number of um, not {value!r}")
    if value < least - 1e-9:
        raise RecordError(f"{cell}: {field} = {value} um is below the kit's minimum of {least} um")
    return float(value)


def count(cell, field, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(f"{cell}: {field} must be a whole number, not {value!r}")
    if value < least:
        raise RecordError(f"{cell}: {field} = {value} is below {least}")
    return value


def on_grid(cell, field, value, grid=0.005):
    """Magic draws on a 5 nm grid, so a finger that falls between grid points is refused."""
    steps = round(value / grid)
    if abs(steps * grid - value) > 1e-6:
        raise RecordError(f"{cell}: {field} = {value:g} um is not a multiple of {grid} um")
    return steps * grid
