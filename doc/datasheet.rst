AreaRangeTDC datasheet
======================

AreaRangeTDC is a four-hit time-to-digital converter macro on SKY130 for an automotive lidar receiver.
It measures the time from a start edge to each of up to four stop edges and returns every interval in
picoseconds, over a range of one reference period (1000 ns with the 1 MHz reference clock). The macro
shares its 1.62 to 1.98 V supply with noisy digital logic, and it calibrates itself against the
reference clock instead of regulating its supply.

Design
------

A start edge enables a free-running, unregulated ring of 31 single-ended stages, a NAND2 followed by 30
inverters. Every stage drives a tap buffer with two lines that switch together, t through an inverter
and c through a transmission gate, so the phase of the ring can be read to one of 62 codes a lap. One
code (LSB) is the mean stage delay. Two ripple lap counters of TSPC stages, copies A and B, count the
laps. They are clocked half a lap apart, so one copy has always settled when a stop arrives.

Each stop passes a Schmitt-trigger receiver, an edge-armed gate and a stop delay of ring-like stages into
the steering. A one-hot token in the steering strobes capture banks 0 to 3 in turn. A bank holds 31
StrongARM units, each comparing t_k against c_k, and a static latch for every bit of both lap copies,
and it holds its capture for as long as its strobe stays high. After each accepted stop the steering
ignores the stop pin for four half-lap ticks, so a second edge close behind the first is merged.

The control logic ``tdc_ctrl`` (SystemVerilog, clocked by ``clk_ref``) decodes each capture into a
fine count DB in codes. With the same paths it counts one ``clk_ref`` period as the reference count DC,
and it returns each interval as T = DB x T_ref / DC. The stage delay cancels in the ratio, so process,
supply and temperature cancel to first order.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with digital logic
   * - start
     - in
     - a rising edge starts a burst while ``ready`` is high
   * - stop
     - in
     - rising edges, of which the first four accepted are converted
   * - clk_ref
     - in
     - reference clock, whose period is T_ref
   * - rst_n
     - in
     - asynchronous reset, active low, whose release starts the wake calibration
   * - result0 to result3 [19:0]
     - out
     - intervals in ps, rounded to the nearest ps, zero for a hit that is not valid
   * - valid[3:0]
     - out
     - hit k was captured and lies in range (0 <= DB < DC)
   * - done
     - out
     - the results of the last burst are ready
   * - ready
     - out
     - armed for a start, low as soon as a start is accepted
   * - dc[15:0]
     - out
     - reference count DC of the last calibration
   * - status[4:0]
     - out
     - status bits of the last burst and calibration (see Status bits)

The logic takes its constants as parameters of ``tdc_ctrl``. You must set T_REF_PS to your ``clk_ref``
period and N_OFFSET to 13, because the RTL defaults to 0 for N_OFFSET.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Parameter
     - Value
     - Meaning
   * - T_REF_PS
     - 1000000 (1 MHz), 100000 in the benches (10 MHz)
     - ``clk_ref`` period in ps, below 1048576
   * - N_OFFSET
     - 13
     - designed path offset in codes, subtracted from DB and DC
   * - TICK_A, TICK_B
     - 45, 15
     - codes at which lap copies A and B tick
   * - SETTLE
     - 24
     - codes that a lap copy may take to settle after its tick

Operation
---------

Wake calibration
~~~~~~~~~~~~~~~~

Release ``rst_n`` with ``clk_ref`` running. The logic routes ``clk_ref`` into both path gates, passes one
rising edge to the start path and the next to the stop path, and bank 0 captures DC. The calibration
strobe stops the ring at once. The logic then clears the banks and raises ``ready``, but only while its
synchronised copy of the start pin is low, so a start that is already high gives no edge.

Burst
~~~~~

Drive a rising edge on ``start`` while ``ready`` is high. The start sets the start latch, which enables
the ring and the steering, and the busy latch, which forces ``ready`` low and closes the start gate until
the logic clears it after the decode. A start while ``ready`` is low is ignored and sets status bit 0.

Each rising edge on ``stop`` that follows the start is accepted by the bank that holds the token, and
the token moves on. Stops during the hold-off after an accepted stop are ignored. Every gate fires only
on a rising edge that follows a low seen while it was armed, so a stop pin that is still high when the
hold-off ends gives no edge.

