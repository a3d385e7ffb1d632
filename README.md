# AreaRangeTDC

AreaRangeTDC is a four-hit time-to-digital converter macro on SKY130 for an automotive lidar receiver.
It measures the delay from a start edge to up to four stop edges over a 1000 ns range. A free-running,
unregulated 31-stage inverter ring starts at the start edge, and each accepted stop freezes the ring
phase and the lap count in one of four capture banks. The control logic counts one reference-clock
period on the same paths as DC and returns each interval as T = (DB / DC) x T_ref, so process, supply
and temperature cancel to first order. The macro shares its 1.62 to 1.98 V supply with noisy digital
logic and calibrates itself instead of regulating.

```
 start -[rx]-+-[gate]-- go --> STEERING: start latch, busy latch --run--> RING 31 stages --> TAP BUFFERS t_k, c_k
 clk_ref-[rx]+   ^ cal           strobe latches, token,       |  lapa, lapb                  |
 stop  -[rx]---[gate]-[stop delay]-> hold-off of four ticks --strobe 0..3--> BANK 0..3 (31 StrongARM units,
                                                         LAP COUNTERS A, B (11 bits) -->     22 lap latches)
 tdc_ctrl (SystemVerilog, clk_ref): wake calibration, burst, halt, decode, four dividers, results
```

## Blocks

Every circuit is a hand-written SPICE subcircuit on the kit's 1.8 V devices, with the reason for each
size beside the device.

| Cell | File | Contents |
|---|---|---|
| tdc_ring | spice/tdc_ring.spice | NAND2 stage 0 and 30 inverters, 31 tap buffers (t through an inverter, c through a transmission gate), lap-clock drivers on taps 14 and 15; the tap buffers and lap drivers source from their own pin vdd_tap, which tdc_engine ties to vdd |
| tdc_unit | spice/tdc_unit.spice | StrongARM latch with a balanced output buffer, holding its decision while the strobe is high |
| tdc_lapbit | spice/tdc_lapbit.spice | static latch for one lap-counter bit, closed by the strobe |
| tdc_bank | spice/tdc_bank.spice | 31 phase units, 22 lap latches, balanced strobe tree |
| tdc_tspc | spice/tdc_tspc.spice | TSPC divide-by-two with clear and keepers |
| tdc_lapcnt | spice/tdc_lapcnt.spice | two 11-bit ripple counters clocked by lapa and lapb |
| tdc_rx | spice/tdc_rx.spice | Schmitt trigger and output inverter |
| tdc_gate | spice/tdc_gate.spice | edge-armed select of the pin or the calibration clock |
| tdc_steer | spice/tdc_steer.spice | start latch, busy latch, stop delay of twelve ring-like stages, acceptance flip-flops clocked at its fifth stage that decide alone and carry the token and the hold-off of four half-lap ticks, strobe flip-flops that sample them at its end, ring-stop lag after halt, the fourth strobe or the calibration strobe |
| tdc_core | spice/tdc_core.spice | the analog top (tdc_engine plus four banks), estimated loads of the short local wires and 20 pF of MIM decoupling; the lap counters are cleared while busy is low |
| tdc_ctrl | rtl/tdc_ctrl.sv | calibration sequence, halt, decode, range test, four 20-bit dividers |

The co-simulated benches (benches/convert.sp, benches/ripple.sp) are written by scripts/gen_benches.py,
because d_cosim needs one bridge line for each of the 220 logic inputs, and `make check-generated` fails
when a committed copy differs from the generator's output.

The ring is drawn: layout/ring.py writes build/layout/tdc_ring.gds (`make layout`, part of `make all`).
The tap lines are drawn with it, 45 um down across the places of the four banks, so their wire
capacitance and coupling come from the extraction and no bench adds an estimate for them.
signoff/ring.toml holds it to DRC, LVS and extraction with its own LSB row, and every bench of
signoff/tdc.toml simulates its extraction. Its size, tap order and extracted figures are in the
datasheet's section Ring layout.

## Model

