#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CORE_PORTS = {"sample": 1, "comp_en": 1, "up": 9, "dn": 9}

# one decision latch a decision
DECISIONS = 10

# OpenSTA reports an unconstrained design as a slack of about 1e30
UNCONSTRAINED_NS = 1e3

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def route_violations(log_text, drc_text):
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("no violation count in the routing log")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type: ", drc_text, re.M))
    if listed != final:
        raise ReportError(f"routing log counts {final} violations, DRC report lists {listed}")
    return final


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return float(found[0])


def slack(name, text):
    value = one_number(rf"^{name} {NUMBER}$", text, name)
    if abs(value) >= UNCONSTRAINED_NS:
        raise ReportError(f"{name} is {value}, no constrained path")
    return value


def latch_margins(text):
    """{D pin: ns} of each decision latch: the time that it may still borrow before its closing
    edge, or its slack where the data arrives before it opens."""
    margins = {}
    for name, block in re.findall(r"^latch_check begin (\S+)\n(.*?)^latch_check end$", text, re.M | re.S):
        limit = re.findall(rf"^(?:user )?max time borrow\s+{NUMBER}$", block, re.M)
        actual = re.findall(rf"^actual time borrow\s+{NUMBER}$", block, re.M)
        slacks = re.findall(rf"^\s+{NUMBER}\s+slack \((?:MET|VIOLATED)\)$", block, re.M)
        if len(limit) == 1 and len(actual) == 1:
            margins[name] = float(limit[0]) - float(actual[0])
        elif not limit and not actual and len(slacks) == 1:
            margins[name] = float(slacks[0])
        else:
            raise ReportError(f"latch {name}: no borrow and no slack in its report")
    if len(margins) != DECISIONS:
        raise ReportError(f"{len(margins)} decision latches reported, expected {DECISIONS}")
    return margins


def endpoint_slacks(text):
    """{endpoint: slack} of every setup endpoint listed between 'endpoints begin' and 'end'."""
    found = re.findall(r"^endpoints begin\n(.*?)^endpoints end$", text, re.M | re.S)
    if len(found) != 1:
        raise ReportError("no endpoints section")
    slacks = {}
    for line in found[0].splitlines():
        match = re.fullmatch(rf"(\S+) \(\S+\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)", line.strip())
        if match:
            slacks[match[1]] = min(float(match[4]), slacks.get(match[1], float(match[4])))
        elif re.search(r"\((?:MET|VIOLATED)\)", line):
            raise ReportError(f"unread endpoint line: {line.strip()}")
    if not slacks:
        raise ReportError("no endpoint in the endpoints section")
    return slacks


def setup_slack(text):
    """Worst setup slack, with each decision latch's margin to its closing edge in place of the
    zero slack of a borrowing path; the listing must hold the worst slack that STA gives."""
    worst = slack("setup_slack_ns", text)
    slacks = endpoint_slacks(text)
    margins = latch_margins(text)
    missing = [pin for pin in margins if pin not in slacks]
    if missing:
        raise ReportError(f"latch {missing[0]} is not among the endpoints")
    if abs(min(slacks.values()) - worst) > 1e-3:
        raise ReportError(f"endpoints give {min(slacks.values())}, STA's worst slack is {worst}")
    others = [value for pin, value in slacks.items() if pin not in margins]
    return min(others + list(margins.values())), min(margins.values())


def antenna_violations(text):
    nets = one_number(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna nets")
    pins = one_number(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pins")
    return int(max(nets, pins))


def electrical_violations(text):
    return int(one_number(r"^electrical_violations (\d+)$", text, "electrical violations"))


def check_constraints(text):
    found = re.findall(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if len(found) != 1:
        raise ReportError("no check_setup section")
    if found[0].strip():
        raise ReportError("check_setup: " + " ".join(found[0].split()))


def check_annotation(text):
    count = one_number(r"^Found (\d+) unannotated drivers\.", text, "unannotated drivers")
    partial = one_number(r"^Found (\d+) partially unannotated drivers\.", text, "partial drivers")
    block = text.split("unannotated drivers.", 1)[1].split("Found", 1)[0]
    unannotated = block.split()
    floating = set(re.findall(r"^floating (\S+)$", text, re.M))
    if len(unannotated) != count:
        raise ReportError(f"{count} unannotated drivers, {len(unannotated)} listed")
    loaded = [pin for pin in unannotated if pin not in floating]
    if loaded or partial:
        raise ReportError(f"parasitics missing on driven nets: {loaded or int(partial)}")


def clock_to_output(text):
    """Latest arrival at each output port after its launching clock edge, in ns."""
    delays = {}
    for block in text.split("Startpoint: ")[1:]:
        endpoint = re.search(r"^Endpoint: (\S+) \(output port", block, re.M)
        if not endpoint or not re.search(r"^Path Type: max$", block, re.M):
            continue
        # the launching edge is the first line under the column heads
        edge = re.search(rf"Description\n-+\n\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)\n", block)
        arrival = re.search(rf"^\s+{NUMBER}\s+data arrival time$", block, re.M)
        if not edge or not arrival:
            raise ReportError(f"path to {endpoint.group(1)} has no launching edge or arrival")
        delay = float(arrival.group(1)) - float(edge.group(2))
        if delay < 0:
            raise ReportError(f"path to {endpoint.group(1)} arrives before its launching edge")
        port = endpoint.group(1)
        delays[port] = max(delay, delays.get(port, delay))
    return delays


def core_groups(delays):
    groups = {}
    for port, delay in delays.items():
        base = port.split("[")[0]
        if base in CORE_PORTS:
            groups.setdefault(base, []).append(delay)
    for base, width in CORE_PORTS.items():
        if len(groups.get(base, [])) != width:
            raise ReportError(f"{base}: {len(groups.get(base, []))} of {width} pins timed")
    return {base: (min(values), max(values)) for base, values in groups.items()}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures(route_log, drc_report, slow_log, fast_log):
    slow = read(slow_log)
    fast = read(fast_log)
    for text in (slow, fast):
        check_constraints(text)
        check_annotation(text)
    setup_slow, latch_slow = setup_slack(slow)
    setup_fast, latch_fast = setup_slack(fast)
    found = {
        "setup_slack_ns": setup_slow,
        "hold_slack_ns": slack("hold_slack_ns", fast),
        "setup_slack_fast_ns": setup_fast,
        "decision_latch_margin_ns": latch_slow,
        "decision_latch_margin_fast_ns": latch_fast,
        "hold_slack_slow_ns": slack("hold_slack_ns", slow),
        "route_violations": route_violations(read(route_log), read(drc_report))
        + max(antenna_violations(slow), antenna_violations(fast)),
        "electrical_violations": max(electrical_violations(slow), electrical_violations(fast)),
    }
    table = {}
    for corner, text in (("slow", slow), ("fast", fast)):
        delays = clock_to_output(text)
        for base, (shortest, longest) in core_groups(delays).items():
            found[f"{base}_delay_{corner}_ns"] = longest
        table[corner] = delays
    return found, table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--table")
    args = parser.parse_args()
    try:
        found, table = figures(args.route_log, args.drc_report, args.slow, args.fast)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if args.table:
        ports = [port for port in table["slow"] if port.split("[")[0] in CORE_PORTS]
        ports.sort(key=lambda port: (port.split("[")[0], len(port), port))
        lines = ["port slow_ns fast_ns"]
        lines += [f"{port} {table['slow'][port]:.4f} {table['fast'].get(port, float('nan')):.4f}" for port in ports]
        Path(args.table).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
