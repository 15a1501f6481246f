#!/usr/bin/env python3
# Eurza controller through the stock OpenROAD flow

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}
QUANTITIES = ("setup_slack_ns", "hold_slack_ns", "selector_output_ns", "antenna_nets", "unrouted_nets")
RESULT = re.compile(r"^result (\w+) (\w+) (-?[0-9.eE+-]+)$")
POWER = re.compile(r"^Total\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)\s")
COSIM_DELAY = re.compile(r"d_cosim\b.*\bdelay=([0-9.]+)n\b")


def parse_results(text, corner):
    """Read the 'result CORNER NAME VALUE' lines of one timing run; every quantity must be there."""
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == corner:
            values[match.group(2)] = float(match.group(3))
    missing = [name for name in QUANTITIES if name not in values]
    if missing:
        raise ValueError(f"timing run at {corner} printed no {', '.join(missing)}")
    return values


def parse_power(text):
    """Total power in watts from report_power."""
    for line in text.splitlines():
        match = POWER.match(line.strip())
        if match:
            return float(match.group(1))
    raise ValueError("report_power printed no Total line")


def count_drc(text):
    """Violations in a detailed-route DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("violation type"))


def cosim_delay_ns(netlist):
    """The controller's output delay that the transistor benches use."""
    match = COSIM_DELAY.search(netlist)
    if not match:
        raise ValueError("no d_cosim delay found in the netlist")
    return float(match.group(1))


def run(command, log, env):
    print("flow: " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        sys.stdout.write(Path(log).read_text()[-3000:])
        raise RuntimeError(f"{command[0]} failed with status {status}, see {log}")
    return Path(log).read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ, EURZA_ROOT=str(ROOT), PDK_ROOT=str(pdk), FLOW_HOME=str(flow_home))

    # Run the stock flow from synthesis to the final report
    orfs = work / "orfs"
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={orfs}", "NUM_CORES=1"], work / "orfs.log", env)
    results = orfs / "results" / "sky130hd" / "eurza" / "base"
    drc_report = orfs / "reports" / "sky130hd" / "eurza" / "base" / "5_route_drc.rpt"
    if not drc_report.exists():
        raise RuntimeError(f"the flow wrote no {drc_report}")
    drc = count_drc(drc_report.read_text())

    # Time each corner on its own, with the routed parasitics
    figures = {}
    for corner, library in CORNERS.items():
        corner_env = dict(env, EURZA_RESULTS=str(results), EURZA_CORNER=corner,
                          EURZA_SDC=str(ROOT / "flow" / "constraint.sdc"),
                          EURZA_LIBERTY=str(pdk / LIBERTY.format(library)))
        if corner == "typical":
            corner_env["EURZA_POWER"] = "1"
        text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                   work / f"timing_{corner}.log", corner_env)
        figures[corner] = parse_results(text, corner)
        if corner == "typical":
            figures[corner]["power_uw"] = parse_power(text) * 1e6
        print(f"flow: {corner} ({library}): setup {figures[corner]['setup_slack_ns']:.3f} ns, "
              f"hold {figures[corner]['hold_slack_ns']:.3f} ns, selector outputs from "
              f"{figures[corner]['selector_output_ns']:.3f} ns", flush=True)

    # The transistor benches must not see the controller earlier than the flow allows
    fastest = min(figures[corner]["selector_output_ns"] for corner in ("slow", "fast"))
    delay = cosim_delay_ns((ROOT / "netlist" / "eurza.spice").read_text())
    print(f"flow: earliest selector control change {fastest:.3f} ns after the edge, d_cosim delay {delay:.3f} ns")
    if delay > fastest:
        raise RuntimeError("the d_cosim delay is longer than the flow's fastest clock-to-output")

    # Antennas and unrouted nets belong to the layout, so any one corner's count serves
    violations = drc + int(figures["fast"]["antenna_nets"]) + int(figures["fast"]["unrouted_nets"])
    print(f"flow: {drc} routing DRC violations, {int(figures['fast']['antenna_nets'])} antenna nets, "
          f"{int(figures['fast']['unrouted_nets'])} unrouted nets")
    print(f"controller_power_uw = {figures['typical']['power_uw']:.1f}")
    print("flow: power is report_power at tt_025C_1v80 with the flow's default switching activity")
    print(f"setup_slack_ns = {min(figures[c]['setup_slack_ns'] for c in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(figures[c]['hold_slack_ns'] for c in ('slow', 'fast')):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
