# Second opinion on the data-change figure

import argparse
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from umtuck.electrical import data_change, logic, ngspice
from umtuck.errors import InputError

ROOT = Path(__file__).resolve().parents[2]
CELL = "umt_pfal_buf_1"
NETLIST = ROOT / "build" / "row238" / "extracted" / f"{CELL}.spice"
RAMPS = (2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 20, 25, 30)
STEPS = 50
HIGH, LOW = 0.8, 0.2
LOAD_F = 20e-15
SHARE = 0.25

# source data, the settling cycles first; every ordered pair of values occurs twice among the judged cycles
SETTLING = (0, 1)
JUDGED = (0, 0, 1, 1, 0, 0, 1, 1)

COLUMNS = ("time", "v(pc0)", "v(pc1)", "v(mid)", "v(mid_n)", "v(y)", "v(y_n)")
GROUND = ("VGND", "VNB")
SUPPLY = ("VPB", "VPWR")

# deck nodes of each stage's pins, and the columns that hold its clock and outputs
STAGES = {
    "X1": {"A": "a", "A_N": "a_n", "PC": "pc0", "Y": "mid", "Y_N": "mid_n"},
    "X2": {"A": "mid", "A_N": "mid_n", "PC": "pc1", "Y": "y", "Y_N": "y_n"},
}


class SecondError(RuntimeError):
    pass


class Failure(NamedTuple):
    cycle: int
    point: str
    previous: int
    expected: int
    y: float
    y_n: float


class Verdict(NamedTuple):
    ramp_ns: float
    peak_v: float
    failures: tuple
    residual_v: float

    @property
    def passed(self):
        return not self.failures


def cycles():
    return SETTLING + JUDGED


def rail_points(values, carried):
    """PWL points in phases of one source rail, as the output of the gate of the phase before."""
    points = [(0, 0)]
    for cycle, value in enumerate(values):
        if value != carried:
            continue
        start = 4 * cycle

        # up in the wait, held through evaluate, down in the hold
        for phase, level in ((start, 0), (start + 1, 1), (start + 2, 1), (start + 3, 0)):
            if points[-1][0] == phase:
                points[-1] = (phase, level)
            else:
                points.append((phase, level))
    return points


def pwl(name, node, points):
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {{{phase}*tr}} {'{vdd}' if level else '0'}" for phase, level in points]
    return lines + ["+ )"]


def stop_phases(count):
    """End of the run in phases: past X2's last recover, before PC0's next 50 % point."""
    return 4 * count + 1.25


def deck(netlist, ports, header_text, ramps_ns=RAMPS, load_f=LOAD_F, steps=STEPS):
    """The pipeline deck at every ramp, and the waveform file of each ramp."""
    unknown = [port for port in ports if port not in STAGES["X1"] and port not in GROUND + SUPPLY]
    missing = [port for port in list(STAGES["X1"]) + list(GROUND + SUPPLY) if port not in ports]
    if unknown or missing:
        raise SecondError(f"{netlist}: ports of {CELL} expected, extra {' '.join(unknown) or 'none'}, "
                          f"missing {' '.join(missing) or 'none'}")
    values = cycles()
    lines = [f"* second opinion on the data change of {CELL}: two stages on PC0 and PC1",
             header_text.rstrip("\n"),
             f".include {Path(netlist).resolve()}",
             f".param tr={ramps_ns[-1]:g}n",
             "Vvpwr vpwr 0 {vdd}"]

    # four-phase clocks, PC1 one phase behind PC0
    lines += ["Vpc0 pc0 0 PULSE(0 {vdd} {tr} {tr} {tr} {tr} {4*tr})",
              "Vpc1 pc1 0 PULSE(0 {vdd} {2*tr} {tr} {tr} {tr} {4*tr})"]

    # source rails as from the stage before X1
    lines += pwl("Va", "a", rail_points(values, 1))
    lines += pwl("Va_n", "a_n", rail_points(values, 0))

    # both stages with their loads
    for name, pins in STAGES.items():
        nodes = ["0" if port in GROUND else "vpwr" if port in SUPPLY else pins[port] for port in ports]
        lines.append(f"{name} {' '.join(nodes)} {CELL}")
    for node in ("mid", "mid_n", "y", "y_n"):
        lines.append(f"C{node} {node} 0 {load_f:.6g}")

    # every ramp in one process
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    files = []
    for index, ramp in enumerate(ramps_ns):
        step = ramp / steps
        files.append(f"ramp{index}.txt")
        lines += [f"alterparam tr = {ramp:g}n", "reset", "save pc0 pc1 mid mid_n y y_n",
                  f"tran {step:.6g}n {stop_phases(len(values)) * ramp:.6g}n 0 {step:.6g}n",
                  f"wrdata {files[-1]} {' '.join(COLUMNS[1:])}",
                  f"echo RESULT ramp{index} {ramp:g}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def waveform(path, stop_s=None):
    """Columns of one wrdata file by name; a missing, short or garbled file raises SecondError."""
    path = Path(path)
    if not path.is_file():
        raise SecondError(f"{path}: waveform is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise SecondError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SecondError(f"{path}: garbled waveform: {error}") from None
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        raise SecondError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns is too short for a waveform")
    if not np.isfinite(data).all():
        row = int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])
        raise SecondError(f"{path}: row {row + 2} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SecondError(f"{path}: time runs backwards")
    if stop_s is not None and data[-1, 0] < stop_s * (1 - 1e-6):
        raise SecondError(f"{path}: the waveform stops at {data[-1, 0]:.4g} s, short of {stop_s:.4g} s")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time_s, wave, level, rising):
    """Interpolated times at which a waveform passes a level in one direction."""
    above = wave >= level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time_s[found] + fraction * (time_s[found + 1] - time_s[found])


