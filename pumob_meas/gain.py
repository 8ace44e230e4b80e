"""Least open-loop gain over the output range and the trim codes."""

from .logs import MeasureError, main, once, values

HEADROOM = ("h_sink", "h_dac_sink", "h_cascode", "h_tail", "h_mirror", "h_pcascode", "h_recycled_p", "h_recycled_n")
DIODES = ("diode_p_ua_c0", "diode_n_ua_c0", "diode_p_ua_c63", "diode_n_ua_c63")


def least_gain(text):
    codes, outputs, gains = values(text, "point_code"), values(text, "point_vout"), values(text, "point_gain_db")
    if not gains or len(codes) != len(gains) or len(outputs) != len(gains):
        raise MeasureError(f"{len(codes)} codes and {len(outputs)} output points against {len(gains)} gains")
    worst = min(range(len(gains)), key=gains.__getitem__)
    return {"dc_gain_min_db": gains[worst], "dc_gain_min_code": codes[worst], "dc_gain_min_at_v": outputs[worst]}


def least_headroom(text):
    """Each device's least headroom over the points where it was printed."""
    points = len(values(text, "headroom_code"))
    if points == 0 or len(values(text, "headroom_vout")) != points:
        raise MeasureError("the headroom points are incomplete")
    figures = {}
    for name in HEADROOM:
        found = values(text, name)
        if len(found) != points:
            raise MeasureError(f"{name} is printed {len(found)} times for {points} points")
        figures[f"{name}_min_v"] = min(found)
    return figures


def diode_currents(text):
    """Recycled diode currents at codes 000000 and 111111, and the least of them."""
    figures = once(text, DIODES)
    figures["diode_min_ua"] = min(figures[name] for name in DIODES)
    return figures


def gain_figures(text):
    return least_gain(text) | least_headroom(text) | diode_currents(text)


if __name__ == "__main__":
    main(gain_figures)