model/tdc_core_model.sv is a real-number SystemVerilog model of tdc_core with the same ports, and it
runs the product's tdc_ctrl unchanged, so decode and division are the product's. Each ring transition
is computed from the one before it: T(i) = T(i-1) + D(p) (1 + S(p) (V(T(i-1)) - VDD)), with p = i mod 62,
the first lap's own delays D, and a slope S of each stage against the supply, so supply ripple moves the
model as it moves the ring. A unit reads its tap as past transition i once T(i) plus the tap buffer's
delay less the unit's aperture lies before its clock, and decides at random within the resolution of
that edge. Each lap-counter bit shows the count of the ticks whose ripple to that bit has finished, so a
copy read mid-ripple is as wrong as the transistors'. A stopped ring leaves its count frozen, as the
counters are cleared only while busy is low. The start and stop paths, the arming and the acceptance
instant of the acceptance latches, the hold-off of four half-lap ticks, busy and clear each have their delay,
and halt has two: it closes acceptance first and stops the ring later.

benches/characterise.py makes the parameter file at a corner from block simulations of the extracted
ring with its real loads: tdc_engine with bank 0 on transistors and the other banks as their line
loads, the 1 ohm feed and the core's decoupling, under the convert bench's options, plus a strobe-time
search of every unit behind its tap buffer (doc/failures.rst has why the deck carries XSPICE bridges).
It takes about 9 to 11 CPU minutes a corner, and the strobe-time search runs beside the core cases once
the core run has printed the LSB that sizes it. The convert and model benches at one corner simulate the
same header and cells, so the first of them to get there characterises and the other waits and takes its
parameters (build/characterise/, keyed by a digest of every file that the characterisation reads). The steady stage delays are the mean of eight laps, because
ngspice's lap moves by a few ps from lap to lap. model/params/ holds one file for each corner, made by
`make characterise` and used by `make convert`; the benches never read them, since each bench
characterises afresh at its own corner. The committed files are the model bench's own, copied from the
`.ci/run` at 69bc7d9.