The burst ends at the fourth accepted stop, whose strobe stops the ring. A fifth stop is ignored.
Otherwise the burst ends at the range timeout, where the logic raises halt. Halt first closes acceptance
and stops the ring only after the bank of a stop accepted at the last instant has closed, about 2.1 ns
after the halt pin at tt (a ``signoff sim`` of the ``halt`` bench, extracted ring). A stop is accepted or rejected by an acceptance latch, clocked
five stages into the stop delay; the bank's strobe latch samples that decision at the end of the stop
delay and raises the strobe. A stop that meets the halt so closely that its acceptance latch is still
undecided seven stages later can reach its bank late: at ss_hot a stop 0.01 ps from that point gives a
strobe 1.34 codes late (``accept_latch`` bench in the CI run at 69bc7d9, steering schematic). Such a stop
lies at the range timeout, one to two ``clk_ref`` periods after the start; where that is past the range,
its hit decodes to DB >= DC and is returned invalid. The fourth strobe stops the ring
through the same lag. The lap counters are cleared only while busy is low, so a stopped ring keeps a
frozen count, and a bank that captures it decodes to at least the time of the halt, which is past the
range and returned invalid. The banks that did capture keep their counts.

Decode and results
~~~~~~~~~~~~~~~~~~

The logic decodes each bank while its strobe still holds it. The phase snapshot gives 0 to 61, the
phase selects the lap copy that had settled, and DB = 62 x lap + phase - N_OFFSET. A hit is valid only
when 0 <= DB < DC, so no result wraps. The four divider lanes then run in parallel for 20 ``clk_ref``
cycles against the DC from before the burst, and ``done`` rises. Read ``result0`` to ``result3``,
``valid`` and ``status`` after ``done`` rises and before your next start.

After ``done`` the logic measures DC again, so every burst is divided by a count taken shortly before
it, and ``dc`` changes a few periods after ``done``. Then ``ready`` rises for the next burst.

Status bits
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Bit
     - Set when
     - Cleared
   * - 0
     - a start came while ``ready`` was low
     - at the next accepted start
   * - 1
     - a hit lay at or past the range (DB >= DC)
     - at the next accepted start
   * - 2
     - fewer than four stops were captured
     - at the next accepted start
   * - 3
     - the calibration gave no usable DC (``dc`` reads 0 and no hit is valid)
     - at the next good calibration
   * - 4
     - a stop before the start was captured (DB < 0)
     - at the next accepted start

Stop before the start
~~~~~~~~~~~~~~~~~~~~~

The acceptance latches are armed as the start latch sets and clocked five stages into the stop delay, so
that a stop is accepted only from an acceptance threshold close to the start. A stop that reached its pin
before the threshold is ignored and starts no hold-off, so the next echo is still converted. The
``early`` bench finds the threshold by bisection at every corner (row acceptance_threshold, -0.5 to +0.2
ns). In ``signoff sim`` runs on the extracted ring it lay at +0.003 ns at tt and ff_cold and +0.047 ns at
ss_hot and ss_cold, measured to 44 ps. A stop between the start and the threshold is ignored; a stop
that still gets through ahead of the start decodes below zero, is returned invalid with status bit 4, and
starts a hold-off.

Timing
------

Codes convert to time with the LSB of the corner (see the lsb row under Specification).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - ``clk_ref``
     - 1 MHz in the product (T_ref = 1000 ns), 10 MHz in the transistor benches (T_ref = 100 ns)
   * - Range
     - 0 to T_ref after the start. A later hit is returned invalid with status bit 1.
   * - Resolution
     - one LSB, results in steps of 1 ps
   * - Hold-off after an accepted stop
     - 92 to 124 codes (four half-lap ticks), so a stop 2 ns behind an accepted one is merged
   * - Rearm, accepted stop to the next bank armed
     - at most 24.8 ns
   * - Start to armed
     - a stop 0.2 ns after the start is accepted
   * - Stop-before-start window
     - a stop ahead of the acceptance threshold (0.003 to 0.047 ns after the start) is ignored; a stop
       captured ahead of the start is returned invalid with status bit 4
   * - Range timeout (halt)
     - second rising ``clk_ref`` edge after the start, 1 to 2 periods
   * - ``done`` after the start
     - 30 to 31 ``clk_ref`` periods, at the 31st rising edge
   * - Results held
     - from ``done`` until the decode of the next burst. ``done`` and ``valid`` fall at the third
       rising edge after the next accepted start.
   * - ``ready`` after ``done``
     - about 10 ``clk_ref`` periods, for the calibration
   * - ``ready`` after the release of ``rst_n``
     - about 12 ``clk_ref`` periods

