# Timing of a four-phase block

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

SECTIONS = ("units", "check_setup", "setup", "hold", "max_slew", "max_capacitance", "clock_pins")
UNITS = {"time": "1ns", "capacitance": "1pF"}
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"

# title, value column and digits of each limit table: ps of slew, 10 aF of load
CHECKS = {"max_slew": ("max slew", "Slew", 3), "max_capacitance": ("max capacitance", "Cap", 5)}
DIGITS = 3


class TimingError(RuntimeError):
    pass


class Limit(NamedTuple):
    pin: str
    limit: float
    value: float
    slack: float
    violated: bool


class ClockPin(NamedTuple):
    clock: str
    slew: float
    pin: str
    cell: str
    port: str


class Report(NamedTuple):
    setup: float | None
    hold: float | None
    max_slew: Limit
    max_capacitance: Limit
    clock_pins: list
    check_setup: list


def tcl(text):
    """A Tcl word that holds text exactly."""
    return "{" + text + "}" if re.fullmatch(r"[^{}\\\s]+", text) else '"' + re.sub(r'([\\$\[\]"])', r"\\\1", text) + '"'


def script(liberty, netlist, top, sdcs, out):
    """OpenSTA commands that read the block and print each check below a line of its own."""
    reads = [f"read_liberty {tcl(str(liberty))}", f"read_verilog {tcl(str(netlist))}", f"link_design {tcl(top)}"]
    reads += [f"read_sdc {tcl(str(sdc))}" for sdc in sdcs]
    lines = ["if {[catch {"] + [f"  {line}" for line in reads] + [
        "} message]} {", '  puts "== error"', "  puts $message", "  exit 1", "}",
        'puts "== units"', "report_units",
        'puts "== check_setup"', "check_setup -verbose",
        'puts "== setup"', f"report_worst_slack -max -digits {DIGITS}",
        'puts "== hold"', f"report_worst_slack -min -digits {DIGITS}",
        'puts "== max_slew"', f"report_check_types -max_slew -digits {CHECKS['max_slew'][2]}",
        'puts "== max_capacitance"', f"report_check_types -max_capacitance -digits {CHECKS['max_capacitance'][2]}",

        # OpenSTA checks no slew on a pin of an ideal clock, so list each clock pin with its clock's transition
        'puts "== clock_pins"',
        "foreach clock [all_clocks] {",
        "  if {[$clock is_propagated]} {",
        "    continue",
        "  }",
        "  set slew [expr {max([$clock slew rise max], [$clock slew fall max]) * 1e9}]",
        "  foreach pin [all_registers -clock [get_name $clock] -clock_pins] {",
        '    puts [format "%s %.4f %s %s %s" [get_name $clock] $slew [get_full_name $pin] \\',
        "      [get_property [get_cells -of_objects $pin] ref_name] [get_property $pin lib_pin_name]]",
        "  }",
        "}",
        'puts "== end"',

        # paths and violators for the reader
        f"report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {{slew cap}}"
        f" > {tcl(str(out / 'setup.rpt'))}",
        f"report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {{slew cap}}"
        f" > {tcl(str(out / 'hold.rpt'))}",
        f"report_check_types -max_slew -max_capacitance -violators > {tcl(str(out / 'violators.rpt'))}"]
    return "\n".join(lines) + "\n"


# report

def sections(text):
    """The lines below each marker of the printed report."""
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            current = marker.group(1)
            if current == "error":
                raise TimingError(f"OpenSTA could not read the block: {text.split('== error', 1)[1].strip()}")
            if current in found or (current not in SECTIONS and current != "end"):
                raise TimingError(f"report line {number}: unexpected section {current!r}")
            found[current] = []
        elif current is None or current == "end":
            if line.strip():
                raise TimingError(f"report line {number}: unread line {line.strip()!r}")
        else:
            found[current].append((number, line))
    missing = [name for name in (*SECTIONS, "end") if name not in found]
    if missing:
        raise TimingError(f"report has no section {', '.join(missing)}")
    return found