| Bench | What it runs | Figures |
|---|---|---|
| model | characterisation, then 13,500 to 18,400 bursts of four stops over 0 to 1000 ns with a 1000 ns window, in Verilator; then the ripple bench's burst with 30 mV at 10 MHz, in Icarus | inl_lsb (end-point INL of every code transition, written to inl.csv), offset_lsb, ripple_error_ps |
| convert | the whole macro on transistors, then the characterisation and the model on the same stops | model_error_ps (model less transistor result), model_db, model_dc, tracking_ps (model less transistor time of tap 0's last edge within 94 ns of its first) |
| logic | tests/logic/tdc_ctrl_tb.sv around the model (a uniform ring, tests/cases/logic/uniform.params) and tests/logic/tdc_reset_tb.sv, in Icarus | failures, reset_unknowns |

## Results

The figures below come from `signoff run signoff/tdc.toml` in the `.ci/run` at 69bc7d9 of the run
table below (report in build/signoff/tdc). Every bench simulates the drawn ring's extraction (Magic,
capacitance only), which now holds the tap lines across the banks' places, and the schematics of the
other blocks. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold
(1.98 V, -40 C).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LSB, mean stage delay (ps) | at most 200; 80 at tt (stretch) | 74.2 | 107.9 | 110.1 | 54.6 | lsb |
| ring starts with one edge | 1 | 1 | 1 | 1 | 1 | lsb |
| supply current: ring stages, tap buffers with lines, counters, steering, bank loads (uA) | | 124, 453, 55, 27, 0 | 78, 286, 36, 18, 0 | 72, 272, 32, 16, 0 | 185, 667, 81, 40, -1 | lsb |
| results returned for the four stops | 4 | 4 | 4 | 4 | 4 | convert |
| interval error, 10, 38, 66 and 95 ns (ps) | within 600 | -37, -7, +22, +93 | -162, -54, -54, +27 | -155, -58, +40, +133 | -44, -35, -26, +22 | convert |
| reference count DC (codes) | | 1345 | 925 | 904 | 1828 | convert |
| supply power, start to fourth stop (uW) | at most 1500 at tt | 1355.3 | 799.7 | 741.9 | 2157.1 | convert |
| interval error with 30 mV at 10 MHz on the supply (ps), valid hits | within 1000, 4 hits at tt | +30, +336, +196, +22, 4 hits | | | | ripple |
| close stop merged, first capture intact | 1 | 1 | 1 | 1 | 1 | merge |
| rearm after an accepted stop (ns), worst of two placements | at most 24.8 | 11.0 | 15.8 | 16.2 | 8.1 | merge |
| stop 0.2 ns after the start accepted | 1 | 1 | 1 | 1 | 1 | early |
| acceptance threshold, stop less start (ns) | -0.5 to +0.2 | +0.003 | +0.047 | +0.047 | +0.003 | early |
| stop 0.5 ns ahead ignored, no hold-off, the next stop converted | 1 | 1 | 1 | 1 | 1 | early |
| path offset from the decoded capture (codes), N_OFFSET = 13 | | 12.48 | 12.28 | 12.32 | 12.84 | early |
| mean decoded offset after N_OFFSET (LSB) | within 1 | -0.52 | -0.72 | -0.68 | -0.16 | early |
| no false edge from a held start, a stop around the start or a wide stop | 1 | 1 | 1 | 1 | 1 | edges |
| stop stepped across the halt edge: steps failing, largest code shift either way | 0 failing | 0, 0 | 0, 0 | 0, 0 | 0, -1 | halt |
| last leaf clock of bank 0 to ring stop, last stop accepted at the halt (ps) | at least 150 | 574 | 923 | 1043 | 425 | halt |
| last leaf clock to ring stop, lesser of bank 3 and calibration (ps) | at least 150 | 1600 | 2415 | 2597 | 1156 | ring_stop |
| strobe lateness for a stop 0.01 ps from the last accepted at the halt (codes) | at most 1 | 0.49 | 1.34, missed | 0.96 | 0.09 | accept_latch |
| DNL under mismatch, 30 samples (LSB) | at most 0.5 at tt | 0.295 to 0.670, 2 over, missed | | | | dnl |
| model, INL over 0 to 1000 ns with a 1000 ns window (LSB) | at most 2 | 0.255 | 0.345 | 0.748 | 0.253 | model |
| model, mean decoded offset after N_OFFSET (LSB) | within 1 at tt | -0.62 | -0.83 | -1.60 | -0.61 | model |
| model result less transistor result, 10, 38, 66 and 95 ns (ps) | within 100 | -75, 0, -74, -74 | +10, +41, -37, -5 | 0, 0, -111, -111, missed | 0, 0, 0, -55 | convert |
| model's tap 0 edge less the transistors', 94 ns into the burst (ps) | budget 2 | +63.1 | +58.0 | +119.9 | +39.9 | convert |
| logic bench, failed checks of 114, and unknown output bits after reset | 0 and 0 | 0 and 0 | | | | logic |
| routed logic, setup and hold slack (ns) and route violations | at least 0, 0 | 6.476, 0.149, 0 | | | | flow |

signoff/ring.toml, in the same `.ci/run`, passes Magic's DRC, the kit's KLayout deck and netgen's LVS
on the drawn ring with its tap lines, and its row on the extracted ring alone gives an LSB within 70 to
78 ps at tt. The power at tt, 1355.3 uW, is 4.9 % inside the 1425 uW that the plan's margin asks for;
the tap buffers with their lines draw 69 % of the ring's current. A stop stepped across the halt edge
now reads its free-running capture, or one code off where a unit sits on its decision, at every corner,
since the acceptance latches decide and the strobe latches sample them seven stop-delay stages later
(doc/failures.rst, Late reads at the halt edge). Three rows are not met and stand in signoff/pending
with their reasons: dnl, model_agreement (one code at ss_cold) and accept_lateness (a stop 0.01 ps from
the last one accepted at the halt strobes 1.34 codes late at ss_hot). The model rows come from the
model characterised at each corner. The rows of the flow and the logic bench come from the RTL (flow:
the routed netlist).