def edges(time_s, pc, peak, rising):
    """Start and end of each ramp of a power clock, extended from its 20 and 80 % points."""
    found = []
    low, middle, high = (crossings(time_s, pc, share * peak, rising) for share in (0.2, 0.5, 0.8))
    first, last = (low, high) if rising else (high, low)
    for t50 in middle:
        before, after = first[first <= t50], last[last >= t50]
        if not len(before) or not len(after):
            raise SecondError(f"the clock edge at {t50:.4g} s lacks its 20 or 80 % point")
        ramp = abs(after[0] - before[-1]) / 0.6
        found.append((t50 - ramp / 2, t50 + ramp / 2))
    return found


def phases(time_s, pc, count):
    """The clock's peak and, for each cycle, the end of evaluate, mid-hold and the end of recover."""
    peak = float(pc.max())
    if peak <= 0:
        raise SecondError(f"the clock peaks at {peak:.4g} V")
    rises, falls = edges(time_s, pc, peak, True), edges(time_s, pc, peak, False)
    if len(rises) != count or len(falls) != count:
        raise SecondError(f"the clock rises {len(rises)} and falls {len(falls)} times, not {count}")
    found = []
    for (_, evaluated), (falling, recovered) in zip(rises, falls):
        if falling <= evaluated:
            raise SecondError(f"the clock falls at {falling:.4g} s, before its rise ends at {evaluated:.4g} s")
        found.append((evaluated, (evaluated + falling) / 2, recovered))
    return peak, found


def reads_right(expected, y, y_n, peak):
    """The rail that should be high at 80 % of the peak or more, its twin at 20 % or less."""
    high, low = (y, y_n) if expected else (y_n, y)
    return bool(high >= HIGH * peak and low <= LOW * peak)


def judge(wave, stage, ramp_ns, values=None, settling=len(SETTLING)):
    """One stage's verdict at one ramp, and the highest residual that its rails keep after a judged cycle."""
    values = values or cycles()
    pins = STAGES[stage]
    time_s = wave["time"]
    y, y_n = wave[f"v({pins['Y']})"], wave[f"v({pins['Y_N']})"]
    peak, found = phases(time_s, wave[f"v({pins['PC']})"], len(values))
    failures, residual = [], 0.0
    for cycle in range(settling, len(values)):
        evaluated, holding, recovered = found[cycle]
        for point, at in (("end of evaluate", evaluated), ("mid-hold", holding)):
            sample_y, sample_y_n = float(np.interp(at, time_s, y)), float(np.interp(at, time_s, y_n))
            if not reads_right(values[cycle], sample_y, sample_y_n, peak):
                failures.append(Failure(cycle, point, values[cycle - 1], values[cycle], sample_y, sample_y_n))

        # what the rail that was high keeps once the clock is down
        if recovered > time_s[-1]:
            raise SecondError(f"{stage} at {ramp_ns:g} ns: the run stops before the end of recover of cycle {cycle}")
        kept = y if values[cycle] else y_n
        residual = max(residual, float(np.interp(recovered, time_s, kept)))
    return Verdict(ramp_ns, peak, tuple(failures), residual)


