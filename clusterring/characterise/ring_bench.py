"""The ring-oscillator bench: ngspice on a ring's flat extracted netlist.

The enable rises at EN_AT and the ring starts at full swing. The bench writes the ring
nodes n0..n10 (named in the layout) and the supply current; everything is measured
from those waveforms in Python: crossings at VDD/2, the period, each stage's tpHL and
tpLH, and the energy drawn from VDD over whole periods.
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..extract.subckt import read as read_subckt
from ..tech.spec import CORNERS
from .spice import lib_line, log_path, ngspice, run_folder

EN_AT = 0.05         # ns
SKIP = 1             # periods left out after the start (the ring settles within one)


class RingBenchError(RuntimeError):
    pass


def check_bulks(sc, netlist):
    """Every bulk is a supply net: the ring carries its own taps and guard ring."""
    for k, dev in enumerate(sc.devices):
        name, b, model = f"X{k}", dev.nodes[3], dev.model
        base = b.split(".")[0]
        want = "VSS" if model == "sg13_lv_nmos" else "VDD"
        if base != want:
            raise RingBenchError(f"{Path(netlist).name}: {name} ({model}) has bulk {b}, not {want}")


def deck(netlist: Path, corner: str, stages: int, t_stop: float, t_max: float, data: str,
         inverting=True) -> str:
    sc = read_subckt(netlist)
    check_bulks(sc, netlist)
    vdd, temp = CORNERS[corner].vdd, CORNERS[corner].temp_c
    nets = {"EN": "en", "OUT": "out", "VDD": "vdd", "VSS": "0"}
    missing = [p for p in sc.ports if p not in nets]
    if missing:
        raise RingBenchError(f"{sc.name}: unexpected ports {missing}")
    probes = " ".join(f"v(xr.n{k})" for k in range(stages + 1))
    # the state with the enable low (n0 high, then every stage passing it on) as a hint for
    # the operating point, which ngspice otherwise finds only after long gmin stepping
    high = [True]
    for _ in range(stages):
        high.append(high[-1] != inverting)
    nodeset = " ".join(f"v(xr.n{k})={vdd if h else 0}" for k, h in enumerate(high))
    return "\n".join([
        f"* ring {sc.name} ({corner})", lib_line(corner), f".temp {temp}",
        f".include {Path(netlist).resolve()}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 PWL(0 0 {EN_AT}n 0 {EN_AT + 0.02}n {vdd})",
        "Cout out 0 2f",
        # a 1 Tohm shunt on every node: an extracted piece of metal coupled only by
        # capacitance (Magic marks it FLOATING) would leave the DC matrix singular
        ".option rshunt=1e12",
        f"Xr {' '.join(nets[p] for p in sc.ports)} {sc.name}",
        f".nodeset {nodeset}",
        f".tran {t_max / 4:.4g}n {t_stop:.4g}n 0 {t_max:.4g}n",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
        f"wrdata {data} {probes} v(out) i(Vdd)", ".endc", ".end"]) + "\n"


def crossings(t, v, level):
    """(time, +1 rising / -1 falling) of every crossing of `level`, linearly interpolated."""
    s = np.sign(v - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if v[i + 1] > v[i] else -1))
    return out


@dataclass
class RingResult:
    name: str
    corner: str
    periods: int          # whole periods measured
    period: float         # ns
    tphl: float           # ns, mean over the cell stages
    tplh: float
    t_enable: float       # ns, mean delay of the enable stage
    stage: float          # ns, (period/2 - enable) / stages
    energy: float         # fJ per stage transition
    swing: tuple          # (min, max) of the ring node n0, V

    @property
    def frequency(self):  # GHz
        return 1.0 / self.period


def measure(data: Path, corner: str, stages: int, name: str) -> RingResult:
    vdd = CORNERS[corner].vdd
    a = np.loadtxt(data, skiprows=1)
    t = a[:, 0] * 1e9
    nodes = [a[:, 1 + k] for k in range(stages + 1)]
    i_vdd = a[:, stages + 3]
    cross = [crossings(t, v, vdd / 2) for v in nodes]
    rises = [x for x, d in cross[0] if d > 0]
    if len(rises) < SKIP + 2:
        raise RingBenchError(f"{name} ({corner}): n0 rose {len(rises)} times: the ring does not oscillate")
    start, stop = rises[SKIP], rises[-1]
    n_per = len(rises) - 1 - SKIP
    period = (stop - start) / n_per

    def delays(k_in, k_out):
        """Delays of stage k_in -> k_out over the measured window, by output direction."""
        outs = cross[k_out]
        hl, lh = [], []
        for x, _ in cross[k_in]:
            if not start <= x < stop:
                continue
            nxt = next(((y, d) for y, d in outs if y > x), None)
            if nxt is None:
                continue
            (hl if nxt[1] < 0 else lh).append(nxt[0] - x)
        if not hl or not lh:
            raise RingBenchError(f"{name} ({corner}): stage n{k_in}->n{k_out} did not switch both ways")
        return float(np.mean(hl)), float(np.mean(lh))

    stage_d = [delays(k - 1, k) for k in range(1, stages + 1)]
    en_hl, en_lh = delays(stages, 0)
    t_en = (en_hl + en_lh) / 2
    win = (t >= start) & (t <= stop)
    # the window's ends interpolated: n0 rises at both, where the supply current peaks, and
    # the partial steps there, left out, took up to 1 % off the energy of a 2-period window
    inside = (t > start) & (t < stop)
    t_w = np.concatenate(([start], t[inside], [stop]))
    i_w = np.concatenate(([np.interp(start, t, i_vdd)], i_vdd[inside], [np.interp(stop, t, i_vdd)]))
    charge = -np.trapezoid(i_w, t_w)                      # A*ns
    energy = vdd * charge * 1e6 / n_per / (2 * (stages + 1))   # fJ per transition of one stage
    v0 = nodes[0][win]
    return RingResult(name, corner, n_per, period, float(np.mean([d[0] for d in stage_d])),
                      float(np.mean([d[1] for d in stage_d])), t_en, (period / 2 - t_en) / stages,
                      energy, (float(v0.min()), float(v0.max())))


def simulate(netlist: Path, corner: str, stages: int, period_guess: float, periods: int, run_dir: Path,
             name: str, inverting=True, extend=0, steps=8) -> RingResult:
    """Run the ring for SKIP + `periods` periods (and a margin) of the expected length;
    fewer whole periods than asked is an error (the ring is far slower than expected),
    unless `extend` allows that many reruns with a window twice as long. The time step is
    at most 1/`steps` of the expected stage delay."""
    t_max = period_guess / (2 * (stages + 1)) / steps
    data = f"{name}_{corner}.dat"
    for attempt in range(extend + 1):
        t_stop = EN_AT + (SKIP + periods + 1) * period_guess * 2 ** attempt
        run = f"{name}_{corner}"
        ngspice(deck(netlist, corner, stages, t_stop, t_max, data, inverting), run_dir, run, timeout=1800)
        log = log_path(run_dir, run)
        if "Error" in log.read_text() or not (run_folder(run_dir, run) / data).exists():
            raise RingBenchError(f"{name} ({corner}): ngspice reported an error; see {log}")
        try:
            res = measure(run_folder(run_dir, run) / data, corner, stages, name)
        except RingBenchError:
            if attempt == extend:
                raise
            continue
        if res.periods >= periods:
            return res
    raise RingBenchError(f"{name} ({corner}): {res.periods} whole periods in a window planned for {periods}")
