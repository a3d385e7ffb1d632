Datasheet
=========

The macro converts the delay from a start edge to up to four stop edges into four intervals in
picoseconds. A 31-stage ring runs from the start edge, each accepted stop freezes the ring phase and
both lap counts in the next capture bank, and the control logic divides each fine count DB by the
count DC of one reference period: T = DB x T_ref / DC. You get the interval in ps on ``result0`` to
``result3`` with ``valid`` set, after ``done`` rises.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared with digital logic
   * - start
     - in
     - a rising edge starts a conversion while ``ready`` is high
   * - stop
     - in
     - rising edges; the first four accepted are converted
   * - clk_ref
     - in
     - reference clock, 1 MHz in the product (T_ref = 1000 ns), 10 MHz in the benches (100 ns)
   * - rst_n
     - in
     - asynchronous reset, active low; its release starts the wake calibration
   * - result0 to result3 [19:0]
     - out
     - intervals in ps
   * - valid[3:0]
     - out
     - the hit was captured and lies in range (0 <= DB < DC)
   * - done
     - out
     - results updated; held until the next burst starts
   * - ready
     - out
     - armed for a start; low at once while a burst is under way (busy)
   * - dc[15:0]
     - out
     - reference count used by the last division
   * - status[4:0]
     - out
     - bit 0 a start while busy or not ready, bit 1 a hit at or past the range (DB >= DC), bit 2 fewer
       than four hits, bit 3 divide guard, bit 4 a stop before the start (DB < 0)

Operation
---------

The release of ``rst_n`` runs the wake calibration. The logic routes ``clk_ref`` into both path gates,
passes one rising edge to the start path and the next to the stop path, and bank 0 captures DC. The
calibration strobe clears the start latch, so the ring stops at once. The gate enables change only
while ``clk_ref`` is low, so each gate passes whole clock pulses. The logic then asserts the clear and
raises ``ready`` once its synchronised copies of busy and of the start pin both read low.

A start edge sets the start latch, which enables the ring and the steering, and the busy latch. While
busy is set the start gate passes no edge and the ``ready`` pin is low, and busy, not the start latch,
tells the logic that a burst has begun. Each stop reaches the strobe latches through a stop delay of ten
ring-like stages, so a stop that follows the start by 0.2 ns is still accepted. The strobe latch of the
bank that holds the token decides alone whether a stop is accepted, and the token moves on. Further
stops are ignored for four half-lap ticks (92 to 124 codes), so a stop 2 ns behind another is merged.
Only an accepted stop starts a hold-off, because the hold-off flag is set by the strobe latches.
The fourth strobe clears the start latch. Otherwise the burst ends at the range timeout, the
``clk_ref`` edge at which the logic's synchronised busy first reads high, one to two reference periods
after the start, where the logic raises halt, which stops the ring. The strobes hold their banks until
the logic has read them. Every gate fires only on a rising edge that follows a low seen while armed,
so a pin that is already high when its gate opens gives no edge.

The logic decodes each bank from the defect position and polarity of the phase snapshot and the lap
copy that had settled, and subtracts the designed path offset N_OFFSET = 12 codes from DB and DC alike.
After the last bank has been read it asserts the clear, which releases the banks and busy. A hit is
valid only when 0 <= DB < DC. The four 20-bit divider lanes then run in 20 clock cycles, ``done``
rises and the next DC is measured.

A stop that leads the start by less than the stop delay less the start-to-armed time reaches an armed
steering and is captured. It decodes below zero and is returned invalid with status bit 4. On the
extracted ring (the ``early`` bench in the ``signoff run`` of ``.ci/run``) a stop 0.5 ns ahead of the
start is ignored at ff_cold and captured at code 5 at tt, 7 at ss_hot and 8 at ss_cold, all below
N_OFFSET, so such a stop never returns a valid result.

Ring layout
-----------

The ring cell ``tdc_ring`` is drawn by ``layout/ring.py`` with gdstk. ``make layout`` writes
``build/layout/tdc_ring.gds``, and ``make ring-picture`` also redraws the picture below. Every transistor
width is a named value at the top of the script, taken from ``spice/tdc_ring.spice``, and the rows grow
with the largest device, so a new width is one edit in each of the two files.

The cell is 178.2 um wide and 10.33 um high. It holds two rows that share the vss rail at y = 0, with a
vdd rail 4.59 um above and one 4.59 um below it. Row A, the upper row, holds stages 0 to 15 from left to
right. Row B is turned by 180 degrees and holds stages 16 to 30 from right to left, shifted by one unit
pitch against row A. Each stage sits in an 11 um slot with its tap buffer beside it: the ring inverter
(the NAND2 in stage 0), the input inverter, the t inverter, the lap pick-off inverter and the pass gate
for the c line. The lap drivers sit at the right end of row B, below stage 15. Each row ends in one
shorted NMOS and one shorted PMOS at both ends. The n-well of each row is tied by a continuous n-tap
under its vdd rail and the substrate by the p-tap under the vss rail, and a met2 strap at the right end
joins the two vdd rails.

Every ring wire, the turn from stage 15 to stage 16 and the wrap from stage 30 to stage 0 included, is
10.485 um of met2 between the via stacks of its driver and its load. The script bends the turn and the
wrap to that length and refuses to write a layout whose ring wires differ.

The taps leave the bottom edge on met3 lines 0.4 um wide, which run from the upper vdd rail to the
bottom edge, so every line has the same length. The bank unit pitch is 5.5 um. Unit i spans x = 5.5 i to
5.5 (i + 1) um from the left edge of the cell, with its t line at 1.375 um and its c line at 4.125 um
into the unit. Unit 2j carries stage j (j = 0 to 15) and unit 2j + 1 carries stage 30 - j (j = 0 to 14),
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
     - bottom edge, at x = 174.0 um and x = 172.0 um
   * - en
     - met2
     - left edge, 3.64 um above the vss rail
   * - vdd, vss
     - met1
     - rails across the whole cell

.. image:: ring_layout.png

The extracted ring (``signoff run signoff/ring.toml``, Magic with capacitance only) passes Magic's DRC,
the kit's KLayout deck and netgen's LVS. Its wiring capacitance comes to 441.5 fF. Each ring node
carries about 2.74 fF of wire (2.56 fF on the turn, 3.03 fF on the NAND output), each t line 2.6 fF and
each c line 2.8 fF inside the cell, before the lines to the banks. These node figures add up the
capacitors of that run's extracted netlist, ``build/signoff/ring/netlists/tdc_ring.spice``. On the
extracted ring the LSB at tt is 73.9 ps (``signoff sim signoff/tdc.toml lsb --corner tt``, 689 uA of
supply current for the ring, the lines and the counters) against a budget of 70 to 78 ps. The ring row
of ``signoff/ring.toml``, whose bench (``benches/ring_lsb.sp``) applies the same loads with the supply
on from the start, gives 73.87 ps in the same run as the DRC and LVS results above.

The same lsb command at the other corners gives 109.8 ps and 410 uA at ss_cold and 54.4 ps and 1020 uA
at ff_cold on the extracted ring, which starts with one circulating edge at all three corners.

Figures
-------

The measured figures, each with the bench and corner that made it, are in the README's results table.
The plot below shows the LSB, the worst rearm time and the largest of the four interval errors at each
corner, with the extracted ring, in the ``signoff run`` of ``.ci/run``. It is drawn by
``scripts/plot_results.py`` (``make plot``) from that run's ``build/signoff/tdc/spec/values.csv``.

.. image:: corners.png
