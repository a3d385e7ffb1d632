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

## Results

Every figure below is from the schematic (estimated wire loads, the ring not drawn yet), made by
`signoff run signoff/tdc.toml` in the `.ci/run` of the run table below (report in build/signoff/tdc).
The per-hit errors, DC, supply current, power and path offset are printed in that run's logs of each
bench. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V,
-40 C).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LSB, mean stage delay (ps) | at most 200; 80 at tt (stretch) | 74.3 | 111.0 | 113.5 | 55.0 | lsb |
| ring starts with one edge | 1 | 1 | 1 | 1 | 1 | lsb |
| ring, lines and counters, supply current (uA) | | 558 | 343 | 321 | 821 | lsb |
| results returned for the four stops | 4 | 4 | 4 | 4 | 4 | convert |
| interval error, 10, 38, 66 and 95 ns (ps) | within 600 | +45, +21, -3, +15 | +111, 0, 0, 0 | +91, -18, -14, -102 | +17, +30, -12, -8 | convert |
| reference count DC (codes) | | 1344 | 900 | 882 | 1817 | convert |
| supply power, start to fourth stop (uW) | at most 1500 at tt | 1201 | 689 | 637 | 1905 | convert |
| interval error with 30 mV at 10 MHz on the supply (ps) | within 1000 at tt | +119, +393, +220, -60 | | | | ripple |
| close stop merged, first capture intact | 1 | 1 | 1 | 1 | 1 | merge |
| rearm after an accepted stop (ns), worst of two placements | at most 24.8 | 10.8 | 16.0 | 16.4 | 8.0 | merge |
| stop 0.2 ns after the start accepted | 1 | 1 | 1 | 1 | 1 | early |
| path offset (codes), N_OFFSET = 11 | | 11.49 | 11.44 | 12.09 | 11.74 | early |
| mean decoded offset after N_OFFSET (LSB) | within 1 | -0.01 | -0.06 | +0.59 | +0.24 | early |
| stop 0.5 ns ahead of the start ignored or below zero | 1 | 1 | 1 | 1 | 1 | early |
| no false edge from a held start, a stop around the start or a wide stop | 1 | 1 | 1 | 1 | 1 | edges |
| DNL under mismatch, 30 samples (LSB) | at most 0.5 at tt | worst 0.707, 15 of 30 samples over 0.5, missed | | | | dnl |

The power limit is stated at 1.8 V and 27 C, so only tt is judged. The ripple start sits at 22 degrees
of the supply sine, where the error over the four stops is largest (202 degrees gives the same size with
the other sign). Rows that are not met or not built yet are listed with their reasons in signoff/pending,
which CI prints: the DNL, the real-number model and its rows, the logic's own bench and flow, the ring
layout and three of the four planted faults. The 30 DNL samples of that run range from 0.31 to 0.71 LSB. The
capture unit has since been redesigned, and `signoff sim signoff/tdc.toml dnl --corner tt --samples 30 -j 2`
gives 0.26 to 0.54 LSB on the schematic, 2 samples over 0.5 (doc/failures.rst).

## Using it

You need the tools of this machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
Python 3, and `signoff`, the project's sign-off tool, which must be on the path. The make targets
install the Python packages of requirements.txt themselves. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
signoff/pending.

The main job converts four stops (10, 38, 66 and 95 ns after the start, 100 ns reference window) with
the whole macro on transistors and the logic in co-simulation, and prints DB, DC, the four results and
their errors, and the supply power. It takes about 20 CPU minutes and 4 GB at tt, and leaves its log in
build/convert_tt:

    make convert

Pick another corner with `CORNER=ss_cold` (tt, ss_hot, ss_cold or ff_cold).

Run the tests (Python measurement tests, the Icarus test of the logic, the generated-file check and
`signoff run` on every configuration in signoff/, about an hour on 8 cores):

    make test

Run one bench at one corner while you design, for example the merge and rearm bench at tt:

    make sim BENCH=merge CORNER=tt

## Run table

The figures below are from one `.ci/run` on a fresh clone of commit 890838c with an empty HOME, on 8
cores with at most four simulations at once (`SIGNOFF_JOBS`). The long runs' figures come from
ngspice's rusage at the end of each log (elapsed time of a single-threaded run, so about its CPU time).

| Run | Time | Time points | Peak memory |
|---|---|---|---|
| whole of .ci/run | 3543 s wall, 208.5 CPU minutes of all runs (printed by CI) | | |
| its spec check (every bench at its corners, 30 dnl samples) | 3028 s wall | | |
| its faults check (merge at four corners with the planted fault) | 508 s wall | | |
| convert at tt | 1190 s | 13,407 | 4.04 GB |
| convert at ss_hot | 928 s | 10,479 | 4.04 GB |
| convert at ss_cold | 1009 s | 11,438 | 4.04 GB |
| convert at ff_cold | 1591 s | 17,497 | 4.04 GB |
| ripple at tt | 1205 s | 13,419 | 4.04 GB |
| dnl, one sample at tt | 48 to 61 s | about 1,700 | 1.66 GB |

The 43 runs that end with rusage (convert, ripple, dnl, early and edges) add up to 160 CPU minutes, and
the lsb, merge and fault runs make up most of the rest of the 208.5. The convert run at ff_cold is over the
plan's 25 CPU minutes. About 9 CPU minutes of each run at tt is each 100 ns of ring running (wake
calibration and burst), at about 0.1 CPU s per time point.