The datasheet, doc/datasheet.rst, is the guide for integrating the macro. It gives the pins, the
operation and the timing, every row of the specification with the figures above, and the plots.

### Logic flow

The control logic goes through the kit's stock OpenROAD flow (platform sky130hd) in the `flow` bench of
signoff/tdc.toml. benches/flow_run.py runs flow/config.mk from synthesis to detailed route, extracts
the routed parasitics with OpenRCX and times the routed logic in one OpenROAD session for each Liberty
corner, with a 5 % derate, early and late: ss at 1.60 V and 100 C (the flow's slow corner), the same at
-40 C, where the longest paths are slower, and ff at 1.95 V and -40 C (the flow's fast corner).
flow/tdc_ctrl.sdc times clk_ref at 100 ns, the faster use (10 MHz in the benches, 1 MHz in the
product), and gives the reason for every exception beside it. The logic is synthesised with the
product's T_REF_PS = 1000000 and with N_OFFSET = 13, TICK_A = 45, TICK_B = 15 and SETTLE = 24 (mk/logic.mk and flow/config.mk).
One `signoff sim signoff/tdc.toml flow --corner tt` on 4 threads, made when N_OFFSET was 12, gave:

| Figure | Limit | Value | Where |
|---|---|---|---|
| cells after synthesis | | 1699, 207 of them flip-flops | |
| cells after placement and repair, without taps and fill | | 2032 on a 225.6 um square die | |
| worst setup slack (ns) | at least 0 | 5.478 | the reset's 10 ns bound, ss at -40 C |
| worst hold slack (ns) | at least 0 | 0.147 | refused_first to refused_sync, ff |
| detailed-routing violations | 0 | 0 | |
| longest clk_ref path (ns) | | 65.4 of 100 | decode and multiplier to a divider lane, ss at -40 C |
| run time | | 182 s wall, 6.9 CPU minutes | |

## Using it

You need the tools of this machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME and the kit in $PDK_ROOT, Python 3, and `signoff`,
the project's sign-off tool, which must be on the path. The make targets
install the Python packages of requirements.txt themselves. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending.

The main job converts the convert bench's four stops (10, 38, 66 and 95 ns after the start, 100 ns
reference window) with the model, from the committed parameters of one corner, and prints DC, each DB,
the four results and their errors in a few seconds:

    make convert

The same stops with the whole macro on transistors and the logic in co-simulation, followed by the
model characterised afresh at that corner, take about 25 CPU minutes and 4 GB at tt, and leave their
logs in build/convert_tt:

    make convert-transistors

Renew a corner's committed model parameters, model/params/CORNER.params, from its block simulations
(about 10 CPU minutes; the model bench runs its INL sweep on them too):

    make characterise

Pick another corner with `CORNER=ss_cold` (tt, ss_hot, ss_cold or ff_cold).

Run the tests (Python measurement tests, the Icarus test of the logic, the generated-file check and
`signoff run` on every configuration in signoff/, about 70 minutes on 8 cores):

    make test

Run one bench at one corner while you design, for example the merge and rearm bench at tt:

    make sim BENCH=merge CORNER=tt

Redraw the datasheet's plots in doc/ from the last `signoff run signoff/tdc.toml`. The plots read
build/signoff/tdc/spec/values.csv, and the INL plot also reads the model bench's model/<corner>/inl.csv
beside it. Name the run for the plots' titles with RUN:

    make plot RUN="CI run at <commit>"

The target fails and draws nothing when a row, a corner or a
file that a plot needs is missing or unreadable. The committed doc/lsb_power.png and
doc/interval_errors.png are drawn from the figures of the results table above, typed into
tests/cases/plots/ci_b6ff0b4/values.csv:

    make plot VALUES=tests/cases/plots/ci_b6ff0b4/values.csv PLOTS="lsb_power interval_errors" RUN="CI run at b6ff0b4 (README results table)"

Run the logic through the OpenROAD flow and time it (about 3 minutes on 4 threads; the run is left in
build/flow):

    make flow

Run the crossings that CI leaves out (ff at 125 C at both supply ends, sf and fs, the passive corners
against typical transistors) and the corner cases of the design review that are too long or too narrow
for CI, about 75 minutes on two cores (146 CPU minutes); the results are recorded in doc/crossings.rst:

    make crossings

## Run table

The figures below are from one `.ci/run` on a fresh clone of commit 69bc7d9 with an empty HOME, on 8
cores, where signoff/ring.toml and signoff/tdc.toml ran side by side with at most five simulations each
at once (`SIGNOFF_JOBS`). The long runs' figures come from ngspice's rusage at the end of each log
(elapsed time of a single-threaded run, so about its CPU time; memory as ngspice prints it in MB), and
the checks' times and the totals are those that signoff and `.ci/run` print. It passed: ring.toml gave
SIGNOFF PASS, and tdc.toml SIGNOFF OPEN with only dnl, model_agreement and accept_lateness open, all
three pending, and the three planted faults caught. One `signoff sim` of the halt bench ran beside it on
the same machine for about its first 17 minutes, and one scratch ngspice run for about 10 minutes later
on, so its times are somewhat longer than alone.

| Run | Time | Time points | Peak memory |
|---|---|---|---|
| whole of .ci/run | 4340 s wall | | |
| every run added up, as `.ci/run` prints it | 350.6 CPU minutes | | |
| its spec check of signoff/tdc.toml (every bench at its corners, 30 dnl samples) | 3970 s wall | | |
| its faults check (three planted faults) | 356 s wall | | |
| convert at tt, ss_hot, ss_cold and ff_cold, transistors | 1575, 1150, 1372 and 2054 s | 11,451, 8,669, 9,495, 14,105 | 4053 MB |
| characterisation at each corner, core cases beside the aperture search | 343 to 435 s and 171 to 223 s | | |
| ripple at tt | 1605 s | 11,903 | 4053 MB |
| halt at tt, ss_hot, ss_cold and ff_cold | 740, 983, 965 and 1173 s | 7,229, 8,683, 8,936, 7,544 | 3511 to 3771 MB |
| ring_stop at tt, ss_hot, ss_cold and ff_cold | 100, 114, 114 and 152 s | 1,138 to 1,513 | 3389 MB |
| accept_latch at tt, ss_hot, ss_cold and ff_cold | 70, 75, 72 and 106 s | 11,631 to 11,720 | 947 MB |
| dnl, one sample at tt | 66 to 105 s | 1,688 to 1,729 | 1498 MB |
| lsb at the four corners | 129 to 154 s, 556 s in all | 2,937 to 3,345 | 2058 MB |
| merge at the four corners | 136 to 326 s, 767 s in all | 1,032 to 1,283 | 2549 MB |
| early at the four corners | 113 to 217 s, 587 s in all | 133 to 148 | 2549 MB |
| edges at the four corners | 91 to 200 s, 484 s in all | 559 to 900 | 2502 to 2537 MB |

Against the plan's budgets, 72 minutes is far over the 45 where it is measured, and 350.6 CPU minutes
over the 260. Against the run at 9d3e569 (3132 s, 255.2 CPU minutes), three things add up:
- The halt bench now runs at every corner, 3861 s in all against 1893 s at two corners, and its
  rows start only after every row of the locked file, about 44 minutes into the spec check.
- The convert, ripple and timeout decks and the characterisation run without device bypass, since with
  it the operating point settled at half the supply at ss_hot and ff_cold (doc/failures.rst). Convert
  took 1150 to 2054 s a corner against 671 to 1231 s.
- The machine is bound by memory: the four convert runs and ripple hold 4 GB each, so at most five
  simulations share the 24 GB (doc/failures.rst, Memory of the kit's device models), and with every
  core busy each run takes longer.

The ring_stop bench no longer repeats the halt case and fell from 1384 s to 481 s in all. The longest
runs start first as far as the order of the rows lets them, and the halt rows come first among the
design's own.
