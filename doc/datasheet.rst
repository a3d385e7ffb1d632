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
     - armed for a start
   * - dc[15:0]
     - out
     - reference count used by the last division
   * - status[3:0]
     - out
     - start while busy, a hit out of range, fewer than four hits, divide guard

Operation
---------

The release of ``rst_n`` runs the wake calibration. The logic routes ``clk_ref`` into both path gates,
passes one rising edge to the start path and the next to the stop path, and bank 0 captures DC. The
calibration strobe clears the start latch, so the ring stops at once. The logic then clears the
banks and raises ``ready`` on a cycle where the synchronised start pin is low.

A start edge sets the start latch, which enables the ring and the steering. Each stop that arrives
while the steering is armed strobes the bank that holds the token, and the token moves to the next
bank. Further stops are ignored for four half-lap ticks (92 to 124 codes), so a stop 2 ns behind
another is merged. The fourth strobe clears the start latch; otherwise the burst ends at the range
timeout, one to two reference periods after the start. Every gate fires only on a rising edge that
follows a low seen while armed, so a pin that is already high when its gate opens gives no edge.

The logic decodes each bank from the defect position and polarity of the phase snapshot and the lap
copy that had settled, subtracts the designed path offset N_OFFSET from DB and DC alike, tests the
range on the counts, and divides in four 20-bit lanes in 20 clock cycles. ``done`` then rises and the
next DC is measured.

Figures
-------

The measured figures, each with the bench and corner that made it, are in the README's results table.
The plot below shows the LSB and the worst rearm time at each corner, from the schematic, in the
``signoff run`` of ``.ci/run``. It is drawn by ``scripts/plot_results.py`` (``make plot``) from that run's
``build/signoff/tdc/spec/values.csv``.

.. image:: corners.png
