#!/usr/bin/env python3
"""Block characterisation for the model of tdc_core"""
import argparse
import fcntl
import hashlib
import math
import os
import pathlib
import pickle
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import dnl_post  # noqa: E402
import gen_dnl  # noqa: E402
from spice_text import wrap  # noqa: E402

TAPS = 31
LAP = 2 * TAPS
LEAVES = 4
COUNTER_BITS = 3
# The ring's lap varies by a few ps from lap to lap in the solver, and the first laps run about
# 2 ps faster than the later ones, so the steady delays average eight laps.
STEADY_LAPS = 8
SLOPE_LAPS = 3
TICK_NODES = {"a": 14, "b": 15}

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             "set skywaterpdk"]
INCLUDES = ["spice/tdc_bank.spice", "spice/tdc_lapcnt.spice", "spice/tdc_core.spice", "benches/bank_load.spice"]

# Stimulus of every case, in ns
CLEAR_END_NS = 0.5
ENABLE_NS = 1
START_NS = 2
CLOCK_PERIOD_NS = 2.4
# The ring stops up to 2.6 ns after the halt or the calibration strobe (ss_cold), through the
# ring-stop lag, and the strobe latches arm up to 1.4 ns after the start.
CLEAR_AFTER_STROBE_NS = 6
HALT_AFTER_NS = 3
CASE_TAIL_NS = 3.5
NEVER_NS = 1000

# Sizes of the runs, in codes of the LSB that the calibration case measures
SIZING_CODES = 15
STOP_CODES = 62 * (STEADY_LAPS + 1) + 21
HOLD_OFF_CODES = 60
MAIN_END_CODES = 200
SLOPE_END_CODES = 250

SUPPLY_STEP = 0.03

# Aperture search, sized in codes
# The window holds every unit's offset from -0.72 LSB (rise, tt) to +0.03 LSB (fall, ss_cold).
# The search runs under the convert bench's options and step control, which put its offsets 1.7
# ps (rise) and 2.8 ps (fall) later at tt than the dnl bench's 20 ps maximum step does.
TT_LSB_PS = 73.9
APERTURE_WINDOW_LSB = (-1.2, 0.4)
APERTURE_STEPS = 6
APERTURE_TAIL_LSB = 4.0
APERTURE_SOLVER = {"solver": "klu noopiter bypass=1", "max_step_ps": 20000}

PARAMS_NAME = "model.params"
# Characterisations shared between benches, by their inputs
SHARED = ROOT / "build" / "characterise"
SOURCES = ["benches/characterise.py", "scripts/gen_dnl.py", "scripts/spice_text.py", "benches/dnl_post.py"]


class CharacterisationError(Exception):
    pass


