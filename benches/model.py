import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, model_decks, model_netlist, model_reads, settle_post  # noqa: E402
from model import trials  # noqa: E402

CELLS = 36
LSB_BITS = 5
REPLICA_A = model_decks.REPLICA_UA * 1e-6
LSB_DIFFERENTIAL_V = 2 * 2e-6 * 50
CLOCK_PERIOD = 10e-9

# Twenty LSB bias paths, in two runs of ten because each instance takes about 140 MB.
PATH_RUNS = (10, 10)

# Twenty comparators at each size. The first decision takes the cells' difference nulled, and the
# rest bisect the latch trip point, until every trip point is bounded within the resolution or
# the cycles run out. At tt the trip points spread by 7 mV to 9 mV at the preamp output, which
# rises 0.37 mV/nA at one unit and 0.29 mV/nA at eight, so the bound takes seven decisions at one
# unit and eight at eight; first steps of 12 mV and 16 mV reach that in a behavioural run of the
# same bisection for all twenty instances. The prior slope only places the second decision.
# Targets stay within 3 uA, inside the lines' headroom.
INSTANCES = 20
CYCLES = {1: 8, 8: 9}
FIRST_STEP_V = {1: 12e-3, 8: 16e-3}
PRIOR_SLOPE = {1: 0.37e6, 8: 0.29e6}
TARGET_LIMIT_A = 3e-6
RESOLUTION_A = 5e-9

