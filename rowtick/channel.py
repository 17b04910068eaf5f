"""Whole-channel transistor runs for the command benches.

A run is one ngspice transient of the top level with the logic co-simulated,
holding a sequence of conversions, each requested two periods after the last
one is done.
"""

import os
from dataclasses import dataclass
from pathlib import Path

from .measure import conversions
from .waves import SimulationError, read_wrdata, require_clean, run_attempts

PERIOD = 31.25e-9
FIRST_EDGE = 10e-9
FIRST_ARM = 2
# periods from the start request to the arming edge, while the window's clock warms up
WARM = 2
# falling edge, counted from the start request, at which done rises
DONE = {"zero": WARM + 11, "full": WARM + 12, "measure": WARM + 13}
# periods from done to the next start request
GAP = 2
EDGE = 0.2e-9
CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]
OUTPUTS = ["done", "no_event", "saturated"] + CODE_BITS

MODES = {"measure": (0, 0), "zero": (0, 1), "full": (1, 0)}


@dataclass
class Request:
    mode: str
    interval: float = 0.0


def rising(k):
    return FIRST_EDGE + k * PERIOD


def falling(k):
    return rising(k) + PERIOD / 2


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:.4g}" for t, v in points)


def pulse_points(points, level, start, stop):
    points += [(start, 0), (start + EDGE, level), (stop, level), (stop + EDGE, 0)]


def supplies(vdda, vddd):
    """Supplies and references through their source impedances, as every channel-level bench has them."""
    return f"""vsa vdda_s 0 {vdda}
rsa vdda_s vdda 0.5
csa vdda 0 100p
vsd vddd_s 0 {vddd}
rsd vddd_s vddd 0.5
csd vddd 0 100p
vrp vrefp_s 0 2.29
rrp vrefp_s vrefp 10
crp vrefp 0 100p
vrn vrefn_s 0 0.45
rrn vrefn_s vrefn 10
crn vrefn 0 100p
vcm vcm_s 0 1.224
rcm vcm_s vcm 1k
ccm vcm 0 10p
"""


def stimulus(requests, trim, vdda, vddd, tail=0):
    """Sources for a sequence of conversions; returns deck text and stop time.
    tail adds whole periods after the last expected done."""
    start, event, mode1, mode0 = [(0, 0)], [(0, 0)], [], []
    arm = FIRST_ARM
    for request in requests:
        bit1, bit0 = MODES[request.mode]
        t_mode = rising(arm - 3)
        mode1 += [(t_mode, vddd * bit1)]
        mode0 += [(t_mode, vddd * bit0)]
        if request.mode == "measure":
            t_event = rising(arm + WARM + 3) - request.interval
            pulse_points(event, vdda, t_event, t_event + 5e-9)
            pulse_points(start, vddd, falling(arm) - 8e-9, rising(arm + WARM + 3) + 20e-9)
        else:
            pulse_points(start, vddd, falling(arm) - 8e-9, falling(arm) + 8e-9)
        last_done = arm + DONE[request.mode]
        arm = last_done + GAP
    stop = rising(last_done + 1 + tail)

    def held(changes):
        points, previous = [(0, changes[0][1])], changes[0][1]
        for t, value in changes[1:]:
            if value != previous:
                points += [(t, previous), (t + EDGE, value)]
                previous = value
        return pwl(points)

    trim_lines = "\n".join(
        f"vt{bit} trim{bit} 0 {vddd * ((trim >> bit) & 1):.4g}" for bit in range(5))
    text = f"""
{supplies(vdda, vddd)}iiref 0 iref 10u
riref iref 0 20meg
vclk clk_s 0 pulse(0 {vdda} {FIRST_EDGE * 1e9}n 0.2n 0.2n 15.425n 31.25n)
rclk clk_s clk 50
vev ev_s 0 pwl({pwl(event)})
rev ev_s event 50
ven en_s 0 {vddd}
ren en_s en 1k
vrst rst_s 0 pwl(0 0 30n 0 30.2n {vddd})
rrst rst_s rst_n 1k
vstart st_s 0 pwl({pwl(start)})
rstart st_s start 1k
vm1 m1_s 0 pwl({held(mode1)})
rm1 m1_s mode1 1k
vm0 m0_s 0 pwl({held(mode0)})
rm0 m0_s mode0 1k
{trim_lines}
xdut vdda vddd 0 iref vrefp vrefn vcm clk event en rst_n start mode1 mode0
+ trim4 trim3 trim2 trim1 trim0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done no_event saturated rowtick
cdone done 0 10f
cnoev no_event 0 10f
csat saturated 0 10f
"""
    return text, stop


# A shunt on every node lets the whole channel's operating point converge,
# which it does not with the window's internal nodes floating in reset. 1 TOhm
# leaks about 1 pA from the top plate, 0.1 LSB over a conversion. KLU saves
# about 13 % of a conversion but loses the operating point in some cases where
# the default solver finds it (ss_cold at trim code 0), so a run whose operating
# point is lost is repeated with the next attempt.
ATTEMPTS = (("1e12", "klu"), ("1e12", "sparse"), ("3e12", "sparse"))

# ngspice lowers the case of a model's strings, so the co-simulation image is
# reached through a link in the run's own folder rather than by its full path.
IMAGE = "build/sar_ctrl_cosim"


def link_image(workdir, root):
    link = Path(workdir) / Path(IMAGE).name
    if not link.exists():
        link.symlink_to(Path(root) / IMAGE)


def logic_netlist(root):
    """The logic's co-simulation subcircuit, reaching its image through the run's link."""
    return Path(root, "rtl/sar_ctrl.spice").read_text().replace(f"$ROOT/{IMAGE}", f"./{Path(IMAGE).name}")


def deck(requests, trim, vdda, vddd, header, netlist, root, name, shunt=ATTEMPTS[0][0],
         solver=ATTEMPTS[0][1], tail=0):
    body, stop = stimulus(requests, trim, vdda, vddd, tail)
    top = Path(root, "analog/rowtick.spice").read_text() + "\n" + logic_netlist(root)
    saved = " ".join(f"v({node})" for node in OUTPUTS)
    return f"""* Rowtick channel run {name}
.include {header}
.include {netlist}
{top}
.option rshunt={shunt} method=gear reltol=1e-4 xtrtol=7 {solver}
{body}
.tran 0.5n {stop * 1e9:.3f}n
.control
save {saved}
run
wrdata {name}.txt {saved}
quit
.endc
.end
"""


def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
    """Simulate a sequence of conversions and return their results in order."""
    workdir = Path(workdir or os.environ["SIGNOFF_DIR"])
    root = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
    link_image(workdir, root)
    texts = (deck(requests, trim, vdda, vddd, os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], root, name, shunt, solver, tail)
             for shunt, solver in ATTEMPTS)
    require_clean(*run_attempts(workdir, name, texts), name)
    time, waves = read_wrdata(workdir / f"{name}.txt", OUTPUTS)
    found = conversions(time, waves["done"], waves["no_event"], waves["saturated"],
                        [waves[bit] for bit in CODE_BITS], vddd / 2)
    if len(found) != len(requests):
        raise SimulationError(f"{name}: {len(found)} conversions finished, {len(requests)} asked for")
    return found