def pick(verdicts):
    """The shortest ramp at which it and every longer one read right; the longest failing gives no figure."""
    ordered = sorted(verdicts, key=lambda verdict: verdict.ramp_ns)
    if not ordered:
        raise SecondError("no ramp was judged")
    if len({verdict.ramp_ns for verdict in ordered}) != len(ordered):
        raise SecondError("a ramp was judged twice")
    if not ordered[-1].passed:
        raise SecondError(f"the longest ramp, {ordered[-1].ramp_ns:g} ns, fails, so there is no figure")
    figure = ordered[-1].ramp_ns
    for verdict in reversed(ordered):
        if not verdict.passed:
            break
        figure = verdict.ramp_ns
    return figure


def together(verdicts):
    """Per-ramp verdicts of the whole pipeline: a ramp passes when every stage reads right at it.

    A stage whose driver fails sees both input rails part way up in its wait,
    which drains its old output, so it can read right at ramps where a stage
    driven by a working gate fails. Only the pipeline as a whole gives a figure."""
    stages = list(verdicts)
    ramps = [[verdict.ramp_ns for verdict in verdicts[stage]] for stage in stages]
    if not stages or any(each != ramps[0] for each in ramps):
        raise SecondError("the stages were not judged at the same ramps")
    found = []
    for index, ramp in enumerate(ramps[0]):
        last = verdicts[stages[-1]][index]
        failures = tuple(failure for stage in stages for failure in verdicts[stage][index].failures)
        found.append(Verdict(ramp, last.peak_v, failures, verdicts[stages[0]][index].residual_v))
    return found


def ramp_step(ramps_ns, first, second):
    """The gap below the longer figure in the ramp list, which bounds how far the list rounds either figure."""
    ordered = sorted(float(ramp) for ramp in ramps_ns)
    longer = max(first, second)
    if longer not in ordered:
        raise SecondError(f"{longer:g} ns is not a ramp of the list")
    position = ordered.index(longer)
    return ordered[position] - ordered[position - 1] if position else 0.0


def allowed(bench_ns, step_ns):
    return step_ns + SHARE * bench_ns


def agree(bench_ns, pipeline_ns, step_ns):
    """Whether the two figures differ by one ramp step plus a quarter of the bench's figure or less."""
    return abs(pipeline_ns - bench_ns) <= allowed(bench_ns, step_ns)


def describe(stage, verdict):
    if verdict.passed:
        return f"{stage} ramp {verdict.ramp_ns:g} ns: pass, residual {verdict.residual_v:.3f} V"
    first = verdict.failures[0]
    count = len({failure.cycle for failure in verdict.failures})
    return (f"{stage} ramp {verdict.ramp_ns:g} ns: FAIL in {count} cycles, first cycle {first.cycle} at {first.point}, "
            f"{first.expected} after {first.previous}, Y {first.y:.3f} V and Y_N {first.y_n:.3f} V "
            f"(peak {verdict.peak_v:.3f} V)")


