"""Kickback and clock-high benches: the comparator's net charge from the top
plate over a search, and its decisions with the shortest clock high."""

import os
import sys
from pathlib import Path

import numpy as np

from .channel import EDGE, FIRST_EDGE, PERIOD, WARM, falling, link_image, logic_netlist, pwl, rising, supplies
from .measure import conversions, crossing
from .waves import SimulationError, read_wrdata, report, require_clean, run_deck

SUPPLIES = (3.0, 3.3, 3.6)
CURRENT = 150e-6
LSB_CHARGE = 5.208e-15

# charge windows that give about the zero code and the 15 ns code at tt
WINDOWS = {"zero": 1.0e-9, "interval": 16.0e-9}
SLOT = 15
FIRST_ARM = 2
STROBES = 10

# The datasheet's shortest clock high, which the comparator must decide in
# at the lowest supply
SHORT_HIGH = 13e-9

# Steps of up to 1 ns between edges give the same codes as 0.2 ns, and the
# charges within 0.002 fC, in 12 % less time (3.3 V, tt).
MAX_STEP = 1e-9

CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]
SAVED = ["i(vsense)", "done", "saturated"] + CODE_BITS
# the comparator's strobe, its output latch's set inputs, and what the logic samples
DECISION = ["v(xcmp.strobe)", "v(xcmp.xlatch.setp)", "v(xcmp.xlatch.setn)", "comp_l", "clk_l"]


def integral(time, values, start, stop):
    """Integral of a sampled signal from start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"integration window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t))


def search_times(slot, window):
    """Opening of a slot's charge window, and the span from before the
    comparator's input joins the plate until the comparator and the plates
    are back in reset after its last strobe. The search starts at the first
    falling edge after closed rises, which also enables the comparator."""
    arm = FIRST_ARM + SLOT * slot + WARM
    t_open = rising(arm + 1)
    t_closed = t_open + window + 2e-9
    enable = next(k for k in range(arm + 1, arm + SLOT) if falling(k) > t_closed + 1e-9)
    return t_open, t_closed, falling(enable) - 1e-9, falling(enable + STROBES) + 10e-9


def stimulus(vdda, vddd, high=PERIOD / 2):
    """Sources for one zero and one 15 ns search; returns deck text and stop time."""
    start, closed, charge, reset = [(0, 0)], [(0, 0)], [(0, 0)], [(0, vdda)]
    for slot, window in enumerate(WINDOWS.values()):
        arm = FIRST_ARM + SLOT * slot
        t_open, t_closed, _, end = search_times(slot, window)
        start += [(falling(arm) - 8e-9, 0), (falling(arm) - 8e-9 + EDGE, vddd),
                  (falling(arm) + 8e-9, vddd), (falling(arm) + 8e-9 + EDGE, 0)]
        reset += [(t_open - 1e-9, vdda), (t_open - 1e-9 + EDGE, 0), (end + 5e-9, 0), (end + 5e-9 + EDGE, vdda)]
        charge += [(t_open, 0), (t_open + EDGE, CURRENT), (t_open + window, CURRENT),
                   (t_open + window + EDGE, 0)]
        closed += [(t_closed, 0), (t_closed + EDGE, vddd),
                   (end, vddd), (end + EDGE, 0)]
    stop = rising(FIRST_ARM + SLOT * len(WINDOWS))
    text = f"""
{supplies(vdda, vddd)}vclk clk_s 0 pulse(0 {vdda} {FIRST_EDGE * 1e9}n 0.2n 0.2n {(high - EDGE) * 1e9:g}n 31.25n)
rclk clk_s clk 50

* The cell is replaced by a current pulse with 200 ps edges, the stimulus of
* this block bench. The window's plate reset comes through 50 Ohm.
icharge 0 top pwl({pwl(charge)})
vrst rst_s 0 pwl({pwl(reset)})
rrst rst_s top_rst 50

