import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from benches.measure import MeasurementError  # noqa: E402
from rtl_search import BenchError, kit_cells, kit_models, require_tools  # noqa: E402

RTL = [ROOT / "rtl" / f"{module}.sv" for module in ("cal_search", "code_map", "cal_sequencer", "dac_digital")]
BENCH = ROOT / "tb" / "dac_digital_power_tb.sv"
NETLIST_SCRIPT = ROOT / "benches" / "digital_netlist.tcl"
POWER_SCRIPT = ROOT / "benches" / "digital_power.tcl"
SCOPE = "dac_digital_power_tb/dut"

# 2 us of conversion, ten times the deck's window, so every register state of the alternating
# codes is counted many times over
WINDOW_CYCLES = 200

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def liberty():
    path = kit_cells() / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def run(command, folder, log, environment=None):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True,
                              env=None if environment is None else os.environ | environment)
    text = (folder / log).read_text()
    if done.returncode != 0:
        raise MeasurementError(f"{command[0]} stopped with code {done.returncode}, see {folder / log}")
    return text


# one figure printed once, as "name = value"
def figure(text, name):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"found {len(found)} lines of {name}, expected one")
    return float(found[0])


# report_power of OpenSTA: internal, switching, leakage and total power of each group in watts
def power_groups(text):
    groups = {}
    for name in GROUPS:
        found = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text,
                           flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the power report holds {len(found)} lines of {name}, expected one")
        groups[name] = dict(zip(("internal", "switching", "leakage", "total"), map(float, found[0])))
    parts = sum(groups[name]["total"] for name in GROUPS[:-1])
    if abs(parts - groups["Total"]["total"]) > 1e-3 * groups["Total"]["total"] + 1e-12:
        raise MeasurementError(f"the groups add up to {parts:.6g} W, not the total of {groups['Total']['total']:.6g} W")
    return groups


def synthesise(folder):
    require_tools("yosys")
    netlist = folder / "dac_digital_cells.v"
    run(["yosys", "-q", "-l", "digital_netlist.log", "-c", str(NETLIST_SCRIPT)], folder, "digital_netlist.out",
        {"POWER_LIBERTY": str(liberty()), "POWER_RTL": " ".join(str(path) for path in RTL),
         "POWER_NETLIST": str(netlist), "TMPDIR": "/tmp"})
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise MeasurementError("Yosys wrote no netlist")
    return netlist


# the design through reset, calibration and the conversion window, in Icarus
# The kit's models give their flip-flops and latches the unit delay alone. At 100 ps a register
# changes after every clock pin of its edge has seen the edge, even through a gate or a tree of
# zero-delay buffers, where at zero it would race them.
def record_activity(folder, sources):
    require_tools("iverilog", "vvp")
    libraries = [argument for model in kit_models() for argument in ("-l", str(model))]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "dac_digital_power_tb", "-o", "power_tb.vvp",
         str(BENCH), *(str(source) for source in sources), *libraries],
        cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise MeasurementError(f"the gate-level bench does not compile cleanly:\n{compiled.stdout}{compiled.stderr}")
    text = run(["vvp", "-n", "power_tb.vvp", f"+window={WINDOW_CYCLES}"], folder, "power_tb.log")
    if figure(text, "window_cycles") != WINDOW_CYCLES:
        raise MeasurementError(f"the bench ran {figure(text, 'window_cycles'):.0f} of {WINDOW_CYCLES} cycles")
    if figure(text, "conversion_errors") != 0:
        raise MeasurementError("dac_digital did not convert the codes of the window, see power_tb.log")
    vcd = folder / "conversion.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise MeasurementError("the bench wrote no activity")
    return vcd


def report_power(folder, netlist, vcd, top="dac_digital", sdc=ROOT / "flow" / "dac_digital.sdc", scope=SCOPE):
    require_tools("sta")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], folder, "digital_power.log",
               {"POWER_LIBERTY": str(liberty()), "POWER_NETLIST": str(netlist), "POWER_VCD": str(vcd),
                "POWER_TOP": top, "POWER_SDC": str(sdc), "POWER_SCOPE": scope, "FLOW_DIR": str(ROOT / "flow")})
    problems = [line for line in text.splitlines() if re.match(r"(Warning|Error)\b", line)]
    if problems:
        raise MeasurementError(f"OpenSTA printed: {problems[0]}")
    if not re.search(r"^Annotated [1-9]\d* pin activities\.$", text, flags=re.MULTILINE):
        raise MeasurementError("OpenSTA annotated no activity from the record")
    return power_groups(text)


def measure(folder):
    netlist = synthesise(folder)
    vcd = record_activity(folder, [netlist])
    return report_power(folder, netlist, vcd)


def main():
    # The kit's typical Liberty is that of the tt corner alone.
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt":
        raise MeasurementError(f"the power of dac_digital is defined at tt alone, not at {corner}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    groups = measure(folder)
    print(f"p_dac_digital_mw = {groups['Total']['total'] * 1e3:.4f}")
    print(f"p_clock_tree_mw = {groups['Clock']['total'] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, BenchError, OSError) as error:
        print(f"logic power measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