def read_raw(path):
    """The vectors of an ngspice rawfile, binary or ASCII, by lower-case name without v()."""
    # read the header up to the data
    data = pathlib.Path(path).read_bytes()
    header, names = {}, []
    position = 0
    listing = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise CharacterisationError(f"{path}: the header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if listing and line[:1].isspace():
            fields = line.split()
            if len(fields) < 3:
                raise CharacterisationError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise CharacterisationError(f"{path}: unreadable header line {line!r}")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()
        listing = key == "Variables"

    # check the counts
    if "complex" in header.get("Flags", ""):
        raise CharacterisationError(f"{path}: complex data is not a transient")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise CharacterisationError(f"{path}: no variable or point count in the header")
    if count != len(names) or count < 1:
        raise CharacterisationError(f"{path}: {len(names)} variables listed, {count} announced")

    # read the points
    if key == "Binary":
        if len(data) - position < 8 * count * points:
            raise CharacterisationError(f"{path}: {points} points announced, the file ends early")
        table = numpy.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        numbers = data[position:].decode("latin-1").split()
        if len(numbers) != points * (count + 1):
            raise CharacterisationError(f"{path}: {points} points announced, {len(numbers)} numbers found")
        try:
            table = numpy.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise CharacterisationError(f"{path}: unreadable number in the data")
    if not numpy.all(numpy.isfinite(table)):
        raise CharacterisationError(f"{path}: the data holds a value that is not finite")

    # name the vectors as the deck saves them
    vectors = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        vectors[key] = table[:, index].copy()
    if "time" not in vectors:
        raise CharacterisationError(f"{path}: no time vector")
    return vectors


def crossings(time, wave, level, direction):
    """Times at which wave crosses level, rising (+1), falling (-1) or either (0), by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    above = numpy.asarray(wave, dtype=float) >= level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    before, after = wave[change], wave[change + 1]
    share = (level - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def edges(time, wave, level):
    """Every crossing of level as (time, +1 rising or -1 falling), in time order."""
    rising = crossings(time, wave, level, 1)
    falling = crossings(time, wave, level, -1)
    merged = [(value, 1) for value in rising] + [(value, -1) for value in falling]
    return sorted(merged)


def first_after(times, after, what, before=math.inf):
    """The first of times later than after and earlier than before."""
    later = times[(times > after) & (times < before)]
    if len(later) == 0:
        raise CharacterisationError(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def rises_at(node, position):
    """Whether ring node n_node rises at position in its lap, from the rest state of the ring."""
    return (node % 2 == 1 and position < TAPS) or (node % 2 == 0 and position >= TAPS)


def ring_transitions(node_edges, after):
    """Times T(i) of the ring transitions after a start at `after`, checked for order and polarity.

    node_edges[k] lists the (time, direction) crossings of n_k. The list ends at the first transition that
    is missing, out of order or of the wrong polarity, which is where a stopped ring leaves off.
    """
    if len(node_edges) != TAPS:
        raise CharacterisationError(f"{len(node_edges)} ring nodes given, {TAPS} needed")
    queues = [[edge for edge in node if edge[0] > after] for node in node_edges]
    transitions = []
    index = 0
    while True:
        node, turn = index % TAPS, index // TAPS
        if turn >= len(queues[node]):
            break
        moment, direction = queues[node][turn]
        if (direction > 0) != rises_at(node, index % LAP):
            break
        if transitions and moment <= transitions[-1]:
            break
        transitions.append(moment)
        index += 1
    if not transitions:
        raise CharacterisationError("the ring does not run: n0 never falls after the start")
    return numpy.array(transitions)


def lap_means(transitions, laps):
    """Mean T(i) - T(i - 1) at every position P of the lap, over the given laps."""
    steps = [[transitions[LAP * lap + position] - transitions[LAP * lap + position - 1] for lap in laps]
             for position in range(LAP)]
    return numpy.array([numpy.mean(step) for step in steps])


def whole_laps_before(transitions, moment):
    """Laps 1, 2, ... whose last transition comes before moment."""
    laps = []
    lap = 1
    while LAP * lap + LAP - 1 < len(transitions) and transitions[LAP * lap + LAP - 1] < moment:
        laps.append(lap)
        lap += 1
    return laps


def spice_path(path):
    text = str(pathlib.Path(path).resolve())
    if any(character.isspace() for character in text):
        raise CharacterisationError(f"ngspice can't include a path with a space: {text}")
    return text


def names(prefix, count=TAPS):
    return [f"{prefix}{index}" for index in range(count)]


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def pulse(at, width, level):
    """PWL points of a pad pulse with 100 ps edges; at is a time in s or a control variable's name."""
    if isinstance(at, str):
        return ["0", "0", f"$&{at}", "0", f"$&{at}_1", level, f"$&{at}_2", level, f"$&{at}_3", "0"]
    return ["0", "0", *[number(value) for value in (at, 0.0, at + 0.1e-9, level, at + width, level,
                                                    at + width + 0.1e-9, 0.0)]]


def step(at, level, low="0"):
    return ["0", low, number(at), low, number(at + 0.1e-9), level]


def stimuli(case, level):
    """PWL points of every source in a case (cal, halt, main or slope), the same count in every case."""
    level = number(level)
    ns = 1e-9
    never = NEVER_NS * ns
    start = START_NS * ns
    period = CLOCK_PERIOD_NS * ns
    clock = never
    cal = "0"
    start_off = never
    stop_on = ENABLE_NS * ns
    clear_again = never
    halt = never
    start_at = start
    stop_at = never
    if case == "cal":
        clock = start
        cal = level
        start_off = stop_on = start + period / 2 + 0.1 * ns
        clear_again = start + period + CLEAR_AFTER_STROBE_NS * ns
        start_at = never
    elif case == "halt":
        halt = start + HALT_AFTER_NS * ns
    elif case == "main":
        stop_at = "stop_at"
    elif case != "slope":
        raise ValueError(case)
    return {"vstart": pulse(start_at, 5 * ns, level),
            "vstop": pulse(stop_at, 1 * ns, level),
            "vclk": (pulse(clock, period / 2 - 0.1 * ns, level)
                     + pulse(clock + period, period / 2 - 0.1 * ns, level)[2:]),
            "vcal": ["0", cal, "1", cal],
            "vens": step(ENABLE_NS * ns, level) + [number(start_off), level, number(start_off + 0.1 * ns), "0"],
            "venp": step(stop_on, level),
            "vclear": (["0", level, number(CLEAR_END_NS * ns), level, number(CLEAR_END_NS * ns + 0.1 * ns), "0"]
                       + [number(clear_again), "0", number(clear_again + 0.1 * ns), level]),
            "vhalt": step(halt, level)}


def case_end(case):
    """End of a case with a fixed length, in s."""
    period = CLOCK_PERIOD_NS
    if case == "cal":
        return (START_NS + period + CLEAR_AFTER_STROBE_NS + CASE_TAIL_NS) * 1e-9
    if case == "halt":
        return (START_NS + HALT_AFTER_NS + CASE_TAIL_NS) * 1e-9
    raise ValueError(case)


def saved_nodes():
    return (["start_src", "stop_src", "clk_src", "halt_src", "clear_src"]
            + [f"xengine.xring.n{k}" for k in range(TAPS)] + names("t") + names("c")
            + [f"xbank0.clk{leaf}" for leaf in range(LEAVES)] + ["xbank0.clka", "xbank0.clkb"]
            + ["xengine.lapa", "xengine.lapb"] + names("qa", COUNTER_BITS) + names("qb", COUNTER_BITS)
            + ["xengine.xsteer.ready", "xengine.xsteer.hf", "xengine.xsteer.earlyc", "xengine.en", "busy_o",
               "s_o0", "s0"])


def alter_lines(sources):
    return [" ".join(["alter", f"@{name}[pwl]", "=", "[", *points, "]"]) for name, points in sources.items()]


def core_deck(header, netlist, folder, vdd, slopes=True):
    """The core deck: calibration, halt, the burst, and the burst again with the supply higher."""
    folder = pathlib.Path(folder)
    first = stimuli("cal", vdd)
    outputs = ["clk_o", "start_o", "busy_o", *names("s_o", 4), *names("b0_", 53)]
    lines = ["Characterisation of tdc_engine with bank 0 on transistors and banks 1 to 3 as line loads",
             f".include {spice_path(header)}",
             f".include {spice_path(netlist)}",
             *[f".include {spice_path(ROOT / name)}" for name in INCLUDES],
             "",
             "* supply through 1 ohm",
             "vsup vsrc 0 dc {vdd}",
             "rsup vsrc vdd 1",
             "",
             "* pads and logic inputs through 50 ohm with 100 ps edges",
             *[wrap([name, f"{node}_src", "0", "pwl(", *first[name], ")"])
               for name, node in (("vstart", "start"), ("vstop", "stop"), ("vclk", "clk"), ("vcal", "cal"),
                                  ("vens", "ens"), ("venp", "enp"), ("vclear", "clear"), ("vhalt", "halt"))],
             "rstart start_src start 50",
             "rstop stop_src stop 50",
             "rclk clk_src clk_ref 50",
             "rcal cal_src cal_i 50",
             "rens ens_src en_start_i 50",
             "renp enp_src en_stop_i 50",
             "rclear clear_src clear_i 50",
             "rhalt halt_src halt_i 50",
             "",
             "* engine, bank 0 on transistors and the other banks as loads",
             wrap(["xengine", "start", "stop", "clk_ref", "cal_i", "en_start_i", "en_stop_i", "clear_i", "halt_i",
                   "clk_o", "start_o", "busy_o", *names("s_o", 4), *names("s", 4), *names("t"), *names("c"),
                   *names("qa", 11), *names("qb", 11), "vdd", "0", "tdc_engine"]),
             wrap(["xbank0", "s0", *names("t"), *names("c"), *names("qa", 11), *names("qb", 11),
                   *names("b0_", 53), "vdd", "0", "tdc_bank"])]
    for bank in (1, 2, 3):
        lines.append(wrap([f"xbank{bank}", f"s{bank}", *names("t"), *names("c"), *names("qa", 11),
                           *names("qb", 11), "vdd", "0", "tdc_bank_load"]))
    lines += ["",
              "* decoupling as in tdc_core",
              *[f"xdecap{index} vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30" for index in range(10)],
              "",
              "* The logic reads the outputs through bridges, as in the convert bench. Any XSPICE bridge",
              "* puts ngspice's step control in its mixed-signal mode: without them the ring takes steps of",
              "* about 60 ps instead of 24 ps at tt and runs 4 % slower than in the convert bench.",
              ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
              *[f"abridge_{net} [ {net} ] [ {net}_d ] to_logic" for net in outputs],
              "",
              wrap([".save", *[f"v({node})" for node in saved_nodes()]]),
              "",
              ".control",
              "set num_threads=1",
              "* no device bypass: with it, gmin stepping settles on an operating point with every node",
              "* near half the supply at ss_hot",
              "option klu",
              "",
              "* keep the sizes in the constant plot, across runs",
              f"let half = {number(vdd / 2)}",
              *[f"let {name} = 0" for name in ("lsb", "lsb_ps", "stop_at", "stop_at_1", "stop_at_2", "stop_at_3",
                                              "hold_at", "main_end", "slope_end", "ready_high")],
              "",
              "* calibration, which also sizes the other cases",
              f"tran 20p {number(case_end('cal'))} 0 20n",
              f"write {folder / 'cal.raw'}",
              "meas tran code_zero when v(xengine.xring.n0)=$&half fall=1",
              f"meas tran code_sized when v(xengine.xring.n{SIZING_CODES})=$&half rise=1",
              f"let lsb = (code_sized - code_zero)/{SIZING_CODES}",
              "let lsb_ps = lsb*1e12",
              "echo \"char sizing lsb_ps $&lsb_ps\"",
              f"let stop_at = {number(START_NS * 1e-9)} + {STOP_CODES}*lsb",
              "let stop_at_1 = stop_at + 0.1n",
              "let stop_at_2 = stop_at + 1n",
              "let stop_at_3 = stop_at + 1.1n",
              f"let hold_at = stop_at + {HOLD_OFF_CODES}*lsb",
              f"let main_end = stop_at + {MAIN_END_CODES}*lsb + 2n",
              f"let slope_end = {number((START_NS + 2) * 1e-9)} + {SLOPE_END_CODES}*lsb",
              f"let ready_high = {number(0.9 * vdd)}",
              "",
              "* halt while the ring runs",
              *alter_lines(stimuli("halt", vdd)),
              f"tran 20p {number(case_end('halt'))} 0 20n",
              f"write {folder / 'halt.raw'}",
              "",
              f"* burst: a stop after {STEADY_LAPS} whole laps, then the hold-off until ready rises again",
              *alter_lines(stimuli("main", vdd)),
              "stop when time > $&hold_at when v(xengine.xsteer.ready) > $&ready_high",
              "tran 20p $&main_end 0 20n",
              f"write {folder / 'main.raw'}",
              "delete all",
              "",
              *(["* the same laps with the supply higher",
                 f"alter vsup dc = {number(vdd + SUPPLY_STEP)}",
                 *alter_lines(stimuli("slope", vdd + SUPPLY_STEP)),
                 "tran 20p $&slope_end 0 20n",
                 f"write {folder / 'slope.raw'}"] if slopes else []),
              "rusage all",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


IDLE_BRIDGE = ["* An idle bridge puts ngspice's step control in its mixed-signal mode, as in the convert bench.",
               ".model idle_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
               "aidle [ vdd ] [ idle_d ] idle_logic"]


def aperture_deck(header, netlist, lsb_ps):
    """The strobe search of scripts/gen_dnl.py, with a window and a tail sized from the LSB."""
    low, high = (round(bound * lsb_ps, 1) for bound in APERTURE_WINDOW_LSB)
    scale = lsb_ps / TT_LSB_PS
    text = gen_dnl.netlist(root=spice_path(ROOT), includes=[spice_path(header), spice_path(netlist)],
                           extra=IDLE_BRIDGE, title="Aperture search of every capture unit behind its tap buffer")
    text += gen_dnl.control(steps=APERTURE_STEPS, window_ps=(low, high), tail_ps=round(APERTURE_TAIL_LSB * lsb_ps, 1),
                            strobe_delay_ps=round(gen_dnl.STROBE_DELAY_PS * scale, 1), brackets=True,
                            **APERTURE_SOLVER)
    return "\n".join(text)


class Run:
    """One ngspice process on a deck in a folder."""

    def __init__(self, deck, folder, name):
        self.folder = pathlib.Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = self.folder / f"{name}.log"
        self.ended = None
        self.output = open(self.log, "w")
        try:
            # line-buffered, so that a line printed early can be read while the run goes on
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                            stdout=self.output, stderr=subprocess.STDOUT)
        except OSError as error:
            self.output.close()
            raise CharacterisationError(f"ngspice can't be started: {error}")

    def running(self):
        if self.ended is None:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                self.reaped(status, usage)
        return self.ended is None

    def reaped(self, status, usage):
        # the process is reaped here, for its own rusage, so Popen must not wait for it again
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.ended = usage.ru_utime + usage.ru_stime

    def wait(self):
        """Its log and CPU seconds, once it has ended; any error that ngspice reports fails."""
        if self.ended is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.reaped(status, usage)
        self.output.close()
        text = self.log.read_text(errors="replace")
        if self.process.returncode != 0:
            raise CharacterisationError(f"ngspice failed on {self.name}.sp with exit code "
                                        f"{self.process.returncode}, see {self.log}")
        for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"singular matrix"):
            found = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
            if found:
                line = text[found.start():text.find("\n", found.start())]
                raise CharacterisationError(f"ngspice reported {line.strip()!r} in {self.log}")
        return text, self.ended

    def stop(self):
        if self.running():
            self.process.kill()
            self.wait_quietly()

    def wait_quietly(self):
        try:
            self.wait()
        except CharacterisationError:
            pass


