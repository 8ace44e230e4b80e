"""Settling after power-up, in both supply orders, and the current while vdd_logic is absent."""

from .logs import MeasureError, main, table
from .settle import last_exit

ORDERS = {"vdd_first": "startup_vdd_first.txt", "logic_first": "startup_logic_first.txt"}
# the run in which vdd is up for a while before vdd_logic rises
ABSENT = "vdd_first"
CURRENT_BAND = 0.01
PAD_BAND = 1e-3
LEAST_CURRENT = 10e-6
PAD_ERROR = 0.05
# vdd_logic below any trip of the logic supply detector
ABSENT_LEVEL = 0.3
VDD_SETTLE = 5e-6


def rise_time(time, supply, share=0.9):
    """Time at which a supply last passes share of its final value going up."""
    level = share * supply[-1]
    if level <= 0:
        raise MeasureError("a supply ends at zero")
    below = [index for index, value in enumerate(supply) if value < level]
    if not below:
        raise MeasureError("a supply starts above 90 % of its final value")
    index = below[-1]
    if index == len(supply) - 1:
        raise MeasureError("a supply never reaches 90 %")
    span = supply[index + 1] - supply[index]
    return time[index] + (level - supply[index]) / span * (time[index + 1] - time[index])


def check_columns(columns):
    for name in ("time", "v(vdd)", "v(vdd_logic)", "idd", "v(pad)", "v(in0)"):
        if name not in columns:
            raise MeasureError(f"no {name} column")


def order_settling(columns):
    """Settling time from the later supply's 90 % point, and the final current."""
    check_columns(columns)
    time, current, pad = columns["time"], columns["idd"], columns["v(pad)"]

    # The settling time counts from the moment both supplies are within 10 % of their final value.
    # A macro that settles before that counts as zero.
    ready = max(rise_time(time, columns["v(vdd)"]), rise_time(time, columns["v(vdd_logic)"]))

    # check that the buffer started at all
    if current[-1] < LEAST_CURRENT:
        raise MeasureError(f"supply current ends at {current[-1] * 1e6:.3g} uA: the bias did not start")
    if abs(pad[-1] - columns["v(in0)"][-1]) > PAD_ERROR:
        raise MeasureError(f"pad ends at {pad[-1]:.4g} V, away from its input")

    last = len(time) - 1
    current_at = last_exit(time, current, 0, last, current[-1], CURRENT_BAND * current[-1])
    pad_at = last_exit(time, pad, 0, last, pad[-1], PAD_BAND)
    return max(0.0, max(current_at, pad_at) - ready), current[-1]


def absent_current(columns):
    """Largest current with vdd up and vdd_logic still below any detector trip."""
    check_columns(columns)
    time, current, logic = columns["time"], columns["idd"], columns["v(vdd_logic)"]
    start = rise_time(time, columns["v(vdd)"]) + VDD_SETTLE
    window = [value for at, value, level in zip(time, current, logic) if at >= start and level < ABSENT_LEVEL]
    if not window:
        raise MeasureError("vdd_logic is never below its absent level once vdd is up")
    return max(window)


def startup(tables):
    if ABSENT not in tables:
        raise MeasureError(f"no {ABSENT} run")
    figures = {}
    for order, columns in tables.items():
        settle, current = order_settling(columns)
        figures[f"settle_{order}_us"] = settle * 1e6
        figures[f"idd_{order}_ua"] = current * 1e6
    figures["settle_us"] = max(figures[f"settle_{order}_us"] for order in tables)
    figures["idd_logic_absent_ua"] = absent_current(tables[ABSENT]) * 1e6
    return figures


def measure(_log):
    return startup({order: table(name) for order, name in ORDERS.items()})


if __name__ == "__main__":
    main(measure)
