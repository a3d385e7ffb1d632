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
| tdc_ring | spice/tdc_ring.spice | NAND2 stage 0 and 30 inverters, 31 tap buffers (t through an inverter, c through a transmission gate), lap-clock drivers on taps 14 and 15 |
| tdc_unit | spice/tdc_unit.spice | StrongARM latch with a balanced output buffer, holding its decision while the strobe is high |
| tdc_lapbit | spice/tdc_lapbit.spice | static latch for one lap-counter bit, closed by the strobe |
| tdc_bank | spice/tdc_bank.spice | 31 phase units, 22 lap latches, balanced strobe tree |
| tdc_tspc | spice/tdc_tspc.spice | TSPC divide-by-two with clear and keepers |
| tdc_lapcnt | spice/tdc_lapcnt.spice | two 11-bit ripple counters clocked by lapa and lapb |
| tdc_rx | spice/tdc_rx.spice | Schmitt trigger and output inverter |
| tdc_gate | spice/tdc_gate.spice | edge-armed select of the pin or the calibration clock |
| tdc_steer | spice/tdc_steer.spice | start latch, busy latch, stop delay, strobe flip-flops that decide alone, token, hold-off of four half-lap ticks |
| tdc_core | spice/tdc_core.spice | the analog top (tdc_engine plus four banks), estimated wire loads and 20 pF of MIM decoupling |
| tdc_ctrl | rtl/tdc_ctrl.sv | calibration sequence, halt, decode, range test, four 20-bit dividers |

The co-simulated benches (benches/convert.sp, benches/ripple.sp) are written by scripts/gen_benches.py,
because d_cosim needs one bridge line for each of the 220 logic inputs, and `make check-generated` fails
when a committed copy differs from the generator's output.

The ring is drawn: layout/ring.py writes build/layout/tdc_ring.gds (`make layout`, part of `make all`).
signoff/ring.toml holds it to DRC, LVS and extraction with its own LSB row, and every bench of
signoff/tdc.toml simulates its extraction. Its size, tap order and extracted figures are in the
datasheet's section Ring layout.

## Results

The figures below come from `signoff run signoff/tdc.toml` in the `.ci/run` of the run table below
(report in build/signoff/tdc). Every bench simulates the drawn ring's extraction (Magic, capacitance
only) and the schematics of the other blocks, with their estimated wire loads. The per-hit errors, DC,
supply current, power and path offset are printed in that run's logs of each bench. Corners: tt (1.8 V,
27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LSB, mean stage delay (ps) | at most 200; 80 at tt (stretch) | 73.9 | 107.3 | 109.8 | 54.4 | lsb |
| ring starts with one edge | 1 | 1 | 1 | 1 | 1 | lsb |
| ring, lines and counters, supply current (uA) | | 701 | 443 | 418 | 1037 | lsb |
| results returned for the four stops | 4 | 4 | 4 | 4 | 4 | convert |
| interval error, 10, 38, 66 and 95 ns (ps) | within 600 | 0, 0, -74, -37 | 0, -43, +22, -54 | 0, +22, -66, -55 | -16, -29, -43, -19 | convert |
| reference count DC (codes) | | 1350 | 930 | 910 | 1833 | convert |
| supply power, start to fourth stop (uW) | at most 1500 at tt | 1473 | 862 | 803 | 2361 | convert |
| interval error with 30 mV at 10 MHz on the supply (ps) | within 1000 at tt | +74, +370, +148, -111 | | | | ripple |
| close stop merged, first capture intact | 1 | 1 | 1 | 1 | 1 | merge |
| rearm after an accepted stop (ns), worst of two placements | at most 24.8 | 11.4 | 15.7 | 16.2 | 8.1 | merge |
| stop 0.2 ns after the start accepted | 1 | 1 | 1 | 1 | 1 | early |
| path offset (codes), N_OFFSET = 12 | | 11.81 | 11.79 | 12.54 | 11.60 | early |
| mean decoded offset after N_OFFSET (LSB) | within 1 | -0.69 | -0.71 | +0.04 | -0.90 | early |
| stop 0.5 ns ahead of the start ignored or below zero | 1 | 1 | 1 | 1 | 1 | early |
| no false edge from a held start, a stop around the start or a wide stop | 1 | 1 | 1 | 1 | 1 | edges |
| DNL under mismatch, 30 samples (LSB) | at most 0.5 at tt | worst 0.527, 2 of 30 samples over 0.5, missed | | | | dnl |