def units(lines):
    found = {}
    for number, line in lines:
        match = re.fullmatch(r"\s*(\w+) (\S+)", line)
        if not match:
            raise TimingError(f"report line {number}: unread unit line {line.strip()!r}")
        found[match.group(1)] = match.group(2)
    for name, unit in UNITS.items():
        if found.get(name) != unit:
            raise TimingError(f"report gives {name} in {found.get(name)}, not {unit}")


def worst_slack(lines, kind):
    text = [(number, line.strip()) for number, line in lines if line.strip()]
    if len(text) != 1:
        raise TimingError(f"report section {kind} has {len(text)} lines, not one")
    number, line = text[0]
    match = re.fullmatch(rf"worst slack {'max' if kind == 'setup' else 'min'} ({NUMBER}|INF|-INF)", line)
    if not match:
        raise TimingError(f"report line {number}: unread {kind} line {line!r}")
    return None if "INF" in match.group(1) else float(match.group(1))


def limit_table(lines, kind):
    """The worst pin of a max_slew or max_capacitance table."""
    title, column, digits = CHECKS[kind]
    text = [(number, line.strip()) for number, line in lines if line.strip()]
    if not text:
        raise TimingError(f"no pin has a {title} limit")
    expected = [title, rf"Pin\s+Limit\s+{column}\s+Slack", r"-+"]
    rows = []
    for position, (number, line) in enumerate(text):
        if position < len(expected):
            if not re.fullmatch(expected[position], line):
                raise TimingError(f"report line {number}: unread {kind} line {line!r}")
            continue
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)", line)
        if not match:
            raise TimingError(f"report line {number}: unread {kind} line {line!r}")
        row = Limit(match.group(1), *(float(match.group(index)) for index in (2, 3, 4)), match.group(5) == "VIOLATED")

        # a row must agree with itself; a slack printed as -0.000 is a violation
        rounding = 1.5 * 10 ** -digits
        if abs(row.limit - row.value - row.slack) > rounding or match.group(4).startswith("-") != row.violated:
            raise TimingError(f"report line {number}: {kind} row does not add up: {line!r}")
        rows.append(row)
    if len(rows) != 1:
        raise TimingError(f"report section {kind} has {len(rows)} rows, not one")
    return rows[0]


def clock_pins(lines):
    found = []
    for number, line in lines:
        match = re.fullmatch(rf"(\S+) ({NUMBER}) (\S+) (\S+) (\S+)", line.strip())
        if not match:
            raise TimingError(f"report line {number}: unread clock pin line {line.strip()!r}")
        found.append(ClockPin(match.group(1), float(match.group(2)), *match.group(3, 4, 5)))
    return found


def parse(text):
    """The figures of a printed report; a line that is not understood is a TimingError."""
    found = sections(text)
    units(found["units"])
    return Report(worst_slack(found["setup"], "setup"), worst_slack(found["hold"], "hold"),
                  limit_table(found["max_slew"], "max_slew"), limit_table(found["max_capacitance"], "max_capacitance"),
                  clock_pins(found["clock_pins"]), [line.strip() for _, line in found["check_setup"] if line.strip()])


# judge