The clock counts come from the sequence of ``tdc_ctrl``. The rearm time, start-to-armed time and window
are held by rows of the specification at every corner, and their figures are in the table below.

Specification
-------------

Each row below is checked by ``signoff run signoff/tdc.toml``. The rows of the specification are locked
in ``signoff/tdc.limits.toml``, and the design's own rows, marked own, are in ``signoff/tdc.toml``. The
corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V,
-40 C). Every figure is from the CI run on a fresh clone of commit 69bc7d9 (``.ci/run``), as given in
the README's results table. Its source is the extracted ring (Magic, capacitance only) with its tap lines
drawn, the other blocks from their schematics, and the logic co-simulated in the whole-macro benches. A
range gives the least and greatest figure over the corners.

The dnl row is missed. Its worst sample gives 0.670 LSB, and 2 of the 30 samples are over 0.5 LSB. The
model_agreement row is missed by one code at ss_cold, and the design's own accept_lateness row at
ss_hot. They stand in ``signoff/pending`` with their reasons, and no release is cut while they do. The model rows come
from the model characterised in each bench at its corner, and the model_offset row (own) gives the
model's mean decoded offset after N_OFFSET at tt, -0.62 LSB against -1 to +1.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 12 14 10

   * - Row
     - Limit
     - Figure
     - Corners
     - Source
     - Bench
   * - lsb: mean stage delay of the loaded ring
     - at most 200 ps
     - 54.6 ps (ff_cold) to 110.1 ps (ss_cold), 74.2 ps at tt
     - all four
     - extracted ring
     - lsb
   * - lsb_typical: the same at typical (stretch, gates nothing)
     - at most 80 ps
     - 74.2 ps
     - tt
     - extracted ring
     - lsb
   * - startup: exactly one edge circulates after a supply ramp and from rest
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - lsb
   * - function_typical: results returned for the four stops, whole macro
     - exactly 4
     - 4
     - tt
     - extracted ring
     - convert
   * - function: the same at every corner
     - exactly 4
     - 4
     - all four
     - extracted ring
     - convert
   * - interval_error: error of each interval (10, 38, 66, 95 ns), 100 ns window
     - -600 to +600 ps
     - -162 to +133 ps
     - all four
     - extracted ring
     - convert
   * - merge: a stop 2 ns after an accepted stop strobes no bank and leaves the first capture intact
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - merge
   * - rearm: hold-off from an accepted stop until the next bank is armed
     - at most 24.8 ns
     - 7.7 to 16.2 ns (both placements)
     - all four
     - extracted ring
     - merge
   * - ripple: error of each interval with 30 mV peak-to-peak at 10 MHz on the supply
     - -1000 to +1000 ps
     - +22 to +336 ps
     - tt
     - extracted ring
     - ripple
   * - dnl: largest DNL of the fine code under mismatch, 30 samples
     - at most 0.5 LSB
     - missed, worst 0.670 LSB, 2 of 30 samples over 0.5
     - tt
     - extracted ring
     - dnl
   * - power: supply power over the conversion of the four stops
     - at most 1500 uW
     - 1355.3 uW
     - tt
     - extracted ring
     - convert
   * - inl: largest INL over 0 to 1000 ns, 1000 ns window
     - at most 2 LSB
     - 0.253 LSB (ff_cold) to 0.748 LSB (ss_cold)
     - all four
     - model
     - model
   * - model_agreement: model result less transistor result, each of the four intervals
     - -100 to +100 ps
     - missed, -111 to +41 ps (one code at ss_cold)
     - all four
     - model and extracted ring
     - convert
   * - logic_bench: failed checks of the self-checking bench around the model
     - 0
     - 0 of 114
     - tt (no process corner)
     - model
     - logic
   * - logic_reset: outputs still unknown after reset, in Icarus
     - 0
     - 0
     - tt (no process corner)
     - RTL
     - logic
   * - setup_slack: worst setup slack of the routed logic
     - at least 0 ns
     - 6.476 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow
   * - hold_slack: worst hold slack of the routed logic
     - at least 0 ns
     - 0.149 ns
     - slow and fast Liberty, 5 % derate
     - routed logic
     - flow
   * - route_violations: detailed-routing violations of the logic
     - 0
     - 0
     - tt (no process corner)
     - routed logic
     - flow
   * - edge_arming (own): a start held high across the arming, a stop high around the start and a 15 ns wide
       stop give no false edge
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - edges
   * - early_stop (own): a stop 0.2 ns after the start is accepted
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - early
   * - stop_before_start (own): a stop 0.5 ns ahead of the start is ignored or decodes below zero
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - early
   * - path_offset (own): stop path less start path, after N_OFFSET
     - -1 to +1 LSB
     - -0.72 to -0.16 LSB
     - all four
     - extracted ring
     - early
   * - prestart_ignored (own): a stop 0.5 ns ahead of the start sets no strobe latch and starts no hold-off,
       and a stop 3 ns after the start is converted within 2 LSB
     - 1 (yes)
     - 1
     - all four
     - extracted ring
     - early
   * - acceptance_threshold (own): stop less start at which a stop is just accepted, to 44 ps
     - -0.5 to +0.2 ns
     - +0.003 to +0.047 ns
     - all four
     - extracted ring
     - early
   * - ripple_hits (own): valid hits of the burst under supply ripple
     - exactly 4
     - 4
     - tt
     - extracted ring
     - ripple
   * - rearm_slow (own): the rearm row at the corner with the longest laps
     - at most 24.8 ns
     - 16.2 ns
     - ss_cold
     - extracted ring
     - merge
   * - halt_capture (own): a stop stepped in 5 ps across the halt edge is rejected, or decodes within one
       code of its free-running capture or at or after the ring stop
     - 1 (every step)
     - 1
     - all four
     - extracted ring
     - halt
   * - halt_stop_margin (own): last leaf clock of bank 0 to the ring stop, last stop accepted at the halt
     - at least 150 ps
     - 425 ps (ff_cold) to 1043 ps (ss_cold)
     - all four
     - extracted ring
     - halt
   * - ring_stop_margin (own): the same at bank 3's strobe and at the calibration strobe
     - at least 150 ps
     - 1156 ps (ff_cold) to 2597 ps (ss_cold)
     - all four
     - extracted ring
     - ring_stop
   * - accept_lateness (own): strobe lateness of a stop 0.01 ps from the last one accepted at the halt
     - at most 1 code
     - missed, 0.09 (ff_cold) to 1.34 codes (ss_hot)
     - all four
     - steering schematic
     - accept_latch
   * - model_offset (own): the model's mean decoded offset after N_OFFSET over 0 to 1000 ns
     - -1 to +1 LSB
     - -0.62 LSB
     - tt
     - model
     - model

