# ============================================================================
# swing.py  Settled line swing, weak driver alone and with cms_otx_1
# ============================================================================

from odrac.bench.setting import LINE, LOAD_FF, BenchError, echo, head, line_for, line_lines, simulate
from odrac.char.decks import TEST_CURRENT

HOLD_NS = 150.0
EARLY_NS = 20.0
FIRST_NS = 2.0
RAMP_NS = 0.33


# ----------------------------------------------------------------------------
# Settled swing
# ----------------------------------------------------------------------------

def deck(setting):
    """Both lanes through one fall and one rise of A, each held HOLD_NS."""
    vdd = setting.vdd
    fall = FIRST_NS
    rise = FIRST_NS + HOLD_NS
    low_at = rise
    high_at = rise + RAMP_NS + HOLD_NS
    lines = head(setting, "settled swing of cms_wtx_1 alone and with cms_otx_1 on the 6 mm line")
    lines += line_lines(line_for(setting))
    lines += [
        f"vdata A 0 pwl(0 {vdd:g} {fall}n {vdd:g} {fall + RAMP_NS:g}n 0 "
        f"{rise}n 0 {rise + RAMP_NS:g}n {vdd:g})",
        "",
        "* weak driver alone",
        "xweak_only A w_near VDD VSS cms_wtx_1",
        f"xline_weak w_near w_far {LINE}",
        "xrx_weak w_far w_y VDD VSS cms_rx_1",
        f"cy_weak w_y 0 {LOAD_FF}f",
        "",
        "* weak and strong drivers",
        "xweak A b_near VDD VSS cms_wtx_1",
        "xstrong A b_near VDD VSS cms_otx_1",
        f"xline_both b_near b_far {LINE}",
        "xrx_both b_far b_y VDD VSS cms_rx_1",
        f"cy_both b_y 0 {LOAD_FF}f",
        ".control",
        "save v(w_far) v(b_far)",
        f"tran 20p {high_at:g}n 0 20p",
    ]
    expected = []
    for lane, node in (("weak", "w_far"), ("both", "b_far")):
        for level, at in (("low", low_at), ("high", high_at)):
            for name, time in ((f"{lane}_{level}", at), (f"{lane}_{level}_early", at - EARLY_NS)):
                lines.append(f"meas tran {name} find v({node}) at={time:g}n")
                lines.append(echo(name, name))
                expected.append(name)
    lines += [".endc", ".end"]
    return lines, expected


def figures(values):
    """Swings in mV, their ratio and the drift over the last EARLY_NS of each hold."""
    weak = 1000 * (values["weak_high"] - values["weak_low"])
    both = 1000 * (values["both_high"] - values["both_low"])
    if weak <= 0:
        raise BenchError(f"the weak driver's line swing is {weak:.3g} mV, so A does not reach the line")
    drift = max(abs(values[name] - values[f"{name}_early"])
                for name in ("weak_low", "weak_high", "both_low", "both_high"))
    return {"weak_mv": weak, "both_mv": both, "settled_ratio": both / weak, "drift_mv": 1000 * drift}


def measure(setting):
    return figures(simulate(setting, "swing", *deck(setting)))


# ----------------------------------------------------------------------------
# Swing from the operating point
# ----------------------------------------------------------------------------

def static_deck(setting):
    """Weak current into the terminated line at either level of A, and R_L of a termination."""
    lines = head(setting, "weak driver current and termination resistance from operating points")
    lines += line_lines(line_for(setting))
    lines += [
        f"vdata A 0 dc {setting.vdd:g}",
        "xweak A near VDD VSS cms_wtx_1",
        f"xline near line_far {LINE}",
        "vsense line_far far 0",
        "xrx far y VDD VSS cms_rx_1",
        "xreplica term term_y VDD VSS cms_rx_1",
        "iterm 0 term dc 0",
        ".control",
    ]
    expected = []
    for state, level in (("high", setting.vdd), ("low", 0.0)):
        lines += [f"alter vdata dc = {level:g}", "op",
                  f"let current_{state} = i(vsense)", f"let far_{state} = v(far)",
                  echo(f"current_{state}", f"current_{state}"), echo(f"far_{state}", f"far_{state}"),
                  "destroy all"]
        expected += [f"current_{state}", f"far_{state}"]
    for name, current in (("term_up", TEST_CURRENT), ("term_down", -TEST_CURRENT)):
        lines += [f"alter iterm dc = {current:g}", "op", f"let level = v(term)",
                  echo(name, "level"), "destroy all"]
        expected.append(name)
    lines += [".endc", ".end"]
    return lines, expected


def static_figures(values):
    """Static current each way times R_L, against the far-end levels of the same points."""
    resistance = (values["term_up"] - values["term_down"]) / (2 * TEST_CURRENT)
    if resistance <= 0:
        raise BenchError(f"termination resistance {resistance:.3g} ohm is not positive")
    current_high = values["current_high"]
    current_low = -values["current_low"]
    if current_high <= 0 or current_low <= 0:
        raise BenchError(f"weak currents {current_high:.3g} A and {current_low:.3g} A "
                         "do not flow into and out of the line")
    return {
        "current_high_ua": 1e6 * current_high,
        "current_low_ua": 1e6 * current_low,
        "termination_kohm": 1e-3 * resistance,
        "static_mv": 1000 * (current_high + current_low) * resistance,
        "static_far_mv": 1000 * (values["far_high"] - values["far_low"]),
    }


def measure_static(setting):
    return static_figures(simulate(setting, "static", *static_deck(setting)))