def run_ngspice(deck, folder, name):
    """Run one deck in folder; return its log and CPU seconds."""
    return Run(deck, folder, name).wait()


SIZING = re.compile(r"^char sizing lsb_ps (\S+)", re.M)


def sizing_lsb_ps(run, poll_s=1.0):
    """The LSB that the core run prints after its calibration case, read from its log while it runs."""
    while True:
        found = SIZING.search(run.log.read_text(errors="replace"))
        if found:
            value = float(found[1])
            if not 10 < value < 1000:
                raise CharacterisationError(f"sizing LSB {value} ps")
            return value
        if not run.running():
            run.wait()
            raise CharacterisationError(f"the core run ended without its sizing LSB, see {run.log}")
        time.sleep(poll_s)


class Waves:
    """The vectors of one case, with crossing finders at half the supply."""

    def __init__(self, path, supply):
        self.path = pathlib.Path(path)
        self.vectors = read_raw(path)
        self.time = self.vectors["time"]
        self.half = supply / 2

    def wave(self, node):
        try:
            return self.vectors[node]
        except KeyError:
            raise CharacterisationError(f"{self.path.name} has no vector {node}")

    def crossings(self, node, direction, reference=None):
        wave = self.wave(node)
        if reference is None:
            return crossings(self.time, wave, self.half, direction)
        return crossings(self.time, wave - self.wave(reference), 0.0, direction)

    def first(self, node, direction, after, what=None, before=math.inf):
        return first_after(self.crossings(node, direction), after, what or f"{'rise' if direction > 0 else 'fall'}"
                           f" of {node} in {self.path.stem}", before)

    def ring(self, after):
        node_edges = [edges(self.time, self.wave(f"xengine.xring.n{k}"), self.half) for k in range(TAPS)]
        return ring_transitions(node_edges, after)