def pin_limits(path):
    """max_transition of every pin of every cell of a Liberty file, None where it has none."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise TimingError(f"{path}: {error.strerror}") from None
    except Exception as error:
        raise TimingError(f"{path}: unreadable Liberty: {error}") from None
    limits = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            value = pin.get("max_transition")
            limits[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = (
                None if value is None else float(value))
    return limits


def violations(report, limits):
    """Every failed check of a report, against the Liberty's pin limits for the clock pins."""
    found = [f"check_setup: {line}" for line in report.check_setup]
    for kind in ("setup", "hold"):
        slack = getattr(report, kind)
        if slack is None:
            found.append(f"{kind}: no path is constrained")
        elif slack < 0:
            found.append(f"{kind}: worst slack {slack:g} ns")
    for kind, unit in (("max_slew", "ns"), ("max_capacitance", "pF")):
        row = getattr(report, kind)
        if row.violated:
            found.append(f"{kind}: {row.pin} at {row.value:g} {unit} against {row.limit:g} {unit}")
    if not report.clock_pins:
        found.append("clock_pins: no ideal clock reaches a clock pin")
    for pin in report.clock_pins:
        if (pin.cell, pin.port) not in limits:
            raise TimingError(f"{pin.pin}: {pin.cell}/{pin.port} is not in the Liberty")
        limit = limits[(pin.cell, pin.port)]
        if limit is None:
            found.append(f"clock pin {pin.pin}: {pin.cell}/{pin.port} has no max_transition")
        elif pin.slew > limit:
            found.append(f"clock pin {pin.pin}: {pin.clock} transition {pin.slew:g} ns against {limit:g} ns")
    return found


def clock_slack(report, limits):
    """Least margin of a clock's transition under a clock pin's max_transition, in ns."""
    margins = [limits[(pin.cell, pin.port)] - pin.slew for pin in report.clock_pins
               if limits.get((pin.cell, pin.port)) is not None]
    return min(margins) if margins else None


# run

def run(liberty, netlist, top, sdcs, out, sta="sta"):
    """Run OpenSTA on one Liberty file and return its report and every violation."""
    for path in (liberty, netlist, *sdcs):
        if not Path(path).is_file():
            raise TimingError(f"{path}: file is missing")
    tool = shutil.which(sta)
    if not tool:
        raise TimingError(f"{sta} is not on PATH")
    limits = pin_limits(liberty)
    out.mkdir(parents=True, exist_ok=True)
    commands = out.resolve() / "timing.tcl"
    commands.write_text(script(Path(liberty).resolve(), Path(netlist).resolve(), top,
                               [Path(sdc).resolve() for sdc in sdcs], out.resolve()))
    done = subprocess.run([tool, "-no_init", "-no_splash", "-threads", "1", "-exit", str(commands)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=out)
    (out / "timing.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        if "== error" in done.stdout:
            detail = done.stdout.split("== error", 1)[1].strip()
        else:
            detail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:]
            detail = detail[0] if detail else ""
        raise TimingError(f"OpenSTA failed (exit {done.returncode}): {detail or 'no message'}, see {out}/timing.log")
    report = parse(done.stdout)
    return report, violations(report, limits), clock_slack(report, limits)


def slack(value):
    return "unconstrained" if value is None else f"{value:g} ns"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a four-phase block with OpenSTA at each Liberty corner.")
    parser.add_argument("--liberty", action="append", required=True, help="one Liberty file a corner")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--sdc", action="append", required=True, help="read in the order given")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args(argv)

    failed = 0
    try:
        for liberty in args.liberty:
            corner = Path(liberty).stem
            print(f"timing {corner}: OpenSTA on {args.netlist} with {', '.join(args.sdc)}", flush=True)
            report, found, margin = run(liberty, args.netlist, args.top, args.sdc, Path(args.out) / corner, args.sta)
            print(f"timing {corner}: setup {slack(report.setup)}, hold {slack(report.hold)}, "
                  f"max slew {report.max_slew.pin} {report.max_slew.value:g} of {report.max_slew.limit:g} ns, "
                  f"max capacitance {report.max_capacitance.pin} {report.max_capacitance.value:g} of "
                  f"{report.max_capacitance.limit:g} pF, clock pins {len(report.clock_pins)}"
                  + ("" if margin is None else f" with {margin:g} ns to spare"))
            for line in found:
                print(f"timing {corner}: VIOLATED {line}")
            failed += len(found)
    except TimingError as error:
        print(f"timing: error: {error}", file=sys.stderr)
        return 2
    print(f"timing: {'PASS' if not failed else f'FAIL, {failed} violations'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
