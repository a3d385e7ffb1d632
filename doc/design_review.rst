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
     - Logic bench ``tests/logic`` (Icarus, around the model): a start held high across the ready
       rise. ``edges`` bench on
       transistors at every corner, row ``edge_arming``: a start held high across the arming, a stop high
       from 1 ns before to 3 ns after the start, and a 15 ns wide stop at 10 ns with hits at 10 and 38 ns
       only.
   * - R2
     - major
     - At 1.62 V the slow corner is ss_cold, and a hold-off of 124 codes plus arming at the old LSB
       ceiling
       passes the 24.8 ns rearm limit.
     - LSB budgeted at both ss corners (at most 185 ps extracted), arming at most 1.5 ns, half-lap ticks.
     - ``lsb`` at ss_cold and ss_hot; ``merge`` with the first stop placed just after a tick,
       printing both
       rearm times.
   * - R3
     - major
     - With the 1 MHz clock a hit near 1100 ns gives a 20-bit quotient that wraps to a plausible
       value with
       valid high; DB = -1 wraps the same way.
     - Range decided on the counts before division, DB signed: a hit is valid only when 0 <= DB < DC.
     - Logic bench ``tests/logic`` (Icarus, around the model): hits at 1050, 1100 and 1990 ns with
       a 1 us window, and DB = -1.
   * - R4
     - minor
     - A stop just at the end of the hold-off moves the token without a strobe, or strobes without
       moving it.
     - The strobe flip-flop alone decides; the token is decoded from the strobe flip-flops, and the valid
       bit follows the strobe.
     - ``holdoff_step`` bench at ss_cold, outside CI (``make crossings``, row ``holdoff_step`` of
       ``crossings/crossings.toml``): the second stop stepped in 11 steps of 2 ps across the first one
       accepted, with strobe latches, bank strobes and the strobes the logic reads equal at every step.
       The run also showed that a rejected stop at the end of the hold-off set the hold-off flag again.
       The flag is now set from the strobe latches, and the bench counts rejected steps that set it
       (``holdoff_restarted``, 0 at ss_cold, ``doc/failures.rst``).
   * - R5
     - major
     - Line and node loads left out of the power budget put the macro at 1.5 to 1.9 mW.
     - Budget from the whole switched capacitance, at most 1.3 pF per lap.
     - ``lsb`` prints the supply current; ``convert.power_uw`` at tt, 1473.7 uW on the extracted
       ring in the
       ``signoff run`` of ``.ci/run`` at b6ff0b4, with 2 % of margin.
   * - R6
     - major
     - A two-inverter tap buffer crosses t and c near 0.2 V and 1.35 V, so every other bin decides
       late and
       a static ramp cannot see it.
     - c is driven through a transmission gate from the node that drives t through an inverter, so both
       cross between 0.4 and 0.6 VDD; the ``dnl`` bench finds each polarity's decision offset by a strobe
       search.
     - ``dnl`` bench at tt on the schematic, a strobe search of every unit behind its tap buffer for a
       rising and a falling node: without mismatch (``signoff sim`` of the bench at tt) the crossings
       alternate by only 0.02 LSB, but fall decisions came 10.5 ps after rise decisions (DNL 0.17 LSB),
       because the lines' common mode ahead of the crossing is 0.72 V at a rising tap and 1.12 V at a
       falling one. With the redesigned unit the 30 mismatch samples give 0.26 to 0.54 LSB on the
       schematic
       ring (``signoff sim --samples 30``) and 0.28 to 0.53 on the extracted ring (the ``signoff run`` of
       ``.ci/run`` at b6ff0b4, one sample over 0.5), so the row is still missed and pending. The search
       at ss_cold is not run.
   * - R7
     - major
     - At the slow corners one count exceeds the 100 ps agreement limit, so a model whose bin edges
       drift a
       fraction of a code from the transistors' rounds apart.
     - The model is characterised on the extracted ring under the convert bench's options, to 1 fs,
       and its
       edge time at 100 ns must track the transistors' within 2 ps.
     - ``convert`` at every corner runs the model, characterised at its corner, on its own stops. In the
       ``.ci/run`` at c420c6f the model less transistor results were -19 to +74 ps (one code at tt and
       at ff_cold), within the row, but its tap 0 edge drifted -22.5 to +24.0 ps from the transistors'
       over the burst, against the 2 ps budget, through the solver's lap-to-lap scatter. A first
       attempt with three laps flipped one code at ss_hot (108 ps, doc/failures.rst).
   * - R8
     - critical
     - A drawn ring listed only in the models configuration gets no DRC, LVS or extraction, so the layout
       fault has nothing to fail.
     - ``signoff/ring.toml`` of kind analog holds ``tdc_ring`` to DRC, LVS and extraction.
     - ``signoff run signoff/ring.toml`` in CI: Magic DRC, the KLayout deck, netgen LVS and extraction of
       the drawn ring, with the row ``ring_lsb`` on the extracted ring alone, and the layout fault
       ``tests/faults/ring_lap_via.patch`` (a missing via2 on the lapb pick-off), caught by LVS.
   * - R9
     - critical
     - A ring left running until clock edges and a DC measured during the divide make a convert run take
       22 to 60 CPU minutes at ff_cold.
     - The calibration strobe and bank 3's strobe clear the start latch; the next DC follows done; the run
       ends at done; every transient has an explicit maximum step and saves only measured nets.
     - ``convert`` at every corner in CI; its CPU time per corner is in the README's run table. In the
       ``.ci/run`` at b6ff0b4 it took 998 s at tt and 1258 s (21 CPU minutes) at ff_cold on the extracted
       ring, within the later 25-minute budget of R13 and over the 15-minute budget of this row.
   * - R10
     - major
     - Two ripple runs in series and an untallied CI reach several hundred core-minutes.
     - One ripple run of two bursts at tt; faults aimed at short benches; CI at most 40 minutes on
       8 cores.
     - CI wall time and the time of each run, in the README's run table: 2155 s wall and 158 CPU minutes
       in the ``.ci/run`` at b6ff0b4, with convert at four corners and ripple in it.
   * - R11
     - minor
     - The odd ring ticks the lap copies 30 and 32 codes apart; windows taken as 31 read a copy
       mid-ripple.
     - The lap-copy windows come from the actual tick codes with margin on both sides.
     - Logic bench ``tests/logic`` (Icarus, around the model): each window boundary code and its
       neighbours.
   * - R12
     - minor
     - A TSPC or C2MOS node left floating for a microsecond leaks away at ff and 125 C.
     - Weak keepers in ``tdc_tspc`` and static C2MOS flip-flops in ``tdc_steer``.
     - ``hold`` bench at ff_hot_low and ff_hot_high (ff, 125 C, 1.62 V and 1.98 V), outside CI
       (``make crossings``, row ``hold``): strobes set and the ring stopped, and a second counter
       holding a count of 13 with its lap clocks stopped; none of 143 nodes changed state over 2 us.