def source_edge(waves, node, count=1):
    """The count-th rising crossing of a source, in s."""
    times = waves.crossings(node, 1)
    if len(times) < count:
        raise CharacterisationError(f"{node} rises {len(times)} times in {waves.path.stem}, {count} needed")
    return float(times[count - 1])


def tap_offsets(waves, transitions, laps):
    """Tap K's crossing less n_K's, for n_K rising and falling, averaged over the laps."""
    lap = (transitions[LAP * laps[-1] + LAP - 1] - transitions[LAP * laps[0] - 1]) / len(laps)
    offsets = {}
    for k in range(TAPS):
        rising = waves.crossings(f"t{k}", 1, reference=f"c{k}")
        falling = waves.crossings(f"t{k}", -1, reference=f"c{k}")
        found = {True: [], False: []}
        for lap_index in laps:
            for position in (k, k + TAPS):
                index = LAP * lap_index + position
                moment = transitions[index]
                rise = rises_at(k, position)
                tap = first_after(rising if rise else falling, moment - lap / 4,
                                  f"tap {k} crossing for transition {index}", moment + lap / 2)
                found[rise].append(tap - moment)
        offsets[k] = (float(numpy.mean(found[True])), float(numpy.mean(found[False])))
    return offsets


def lap_ticks(waves, transitions, laps):
    """n14's rise to lapa's rise and n15's rise to lapb's rise, averaged over the laps."""
    lap = (transitions[LAP * laps[-1] + LAP - 1] - transitions[LAP * laps[0] - 1]) / len(laps)
    result = {}
    for copy, node in TICK_NODES.items():
        position = node if rises_at(node, node) else node + TAPS
        ticks = waves.crossings(f"xengine.lap{copy}", 1)
        delays = []
        for lap_index in laps:
            moment = transitions[LAP * lap_index + position]
            delays.append(first_after(ticks, moment, f"lap{copy} tick after n{node}", moment + lap / 2) - moment)
        result[copy] = float(numpy.mean(delays))
    return result


