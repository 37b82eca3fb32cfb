# ============================================================================
# rx.py  Least step that cms_rx_1 resolves inside the window
# ============================================================================

from odrac.bench.setting import LOAD_FF, BenchError, echo, head, simulate

WINDOW_PS = 500
SHARE = 0.1
START_PS = 500
EDGE_PS = 10
HIGH_MV = 300.0
RESOLUTION_MV = 0.25


def deck(setting, up_mv, down_mv):
    """Two receivers, one stepped up and one down from the termination point."""
    start = START_PS * 1e-12
    stop = start + WINDOW_PS * 1e-12
    edge = start + EDGE_PS * 1e-12
    lines = head(setting, f"cms_rx_1 steps of +{up_mv:g} mV and -{down_mv:g} mV from its termination point")
    lines += [
        "xreplica vm vm_y VDD VSS cms_rx_1",
        f"vstep step 0 pwl(0 0 {start:.6g} 0 {edge:.6g} 1 1 1)",
        "",
        "* inputs forced to the termination point plus or minus the step",
        f"bup in_up 0 v = v(vm) + {up_mv * 1e-3:.6g} * v(step)",
        f"bdown in_down 0 v = v(vm) - {down_mv * 1e-3:.6g} * v(step)",
        "xup in_up y_up VDD VSS cms_rx_1",
        "xdown in_down y_down VDD VSS cms_rx_1",
        f"cup y_up 0 {LOAD_FF}f",
        f"cdown y_down 0 {LOAD_FF}f",
        ".control",
        f"tran 1p {stop:.6g} 0 1p",
        f"meas tran termination find v(vm) at={start:.6g}",
        f"meas tran up_peak max v(y_up) from={start:.6g} to={stop:.6g}",
        f"meas tran down_peak min v(y_down) from={start:.6g} to={stop:.6g}",
    ]
    expected = ["termination", "up_peak", "down_peak"]
    lines += [echo(name, name) for name in expected]
    lines += [".endc", ".end"]
    return lines, expected


def resolved(peak, direction, vdd):
    """Whether Y came within SHARE of the rail of its direction."""
    if direction == "up":
        return peak >= (1 - SHARE) * vdd
    if direction == "down":
        return peak <= SHARE * vdd
    raise ValueError(f"direction {direction!r}")


def evaluate(setting, up_mv, down_mv):
    name = f"up_{up_mv:.4f}_down_{down_mv:.4f}"
    values = simulate(setting, name, *deck(setting, up_mv, down_mv))
    return (resolved(values["up_peak"], "up", setting.vdd),
            resolved(values["down_peak"], "down", setting.vdd))


def least_steps(check, high_mv=HIGH_MV, resolution_mv=RESOLUTION_MV):
    """Least resolved step up and down by bisection; check(up, down) gives two booleans."""
    if any(check(0.0, 0.0)):
        raise BenchError("Y reaches the rail with no step, so the search has no lower bracket")
    up, down = check(high_mv, high_mv)
    if not (up and down):
        missing = " and ".join(name for name, ok in (("up", up), ("down", down)) if not ok)
        raise BenchError(f"a {high_mv:g} mV step {missing} is not resolved inside {WINDOW_PS} ps, "
                         "so the search has no upper bracket")
    bounds = {"up": [0.0, high_mv], "down": [0.0, high_mv]}
    while any(high - low > resolution_mv for low, high in bounds.values()):
        middle = {name: (low + high) / 2 for name, (low, high) in bounds.items()}
        results = dict(zip(("up", "down"), check(middle["up"], middle["down"])))
        for name, ok in results.items():
            bounds[name][1 if ok else 0] = middle[name]
    return bounds["up"][1], bounds["down"][1]


def worse(up_mv, down_mv):
    """The larger of the two least steps, and its direction."""
    return (up_mv, "up") if up_mv >= down_mv else (down_mv, "down")


def measure(setting):
    up, down = least_steps(lambda up_mv, down_mv: evaluate(setting, up_mv, down_mv))
    step, _ = worse(up, down)
    return {"step_mv": step, "step_up_mv": up, "step_down_mv": down}
