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
The fourth strobe clears the start latch. Otherwise the burst ends at the range timeout, the
``clk_ref`` edge at which the logic's synchronised busy first reads high, one to two reference periods
after the start, where the logic raises halt, which stops the ring. The strobes hold their banks until
the logic has read them. Every gate fires only on a rising edge that follows a low seen while armed,
so a pin that is already high when its gate opens gives no edge.

The logic decodes each bank from the defect position and polarity of the phase snapshot and the lap
copy that had settled, and subtracts the designed path offset N_OFFSET = 11 codes from DB and DC alike.
After the last bank has been read it asserts the clear, which releases the banks and busy. A hit is
valid only when 0 <= DB < DC. The four 20-bit divider lanes then run in 20 clock cycles, ``done``
rises and the next DC is measured.

A stop that leads the start by less than the stop delay less the start-to-armed time reaches an armed
steering and is captured. It decodes below zero and is returned invalid with status bit 4. On the
schematic (the ``early`` bench in the ``signoff run`` of ``.ci/run``) a stop 0.5 ns ahead of the start
is ignored at tt and ff_cold and captured at code 6 at ss_hot and code 7 at ss_cold, both below
N_OFFSET, so such a stop never returns a valid result.

Figures
-------

The measured figures, each with the bench and corner that made it, are in the README's results table.
The plot below shows the LSB, the worst rearm time and the largest of the four interval errors at each
corner, from the schematic, in the ``signoff run`` of ``.ci/run``. It is drawn by
``scripts/plot_results.py`` (``make plot``) from that run's ``build/signoff/tdc/spec/values.csv``.

.. image:: corners.png