def counter_delays(waves, after, before):
    """Lap clock rise to the toggle of counter bits 0 to 2 of both copies, for the ticks that toggle them."""
    result = {}
    for copy in TICK_NODES:
        ticks = waves.crossings(f"xengine.lap{copy}", 1)
        ticks = ticks[ticks > after]
        for bit in range(COUNTER_BITS):
            toggles = edges(waves.time, waves.wave(f"q{copy}{bit}"), waves.half)
            delays = []
            for count, tick in enumerate(ticks, 1):
                if count % (1 << bit) or tick >= before:
                    continue
                limit = ticks[count] if count < len(ticks) else waves.time[-1]
                following = [edge for edge in toggles if tick < edge[0] < limit]
                if not following:
                    raise CharacterisationError(f"q{copy}{bit} does not toggle after lap{copy} tick {count}")
                moment, direction = following[0]
                if (direction > 0) != bool((count >> bit) & 1):
                    raise CharacterisationError(f"q{copy}{bit} toggles the wrong way after lap{copy} tick {count}")
                delays.append(moment - tick)
            if not delays:
                raise CharacterisationError(f"no tick toggles q{copy}{bit} before the strobe")
            result[(copy, bit)] = float(numpy.mean(delays))
    return result


def measure_cal(waves):
    first_edge = source_edge(waves, "clk_src", 1)
    second_edge = source_edge(waves, "clk_src", 2)
    transitions = waves.ring(first_edge)
    params = {"start_clk": transitions[0] - first_edge}
    params["leaf_clk"] = {leaf: waves.first(f"xbank0.clk{leaf}", 1, second_edge) - second_edge
                          for leaf in range(LEAVES)}
    params["lapclk_clk"] = tuple(waves.first(f"xbank0.clk{copy}", 1, second_edge) - second_edge for copy in "ab")
    params["ring_stop_clk"] = waves.first("xengine.en", -1, second_edge) - second_edge
    clear = source_edge(waves, "clear_src", 1)
    if clear < second_edge + params["ring_stop_clk"]:
        raise CharacterisationError("the clear comes before the calibration strobe has stopped the ring")
    params["clear"] = waves.first("busy_o", -1, clear) - clear
    return params


