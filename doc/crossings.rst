Crossings and corner cases
==========================

CI runs every bench at tt, ss_hot, ss_cold and ff_cold. The specification's supply and temperature
ranges and the kit's process and passive corners allow other crossings, and a few cases of the design
review need runs that are too long or too narrow for CI. Both run outside CI with one target:

    make crossings

Its configuration, ``crossings/crossings.toml``, includes ``signoff/tdc.toml`` and adds the crossing
corners and the case benches, so ``make signoff``, which runs every configuration in ``signoff/``, never
runs them. ``signoff validate crossings/crossings.toml`` accepts it. The target runs each case bench at
its own rows' corners, then the shortest bench of each block (lsb, early, merge and edges) at the six
crossings, two simulations at a time (``CROSSINGS_JOBS``, since the timeout bench is a whole-macro run
of about 4 GB). It writes the two tables of ``signoff sim`` to ``build/crossings/summary.md`` and prints
them. Set ``CROSSINGS_OUT`` for another folder.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - low
   * - ff_hot_high
     - ff
     - 1.98
     - 125
     - low
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - tt_passives_low
     - tt
     - 1.8
     - 27
     - low
   * - tt_passives_high
     - tt
     - 1.8
     - 27
     - high

The ring, its buffers, the steering and the counters hold no resistor, and the only capacitors of the
kit in the benches are the MIM decoupling, so the passive corners move the supply filtering and nothing
else.

Case benches
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Review row
     - Corners
     - What it does
   * - timeout
     - R17
     - tt
     - The convert bench with stops at 10 and 38 ns only, written by ``scripts/gen_benches.py``. The
       token never reaches bank 3, so the burst ends at the range timeout, where the logic raises halt.
       ``benches/timeout_post.py`` passes the run when hits 0 and 1 are valid and within 600 ps, banks 2
       and 3 are empty, and status bit 2 (fewer than four hits) is set.
   * - holdoff_step
     - R4
     - ss_cold
     - ``core_bank0`` with a start and a first stop. The deck finds the end of the hold-off, bisects
       the second stop's time to the first one that is accepted (10 runs, 2 ps), then steps that stop
       over 11 times 2 ps across it. At each step it counts the set strobe latches (the token is the
       first latch still clear), the strobes at the banks and the strobes that the logic reads, and
       checks that they agree, are contiguous from bank 0 and sit at a rail, and that an accepted stop
       sets the hold-off flag.
   * - hold
     - R12
     - ff_hot_low, ff_hot_high
     - ``core_bank0`` with a start and four stops, so every strobe is set and the fourth stops the
       ring, then 2 us with nothing moving. A stopped ring holds the core's counters in clear, so a
       second ``tdc_lapcnt`` counts 13 laps from lap clocks driven through inverter pairs and keeps its
       count for the same 2 us with lapa high and lapb low, as the upper bits do between their clock
       edges in a long burst. The deck compares 143 nodes at the start and the end of the hold: the
       steering's latches, flags and tick flip-flops, busy, the strobes, bank 0's outputs, both pairs of
       counter outputs and the latch node (qb) of every stage of the second counter.
   * - restart
     - R15
     - tt
     - ``core_bank0`` with the logic interface driven by sources through the engine's inverter pairs: a
       start and four stops 20 ns apart end the burst at the fourth strobe, and a second start follows
       at 100 ns while both gates stay enabled, as they do until the logic's next clk_ref edge. The deck
       checks that the start gate passes nothing, the start latch stays clear, busy stays set, the ring
       stays stopped and the strobes hold.

Results
-------

Every figure below is from the schematic (estimated wire loads, the ring not drawn yet), made by one
``make crossings`` run on commit 63d9d27 with ``CROSSINGS_OUT=/tmp/runs/cross/crossings``. Each run
folder below is under that folder, and each command is the one that the target gave
``signoff sim``.

Every case and every crossing met its row, and no block was changed. The one fault that the runs
brought up is under Findings.

