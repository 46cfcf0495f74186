import numpy as np

FULL_SCALE_MV = 300.0
CODE_SPAN = 8192


def duty_to_mv(duty, full_scale_mv=FULL_SCALE_MV):
    """Input voltage in mV that ideally gives this duty cycle."""
    return (2 * np.asarray(duty, dtype=float) - 1) * full_scale_mv


def duty_to_pct(duty):
    """Input that ideally gives this duty cycle, in % of full scale."""
    return 100 * (2 * np.asarray(duty, dtype=float) - 1)


def code_to_duty(code):
    """Duty cycle of a 13-bit offset-binary decoder code."""
    return np.asarray(code, dtype=float) / CODE_SPAN


def offset_mv(duty_at_zero, full_scale_mv=FULL_SCALE_MV):
    """Input-referred offset in mV, positive when the duty cycle at zero input exceeds one half."""
    return duty_to_mv(duty_at_zero, full_scale_mv)


def inl_pct(levels_mv, values, full_scale_mv=FULL_SCALE_MV):
    """Worst deviation from the best straight line, referred to the input, in % of full scale."""
    levels = np.asarray(levels_mv, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise ValueError("levels and values must be 1-D arrays of equal length")
    if levels.size < 3:
        raise ValueError(f"{levels.size} points, need at least 3 for a line fit")

    slope, intercept = np.polyfit(levels, values, 1)
    if slope == 0:
        raise ValueError("measured values do not depend on the input")

    # dividing by the fitted slope keeps gain error out of the result
    residual_mv = (values - (intercept + slope * levels)) / slope
    return float(100 * np.max(np.abs(residual_mv)) / full_scale_mv)