def measure_halt(waves):
    halt = source_edge(waves, "halt_src", 1)
    start = source_edge(waves, "start_src", 1)
    waves.first("xengine.en", 1, start, "ring enable before the halt", halt)
    waves.first("xengine.xsteer.ready", 1, start, "ready before the halt", halt)
    closed = waves.first("xengine.xsteer.ready", -1, halt) - halt
    stopped = waves.first("xengine.en", -1, halt) - halt
    if stopped <= closed:
        raise CharacterisationError("the halt stops the ring before it closes acceptance")
    return {"halt": stopped, "halt_close": closed}


def measure_main(waves):
    # find the steady laps before the strobe
    start = source_edge(waves, "start_src", 1)
    stop = source_edge(waves, "stop_src", 1)
    transitions = waves.ring(start)
    strobe_at = waves.first("s0", 1, stop)
    laps = whole_laps_before(transitions, strobe_at)
    if len(laps) < STEADY_LAPS:
        raise CharacterisationError(f"{len(laps)} whole laps before the strobe, {STEADY_LAPS} needed")

    # time the ring and its taps
    params = {"start_pin": transitions[0] - start}
    params["ring_first"] = {position: transitions[position] - transitions[position - 1]
                            for position in range(1, LAP)}
    params["ring_lap"] = dict(enumerate(lap_means(transitions, laps)))
    params["tap"] = tap_offsets(waves, transitions, laps)

    # time the stop path and the lap counters
    params["leaf_pin"] = {leaf: waves.first(f"xbank0.clk{leaf}", 1, stop) - stop for leaf in range(LEAVES)}
    params["lapclk_pin"] = tuple(waves.first(f"xbank0.clk{copy}", 1, stop) - stop for copy in "ab")
    params["lap_tick"] = tuple(lap_ticks(waves, transitions, laps)[copy] for copy in "ab")

    counters = counter_delays(waves, start, strobe_at)
    params["counter"] = counters
    params["counter_step"] = float(numpy.mean([counters[(copy, 2)] - counters[(copy, 1)] for copy in "ab"]))

    # time the steering and its hold-off
    params["armed"] = waves.first("xengine.xsteer.ready", 1, start) - start
    params["busy"] = waves.first("busy_o", 1, start) - start
    params["strobe"] = waves.first("s_o0", 1, stop) - stop
    params["accept"] = waves.first("xengine.xsteer.earlyc", 1, stop) - stop
    hold = waves.first("xengine.xsteer.hf", 1, stop)
    params["hold_set"] = hold - stop
    ticks = numpy.sort(numpy.concatenate([waves.crossings("xengine.lapa", 1), waves.crossings("xengine.lapb", 1)]))
    ticks = ticks[ticks > hold]
    if len(ticks) < 4:
        raise CharacterisationError(f"{len(ticks)} lap ticks after the hold-off flag rose, 4 needed")
    ready = waves.first("xengine.xsteer.ready", 1, hold, "rise of ready after the hold-off")
    if not ticks[3] < ready < 2 * ticks[3] - ticks[2]:
        raise CharacterisationError("ready does not rise within half a lap of the fourth half-lap tick of the hold-off")
    params["rearm"] = ready - ticks[3]
    return params, transitions, laps


def measure_slope(waves, transitions, laps, supply_step):
    start = source_edge(waves, "start_src", 1)
    higher = waves.ring(start)
    common = [lap for lap in laps if LAP * lap + LAP - 1 < len(higher)]
    if len(common) < SLOPE_LAPS:
        raise CharacterisationError(f"{len(common)} whole laps in the run with the supply higher, "
                                    f"{SLOPE_LAPS} needed")
    nominal = lap_means(transitions, common)
    raised = lap_means(higher, common)
    return {"ring_slope": dict(enumerate((raised - nominal) / (supply_step * nominal)))}


BRACKET = re.compile(rf"^dnl bracket (rise|fall) (\d+) {dnl_post.NUMBER} {dnl_post.NUMBER}$")


def measure_apertures(text):
    """Each unit's aperture for a rising and a falling node, and the widest last bracket, in s."""
    try:
        lap_ps, found = dnl_post.read_run(text)
    except dnl_post.RunError as error:
        raise CharacterisationError(f"aperture search: {error}")
    widths = {}
    for raw in re.split(r"[\r\n]", text):
        start = raw.find("dnl bracket")
        if start < 0:
            continue
        match = BRACKET.match(raw[start:].strip())
        if not match:
            raise CharacterisationError(f"aperture search: unreadable bracket line {raw[start:].strip()!r}")
        low, high = float(match[3]), float(match[4])
        if not (math.isfinite(low) and math.isfinite(high) and low <= high):
            raise CharacterisationError(f"aperture search: bad bracket {low} to {high} ps")
        widths[(match[1], int(match[2]))] = high - low
    missing = [key for key in found if key not in widths]
    if missing:
        raise CharacterisationError(f"aperture search printed no bracket for {len(missing)} units")
    apertures = {k: (-found[("rise", k)][1] * 1e-12, -found[("fall", k)][1] * 1e-12) for k in range(TAPS)}
    return {"aperture": apertures, "resolution": max(widths.values()) * 1e-12, "aperture_lap": lap_ps * 1e-12}