TRIALS = 1000
TRIAL_SEED = 1


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model_decks.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    with open(folder / "deck.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise BenchError(f"ngspice stopped with code {finished.returncode} in {folder}, see deck.log")
    problems = model_reads.log_problems((folder / "deck.log").read_text(errors="replace"))
    if problems:
        raise BenchError(f"ngspice warned in {folder}: " + "; ".join(problems[:5]))


def netlist_facts(netlist):
    found = model_netlist.subcircuits(Path(netlist).read_text())
    for name in ("dac_msb_array", "dac_lsb_array", "dac_bias", "dac_comparator"):
        if name not in found:
            raise BenchError(f"the netlist holds no {name}")
    msb = model_netlist.devices(found, "dac_msb_array")
    lsb = model_netlist.devices(found, "dac_lsb_array")
    cells = list(zip(model_netlist.output_switches(msb, "SWP", "OUTP", CELLS),
                     model_netlist.output_switches(msb, "SWN", "OUTN", CELLS)))
    bits = list(zip(model_netlist.output_switches(lsb, "SWP", "OUTP", LSB_BITS),
                    model_netlist.output_switches(lsb, "SWN", "OUTN", LSB_BITS)))

    # dac_core's line wire beside the array's own line capacitance, the larger of CALA and CALB
    line = max(model_netlist.port_capacitance(found, "dac_msb_array", port) for port in ("CALA", "CALB")) + 300e-15
    return cells, bits, line, "dac_cell_msb" not in found


def statics(folder, header, netlist, cells, bits):
    records = []
    first = 0
    for number, paths in enumerate(PATH_RUNS):
        run = folder / f"statics{number + 1}"
        run_deck(run, model_decks.statics_deck(header, netlist, paths, cells, bits, first_path=first,
                                               full=number == 0))
        records.append(run / "statics.txt")
        first += paths
    return model_reads.read_statics(records, CELLS, REPLICA_A)


def comparator(folder, header, netlist, size, line, cell_schematic, vdd):
    run = folder / f"comparator{size}"
    text, cycles = model_decks.comparator_deck(header, netlist, size, INSTANCES, CYCLES[size], line, PRIOR_SLOPE[size],
                                               FIRST_STEP_V[size], TARGET_LIMIT_A, 0.9 * RESOLUTION_A,
                                               cell_schematic)
    run_deck(run, text)
    injections, count = model_reads.read_injections(run / "injections.txt", INSTANCES)
    points = model_reads.comparator_points(run / "record.txt", injections, cycles[:count], INSTANCES, vdd,
                                           model_decks.LATCH, model_decks.LATCH_END)
    thresholds = []
    for instance, instance_points in enumerate(points):
        try:
            thresholds.append(model_reads.threshold(instance_points))
        except model_reads.ReadError as error:
            raise BenchError(f"comparator {instance} at {size} units: {error}") from None
    return thresholds


def noise(folder, header, netlist, cell_schematic):
    run = folder / "noise"
    run_deck(run, model_decks.noise_deck(header, netlist, cell_schematic))
    return model_reads.read_noise(run / "noise.txt")


def settle(folder, header, netlist, vdd):
    run = folder / "settle"
    run_deck(run, model_decks.settle_deck(header, netlist))
    data = measure.read_table(run / "settle.txt", 6)
    time, differential = data[:, 0], data[:, 1]
    steps = settle_post.settle_times(time, differential, data[:, 3], data[:, 5], vdd / 2)
    impulses = {direction: settle_post.glitch_impulse(time, differential, edge) for edge, direction, _ in steps}
    settling = max(time_taken for _, _, time_taken in steps)
    if len(steps) != 2 or not settling < float("inf"):
        raise BenchError("the settle record holds no settled step each way")
    return settling, impulses[1], impulses[-1]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None

    # units, LSB gain and the comparator from their decks, with the CPU time of each
    cpu = {}
    start = cpu_seconds()
    cells, bits, line, cell_schematic = netlist_facts(netlist)
    currents = statics(folder, header, netlist, cells, bits)
    cpu["statics"] = cpu_seconds()
    thresholds = {}
    for size, name in ((1, "unit"), (8, "octet")):
        thresholds[size] = comparator(folder, header, netlist, size, line, cell_schematic, vdd)
        cpu[f"comparator_{name}"] = cpu_seconds()
    noise_unit, noise_octet = noise(folder, header, netlist, cell_schematic)
    cpu["noise"] = cpu_seconds()
    settling, impulse_up, impulse_down = settle(folder, header, netlist, vdd)
    cpu["settle"] = cpu_seconds()

    # the error model and its trials
    gain_mean, gain_sigma = model_reads.lsb_gain(currents, REPLICA_A)
    unit = model_reads.threshold_statistics(thresholds[1])
    octet = model_reads.threshold_statistics(thresholds[8])
    skew = model_reads.glitch_skew(impulse_up, impulse_down, LSB_DIFFERENTIAL_V)
    error_model = trials.ErrorModel(
        sigma_u=model_reads.sigma_u(currents),
        lsb_gain_mean=gain_mean,
        lsb_gain_sigma=gain_sigma,
        threshold_unit_mean_ua=unit[0] * 1e6,
        threshold_unit_sigma_ua=unit[1] * 1e6,
        threshold_octet_mean_ua=octet[0] * 1e6,
        threshold_octet_sigma_ua=octet[1] * 1e6,
        noise_unit_ua=noise_unit * 1e6,
        noise_octet_ua=noise_octet * 1e6,
        glitch_skew=skew / 2 / CLOCK_PERIOD,
    )
    outcome = trials.run(error_model, TRIALS, TRIAL_SEED).summary()
    cpu["trials"] = cpu_seconds()

    path_gains = model_reads.path_gains(currents, REPLICA_A)
    print(f"sigma_u_pct = {error_model.sigma_u * 100:.4f}")
    print(f"lsb_gain_mean_pct = {gain_mean * 100:.4f}")
    print(f"lsb_gain_sigma_pct = {gain_sigma * 100:.4f}")
    print(f"lsb_path_mean_pct = {path_gains.mean() * 100:.4f}")
    print(f"lsb_path_sigma_pct = {path_gains.std(ddof=1) * 100:.4f}")
    print(f"lsb_gain_drawn_pct = {model_reads.drawn_lsb_gain(currents) * 100:.4f}")
    for name, (mean, sigma, resolution) in (("unit", unit), ("octet", octet)):
        print(f"offset_{name}_mean_na = {mean * 1e9:.2f}")
        print(f"offset_{name}_sigma_na = {sigma * 1e9:.2f}")
        print(f"offset_{name}_resolution_na = {resolution * 1e9:.2f}")
    print(f"offset_resolution_na = {max(unit[2], octet[2]) * 1e9:.2f}")
    print(f"noise_unit_na = {noise_unit * 1e9:.2f}")
    print(f"noise_octet_na = {noise_octet * 1e9:.2f}")
    print(f"t_settle_ns = {settling * 1e9:.4f}")
    print(f"glitch_pvs = {max(abs(impulse_up), abs(impulse_down)) * 1e12:.4f}")
    print(f"glitch_skew_ps = {skew * 1e12:.4f}")
    for name, value in outcome.items():
        print(f"{name} = {value:.4f}")
    previous = start
    for name, moment in cpu.items():
        print(f"{name}_cpu_s = {moment - previous:.1f}")
        previous = moment
    print(f"model_cpu_s = {previous:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, model_reads.ReadError, model_netlist.NetlistError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