Review of the first landing
---------------------------

The first landing was read again block by block, with its lsb and convert runs repeated where they decide
the plan, and a second reading of the plan's cases came in as a list of its own. The rows below keep the
cases that held.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R13
     - critical
     - The first whole convert run at tt took 75 CPU minutes and 5.1 GB, so four corners cannot run in CI.
     - KLU, the burst within two reference periods of ready, the run ending at done, a 20 ns maximum step
       where only clk_ref moves, and no idle transistors: the units lost their SR latches and the lap bits
       are static latches (``tdc_lapbit``), about 1,600 of the core's 6,000 transistors.
     - ``convert`` at every corner in CI, each log ending with ngspice's rusage; the README's run table.
       In the ``.ci/run`` at b6ff0b4 the slowest corner, ff_cold, took 1258 s and 3903 MB on the extracted
       ring, with the convergence tolerances of ``signoff/tdc.toml`` (``doc/failures.rst``).
   * - R14
     - major
     - In that run done never rose before 5 us, so no interval came back.
     - Done had risen, but the bench ended its transient on done while the co-simulation wrapper printed
       its report only at the next clk_ref edge; the wrapper now prints in the time step where done rises,
       and the logic prints every state change (doc/failures.rst).
     - ``convert`` returns four results (README results table).
   * - R15
     - major
     - With the 1 MHz clock a burst of four stops ends before the next clk_ref edge, so ready stays high
       and a second start sets the start latch again with the token full, losing all its hits silently.
     - A static busy latch in ``tdc_steer``, set by the accepted start and cleared only by the logic's
       clear, disables the start gate, feeds the synchroniser and forces the ready pin low.
     - Logic bench ``tests/logic`` (Icarus, around the model): case ``r15_second_start``.
       ``restart`` bench at tt on transistors,
       outside CI (``make crossings``, row ``restart_blocked``): ``core_bank0`` with the logic interface
       driven by sources through the engine's inverter pairs, a second start after a burst ended by its
       fourth strobe passes no gate, sets no start latch and leaves the ring stopped.
   * - R16
     - major
     - The start must arm the steering before a stop can be accepted, so a stop 0.3 ns after the start is
       ignored and the next echo becomes hit 0.
     - A stop delay of ten ring stages ahead of the strobe latches, counted in N_OFFSET (twelve since
       R22's second fix, with the acceptance latches clocked at the fifth).
     - ``early`` bench, row ``early_stop``: a stop 0.2 ns after the start is accepted at every corner.
   * - R17
     - critical
     - A latch closed by its strobe reopens when the strobe falls, so a burst that ends at the
       range timeout
       loses its lap counts at the clear before decode.
     - At the range timeout the logic raises halt, which clears the start latch alone; the strobes
       hold the
       banks until the last bank has been read, and only then comes the clear.
     - Logic bench ``tests/logic`` (Icarus, around the model): case ``r17_timeout``; ``merge``
       checks that bank 0 holds its capture
       while the ring runs on. ``timeout`` bench at tt, the whole macro with the logic co-simulated,
       outside CI (``make crossings``, row ``timeout_burst``): stops at 10 and 38 ns return valid with
       errors of +45 and +21 ps, banks 2 and 3 stay empty and status bit 2 is set.
   * - R18
     - major
     - With the stop delay a stop just before the start reaches an armed steering and fills bank 0 with
       DB below zero, pushing a real stop out.
     - Such a hit decodes below zero and is returned invalid with status bit 4, stop before start.
     - ``early`` bench, row ``stop_before_start`` (a stop 0.5 ns ahead of the start); Icarus case
       ``r18_stop_before_start``.
   * - R19
     - minor
     - A logic that waits for busy low before its first clear never arms.
     - The clear is held in reset, asserted before every calibration and after every decode, and the
       logic arms only after its synchronised busy reads low.
     - Logic bench ``tests/logic`` (Icarus, around the model): cases ``r19_clear_in_reset``,
       ``r19_busy_held`` and
       ``r19_ready_after_clear``.
   * - R20
     - minor
     - A model without supply dependence cannot choose the worst ripple phase.
     - The ripple bench puts the start at the phase where cos(phi) - cos(2 pi f t + phi) is largest
       over the
       four stops (22 degrees of the supply sine, the same size as at 202).
     - ``ripple`` at tt on transistors (+74, +370, +148, -111 ps) and the model bench's ripple case with
       the characterised slopes (+74, +370, +148, -37 ps at tt), both in the ``.ci/run`` at c420c6f.
   * - R21
     - minor
     - The t lines alternate 67.4 and 81.3 ps a stage at tt, a systematic 0.09 LSB against the 5 %
       rise-fall budget.
     - The ``dnl`` bench finds whether the units' decisions alternate too. They did, by 0.13 to
       0.18 LSB in
       three mismatch samples (``signoff sim --samples 3``), through the common mode of the lines at the
       unit's input rather than the crossings. Resizing the tap buffer does not match the c edges to the t
       edges, so the unit was changed instead (low-Vt pairs, wider bleeds), and the bins now alternate by
       0.04 to 0.11 LSB over 30 samples on the schematic ring and 0.04 to 0.13 on the extracted ring.
     - ``dnl`` at tt with 30 samples; the row is missed and pending (doc/failures.rst, DNL attempts).

Review of the landed macro
--------------------------

The landed macro was run again from a clean clone, tried on whole-macro cases outside its benches and
read block by block. R22 and R27 were run on transistors, the others come from reading. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R22
     - critical
     - At the range timeout, halt cleared the start latch and the fall of run both stopped the ring and
       cleared the lap counters, while a stop accepted just before closed its lap latches about ten gates
       after its strobe-latch clock. Such a stop came back as a short interval with valid high, a phantom
       object.
     - Halt takes ready low at the strobe latches first. Halt, the fourth strobe and the calibration
       strobe clear the start latch only through a lag of nine stages, and the lap counters are held
       clear while busy is low, never by the ring enable, so a stopped ring keeps a frozen count. In a
       second fix, an acceptance latch per bank, clocked five stages into a stop delay of twelve, decides
       against ready and carries the token and the hold-off flag, and the strobe latch samples it seven
       stages later, so a stop that meets the halt gets its strobe at the usual time or not at all. The
       lag has thirteen stages.
     - ``halt`` bench, row ``halt_capture`` at every corner: a stop stepped across the halt edge in 5 ps
       steps, each capture against a free-running run. Before the first fix every accepted capture read
       about 100 codes short. After it none read short by more than one code, but the last accepted stop
       read 2 codes late at tt and 3 at ss_cold. After the second fix every accepted capture equals its
       free-running one within a code at every corner (``signoff sim`` at each corner and the CI run at
       69bc7d9, extracted ring; doc/failures.rst, Late reads at the halt edge). Row ``halt_stop_margin``:
       last leaf clock of bank 0 to the ring stop for the last stop accepted at the halt. ``ring_stop``
       bench, row ``ring_stop_margin`` at every corner: the same at bank 3's strobe and the calibration
       strobe. ``accept_latch`` bench, row ``accept_lateness``: the strobe's lateness for a stop 0.01 ps
       ahead of the last one accepted, missed at ss_hot (1.34 codes in the CI run at 69bc7d9, steering
       schematic) and pending.
   * - R23
     - major
     - The ripple row judged only the valid hits, so a burst that lost a hit under ripple still passed.
     - A row of the design's own on the hit count.
     - Row ``ripple_hits``: ripple.hits equal to 4 at tt.
   * - R24
     - minor
     - The early bench took the rise of the leaf clock as the instant of capture, but the units decide
       tens of ps later, so the path offset and N_OFFSET could be off by about 0.6 code. The stop delay's
       stages kept the ring inverter's old sizes and ran 18 % slow at ss_cold.
     - The stop-delay stages carry the ring inverter's sizes and a ring node's load, and the path offset
       is taken from bank 0's decoded capture over four stops a quarter code apart. N_OFFSET is 13
       since R22's second fix lengthened the stop delay by two stages (it was 11).
     - ``early`` bench at every corner, row ``path_offset``. Before the change the decoded offset read
       0.6 to 0.8 code more than the leaf-clock method.
   * - R25
     - major
     - The same commit's CI took 36 minutes on one host and 68 on another, against a 120-minute limit.
     - The longest runs start first as far as the rows' order allows, the convert and model benches share
       one characterisation a corner, which runs its two decks side by side, and the edges and merge
       benches end their runs once decided.
     - CI's printed wall and CPU totals (README run table). Missed: 3132 s and 255.2 CPU minutes at
       9d3e569, and 4340 s and 350.6 CPU minutes at 69bc7d9, after the halt bench went to every corner
       and the convert decks lost device bypass.
   * - R26
     - major
     - DNL and power traded against each other with no margin, with the tap lines still estimated.
     - The tap lines are drawn 45 um down across the banks' places in the ring's layout, and the
       estimated line loads are gone. The tap buffers and lap drivers take their own supply pin,
       vdd_tap, so the lsb bench reads the current of each part from its own source.
     - ``lsb`` at every corner (current of the ring stages, the tap buffers with their lines, the
       counters, the steering with the receivers and the bank loads), ``power`` and ``dnl`` with the
       lines drawn (README results table).
   * - R27
     - major
     - A stop inside the pre-start window was captured in bank 0 as invalid, but it also started a
       hold-off, so a real echo in the next 92 to 124 codes was merged into it and lost.
     - The strobe latches are armed through three stop-delay stages after the start latch, so the
       acceptance threshold lies between 0.5 ns before and 0.2 ns after the start. Only the first arming
       is delayed. Since R22's second fix the acceptance latches decide, clocked five stages into the
       stop delay, and arm as the start latch sets, which keeps the threshold in that window.
     - ``early`` bench at every corner: rows ``prestart_ignored`` (a stop 0.5 ns ahead of the start
       followed by one 3 ns after it), ``acceptance_threshold`` and ``early_stop``. Before the change the
       stop 0.5 ns ahead was captured at tt, ss_hot and ss_cold. After R22's second fix the threshold is
       +0.003 ns at tt and ff_cold and +0.047 ns at ss_hot and ss_cold (``signoff sim`` of ``early`` at
       each corner, extracted ring).