def corner_conditions(header):
    """Supply and temperature that the kit header sets."""
    text = pathlib.Path(header).read_text(errors="replace")
    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    temperature = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not supply or not temperature:
        raise CharacterisationError(f"{header} sets no .param vdd or no .temp")
    return float(supply[1]), float(temperature[1])


def rows(params):
    """The parameter file's lines, in order, with every value finite."""
    def ns(value):
        if not math.isfinite(value):
            raise CharacterisationError(f"a value is not finite: {value}")
        return f"{value * 1e9:.6f}"

    def plain(value):
        if not math.isfinite(value):
            raise CharacterisationError(f"a value is not finite: {value}")
        return f"{value:.6f}"

    lines = [f"corner {params['corner']}", f"vdd {params['vdd']:g}", f"temp {params['temp']:g}", "",
             "# start path, pin and calibration clock, to n0's first fall",
             f"start_pin {ns(params['start_pin'])}",
             f"start_clk {ns(params['start_clk'])}",
             "",
             "# ring transition times, first lap and steady laps",
             *[f"ring_first {position} {ns(value)}" for position, value in params["ring_first"].items()],
             *[f"ring_lap {position} {ns(value)}" for position, value in params["ring_lap"].items()],
             f"# relative change per volt, from a run {SUPPLY_STEP * 1e3:g} mV higher",
             *[f"ring_slope {position} {plain(value)}" for position, value in params["ring_slope"].items()],
             "",
             "# tap crossings after their ring node, for the node rising and falling",
             *[f"tap {k} {ns(rise)} {ns(fall)}" for k, (rise, fall) in params["tap"].items()],
             "",
             "# stop path to bank 0's unit leaves and lap latch clocks, from the pin and the calibration clock",
             *[f"leaf_pin {leaf} {ns(value)}" for leaf, value in params["leaf_pin"].items()],
             f"lapclk_pin {ns(params['lapclk_pin'][0])} {ns(params['lapclk_pin'][1])}",
             *[f"leaf_clk {leaf} {ns(value)}" for leaf, value in params["leaf_clk"].items()],
             f"lapclk_clk {ns(params['lapclk_clk'][0])} {ns(params['lapclk_clk'][1])}",
             "",
             "# unit clock to the instant from which a unit reads its lines as past the crossing",
             *[f"aperture {k} {ns(rise)} {ns(fall)}" for k, (rise, fall) in params["aperture"].items()],
             f"resolution {ns(params['resolution'])}",
             "",
             "# lap clocks and counters",
             f"lap_tick {ns(params['lap_tick'][0])} {ns(params['lap_tick'][1])}",
             *[f"counter {copy} {bit} {ns(value)}" for (copy, bit), value in params["counter"].items()],
             f"counter_step {ns(params['counter_step'])}",
             "",
             "# steering",
             *[f"{name} {ns(params[name])}" for name in ("armed", "busy", "strobe", "hold_set", "rearm",
                                                          "ring_stop_clk", "halt", "halt_close", "clear")],
             "# stop pin to the acceptance latches' clock, where ready decides whether a stop is accepted",
             f"accept {ns(params['accept'])}"]
    return lines