def pipeline(netlist, folder, corner, ramps_ns=RAMPS, load_f=LOAD_F, steps=STEPS, pdk_root=None, report=print):
    """Per-ramp verdicts of both stages from one ngspice run, as {stage: [Verdict]}."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SecondError(f"{netlist}: netlist is missing")
    try:
        name, ports = logic.subcircuit_of(netlist, "netlist")
    except InputError as error:
        raise SecondError(str(error)) from None
    if name != CELL:
        raise SecondError(f"{netlist}: subcircuit {name} is not {CELL}")
    ramps_ns = tuple(sorted(float(ramp) for ramp in ramps_ns))
    if not ramps_ns or ramps_ns[0] <= 0 or steps < 1:
        raise SecondError("ramps must be positive and a phase needs one time step or more")
    try:
        header_text = ngspice.header(corner, pdk_root)
    except ngspice.NgspiceError as error:
        raise SecondError(str(error)) from None
    text, files = deck(netlist, ports, header_text, ramps_ns, load_f, steps)

    # run every ramp in one process
    started = time.monotonic()
    try:
        ngspice.run(folder, text, [f"ramp{index}" for index in range(len(ramps_ns))], name="pipeline")
    except ngspice.NgspiceError as error:
        raise SecondError(f"ngspice failed: {error}") from None
    report(f"second data change: ngspice ran {len(ramps_ns)} ramps in {time.monotonic() - started:.1f} s")

    # judge both stages at each ramp
    verdicts = {stage: [] for stage in STAGES}
    for ramp, file_name in zip(ramps_ns, files):
        wave = waveform(Path(folder) / file_name, stop_phases(len(cycles())) * ramp * 1e-9)
        for stage in STAGES:
            verdicts[stage].append(judge(wave, stage, ramp))
            report(describe(stage, verdicts[stage][-1]))
    return verdicts


def bench(netlist, folder, corner, cells=ROOT / "cells", ramps_ns=RAMPS, load_f=LOAD_F, report=print):
    """The data-change bench's figure and per-ramp verdicts at the same point."""
    cell = logic.load(Path(cells) / CELL)
    try:
        figure, per_ramp = data_change.shortest_ramp(cell, netlist, ngspice.header(corner), folder, load_f,
                                                     ramps_ns)
    except data_change.NoFigure as error:
        for ramp in error.per_ramp:
            report(f"bench {data_change.describe(cell, ramp)}")
        raise SecondError(f"bench: {error}") from None
    except (data_change.DataChangeError, ngspice.NgspiceError) as error:
        raise SecondError(f"bench: {error}") from None
    for ramp in per_ramp:
        report(f"bench {data_change.describe(cell, ramp)}")
    return figure, per_ramp


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Compare the data-change figure of {CELL} with that of a "
                                                 "pipeline of two stages on four-phase power clocks.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell sources")
    parser.add_argument("--ramps", type=float, nargs="+", default=list(RAMPS), help="PC ramps in ns")
    args = parser.parse_args(argv)

    out = Path(args.out)
    ramps = tuple(sorted(args.ramps))
    print(f"second data change: {CELL} at {args.corner}, X1 on PC0 driving X2 on PC1, {len(JUDGED)} judged "
          f"cycles after {len(SETTLING)} settling, {len(ramps)} ramps, in {out}", flush=True)
    try:
        known = ngspice.corners()
        if args.corner not in known:
            raise SecondError(f"no corner {args.corner}; the locked limits have {' '.join(known)}")
        corner = known[args.corner]
        if not Path(args.netlist).is_file():
            raise SecondError(f"{args.netlist}: netlist is missing")

        # pipeline first, then the bench at the same ramps
        verdicts = pipeline(args.netlist, out / "pipeline", corner, ramps, report=progress)
        figure_of = {}
        for stage in STAGES:
            try:
                figure_of[stage] = f"{pick(verdicts[stage]):g}"
            except SecondError as error:
                figure_of[stage] = f"none ({error})"
        whole = pick(together(verdicts))
        print(f"second data change: pipeline figure {whole:g} ns (X1 alone {figure_of['X1']} ns, X2 alone "
              f"{figure_of['X2']} ns); running the bench", flush=True)
        figure, _ = bench(args.netlist, out / "bench", corner, args.cells, ramps, report=progress)
    except (SecondError, ngspice.NgspiceError, data_change.DataChangeError, InputError) as error:
        print(f"second data change: error: {error}", file=sys.stderr)
        return 2

    # compare, and give the residual that X2's inputs keep at the pipeline's figure
    kept = next(verdict for verdict in verdicts["X1"] if verdict.ramp_ns == whole).residual_v
    step = ramp_step(ramps, figure, whole)
    ok = agree(figure, whole, step)
    print(f"pipeline_ramp_ns = {whole:g}")
    print(f"x1_ramp_ns = {figure_of['X1']}")
    print(f"x2_ramp_ns = {figure_of['X2']}")
    print(f"bench_ramp_ns = {figure:g}")
    print(f"input_residual_v = {kept:.4f}")
    print(f"second data change: {'PASS' if ok else 'FAIL'}, the pipeline's {whole:g} ns against the bench's "
          f"{figure:g} ns, allowed {allowed(figure, step):g} ns ({step:g} ns step plus {SHARE * 100:.0f} %)")
    return 0 if ok else 1


def progress(line):
    print(line, flush=True)


if __name__ == "__main__":
    sys.exit(main())
