#!/usr/bin/env python3
"""Whole-converter bench: the transistor deck with the logic in co-simulation, then the model, characterised
from block simulations at the same corner, on the same stops."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import characterise  # noqa: E402
import convert_post  # noqa: E402
import model_sim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
T_REF_PS = 100_000
# Half-supply crossings of the deck's clk_ref and reset sources (pulse delay 50 ns, 100 ps edges)
CLOCK_FIRST_RISE_NS = 50.05
RESET_RELEASE_NS = 120.05
# Ring edges compared up to this long after the start, ahead of bank 3's strobe
TRACKED_NS = 94.0
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa", "set skywaterpdk"]
FIGURE = re.compile(r"^(power_uw|time_points) = (\S+)\s*$")


class BenchError(Exception):
    pass


def write_deck(deck, header, netlist, folder):
    """The deck with the kit header and the cells in front and $ROOT resolved."""
    lines = pathlib.Path(deck).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}",
            *[line.replace("$ROOT", str(ROOT)) for line in lines[1:]]]
    target = folder / "run.sp"
    target.write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return target


def run_ngspice(deck, folder):
    print(f"convert_run: ngspice {deck.name} in {folder}", flush=True)
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    return text


def deck_figures(text):
    found = {}
    for raw in re.split(r"[\r\n]", text):
        match = FIGURE.match(raw.strip())
        if match:
            found[match[1]] = match[2]
    for name in ("power_uw", "time_points"):
        if name not in found:
            raise BenchError(f"the deck printed no {name}")
    return found


def crossings(path, after_s):
    """Times of every sign change of the tap 0 difference after a time, linearly interpolated."""
    times, values = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"unreadable line in {path}: {line!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    found = []
    for index in range(1, len(times)):
        if times[index] <= after_s:
            continue
        low, high = values[index - 1], values[index]
        if (low < 0) != (high < 0) and high != low:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * (-low) / (high - low))
    return found


def tracking(transistor_s, model_ns):
    """Model less transistor time of the last tap 0 edge within TRACKED_NS of the first, in ps."""
    if len(transistor_s) < 3 or len(model_ns) < 3:
        raise BenchError("too few tap 0 edges to compare")
    last = None
    for index in range(min(len(transistor_s), len(model_ns))):
        elapsed_ns = (transistor_s[index] - transistor_s[0]) * 1e9
        if elapsed_ns > TRACKED_NS:
            break
        last = (index, elapsed_ns, (model_ns[index] - elapsed_ns) * 1000)
    return last


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=pathlib.Path)
    arguments = parser.parse_args(argv[1:])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/convert"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Transistors with the logic in co-simulation
    try:
        deck = write_deck(arguments.deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
        text = run_ngspice(deck, folder)
        bursts = convert_post.interval_errors(text)
        figures = deck_figures(text)
    except (OSError, KeyError, BenchError, convert_post.RunError) as error:
        print(f"convert_run: {error}", file=sys.stderr)
        return 1
    convert_post.print_figures(bursts)
    for name, value in figures.items():
        print(f"{name} = {value}")
    sys.stdout.flush()

    # Model on the same stops
    try:
        # Characterise with the supply slopes, as the model bench does, so that one run serves both
        parameters = characterise.characterise_shared(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                      folder / "characterise", corner)
        run = model_sim.build(folder / "model", T_REF_PS)
        stimulus = folder / "model" / "stimulus.txt"
        model_sim.write_stimulus(stimulus, [(burst["start_s"] * 1e9,
                                             [(stop - burst["start_s"]) * 1e9 for stop in burst["stops_s"]])
                                            for burst in bursts])
        report, tap0 = model_sim.read_report(model_sim.simulate(
            run, folder / "characterise" / "model.params", stimulus, CLOCK_FIRST_RISE_NS, RESET_RELEASE_NS,
            log=folder / "model" / "model.log"))
        if len(report) != len(bursts):
            raise BenchError(f"the model reported {len(report)} bursts against {len(bursts)}")
        edges = crossings(folder / "tap0.data", bursts[-1]["start_s"])
        tracked = tracking(edges, tap0)
    except (OSError, KeyError, ValueError, BenchError, characterise.CharacterisationError, model_sim.ModelError) as error:
        print(f"convert_run: {error}", file=sys.stderr)
        return 1

    lsb_ps = sum(parameters["ring_lap"][position] for position in range(62)) / 62 * 1e12
    print(f"convert_run: model at {corner}, LSB {lsb_ps:.3f} ps", flush=True)
    for transistor, model in zip(bursts, report):
        print(f"model_dc = {model['dc']}")
        for hit in range(convert_post.HITS):
            record = model["hits"][hit]
            interval_ps = (transistor["stops_s"][hit] - transistor["start_s"]) * 1e12
            print(f"model_db = {record['db']}")
            print(f"model_result_ps = {record['result_ps']}")
            if record["valid"]:
                print(f"model_interval_error_ps = {record['result_ps'] - interval_ps:.1f}")
            # A hit valid on one side only disagrees by its whole result, since an invalid result is 0.
            print(f"model_error_ps = {record['result_ps'] - transistor['results'][hit]}")
    if tracked is not None:
        index, elapsed_ns, error_ps = tracked
        print(f"convert_run: tap 0 edge {index}, {elapsed_ns:.3f} ns after the first, model less transistors "
              f"{error_ps:+.2f} ps (budget 2 ps)")
        print(f"tracking_ps = {error_ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