.. list-table::
   :header-rows: 1
   :widths: 20 11 33 6 22 8

   * - Case
     - Corner
     - Figures
     - Result
     - Run folder and command
     - Netlist
   * - R17 burst of two stops ended by the range timeout (timeout, whole macro with the logic)
     - tt
     - 2 valid hits, errors +45 and +21 ps, DC 1344, banks 2 and 3 empty, status bit 2 set
     - pass
     - cases/spec/timeout/tt, ``signoff sim crossings/crossings.toml timeout --corner tt``
     - schematic
   * - R4 second stop stepped across the end of the hold-off (holdoff_step)
     - ss_cold
     - 11 steps of 2 ps, 6 accepted, 0 with unequal counts, 0 accepted without a hold-off; first accepted stop 471 ps after the flag falls
     - pass
     - cases/spec/holdoff_step/ss_cold, ``signoff sim crossings/crossings.toml holdoff_step --corner ss_cold``
     - schematic
   * - R4 again, after the hold-off flag was set from the strobe latches (holdoff_step)
     - ss_cold
     - 11 steps of 2 ps, 6 accepted, 0 with unequal counts, 0 accepted without a hold-off, 0 rejected that set the flag; first accepted stop 283 ps after the flag falls
     - pass
     - ``signoff sim crossings/crossings.toml holdoff_step --corner ss_cold``, run on its own
     - extracted ring
   * - R12 steering, banks and lap counters held 2 us (hold)
     - ff_hot_low
     - 0 of 143 nodes changed, 0 off a rail, worst drift 0.009 mV, counts 13 and 13
     - pass
     - cases/spec/hold/ff_hot_low, ``signoff sim crossings/crossings.toml hold --corner ff_hot_low``
     - schematic
   * - R12 steering, banks and lap counters held 2 us (hold)
     - ff_hot_high
     - 0 of 143 nodes changed, 0 off a rail, worst drift 0.009 mV, counts 13 and 13
     - pass
     - cases/spec/hold/ff_hot_high, ``signoff sim crossings/crossings.toml hold --corner ff_hot_high``
     - schematic
   * - R15 second start after a finished burst (restart)
     - tt
     - gate output peak 0.9 mV, start latch peak 0.02 mV, ring swing 0.22 mV
     - pass
     - cases/spec/restart/tt, ``signoff sim crossings/crossings.toml restart --corner tt``
     - schematic
   * - Ring LSB and start-up (lsb)
     - ff_hot_low
     - LSB 72.6 ps, start-up 1, supply current 547 uA
     - pass
     - corners/spec/lsb/ff_hot_low, ``signoff sim crossings/crossings.toml lsb --corner ff_hot_low``
     - schematic
   * - Ring LSB and start-up (lsb)
     - ff_hot_high
     - LSB 57.0 ps, start-up 1, supply current 880 uA
     - pass
     - corners/spec/lsb/ff_hot_high, ``signoff sim crossings/crossings.toml lsb --corner ff_hot_high``
     - schematic
   * - Ring LSB and start-up (lsb)
     - sf
     - LSB 72.9 ps, start-up 1, supply current 563 uA
     - pass
     - corners/spec/lsb/sf, ``signoff sim crossings/crossings.toml lsb --corner sf``
     - schematic
   * - Ring LSB and start-up (lsb)
     - fs
     - LSB 78.0 ps, start-up 1, supply current 537 uA
     - pass
     - corners/spec/lsb/fs, ``signoff sim crossings/crossings.toml lsb --corner fs``
     - schematic
   * - Ring LSB and start-up (lsb)
     - tt_passives_low
     - LSB 74.3 ps, start-up 1, supply current 558 uA
     - pass
     - corners/spec/lsb/tt_passives_low, ``signoff sim crossings/crossings.toml lsb --corner tt_passives_low``
     - schematic
   * - Ring LSB and start-up (lsb)
     - tt_passives_high
     - LSB 74.3 ps, start-up 1, supply current 558 uA
     - pass
     - corners/spec/lsb/tt_passives_high, ``signoff sim crossings/crossings.toml lsb --corner tt_passives_high``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - ff_hot_low
     - accepted 1, offset 11.34 codes, residual -0.16 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/ff_hot_low, ``signoff sim crossings/crossings.toml early --corner ff_hot_low``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - ff_hot_high
     - accepted 1, offset 10.85 codes, residual -0.65 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/ff_hot_high, ``signoff sim crossings/crossings.toml early --corner ff_hot_high``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - sf
     - accepted 1, offset 11.77 codes, residual +0.26 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/sf, ``signoff sim crossings/crossings.toml early --corner sf``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - fs
     - accepted 1, offset 11.26 codes, residual -0.24 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/fs, ``signoff sim crossings/crossings.toml early --corner fs``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - tt_passives_low
     - accepted 1, offset 11.49 codes, residual -0.01 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/tt_passives_low, ``signoff sim crossings/crossings.toml early --corner tt_passives_low``
     - schematic
   * - Stop 0.2 ns after the start, path offset, stop 0.5 ns ahead (early)
     - tt_passives_high
     - accepted 1, offset 11.49 codes, residual -0.01 LSB, ahead ignored or below zero 1
     - pass
     - corners/spec/early/tt_passives_high, ``signoff sim crossings/crossings.toml early --corner tt_passives_high``
     - schematic
   * - Close stop merged, rearm (merge)
     - ff_hot_low
     - merged 1, 1, rearm 8.5, 10.6 ns
     - pass
     - corners/spec/merge/ff_hot_low, ``signoff sim crossings/crossings.toml merge --corner ff_hot_low``
     - schematic
   * - Close stop merged, rearm (merge)
     - ff_hot_high
     - merged 1, 1, rearm 8.2, 8.3 ns
     - pass
     - corners/spec/merge/ff_hot_high, ``signoff sim crossings/crossings.toml merge --corner ff_hot_high``
     - schematic
   * - Close stop merged, rearm (merge)
     - sf
     - merged 1, 1, rearm 8.6, 10.6 ns
     - pass
     - corners/spec/merge/sf, ``signoff sim crossings/crossings.toml merge --corner sf``
     - schematic
   * - Close stop merged, rearm (merge)
     - fs
     - merged 1, 1, rearm 9.8, 11.3 ns
     - pass
     - corners/spec/merge/fs, ``signoff sim crossings/crossings.toml merge --corner fs``
     - schematic
   * - Close stop merged, rearm (merge)
     - tt_passives_low
     - merged 1, 1, rearm 8.9, 10.8 ns
     - pass
     - corners/spec/merge/tt_passives_low, ``signoff sim crossings/crossings.toml merge --corner tt_passives_low``
     - schematic
   * - Close stop merged, rearm (merge)
     - tt_passives_high
     - merged 1, 1, rearm 8.9, 10.8 ns
     - pass
     - corners/spec/merge/tt_passives_high, ``signoff sim crossings/crossings.toml merge --corner tt_passives_high``
     - schematic
   * - No false edge (edges)
     - ff_hot_low
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/ff_hot_low, ``signoff sim crossings/crossings.toml edges --corner ff_hot_low``
     - schematic
   * - No false edge (edges)
     - ff_hot_high
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/ff_hot_high, ``signoff sim crossings/crossings.toml edges --corner ff_hot_high``
     - schematic
   * - No false edge (edges)
     - sf
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/sf, ``signoff sim crossings/crossings.toml edges --corner sf``
     - schematic
   * - No false edge (edges)
     - fs
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/fs, ``signoff sim crossings/crossings.toml edges --corner fs``
     - schematic
   * - No false edge (edges)
     - tt_passives_low
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/tt_passives_low, ``signoff sim crossings/crossings.toml edges --corner tt_passives_low``
     - schematic
   * - No false edge (edges)
     - tt_passives_high
     - held start 1, stop around the start 1, wide stop 1
     - pass
     - corners/spec/edges/tt_passives_high, ``signoff sim crossings/crossings.toml edges --corner tt_passives_high``
     - schematic

