#!/usr/bin/env python3
"""Converts the four stops of the convert bench with the model, from a corner's committed parameters."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_sim  # noqa: E402

STOPS_NS = (10.0, 38.0, 66.0, 95.0)
START_NS = 1420.05
T_REF_PS = 100_000


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "model_convert")
    arguments = parser.parse_args(argv[1:])
    parameters = ROOT / "model" / "params" / f"{arguments.corner}.params"
    if not parameters.exists():
        print(f"model_convert: no parameters for {arguments.corner} ({parameters})", file=sys.stderr)
        return 1
    print(f"model_convert: {arguments.corner} from {parameters.relative_to(ROOT)}", flush=True)
    try:
        run = model_sim.build(arguments.out, T_REF_PS)
        stimulus = arguments.out / "stimulus.txt"
        model_sim.write_stimulus(stimulus, [(START_NS, list(STOPS_NS))])
        (burst,), _ = model_sim.read_report(model_sim.simulate(run, parameters, stimulus, 50.05, 120.05,
                                                              log=arguments.out / "model.log"))
    except (OSError, model_sim.ModelError) as error:
        print(f"model_convert: {error}", file=sys.stderr)
        return 1
    print(f"DC = {burst['dc']} codes, T_ref = {T_REF_PS / 1000:g} ns")
    print(f"{'stop (ns)':>10} {'DB':>6} {'valid':>6} {'result (ps)':>12} {'error (ps)':>11}")
    for hit, stop in enumerate(STOPS_NS):
        record = burst["hits"][hit]
        error = f"{record['result_ps'] - stop * 1000:+.0f}" if record["valid"] else "-"
        print(f"{stop:>10g} {record['db']:>6} {record['valid']:>6} {record['result_ps']:>12} {error:>11}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
