"""Trim DAC step and half-step cell."""

from .logs import MeasureError, main, once

POINTS = ("out_mid_v", "out_half_v", "out_step_v")
LEAST_STEP = 1e-6


def half_step(text):
    found = once(text, POINTS)
    step = found["out_step_v"] - found["out_mid_v"]
    shift = found["out_half_v"] - found["out_mid_v"]

    # Refuse a ratio to a bit 0 that does not move the output, since it would only scale noise.
    if abs(step) < LEAST_STEP:
        raise MeasureError(f"bit 0 moves the output by {step * 1e6:.3g} uV")
    return {"step_mv": step * 1e3, "half_step_shift_mv": shift * 1e3, "half_step_ratio": -2 * shift / step}


if __name__ == "__main__":
    main(half_step)