def write_params(params, path, header_lines):
    text = "\n".join([*header_lines, *rows(params)]) + "\n"
    pathlib.Path(path).write_text(text)


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def characterise(header, netlist, folder, corner, out=None, slopes=True):
    """Simulate the blocks at one corner, write the parameter file and return the parameters. Without
    slopes the run with the supply higher is left out and every stage's slope is written as zero, for a
    model that runs on a steady supply."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    supply, temperature = corner_conditions(header)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    params = {"corner": corner, "vdd": supply, "temp": temperature}
    cpu = {}

    # run the core cases
    say(f"core cases at {corner}, {supply:g} V, {temperature:g} C")
    cases = ("cal", "halt", "main", "slope") if slopes else ("cal", "halt", "main")
    for name in cases:
        (folder / f"{name}.raw").unlink(missing_ok=True)
    # The aperture search needs only the LSB, which the core run prints early, so both run side by side.
    core = Run(core_deck(header, netlist, folder, supply, slopes), folder, "core")
    try:
        sizing_ps = sizing_lsb_ps(core)
        say(f"aperture search beside the core cases, sized from an LSB of {sizing_ps:.2f} ps")
        aperture = Run(aperture_deck(header, netlist, sizing_ps), folder, "aperture")
    except CharacterisationError:
        core.stop()
        raise
    try:
        _, cpu["core"] = core.wait()
    except CharacterisationError:
        aperture.stop()
        raise
    aperture_log, cpu["aperture"] = aperture.wait()
    for name in cases:
        if not (folder / f"{name}.raw").exists():
            raise CharacterisationError(f"the core run wrote no {name}.raw, see {folder / 'core.log'}")
    params.update(measure_cal(Waves(folder / "cal.raw", supply)))
    params.update(measure_halt(Waves(folder / "halt.raw", supply)))
    main_params, transitions, laps = measure_main(Waves(folder / "main.raw", supply))
    params.update(main_params)
    if slopes:
        params.update(measure_slope(Waves(folder / "slope.raw", supply + SUPPLY_STEP), transitions, laps,
                                    SUPPLY_STEP))
    else:
        params["ring_slope"] = {position: 0.0 for position in range(LAP)}
    lsb_ps = float(numpy.mean(list(params["ring_lap"].values()))) * 1e12
    say(f"core cases took {cpu['core']:.1f} CPU s, LSB {lsb_ps:.2f} ps over laps {laps[0]} to {laps[-1]}")

    params.update(measure_apertures(aperture_log))
    say(f"aperture search took {cpu['aperture']:.1f} CPU s")

    # write the file
    params["cpu"] = cpu
    params["laps"] = laps
    out = pathlib.Path(out) if out else folder / PARAMS_NAME
    header_lines = [f"# Generated by benches/characterise.py at corner {corner}; edit the script, not this file.",
                    "# Circuit: tdc_engine, bank 0 on transistors, banks 1 to 3 as line loads, apertures from the dnl "
                    f"search circuit; cells from {pathlib.Path(netlist).resolve()}"]
    if not slopes:
        header_lines.append("# Supply slopes not characterised, written as zero: for a steady supply only")
    write_params(params, out, header_lines)
    say(f"wrote {out}")
    return params


def inputs_key(header, netlist, corner, slopes):
    """Digest of everything that a characterisation reads: header, cells, included blocks and scripts."""
    digest = hashlib.sha256()
    for path in [header, netlist, *[ROOT / name for name in INCLUDES + SOURCES]]:
        data = pathlib.Path(path).read_bytes()
        # signoff names the bench in a comment line of the netlist, so comment lines are left out
        if path in (header, netlist):
            data = b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))
        digest.update(f"{len(data)}:".encode() + data)
    digest.update(f"corner {corner} slopes {slopes}".encode())
    return digest.hexdigest()[:24]


def characterise_shared(header, netlist, folder, corner, slopes=True, shared=SHARED):
    """characterise() once for each set of inputs. The convert and model benches simulate the same cells at
    the same corner, so the second to arrive waits for the first and takes its parameters and its file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shared = pathlib.Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = inputs_key(header, netlist, corner, slopes)
    record = shared / f"{key}.pickle"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            with record.open("rb") as stream:
                made = pickle.load(stream)
            (folder / PARAMS_NAME).write_text(made["text"])
            say(f"parameters of {made['folder']}, characterised from the same header, cells and scripts "
                f"({key}); no simulation here")
            return made["params"]
        params = characterise(header, netlist, folder, corner, slopes=slopes)
        with record.open("wb") as stream:
            pickle.dump({"params": params, "folder": str(folder), "text": (folder / PARAMS_NAME).read_text()},
                        stream)
        return params


def summary(params):
    lsb = numpy.mean(list(params["ring_lap"].values()))
    rise = numpy.mean([value[0] for value in params["aperture"].values()])
    fall = numpy.mean([value[1] for value in params["aperture"].values()])
    offset = (params["leaf_pin"][0] + (rise + fall) / 2 - params["start_pin"]) / lsb
    first_lap = sum(params["ring_first"].values()) + params["ring_lap"][0]
    return [("lsb_ps", lsb * 1e12), ("lap_ns", lsb * LAP * 1e9), ("first_lap_ns", first_lap * 1e9),
            ("start_pin_ns", params["start_pin"] * 1e9), ("leaf_pin0_ns", params["leaf_pin"][0] * 1e9),
            ("aperture_rise_ps", rise * 1e12), ("aperture_fall_ps", fall * 1e12),
            ("resolution_ps", params["resolution"] * 1e12), ("path_offset_codes", offset),
            ("cpu_core_s", params["cpu"]["core"]), ("cpu_aperture_s", params["cpu"]["aperture"])]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="kit header of the corner")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist of the leaf cells")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="work folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner name")
    parser.add_argument("--out", help=f"parameter file, by default {PARAMS_NAME} in the work folder")
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "dir", "corner"):
        if not getattr(arguments, name):
            print(f"characterise: no {name}: give --{name} or run under signoff", file=sys.stderr)
            return 1
    for name in ("header", "netlist"):
        if not pathlib.Path(getattr(arguments, name)).is_file():
            print(f"characterise: {getattr(arguments, name)} is not a file", file=sys.stderr)
            return 1
    try:
        params = characterise(arguments.header, arguments.netlist, arguments.dir, arguments.corner, arguments.out)
        lines = summary(params)
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"char: {name} {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