Ring layout
-----------

The ring cell ``tdc_ring`` is drawn by ``layout/ring.py`` with gdstk. ``make layout`` writes
``build/layout/tdc_ring.gds``, and ``make ring-picture`` also redraws the picture below. Every transistor
width is a named value at the top of the script, taken from ``spice/tdc_ring.spice``, and the rows grow
with the largest device, so a new width is one edit in each of the two files.

The cell is 178.2 um wide and 55.93 um high, of which the two rows take the top 10.93 um and the tap
lines the rest. The rows share the vss rail at y = 0, with a vdd rail 4.89 um above and one 4.89 um
below it, and a vdd_tap rail on met1 0.6 um inside each vdd rail. Row A, the upper row, holds stages 0 to 15 from left to
right. Row B is turned by 180 degrees and holds stages 16 to 30 from right to left, shifted by one unit
pitch against row A. Each stage sits in an 11 um slot with its tap buffer beside it: the ring inverter
(the NAND2 in stage 0), the input inverter, the t inverter, the lap pick-off inverter and the pass gate
for the c line. The lap drivers sit at the right end of row B, below stage 15. Each row ends in one
shorted NMOS and one shorted PMOS at both ends. The n-well of each row is tied by a continuous n-tap
under its vdd rail and the substrate by the p-tap under the vss rail. The ring stages and the dummies
source from vdd. The PMOS of the tap buffers and the lap drivers source from vdd_tap, with their bodies
in the n-well on vdd, so the current of the tap buffers and their lines can be read on its own pin. Two
met2 straps at the right end join the two vdd rails and the two vdd_tap rails. In the macro both pins
are tied to the same supply.

Every ring wire, the turn from stage 15 to stage 16 and the wrap from stage 30 to stage 0 included, is
10.485 um of met2 between the via stacks of its driver and its load. The script bends the turn and the
wrap to that length and refuses to write a layout whose ring wires differ.

