# AreaRangeTDC

AreaRangeTDC is a four-hit time-to-digital converter macro on SKY130 for an automotive lidar receiver.
It measures the delay from a start edge to up to four stop edges over a 1000 ns range. A free-running,
unregulated 31-stage inverter ring starts at the start edge, and each accepted stop freezes the ring
phase and the lap count in one of four capture banks. The control logic counts one reference-clock
period on the same paths as DC and returns each interval as T = (DB / DC) x T_ref, so process, supply
and temperature cancel to first order. The macro shares its 1.62 to 1.98 V supply with noisy digital
logic and calibrates itself instead of regulating.

```
 start -[rx]-+-[gate]-- go ---> STEERING: start latch --run--> RING 31 stages --> TAP BUFFERS t_k, c_k
 clk_ref-[rx]+   ^ cal             strobe latches, token,   |  lapa, lapb                  |
 stop  -[rx]---[gate]-- stop --->  hold-off of four ticks  --strobe 0..3--> BANK 0..3 (53 StrongARM units)
                                                           LAP COUNTERS A, B (11 bits) --> banks
 tdc_ctrl (SystemVerilog, clk_ref): wake calibration, burst, decode, four dividers, results
```

## Blocks

| Cell | File | Contents |
|---|---|---|
| tdc_ring | spice/tdc_ring.spice | NAND2 stage 0 and 30 inverters, 31 tap buffers (t through an inverter, c through a transmission gate), lap-clock drivers on taps 14 and 15 |
| tdc_unit | spice/tdc_unit.spice | StrongARM latch with an SR NAND latch |
| tdc_bank | spice/tdc_bank.spice | 31 phase units, 22 lap units, balanced strobe tree |
| tdc_tspc | spice/tdc_tspc.spice | TSPC divide-by-two with clear and keepers |
| tdc_lapcnt | spice/tdc_lapcnt.spice | two 11-bit ripple counters clocked by lapa and lapb |
| tdc_rx | spice/tdc_rx.spice | Schmitt trigger and output inverter |
| tdc_gate | spice/tdc_gate.spice | edge-armed select of the pin or the calibration clock |
| tdc_steer | spice/tdc_steer.spice | start latch, strobe flip-flops that decide alone, token, hold-off of four half-lap ticks, static C2MOS flip-flops |
| tdc_core | spice/tdc_core.spice | the analog top with estimated wire loads and 20 pF of MIM decoupling |
| tdc_ctrl | rtl/tdc_ctrl.sv | calibration sequence, decode, range test, four 20-bit dividers |

The array files (tdc_ring, tdc_bank, tdc_lapcnt, tdc_core) and the co-simulated benches are written by
the generators in scripts/, and `make check-generated` fails when a committed copy differs.

## Results

Every figure below is from the schematic, made by `signoff run signoff/tdc.toml` in `.ci/run` on this
repository (report in build/signoff/tdc), unless the row says otherwise.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LSB, mean stage delay (ps) | at most 200; 80 at tt (stretch) | 74.3 | 111.0 | 113.5 | 55.0 | lsb |
| ring starts with one edge | 1 | 1 | 1 | 1 | 1 | lsb |
| ring, lines and counters, supply current (uA) | | 559 | 344 | 322 | 822 | lsb |
| close stop merged, first capture intact | 1 | 1 | 1 | 1 | 1 | merge |
| rearm after an accepted stop (ns), worst of two placements | at most 24.8 | 9.9 | 14.6 | 15.0 | 7.4 | merge |
| reference count DC at wake (codes) | | 1343 | | | | convert, by make convert (benches/long.toml) |
| supply power, start to fourth stop (uW) | at most 1500 | 1209 | | | | convert, by make convert; that run gave no results (doc/failures.rst) |

The lsb bench loads the ring with the input stage of every unit of four banks (benches/bank_load.spice)
and the real lap counter, and the merge bench keeps bank 0 on transistors with the other three as loads
(doc/failures.rst). The conversion of four stops by the whole macro runs in the convert bench, which
takes more than an hour of CPU a corner and is kept out of CI in benches/long.toml. Rows that are not met
or not run in CI yet, and every row and part not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## Using it

You need the tools of this machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, Python 3
with the packages in requirements.txt, and `signoff`, the project's sign-off tool, which must be on the
path. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list.

Run the tests (Python measurement tests, the Icarus test of the logic, the generated-file check and
`signoff run` on every configuration in signoff/, about 20 minutes on 8 cores):

    make test

Run one bench at one corner while you design, for example the merge and rearm bench at tt:

    make sim BENCH=merge CORNER=tt

The main job, a conversion of the four stops by the whole macro at tt, prints the four results, their
errors and the supply power. It takes more than an hour of CPU and 5 GB, and leaves its log in
build/long/convert_tt:

    make convert

## Run table

| Run | Time | Peak memory |
|---|---|---|
| whole of .ci/run, 8 cores, at most four simulations at once | 1341 s wall | |
| its spec check (lsb and merge at four corners) | 657 s wall | |
| its faults check (merge at four corners with the planted fault) | 678 s wall | |
| lsb, one corner | about 1.5 CPU minutes | 1.5 GB |
| merge, one corner | about 5 CPU minutes | 2.9 GB |
| convert at tt (make convert), 16,681 time points to 5 us | about 75 CPU minutes | 5.1 GB |
