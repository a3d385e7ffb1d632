#!/usr/bin/env python3
"""Model bench: characterises the blocks at the corner, then sweeps the model over 0 to 1000 ns with a
1000 ns reference window and prints the largest INL."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import characterise  # noqa: E402
import gen_benches  # noqa: E402
import inl  # noqa: E402
import model_sim  # noqa: E402

T_REF_PS = 1_000_000
# Four stops a burst, a quarter of the window apart, so one sweep of a quarter covers the range
STOPS = 4
SPACING_NS = 250.0
FIRST_STOP_NS = 0.3
STEPS_PER_LSB = 4
CLOCK_FIRST_RISE_NS = 500.05
RESET_RELEASE_NS = 120.05

# The ripple bench's burst, whose start source crosses half the supply 50 ps into its edge
RIPPLE_T_REF_PS = gen_benches.CLOCK_NS * 1000
RIPPLE_V = gen_benches.RIPPLE_PEAK_V
RIPPLE_START_NS = gen_benches.ripple_start_ns() + 0.05
RIPPLE_STOPS_NS = [float(stop) for stop in gen_benches.STOPS_NS]


def mean_lsb_ns(parameters):
    """Mean stage delay of the characterised ring; the parameters hold seconds."""
    laps = [parameters["ring_lap"][position] for position in range(62)]
    return sum(laps) / 62 * 1e9


def sweep(lsb_ns):
    step = lsb_ns / STEPS_PER_LSB
    count = int(SPACING_NS / step) + 1
    return [(None, [FIRST_STOP_NS + index * step + hit * SPACING_NS for hit in range(STOPS)])
            for index in range(count)]


def samples(bursts):
    """(stop time, DB) of every valid hit."""
    found = []
    for burst in bursts:
        for hit, record in burst["hits"].items():
            if record["valid"]:
                found.append((burst["stops"][hit], record["db"]))
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        parameters = characterise.characterise_shared(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                      folder, corner)
        parameter_file = folder / "model.params"
        lsb_ns = mean_lsb_ns(parameters)
        print(f"model_run: {corner}, LSB {lsb_ns * 1000:.3f} ps from the characterisation", flush=True)

        run = model_sim.build(folder, T_REF_PS, simulator="verilator")
        stimulus = folder / "inl_stimulus.txt"
        bursts = sweep(lsb_ns)
        model_sim.write_stimulus(stimulus, bursts)
        print(f"model_run: {len(bursts)} bursts of {STOPS} stops over 0 to {STOPS * SPACING_NS:g} ns", flush=True)
        text = model_sim.simulate(run, parameter_file, stimulus, CLOCK_FIRST_RISE_NS, RESET_RELEASE_NS,
                                  log=folder / "inl_model.log")
        report, _ = model_sim.read_report(text)

        print("model_run: the ripple bench's burst with 30 mV peak-to-peak at 10 MHz", flush=True)
        ripple_run = model_sim.build(folder / "ripple", RIPPLE_T_REF_PS, ripple_v=RIPPLE_V)
        ripple_stimulus = folder / "ripple" / "stimulus.txt"
        model_sim.write_stimulus(ripple_stimulus, [(RIPPLE_START_NS, RIPPLE_STOPS_NS)])
        (ripple,), _ = model_sim.read_report(model_sim.simulate(
            ripple_run, parameter_file, ripple_stimulus, 50.05, RESET_RELEASE_NS, log=folder / "ripple" / "model.log"))

        found = samples(report)
        edges = inl.transitions(found)
        lsb, curve = inl.end_point_inl(edges)
        offset = inl.mean_offset(found, lsb)
    except (OSError, KeyError, characterise.CharacterisationError, model_sim.ModelError, inl.InlError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    with (folder / "inl.csv").open("w") as stream:
        stream.write("time_ns,inl_lsb\n")
        for time, value in curve:
            stream.write(f"{time:.4f},{value:.4f}\n")
    span = curve[-1][0] - curve[0][0]
    print(f"model_run: {len(curve)} transitions over {curve[0][0]:.2f} to {curve[-1][0]:.2f} ns, "
          f"end-point LSB {lsb * 1000:.3f} ps", flush=True)
    if span < 0.95 * T_REF_PS / 1000:
        print(f"model_run: the transitions span only {span:.1f} ns", file=sys.stderr)
        return 1
    print(f"model_lsb_ps = {lsb * 1000:.4f}")
    print(f"dc = {report[-1]['dc']}")
    print(f"offset_lsb = {offset:.4f}")
    for hit, stop in enumerate(RIPPLE_STOPS_NS):
        record = ripple["hits"][hit]
        if record["valid"]:
            print(f"ripple_error_ps = {record['result_ps'] - stop * 1000:.1f}")
        else:
            print(f"model_run: ripple hit {hit} is not valid")
    print(f"inl_lsb = {abs(inl.worst([value for _, value in curve])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