The tap lines are part of the cell. Each is a met3 line 0.4 um wide that runs from the upper vdd rail
across both rows and then 45 um below them, across the places of the four banks, so every line has the
same length of 55.58 um. Its port is labelled at the far end, where the last bank connects. The bank
unit pitch is 5.5 um. Unit i spans x = 5.5 i to 5.5 (i + 1) um from the left edge of the cell, with its
t line at 1.375 um and its c line at 4.125 um into the unit. Unit 2j carries stage j (j = 0 to 15) and unit 2j + 1 carries stage 30 - j (j = 0 to 14),
so from the left the units carry stages 0, 30, 1, 29, 2, 28 and so on up to 14, 16, 15. The bank must
place its units in the same order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - t0 to t30, c0 to c30
     - met3
     - bottom edge, one unit each as above
   * - lapa, lapb
     - met3
     - lower edge of row B, 5.49 um below the vss rail, at x = 174.0 um and x = 172.0 um
   * - en
     - met2
     - left edge, 3.64 um above the vss rail
   * - vdd, vdd_tap, vss
     - met1
     - rails across the whole cell

.. image:: ring_layout.png

The extracted ring (``signoff run signoff/ring.toml``, Magic with capacitance only) passes Magic's DRC,
the kit's KLayout deck and netgen's LVS, and the planted fault of that configuration (the lapb driver's
missing via2) fails LVS. Its wiring capacitance comes to 686.8 fF. Each ring node carries 2.56 to
3.06 fF of wire, with a mean of 2.74 fF. Each t line carries 6.55 to 6.81 fF and each c line 6.75 to
6.89 fF over its whole length, of which 1.8 fF couples a t line to its own c line, which switches the
other way, and about 1.5 fF to the neighbouring line of another tap. These node figures add up the
capacitors of that run's extracted netlist, ``build/signoff/ring/netlists/tdc_ring.spice``. The
benches load the lines with the banks alone, since the lines' wire is in the extraction.

The lsb bench (``signoff sim signoff/tdc.toml lsb --corner C``) runs the extracted ring with four bank
loads, both lap counters, the receivers, the path gates, the steering and the ring enable, and it reads
the supply current of each part from its own source over the same four laps as the LSB. Every figure
below comes from one such run at each corner. The ring starts with one circulating edge at every
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LSB (ps)
     - 74.18
     - 107.85
     - 110.11
     - 54.63
   * - ring stages, vdd of tdc_ring (uA)
     - 123.8
     - 77.7
     - 71.6
     - 184.5
   * - tap buffers with their lines and the lap drivers, vdd_tap (uA)
     - 452.5
     - 285.5
     - 272.1
     - 667.0
   * - lap counters (uA)
     - 55.5
     - 36.0
     - 32.5
     - 81.5
   * - receivers, gates, steering and ring enable (uA)
     - 27.2
     - 17.8
     - 15.6
     - 40.3
   * - four bank loads at rest (uA)
     - -0.3
     - 0.0
     - -0.1
     - -0.8
   * - total from the feed (uA)
     - 658.7
     - 417.0
     - 391.6
     - 972.6

The bank loads draw no supply current of their own while their strobes are low, and their figure stays
within 1 uA of zero. The charge that their unit inputs take from the lines is drawn through the tap
buffers. The ring row of ``signoff/ring.toml``, whose bench (``benches/ring_lsb.sp``) applies the loads of
the older lsb bench (a start through an inverter pair, the counters cleared by the start) with the
supply on from the start, gives 73.99 ps at tt (``signoff sim signoff/ring.toml ring --corner tt``).

Plots
-----

``make plot`` draws the plots with ``scripts/plot_datasheet.py`` from the ``spec/values.csv`` that a
sign-off run leaves in ``build/signoff/tdc``, and titles each plot with the run and the source that it
was drawn from. It draws nothing and fails when a row, a corner or a file that it needs is missing or
cannot be read.

.. figure:: lsb_power.png

   The LSB at each corner against its 200 ps limit and the 80 ps stretch at tt, and the supply power at
   tt against its limit, from the CI run at 69bc7d9 on the extracted ring with the other blocks from
   their schematics.

.. figure:: interval_errors.png

   The four interval errors at each corner against the limit of 600 ps either way, from the same run
   (the convert bench's logs, which keep the two equal errors at ss_hot that ``values.csv`` holds once).

.. figure:: inl.png

   The model's INL over 0 to 1000 ns with a 1000 ns window at each corner against 2 LSB, from the
   ``model/<corner>/inl.csv`` of the same run. The model is characterised at each corner from the
   extracted ring and the schematics of the other blocks.

.. figure:: dnl.png

   The worst DNL of each of the 30 mismatch samples at tt against 0.5 LSB, from the same run on the
   extracted ring. Samples 7 and 17 are over the limit.
