from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = 36
REPLICA_UA = 16 * 64.0
EDGE = 100e-12

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'dac_core.spice'}"]


def time_text(time):
    return f"{time:.12e}"


# A logic level held until each listed time and then moved over one edge. Times go out at twelve
# digits and must rise strictly, because ngspice only warns about a PWL time that does not
# increase and then drops the edge.
def logic_pwl(start_high, changes):
    level = {False: "0", True: "{vdd}"}
    points = [(0.0, start_high)]
    for time, high in changes:
        points += [(time, points[-1][1]), (time + EDGE, high)]
    texts = [time_text(time) for time, _ in points]
    values = [float(text) for text in texts]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError("PWL times do not strictly increase")
    return "pwl(" + " ".join(f"{text} {level[high]}" for text, (_, high) in zip(texts, points)) + ")"


# drain current of a kit device, whose subcircuit holds one transistor named after its model
def device_current(instance, device):
    return f"@m.{instance}.{device.path}.m{device.model}[id]"


def ground(prefix):
    rows = " ".join(f"{prefix}avssr{row}" for row in range(7))
    return f"{rows} {prefix}avssm {prefix}avssl {prefix}avssb 0 dac_ground"


# Static currents. One instance holds the drawn array, whose 36 unit cells give sigma_u and whose
# LSB array gives one direct reading of the LSB gain. Each further instance is the LSB bias path
# alone: the replica mirror, the LSB diode and the LSB array on their own bias and ground network,
# fed with the replica current by an ideal source, so its LSB gain is read against its own
# replicas. The replicas' share of the error comes from sigma_u.
def statics_deck(header, netlist, paths, cell_switches, lsb_switches, first_path=0, full=True):
    lines = ["static currents of the arrays and the LSB bias path"] + includes(header, netlist)
    lines += ["", "* supply and logic levels", "VAVDD avdd 0 {vdd}", "VON on 0 {vdd}", "VOFF off 0 0"]
    reads = []
    if full:
        swp = " ".join("on" if cell < 16 else "off" for cell in range(CELLS))
        swn = " ".join("off" if cell < 16 else "on" for cell in range(CELLS))
        lines += [
            "",
            "* drawn array at code 512 of the fixed map, with the spares enabled on OUTN",
            "IREF avdd iref 64u",
            "RIREF iref avdd 10meg",
            "VREP irep_bias irep 0",
            "Xbias iref irep_bias vbn vbc vbnl vbcl vbpc vtail avdd avssm avssl avssb dac_bias",
            f"Xmsb vbn vbc {swp} {swn} " + " ".join(["off"] * (2 * CELLS))
            + f" outp outn cala calb irep avdd {bus('avssr', 7)} avssm dac_msb_array",
            "Xground " + ground(""),
            "Xlsb vbnl vbcl off off off off off on on on on on outp outn avssl dac_lsb_array",
            "VMEASP avdd outp_load 0",
            "VMEASN avdd outn_load 0",
            "RLOADP outp_load outp 50",
            "RLOADN outn_load outn 50",
            "",
            "* calibration lines near the comparator's diode voltage",
            "VCALA cala 0 0.73",
            "VCALB calb 0 0.73",
        ]
        for cell, pair in enumerate(cell_switches):
            reads.append((f"cell {cell}", [device_current("xmsb", device) for device in pair]))
        reads.append(("lsb 0", [device_current("xlsb", device) for pair in lsb_switches for device in pair]))
        reads.append(("replica 0", ["i(vrep)"]))
    for number in range(first_path, first_path + paths):
        p = f"p{number}_"
        lines += [
            "",
            f"* LSB bias path {number}",
            f"I{p}ref avdd {p}iref 64u",
            f"R{p}ref {p}iref avdd 10meg",
            f"X{p}bias {p}iref {p}irep {p}vbn {p}vbc {p}vbnl {p}vbcl {p}vbpc {p}vtail avdd {p}avssm {p}avssl "
            f"{p}avssb dac_bias",
            f"X{p}ground " + ground(p),
            f"I{p}replica {p}irep {p}avssr0 {REPLICA_UA:g}u",
            f"I{p}array avdd {p}avssr3 {CELLS * 64}u",
            f"X{p}lsb {p}vbnl {p}vbcl on on on on on off off off off off {p}outp {p}outn {p}avssl dac_lsb_array",
            f"V{p}measp avdd {p}outp_load 0",
            f"R{p}loadp {p}outp_load {p}outp 50",
            f"R{p}loadn avdd {p}outn 50",
        ]
        reads.append((f"path {number}", [f"i(v{p}measp)"]))
    lines += [
        "",
        "* An operating point solved to 1e-6 reads each cell within about 0.1 nA.",
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-9 klu",
        ".control",
        "op",
        "echo \"element index current_a\" > statics.txt",
    ]
    for name, vectors in reads:
        lines.append("let reading = " + " + ".join(vectors))
        lines.append(f"echo \"{name} $&reading\" >> statics.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Cycle:
    start: float
    release: float


# Decision timing after the release of reset follows pass 3 of the function bench: CHOP high
# from 125 ns to 375 ns, the latch clock from 500 ns to 560 ns. Reset lasts 600 ns, which leaves
# 400 ns after each change of the injections, and rises again 10 ns after the latch clock falls.
RESET = 600e-9
CHOP_ON = 125e-9
CHOP_OFF = 375e-9
LATCH = 500e-9
LATCH_END = 560e-9
REST = LATCH_END + 10e-9


def schedule(count):
    cycles = [Cycle(number * (RESET + REST), number * (RESET + REST) + RESET) for number in range(count)]
    return cycles, count * (RESET + REST)


def comparator_saves(instances):
    return ["v(avdd)", "v(clk)"] + [f"v(q{k}) v(xc{k}.pap) v(xc{k}.pan) vama{k}#branch vamb{k}#branch"
                                    for k in range(instances)]


# control lines that set one instance's injections for a target difference A - B
def inject(k):
    return [
        f"let g{k} = tgt{k} - d{k}",
        f"let ga = g{k} * (g{k} gt 0)",
        f"let gb = -g{k} * (g{k} lt 0)",
        'set ga = "$&ga"',
        'set gb = "$&gb"',
        f"alter iinja{k} dc=$ga",
        f"alter iinjb{k} dc=$gb",
    ]


# The next target of one instance. Each decision bounds the preamp output at which the latch
# trips, [lo, hi], and the next decision sits in the middle of that bound, or a step beyond its one
# finite side, the step doubling each time. The first of these steps reaches at least 0 V, because
# a first decision far from the trip point otherwise takes two more to bound it. The preamp output
# at the latch is a straight line in the difference, so the target difference follows from the
# instance's first and last points, or from the prior slope before those lie far enough apart.
def aim(k, limit, first):
    bounded = f"((lo{k} gt -0.5) * (hi{k} lt 0.5))"
    above = f"(lo{k} + w{k})"
    below = f"(hi{k} - w{k})"
    if first:
        above = f"({above} * ({above} gt 0))"
        below = f"({below} * ({below} lt 0))"
    return [
        f"let vstar = {bounded} * (lo{k} + hi{k}) / 2 + (1 - {bounded}) * ({above} * (lo{k} gt -0.5)"
        f" + {below} * (hi{k} lt 0.5))",
        f"let w{k} = w{k} * (1 + (1 - {bounded}))",
        f"let tgt{k} = x{k} + (vstar - v{k}) / sl{k}",
        f"let tgt{k} = tgt{k} + ({limit} - tgt{k}) * (tgt{k} gt {limit}) - ({limit} + tgt{k}) * (tgt{k} lt -{limit})",
    ]


# One group size for every instance. Each comparator has its own unit cells, size on CALA and size
# on CALB, behind the array's line capacitance and dac_core's 5 ohm line wire, with an ammeter and
# an injection source on each line. The cells not under comparison are left out, and their off
# routing switches with them, about 0.2 pF beside the 5 pF integrating capacitor. The first cycle
# decides the cells' own difference nulled by the injections, and each later one is placed by aim().
def comparator_deck(header, netlist, size, instances, cycle_count, line_capacitance, prior_slope, step, limit,
                    resolution, cell_schematic):
    cycles, stop = schedule(cycle_count)
    rst = logic_pwl(True, [change for cycle in cycles
                           for change in ((cycle.start, True), (cycle.release, False))][1:])
    chop = logic_pwl(False, [change for cycle in cycles
                             for change in ((cycle.release + CHOP_ON, True), (cycle.release + CHOP_OFF, False))])
    clock = logic_pwl(False, [change for cycle in cycles
                              for change in ((cycle.release + LATCH, True), (cycle.release + LATCH_END, False))])
    lines = [f"comparator offsets at {size} units"] + includes(header, netlist)
    if cell_schematic:
        lines.append(f".include {ROOT / 'spice' / 'dac_cell_msb.spice'}")
    lines += [
        "",
        "* supply and bias, shared by every instance",
        "VAVDD avdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "Xbias iref irep vbn vbc vbnl vbcl vbpc vtail avdd 0 0 0 dac_bias",
        "",
        "* the replica current, and the output loads of the cells' idle switches",
        f"IREP irep 0 {REPLICA_UA:g}u",
        "RLOADP avdd outp 50",
        "RLOADN avdd outn 50",
        "",
        "* decision timing, each control through a logic output's resistance",
        "VRST rst_source 0 " + rst,
        "RRST rst_source rst 500",
        "VCHOP chop_source 0 " + chop,
        "RCHOP chop_source chop 500",
        "VCLK clk_source 0 " + clock,
        "RCLK clk_source clk 500",
        "VPD pd 0 0",
        "VON on 0 {vdd}",
        "VOFF off 0 0",
    ]
    for k in range(instances):
        lines += ["", f"* instance {k}"]
        for cell in range(size):
            lines.append(f"XA{k}_{cell} vbn vbc off off on off outp outn la{k} lb{k} 0 0 dac_cell_msb")
            lines.append(f"XB{k}_{cell} vbn vbc off off off on outp outn la{k} lb{k} 0 0 dac_cell_msb")
        lines += [
            f"CLA{k} la{k} 0 {line_capacitance:.4e}",
            f"CLB{k} lb{k} 0 {line_capacitance:.4e}",
            f"RWA{k} la{k} ma{k} 5",
            f"RWB{k} lb{k} mb{k} 5",
            f"VAMA{k} ca{k} ma{k} 0",
            f"VAMB{k} cb{k} mb{k} 0",
            f"IINJA{k} ca{k} 0 0",
            f"IINJB{k} cb{k} 0 0",
            f"XC{k} ca{k} cb{k} clk rst chop pd q{k} qb{k} vbpc vtail avdd 0 dac_comparator",
            f"CQ{k} q{k} 0 5f",
            f"CQB{k} qb{k} 0 5f",
        ]
    lines += comparator_control(instances, cycles, stop, prior_slope, step, limit, resolution)
    return "\n".join(lines) + "\n", cycles


def comparator_control(instances, cycles, stop, prior_slope, step, limit, resolution):
    events = []
    for number, cycle in enumerate(cycles):
        events.append((cycle.start + 5e-9, "aim", number))
        events.append((cycle.release - 150e-9, "lines", number))
        events.append((cycle.release + LATCH - 1e-12, "pre", number))
    events.append((stop - 5e-9, "last", len(cycles)))

    saves = comparator_saves(instances)
    lines = [
        "",
        "* A .option rshunt holds the floating drains, and xmu below one half damps the trapezoidal",
        "* ringing that a step of line current otherwise leaves on the lines for microseconds.",
        ".option rshunt=1e12",
        ".options xmu=0.45 klu",
        ".control",
        "save " + " ".join(saves),
        'echo "cycle instance inject_a" > injections.txt',
        f"stop when time > {events[0][0]:.12e}",
        f"tran 1n {stop:.12e} 0 20n",
        "let vhi = v(avdd)[0]",
    ]
    for k in range(instances):
        lines += [f"let lo{k} = -1", f"let hi{k} = 1", f"let w{k} = {step}", f"let x{k} = 0", f"let xf{k} = 0",
                  f"let v{k} = 0", f"let vf{k} = 0", f"let n{k} = 0", f"let sl{k} = {prior_slope}"]

    # The stops run inside a loop of one pass, so that a break ends the transient once every
    # instance has its trip point within the resolution.
    lines.append("repeat 1")
    for number, (time, kind, index) in enumerate(events):
        if number:
            lines.append("resume")
        lines.append("delete all")
        if number + 1 < len(events):
            lines.append(f"stop when time > {events[number + 1][0]:.12e}")

        # the last decision bounds the trip point
        if kind == "last" or (kind == "aim" and index > 0):
            for k in range(instances):
                lines += [
                    f"let q = v(q{k})[length(time)-1] gt vhi / 2",
                    f"let hi{k} = hi{k} + (v{k} - hi{k}) * q * (v{k} lt hi{k})",
                    f"let lo{k} = lo{k} + (v{k} - lo{k}) * (1 - q) * (v{k} gt lo{k})",
                    f"let apart = abs(x{k} - xf{k}) gt 5e-9",
                    f"let sl{k} = {prior_slope} + ((v{k} - vf{k}) / (x{k} - xf{k} + 1e-15) - {prior_slope}) * apart",
                ]
            lines.append("let open = 0")
            for k in range(instances):
                lines.append(f"let open = open + ((hi{k} - lo{k}) / sl{k} gt {resolution})")
            lines += ["if open eq 0", "break", "end"]
        if kind == "aim":
            for k in range(instances):
                if index == 0:
                    lines += [f"let d{k} = vama{k}#branch[0] - vamb{k}#branch[0]", f"let tgt{k} = 0"]
                else:
                    lines += aim(k, limit, index == 1)
                lines += inject(k)
                lines.append(f'echo "{index} {k} $&g{k}" >> injections.txt')
        elif kind == "lines":
            for k in range(instances):
                lines.append(f"let d{k} = vama{k}#branch[length(time)-1] - vamb{k}#branch[length(time)-1]")
        elif kind == "pre":
            for k in range(instances):
                lines += [
                    f"let v{k} = v(xc{k}.pap)[length(time)-1] - v(xc{k}.pan)[length(time)-1]",
                    f"let x{k} = d{k} + g{k}",
                    f"let xf{k} = xf{k} + (x{k} - xf{k}) * (n{k} eq 0)",
                    f"let vf{k} = vf{k} + (v{k} - vf{k}) * (n{k} eq 0)",
                    f"let n{k} = n{k} + 1",
                ]
    lines += [
        "resume",
        "end",
        "wrdata record.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return lines


# Mid-scale carry of the fixed map, 511 to 512 and back, each latched by a falling edge of the
# 100 MHz clock and held 40 ns. The first step comes one clock period after the first code is
# latched, which shortens the settle bench's deck by half.
STEP_UP = 12.8e-9
STEP_HOLD = 40e-9
SETTLE_STOP = 96.5e-9


def settle_deck(header, netlist):
    return "\n".join([
        "mid-scale carry step 511 to 512 and back"] + includes(header, netlist) + [
        f".include {ROOT / 'benches' / 'fixed_map.sp'}",
        "",
        "* supplies and reference",
        "VAVDD avdd 0 {vdd}",
        "VDVDD dvdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "",
        "* clock pin at 100 MHz",
        "VCLK clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)",
        "RCLK clk_source clk 50",
        "",
        "* 511 and 512",
        f"VUPPER upper 0 pulse(0 {{vdd}} {STEP_UP * 1e9:g}n 100p 100p {(STEP_HOLD - 0.1e-9) * 1e9:g}n "
        f"{2 * STEP_HOLD * 1e9:g}n)",
        f"VLOWER lower 0 pulse({{vdd}} 0 {STEP_UP * 1e9:g}n 100p 100p {(STEP_HOLD - 0.1e-9) * 1e9:g}n "
        f"{2 * STEP_HOLD * 1e9:g}n)",
        "VHIGH high 0 {vdd}",
        "VLOW low 0 0",
        "Xdac iref clk high upper lower lower lower lower lower lower lower lower lower low high low high q qb "
        "outp outn avdd 0 dvdd 0 dac_fixed_map",
        "CQ q 0 5f",
        "CQB qb 0 5f",
        "",
        "* output loads",
        "RLOADP avdd outp 50",
        "RLOADN avdd outn 50",
        "CPADP outp 0 2p",
        "CPADN outn 0 2p",
        "",
        "* Device bypass is left off, because with it the glitch impulse moved by 0.08 pV s with the",
        "* step ceiling alone.",
        ".options reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu",
        ".control",
        "save v(outp) v(outn) v(clk) v(upper)",
        f"tran 1n {SETTLE_STOP * 1e9:g}n",
        "let differential = v(outp) - v(outn)",
        "wrdata settle.txt differential v(clk) v(upper)",
        ".endc",
        ".end",
        "",
    ])


# Input noise at one and at eight units, from .noise at the operating point of the first
# integration phase as the comparator noise bench takes it, on one comparator with its own cells.
# KLU breaks .noise, so this deck keeps the default solver.
def noise_deck(header, netlist, cell_schematic):
    lines = ["comparator input noise at one and eight units"] + includes(header, netlist)
    if cell_schematic:
        lines.append(f".include {ROOT / 'spice' / 'dac_cell_msb.spice'}")
    lines += [
        "",
        "* supply and bias",
        "VAVDD avdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "Xbias iref irep vbn vbc vbnl vbcl vbpc vtail avdd 0 0 0 dac_bias",
        f"IREP irep 0 {REPLICA_UA:g}u",
        "RLOADP avdd outp 50",
        "RLOADN avdd outn 50",
        "VON on 0 {vdd}",
        "VOFF off 0 0",
        "VRST rst 0 {vdd}",
        "VCLK clk 0 0",
        "VCHOP chop 0 0",
        "VPD pd 0 0",
    ]
    nodesets = []
    for size in (1, 8):
        k = f"s{size}"
        lines += ["", f"* comparator with {size} cells on each line"]
        for cell in range(size):
            lines.append(f"XA{k}_{cell} vbn vbc off off on off outp outn la{k} lb{k} 0 0 dac_cell_msb")
            lines.append(f"XB{k}_{cell} vbn vbc off off off on outp outn la{k} lb{k} 0 0 dac_cell_msb")
        lines += [
            f"VAMA{k} ca{k} la{k} 0",
            f"VAMB{k} cb{k} lb{k} 0",
            f"IINJA{k} ca{k} 0 0",
            f"IINJB{k} cb{k} 0 dc 0 ac 1",
            f"XC{k} ca{k} cb{k} clk rst chop pd q{k} qb{k} vbpc vtail avdd 0 dac_comparator",
        ]
        nodesets += [f"v(ca{k})={{3*vdd-4.3}}", f"v(cb{k})={{3*vdd-4.3}}", f"v(la{k})={{3*vdd-4.3}}",
                     f"v(lb{k})={{3*vdd-4.3}}", f"v(xc{k}.d1)={{vdd-0.25}}", f"v(xc{k}.d2)={{vdd-0.25}}",
                     f"v(xc{k}.e1)={{3*vdd-4.3}}", f"v(xc{k}.e2)={{3*vdd-4.3}}", f"v(xc{k}.vc)={{3*vdd-5.1}}",
                     f"v(xc{k}.tail)={{3*vdd-4.9}}", f"v(xc{k}.pan)={{vdd-0.5}}", f"v(xc{k}.pap)={{vdd-0.5}}"]
    lines += [
        "",
        "* convergence aids, as in the comparator noise bench",
        ".option rshunt=1e12",
        ".nodeset " + " ".join(nodesets),
        "",
        "* The band runs from 1 kHz, about the length of a calibration, to 1 MHz, the noise bandwidth",
        "* of the 500 ns integration.",
        ".control",
        "echo \"kind size value\" > noise.txt",
        "",
        "* the cells' difference with the lines joined in reset",
        "op",
    ]
    for size in (1, 8):
        k = f"s{size}"
        lines += [f"let low = vama{k}#branch - vamb{k}#branch - 5e-6", f'set low{k} = "$&low"',
                  f"let high = vama{k}#branch - vamb{k}#branch + 5e-6", f'set high{k} = "$&high"']
    lines += [
        "",
        "* Released, the integrating node moves about a volt for a nA of imbalance, so the trim that",
        "* balances it is found by bisection, to under 1 pA in 24 steps. A trim that sinks more from",
        "* CALB lowers it.",
        "alter vrst dc=0",
        "repeat 24",
    ]
    for size in (1, 8):
        k = f"s{size}"
        lines += [f"let middle = ($low{k} + $high{k}) / 2", f'set trim{k} = "$&middle"'] + sink(k, f"$trim{k}")
    lines.append("op")
    for size in (1, 8):
        k = f"s{size}"
        lines += [
            f"let above = v(cb{k}) gt v(ca{k})",
            f"let low = $low{k} + ($trim{k} - $low{k}) * above",
            f"let high = $high{k} + ($trim{k} - $high{k}) * (1 - above)",
            f'set low{k} = "$&low"',
            f'set high{k} = "$&high"',
        ]
    lines += ["end", "op"]
    for size in (1, 8):
        k = f"s{size}"
        lines += [f"let balance = v(cb{k}) - v(ca{k})", f'echo "balance {size} $&balance" >> noise.txt']
    for size in (1, 8):
        k = f"s{size}"
        lines += [
            f"noise v(xc{k}.pap, xc{k}.pan) iinjb{k} dec 20 1k 1meg 1",
            f'echo "noise {size} $&inoise_total" >> noise.txt',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# a signed trim as a sink on the line that must grow
def sink(k, trim):
    return [
        f"let sinka = -{trim} * ({trim} lt 0)",
        f"let sinkb = {trim} * ({trim} gt 0)",
        'set sinka = "$&sinka"',
        'set sinkb = "$&sinkb"',
        f"alter iinja{k} dc=$sinka",
        f"alter iinjb{k} dc=$sinkb",
    ]