The summary of the crossings also prints the stretch row ``lsb_typical`` (at most 80 ps) for every
crossing, because ``--corner`` puts the crossings in place of each row's corners. It judges nothing
there. The largest path-offset residual is at ff_hot_high (-0.65 LSB against 1).

Findings
--------

A stop that arrives just after the end of the hold-off, before the token's inputs have seen ready rise,
is rejected, as it must be, but it sets the hold-off flag again. The holdoff_step run shows it at
ss_cold: the first accepted second stop reaches the steering 471 ps after the flag falls, and every
rejected step before it drove the flag back to 1.62 V. The flag's flip-flop in ``tdc_steer`` takes a
constant 1 while the ring runs, so any stop edge sets it, while the strobe latches' inputs follow ready,
which rises several gates after the flag falls. Such a stop starts a full hold-off of four half-lap
ticks, so the macro then ignores edges for up to about twice the rearm time after the accepted stop.
With the rearm time of 16.4 ns that CI's merge run gives at ss_cold, that is about 33 ns against the
specification's 24.8 ns (an estimate, not a run), for a stop that falls in a window of about 0.47 ns
at the end of every hold-off. The counts that R4 asks for agree at every step. The flag is now set from
the strobe latches, and the rerun of holdoff_step in the table shows no rejected step setting it
(``doc/failures.rst``). The other rows of the table were run before that change and before the ring was
drawn, and all of them before the convergence tolerances of 100 uV and 100 pA were set in
``signoff/tdc.toml`` (they ran with ngspice's 1 uV and 1 pA).

The first timeout run at tt was ended by the machine's out-of-memory killer after 18.5 CPU minutes, while
other simulations held most of the 23 GB, and gave no figure. The run in the table is the rerun inside
``make crossings``.

Run time
--------

The recorded ``make crossings`` took 74 minutes wall and 146 CPU minutes (``time``, user plus system,
of the target) on 8 cores with two simulations at a time. The case benches took 28 minutes of that,
led by timeout (1626 s, 15,000 time points, 4.04 GB) and holdoff_step (1139 s for its 24 transients,
2.47 GB), which ran side by side. The hold runs took 172 and 219 s and restart 160 s. The crossings took
46 minutes: about 1.5 minutes for each lsb run, 2 for each early run and 5 to 7 for each merge and edges
run.