xdac top lsb bot9_h bot8_h bot7_h bot6_h bot5_h bot4_h bot3_h bot2_h bot1_h bot0_h top_rst vrefp vrefn vdda 0 cdac
vsense top cmp_in 0
xcmp cmp_in vcm clk cmp_en_h comp vdda 0 comparator
xdn comp comp_l vddd vdda 0 level_down
xdn_clk clk clk_l vddd vdda 0 level_down
cw_top top 0 50f
cw_lsb lsb 0 8f
cw_vcm vcm 0 20f
cw_clk clk 0 40f

* logic inputs
vrst_n rst_n 0 pwl(0 0 30n 0 30.2n {vddd})
vstart start 0 pwl({pwl(start)})
vclosed closed 0 pwl({pwl(closed)})
vm1 mode1 0 0
vm0 mode0 0 {vddd}

xlogic clk_l rst_n start mode1 mode0 comp_l closed arm sel_clk stop_en win_rst cmp_en
+ bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done no_event saturated vddd 0 sar_ctrl

* The array's drivers and the strobe gate take vdda levels, which the
* channel's own up-shifters make from the logic's vddd outputs.
xup_cmp cmp_en cmp_en_h vddd vdda 0 level_up
""" + "".join(f"xup_b{k} bot{k} bot{k}_h vddd vdda 0 level_up\n" for k in range(10))
    return text, stop


def deck(vdda, vddd, header, netlist, root, name, max_step=MAX_STEP, high=PERIOD / 2, saved=SAVED):
    body, stop = stimulus(vdda, vddd, high)
    saved = " ".join(saved)
    return f"""* Rowtick comparator kickback run {name}
.include {header}
.include {netlist}
* Trapezoidal integration makes the trapezoid sum of the sensed current equal
* the change of the comparator's input charge exactly. Under gear the same sum
* is off by 1 to 2 fC per strobe, because each strobe moves about 220 fC in and
* out of the input.
.option method=trap reltol=1e-4
{body}
{logic_netlist(root)}
.tran 0.2n {stop * 1e9:.3f}n 0 {max_step * 1e9:g}n
.control
save {saved}
run
wrdata {name}.txt {saved}
quit
.endc
.end
"""


def simulate(vdda, vddd, workdir, root, high=PERIOD / 2):
    name = f"kickback_{vdda:.1f}".replace(".", "v")
    saved = SAVED
    if high != PERIOD / 2:
        name += f"_high_{high * 1e9:g}ns".replace(".", "v")
        saved = SAVED + DECISION
    link_image(workdir, root)
    text = deck(vdda, vddd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root, name,
                high=high, saved=saved)
    (workdir / f"{name}.sp").write_text(text)
    require_clean(*run_deck(workdir, name), name)
    return read_wrdata(workdir / f"{name}.txt", saved)


def searches(time, waves, vddd):
    """Code and net charge (C) of each search, in the order of WINDOWS."""
    found = conversions(time, waves["done"], np.zeros_like(time), waves["saturated"],
                        [waves[bit] for bit in CODE_BITS], vddd / 2)
    if len(found) != len(WINDOWS):
        raise SimulationError(f"{len(found)} searches finished, {len(WINDOWS)} expected")
    out = {}
    for slot, (label, result) in enumerate(zip(WINDOWS, found)):
        if result.saturated:
            raise SimulationError(f"the {label} search ended at a rail")
        _, _, begin, end = search_times(slot, WINDOWS[label])
        # current into the comparator through vsense, so charge taken from the top plate
        out[label] = (result.code, integral(time, waves["i(vsense)"], begin, end))
    return out


def decision_slack(time, waves, vdda, vddd):
    """Time from each strobe's decision to the falling clock edge that the
    logic takes it on, the smallest over every strobe of the searches, and
    the output path's delay that it includes.

    A decision is made when the latch's set input (setp or setn) rises
    through half of vdda. The result then reaches the logic through the
    output latch and the down-shifter, whose delay is the longest seen on
    the strobes that changed the output. A strobe with no decision before
    the next one counts from that next strobe, so it reads far below zero.
    """
    strobe, logic_clock, output = waves["v(xcmp.strobe)"], waves["clk_l"], waves["comp_l"]
    latch_set = np.maximum(waves["v(xcmp.xlatch.setp)"], waves["v(xcmp.xlatch.setn)"])
    edges = []
    t = None
    while (t := crossing(time, strobe, vdda / 2, start=t)) is not None:
        edges.append(t)
        t += 1e-9
    if len(edges) != STROBES * len(WINDOWS):
        raise SimulationError(f"{len(edges)} strobes, {STROBES * len(WINDOWS)} expected")

    decided, taken, path = [], [], []
    for k, t_strobe in enumerate(edges):
        t_next = edges[k + 1] if k + 1 < len(edges) else time[-1]
        t_set = crossing(time, latch_set, vdda / 2, start=t_strobe)
        if t_set is None or t_set > t_next:
            t_set = t_next
        t_take = crossing(time, logic_clock, vddd / 2, start=t_strobe, rising=False)
        if t_take is None:
            raise SimulationError(f"no falling clock edge after the strobe at {t_strobe:.4g} s")
        before = np.interp(t_strobe, time, output) > vddd / 2
        t_out = crossing(time, output, vddd / 2, start=t_set, rising=not before)
        if t_out is not None and t_out < t_next:
            path.append(t_out - t_set)
        decided.append(t_set)
        taken.append(t_take)
    if not path:
        raise SimulationError("the comparator's output never changed, so its path delay is unknown")
    delay = max(path)
    slack = min(t_take - t_set - delay for t_set, t_take in zip(decided, taken))
    return slack, delay


def supply_figures(result, vdda):
    """Codes and net charges of one supply's searches, named by the supply."""
    tag = f"{vdda:.1f}".replace(".", "v")
    out = {}
    for label, (code, charge) in result.items():
        out[f"{label}_code_{tag}"] = code
        out[f"{label}_charge_{tag}_fc"] = charge * 1e15
    out[f"difference_{tag}_lsb"] = (result["interval"][1] - result["zero"][1]) / LSB_CHARGE
    return out


