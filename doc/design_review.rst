Design review
=============

The plan was reviewed before circuit work by readers who had only the specification, the plan and the
locked limits. They worked concrete cases by hand from the kit's device models, Liberty tables and metal
capacitances and ran no simulation. The table keeps each failing case that they could show, its severity,
the fix now in the design and the test or run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - major
     - A start pulse still high when ready rises, or a stop still high when the hold-off ends, passes a
       level-sensitive gate as a false edge (a late origin or a phantom hit).
     - Every path is armed by a level and fires only on a rising edge after a low seen while armed
       (``tdc_gate``); ready rises only while the synchronised start is low (``tdc_ctrl``).
     - Icarus test ``tests/logic``: a start held high across the ready rise. Not run yet on transistors:
       start held high across the arming, stop high around the start, a 15 ns wide stop at 10 ns.
   * - R2
     - major
     - At 1.62 V the slow corner is ss_cold, and a hold-off of 124 codes plus arming at the old LSB ceiling
       passes the 24.8 ns rearm limit.
     - LSB budgeted at both ss corners (at most 185 ps extracted), arming at most 1.5 ns, half-lap ticks.
     - ``lsb`` at ss_cold and ss_hot; ``merge`` with the first stop placed just after a tick, printing both
       rearm times.
   * - R3
     - major
     - With the 1 MHz clock a hit near 1100 ns gives a 20-bit quotient that wraps to a plausible value with
       valid high; DB = -1 wraps the same way.
     - Range decided on the counts before division, DB signed: a hit is valid only when 0 <= DB < DC.
     - Icarus test ``tests/logic``: hits at 1050, 1100 and 1990 ns with a 1 us window, and DB = -1.
   * - R4
     - minor
     - A stop just at the end of the hold-off moves the token without a strobe, or strobes without moving it.
     - The strobe flip-flop alone decides; the token is decoded from the strobe flip-flops, and the valid
       bit follows the strobe.
     - Not run yet: a second stop stepped across the hold-off end in 2 ps steps at ss_cold.
   * - R5
     - major
     - Line and node loads left out of the power budget put the macro at 1.5 to 1.9 mW.
     - Budget from the whole switched capacitance, at most 1.3 pF per lap.
     - ``lsb`` prints the supply current; ``convert.power_uw`` at tt.
   * - R6
     - major
     - A two-inverter tap buffer crosses t and c near 0.2 V and 1.35 V, so every other bin decides late and
       a static ramp cannot see it.
     - c is driven through a transmission gate from the node that drives t through an inverter, so both
       cross between 0.4 and 0.6 VDD; the ``dnl`` bench finds each polarity's decision offset by a strobe
       search.
     - Not run yet: the single-unit strobe search at tt and the ``dnl`` bench under mismatch are pending.
   * - R7
     - major
     - At the slow corners one count exceeds the 100 ps agreement limit, so a model whose bin edges drift a
       fraction of a code from the transistors' rounds apart.
     - The model is characterised on the extracted ring under the convert bench's options, to 1 fs, and its
       edge time at 100 ns must track the transistors' within 2 ps.
     - Not built yet: the model and ``convert.model_error_ps`` are pending.
   * - R8
     - critical
     - A drawn ring listed only in the models configuration gets no DRC, LVS or extraction, so the layout
       fault has nothing to fail.
     - ``signoff/ring.toml`` of kind analog holds ``tdc_ring`` to DRC, LVS and extraction.
     - Not built yet: the layout is pending.
   * - R9
     - critical
     - A ring left running until clock edges and a DC measured during the divide make a convert run take
       22 to 60 CPU minutes at ff_cold.
     - The calibration strobe and bank 3's strobe clear the start latch; the next DC follows done; the run
       ends at done; every transient has an explicit maximum step and saves only measured nets.
     - Not met yet: ``convert`` at tt takes about 75 CPU minutes (README run table), over the 15-minute
       budget, so it runs outside CI (``make convert``); ff_cold has not run yet.
   * - R10
     - major
     - Two ripple runs in series and an untallied CI reach several hundred core-minutes.
     - One ripple run of two bursts at tt; faults aimed at short benches; CI at most 40 minutes on 8 cores.
     - CI wall time (1341 s) and the time of each run, in the README's run table.
   * - R11
     - minor
     - The odd ring ticks the lap copies 30 and 32 codes apart; windows taken as 31 read a copy mid-ripple.
     - The lap-copy windows come from the actual tick codes with margin on both sides.
     - Icarus test ``tests/logic``: each window boundary code and its neighbours.
   * - R12
     - minor
     - A TSPC or C2MOS node left floating for a microsecond leaks away at ff and 125 C.
     - Weak keepers in ``tdc_tspc`` and static C2MOS flip-flops in ``tdc_steer``.
     - Not run yet: the counter and steering hold at ff, 125 C, 1.62 V and 1.98 V.
