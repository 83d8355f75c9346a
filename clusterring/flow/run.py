"""Run OpenROAD-flow-scripts on the block with our platform, timed per stage.

Everything the flow writes goes to build/flow/orfs (WORK_HOME); nothing under $FLOW_HOME.
Another design names its own config, work folder and platform (the big block,
clusterring/flow/bigblock.py: its own copy of our platform, and the kit's platform).
"""
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import platform as plat
from ..tech.tools import run_guarded

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
# The detailed router's seed (ORFS passes OR_SEED as -or_seed), set in both flow configs
# (flow/design/config.mk, flow/chip/config.mk; tests/test_runs.py compares them with this). On
# cr_readout the routed DEF was the same bytes unset, at -1 and at 42: fixed, not tuned.
OR_SEED = 42
# Threads: as many as this process may use, at most 4. Pin access (run by global and by
# detailed routing) is most of the flow and scales: on 2 cores the flow took 121 s with 1
# thread and 84 s with 2; on 6 cores 89 s with 2, 73 s with 4, 77 s with 6. Placement
# stayed at ~3 s throughout (the shared notes' pathological many-thread placement did not
# show on this block). CR_FLOW_CORES overrides.
NUM_CORES = int(os.environ.get("CR_FLOW_CORES", "0")) or min(len(os.sched_getaffinity(0)), 4)


@dataclass(frozen=True)
class Design:
    """One design run by ORFS: its config.mk, its work folder in build/ and the name of the
    platform its config sets (ours unless said)."""
    name: str
    config: Path
    work: Path
    platform: str = plat.PLATFORM

    def results(self) -> Path:
        return self.work / "results" / self.platform / self.name / "base"

    def logs(self) -> Path:
        return self.work / "logs" / self.platform / self.name / "base"

    def reports(self) -> Path:
        return self.work / "reports" / self.platform / self.name / "base"

    def route_violations(self) -> int:
        """The detailed router's last violation count (-1: it never reported one)."""
        counts = re.findall(r"Number of violations = (\d+)", (self.logs() / "5_2_route.log").read_text())
        return int(counts[-1]) if counts else -1


BLOCK = Design("cr_readout", plat.DESIGN_SRC / "config.mk", plat.FLOW_BUILD / "orfs")


def make_args(extra=(), design: Design = BLOCK, platform_dir: Path = plat.PLATFORM_DIR, variables=None):
    return ["make", "-C", str(plat.flow_home()), f"DESIGN_CONFIG={design.config}",
            f"PLATFORM_DIR={platform_dir}", f"WORK_HOME={design.work}", f"NUM_CORES={NUM_CORES}",
            *(f"{k}={v}" for k, v in (variables or {}).items()), *extra]


def run_flow(clean=True, design: Design = BLOCK, make_platform=plat.generate, variables=None,
             target: str = "finish") -> dict:
    """Platform, then the flow up to `target` (an ORFS make target: synth, floorplan, place,
    cts, grt, route, finish) in one make call (one call avoids the Makefile's start-up per
    stage). Returns {stage: seconds} from the flow's own logs (tool wall time per step, summed
    per stage) and 'total' (wall time of the make call)."""
    t0 = time.time()
    platform_dir = make_platform()
    times = {"platform": time.time() - t0}
    if clean and design.work.exists():
        shutil.rmtree(design.work)
    design.work.mkdir(parents=True, exist_ok=True)
    t = time.time()
    with open(design.work / "make.log", "w") as f:
        # hung-run guard only: the chip, the longest flow, took 10 to 20 min on 2 cores
        p = run_guarded(make_args([target], design, platform_dir, variables), 4 * 3600,
                        f"ORFS for {design.config}", stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        raise RuntimeError(f"ORFS failed (exit {p.returncode}); see {design.work / 'make.log'} and {design.logs()}")
    times.update(stage_times(design.logs()))
    times["flow total"] = time.time() - t
    (design.work / "stage_times.json").write_text(json.dumps(times, indent=1))
    return times


def stage_times(logs: Path) -> dict:
    """{stage: seconds}: the 'Elapsed time' of every step log, summed by the step's stage."""
    out = {s: 0.0 for s in STAGES}
    for f in sorted(logs.glob("[1-6]_*.log")):
        m = re.search(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read_text(), flags=re.M)
        if m:
            h, mi, se = m.groups()
            out[STAGES[int(f.name[0]) - 1]] += int(h or 0) * 3600 + int(mi) * 60 + float(se)
    return out