def figures(vddd, workdir, root):
    by_supply = {}
    for vdda in SUPPLIES:
        time, waves = simulate(vdda, vddd, workdir, root)
        by_supply[vdda] = searches(time, waves, vddd)
    out = {}
    for vdda, result in by_supply.items():
        out.update(supply_figures(result, vdda))
    low, high = by_supply[SUPPLIES[0]], by_supply[SUPPLIES[-1]]
    out["difference_drift_lsb"] = ((high["interval"][1] - high["zero"][1])
                                   - (low["interval"][1] - low["zero"][1])) / LSB_CHARGE
    # The same charges at every supply, so the codes' difference moves only
    # with the array, the comparator and the logic.
    differences = [result["interval"][0] - result["zero"][0] for result in by_supply.values()]
    out["code_difference_drift"] = max(differences) - min(differences)
    return out


def short_high_figures(vddd, workdir, root):
    """The shortest clock high at the lowest supply, where the comparator is
    slowest, against the same charges at that supply and the usual duty."""
    time, waves = simulate(SUPPLIES[0], vddd, workdir, root)
    low = searches(time, waves, vddd)
    out = supply_figures(low, SUPPLIES[0])
    time, waves = simulate(SUPPLIES[0], vddd, workdir, root, high=SHORT_HIGH)
    short = searches(time, waves, vddd)
    for label, (code, _) in short.items():
        out[f"{label}_code_short_high"] = code
    out["short_high_code_change"] = max(abs(code - low[label][0]) for label, (code, _) in short.items())
    slack, delay = decision_slack(time, waves, SUPPLIES[0], vddd)
    out["short_high_decision_slack_ns"] = slack * 1e9
    out["output_path_ns"] = delay * 1e9
    return out


BENCHES = {"kickback": figures, "clock_high": short_high_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "kickback"
    if name not in BENCHES:
        print(f"unknown bench {name}; one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    root = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
    return report(name, lambda: BENCHES[name](float(os.environ["SIGNOFF_VDDD"]),
                                              Path(os.environ["SIGNOFF_DIR"]), root))


if __name__ == "__main__":
    sys.exit(main())
