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

RESULTS_TABLE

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

## Run table

RUN_TABLE