signoff/ring.toml, in the same `.ci/run`, passes Magic's DRC, the kit's KLayout deck and netgen's LVS
on the drawn ring, and its row on the extracted ring alone gives an LSB of 73.9 ps at tt (70 to 78 ps).
The power limit is stated at 1.8 V and 27 C, so only tt is judged, and 1473 uW leaves 2 % of margin.
The ripple start sits at 22 degrees of the supply sine, where the error over the four stops is largest
(202 degrees gives the same size with the other sign). The 30 DNL samples range from 0.28 to 0.53 LSB
after five redesigns of the capture unit (doc/failures.rst). Rows that are not met or not built yet are
listed with their reasons in signoff/pending, which CI prints: the DNL, the real-number model and its
rows, the logic's own bench and flow, and two of the four planted faults. The crossings and the corner
cases that CI leaves out run with `make crossings`, and their record is in doc/crossings.rst.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
Python 3, and `signoff`, the project's sign-off tool, which must be on the path. The make targets
install the Python packages of requirements.txt themselves. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending.

The main job converts four stops (10, 38, 66 and 95 ns after the start, 100 ns reference window) with
the whole macro on transistors and the logic in co-simulation, and prints DB, DC, the four results and
their errors, and the supply power. It takes about 25 CPU minutes and 4 GB at tt, and leaves its log in
build/convert_tt:

    make convert

Pick another corner with `CORNER=ss_cold` (tt, ss_hot, ss_cold or ff_cold).

Run the tests (Python measurement tests, the Icarus test of the logic, the generated-file check and
`signoff run` on every configuration in signoff/, about an hour on 8 cores):

    make test

Run one bench at one corner while you design, for example the merge and rearm bench at tt:

    make sim BENCH=merge CORNER=tt

Run the crossings that CI leaves out (ff at 125 C at both supply ends, sf and fs, the passive corners
against typical transistors) and the corner cases of the design review that are too long or too narrow
for CI, about 75 minutes on two cores (146 CPU minutes); the results are recorded in doc/crossings.rst:

    make crossings

## Run table

The figures below are from one `.ci/run` on a fresh clone of commit 35d5b43 with an empty HOME, on 8
cores, where signoff/ring.toml and signoff/tdc.toml ran side by side with at most four simulations each
at once (`SIGNOFF_JOBS`). The long runs' figures come from ngspice's rusage at the end of each log
(elapsed time of a single-threaded run, so about its CPU time; memory as ngspice prints it in MB).

| Run | Time | Time points | Peak memory |
|---|---|---|---|
| whole of .ci/run | 3761 s wall, 227.9 CPU minutes of all runs (printed by CI) | | |
| its signoff/ring.toml (DRC, LVS, extraction, ring row, fault) | about 100 s wall | | |
| its spec check of signoff/tdc.toml (every bench at its corners, 30 dnl samples) | 3399 s wall | | |
| its faults check (merge at four corners with the planted fault) | 346 s wall | | |
| convert at tt | 1548 s | 12,005 | 3903 MB |
| convert at ss_hot | 1154 s | 9,286 | 3903 MB |
| convert at ss_cold | 1190 s | 9,870 | 3903 MB |
| convert at ff_cold | 1961 s | 15,075 | 3903 MB |
| ripple at tt | 1459 s | 12,392 | 3903 MB |
| dnl, one sample at tt | 74 to 102 s | about 1,700 | 1498 MB |
| lsb, merge, early and edges at four corners | 553, 972, 345 and 906 s in all | | 1355 to 2399 MB |

The 51 runs that end with rusage add up to 211 CPU minutes of the 227.9. Two figures of the plan are
missed: CI took 62.7 minutes against 60, and convert at ff_cold took 1961 s against 25 CPU minutes. The
run at ff_cold now takes fewer time points than before the ring was drawn (15,075 against 17,497), but each
point cost 0.13 s against 0.086 in the previous CI run, with 6.3 Newton iterations a point against 5.7
and 14 ms a load against 10. Part of it is the extraction's coupling capacitors: the lsb bench at ff_cold
(`signoff sim`, with and without `--schematic`) rejects 28 % of its steps on the extracted ring against
17 % on the schematic and costs 12 % more a time point. The rest is not explained yet; runs sharing the
machine's memory bandwidth cost more a load. The ripple run started only
when a convert run had ended, so it ran last on the critical path.
