Design failures
===============

Each note gives what failed, its cause and the fix or the state it is left in.

One bridge for every logic input
--------------------------------

The first convert run stopped in ngspice 45 at circuit set-up with ``realloc: can't allocate
-2147483648 bytes``. A deck without d_cosim still failed, and one without the single adc_bridge that
carried all 220 logic inputs did not, so the bridge of 220 nets was the cause. The benches now give
every net its own adc_bridge (``scripts/gen_benches.py``).

Memory of the kit's device models
---------------------------------

The kit's ``sky130_fd_pr__nfet_01v8`` and ``pfet_01v8`` are subcircuits of about 5,400 lines with 48
model bins each, and ngspice expands a full copy for every instance. Plain ngspice decks of 250, 1,000
and 3,000 inverters at tt (scratch decks, not kept in the project) took 5 s, 77 s and more than 8
minutes to parse, at about 1 MB for each transistor. With
``set skywaterpdk`` (in ``[spice] init`` of ``signoff/tdc.toml``) the 1,000-inverter deck parsed in 26 s
instead of 77 s, with the same memory. The whole core of about 6,000 transistors held 5.1 GB in the
``make convert`` run at tt, so at most four whole-macro runs can share a 24 GB machine (``SIGNOFF_JOBS``
in the Makefile).

Banks as loads in the lsb bench
-------------------------------

The lsb bench with four real banks (about 5,400 transistors) took 545 CPU s and 4.5 GB in a first
trial. The ring only needs the banks as a load while they are not strobed, so the bench now loads
every line with ``tdc_bank_load``, which holds each unit's input pair, bleeds and tail as the bank has them
with the strobe low. The merge, early and edges benches keep bank 0 on transistors and load the ring with
three bank loads around ``tdc_engine`` (``benches/core_bank0.spice``), for the same reason.

Merge bench measures
--------------------

The first merge run printed no ``merged`` figure, because ``<`` and ``>`` in an ngspice control line
redirect input and output. The comparisons now use ``lt`` and ``gt``. With the planted hold-off fault
the hold-off outlasted the 50 ns transient at the slow corners, so the rearm measure found nothing and
the fault was not a clean catch. The transient now runs to 60 ns, and the fault gives a rearm of 25.5 ns
at ss_cold (signoff sim of a patched copy, schematic).

Whole-macro runs are long
-------------------------

The first convert run held 5.1 GB and reached the end of the wake calibration (DC printed, about 1.3 us of
simulated time) after about 30 CPU minutes at tt, most of it with the ring running: the transient steps
stay at a few picoseconds while any of the 31 stages switches. It was kept out of CI until the run time
below was reached.

Convert at tt ends without done
-------------------------------

The first whole ``make convert`` run at tt calibrated (DC = 1343 codes) and the ring ran through the
burst (1209 uW from the start to the fourth stop), but the post script failed with "1 bursts were driven
but the logic reported 0". The same failure came back after the redesign, and that run's state trace
(the co-simulated logic now prints every state change) showed the cause: done did rise, at 4450 ns, and
the bench stopped its transient right there (``stop when v(done_a)``), while the co-simulation wrapper
printed its report only at the next clk_ref edge, 100 ns later, so the report was never printed. The
wrapper now prints the report in the time step where done rises.

Run time of the whole macro
---------------------------

With the SR latches of the units and the StrongARM lap units gone (about 1,600 transistors), KLU, a 5 ns
maximum step and the run ending at done, a ``signoff sim`` of convert at tt, before device bypass,
took 1453 CPU s and 4.04 GB for 13,457 accepted time points (0.107 s each). About 9 CPU minutes of that is each 100 ns of ring running, so the
wake calibration and the burst together cost about 18 minutes. In copies of the lsb bench at tt with the
default reltol (scratch runs, not kept), device bypass (``option bypass=1``) cut the run by 12 % with the
LSB unchanged to 0.01 %, so the convert and ripple benches use it. A truncation-error tolerance of 14
instead of 7 moved the LSB by 10 % and broke the start-up check, and Gear integration was 13 % slower,
so neither is used.

Looser truncation error in the co-simulated benches
---------------------------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit when it holds an XSPICE A device, so the convert
and ripple benches integrate the ring more tightly than the lsb bench does. Restoring 7 with
``set xtrtol=7`` (``signoff sim`` of convert in scratch copies of the deck, not kept) halved the time
points at tt (6,798 against 13,407) but moved DC from 1344 to 1314 codes at tt and from 1817 to 1786 at
ff_cold, and the interval errors grew with the interval: +46, +204, +286 and +358 ps at tt, +22, -38,
-155 and -319 ps at ff_cold, against +45, +21, -3, +15 and +17, +30, -12, -8 with trtol 1. The ring's
time steps then depend on what else switches, so calibration and burst see different numerical delays
and the ratio no longer cancels them. trtol stays at 1.

Extracted ring slower than its budget
-------------------------------------

The first drawn ring gave an LSB of 86.6 ps at tt on its extraction (``signoff sim signoff/ring.toml
ring --corner tt``, and 86.7 ps from the lsb bench of ``signoff/tdc.toml``), against the budget of 70 to
78 ps and 74.3 ps on the schematic. Each ring node carried 3.0 fF of wire instead of the 2 fF estimated,
and much of it was coupling to nets that switch the other way (the c line and the x node of the same
stage, the next t line and the neighbouring ring nodes), which loads a stage about twice its value. The
met2 ring track ran straight over the met1 x bus, and the pass gate's met2 jog ran 0.5 um beside it. The
ring track was moved 0.5 um below the gate row, clear of the x bus, and the jogs 0.4 um further up,
which brought a ring node down to 2.74 fF. The ring inverters of every stage (the NAND2 of stage 0 and
stages 1 and 30 in proportion) were widened by 20 % in ``layout/ring.py`` and in
``spice/tdc_ring.spice`` alike. The extracted ring now gives 73.9 ps at tt, and the supply current of
the lsb bench rose from 558 uA on the schematic ring to 689 uA, so the power row at tt must be judged
again on a convert run of the extracted ring.

Hold-off set again by a rejected stop
-------------------------------------

In the holdoff_step run at ss_cold (``make crossings``) every second stop that reached the steering
less than 471 ps after the hold-off flag fell was rejected, as it must be, but drove the flag back to the
rail. The flag's flip-flop in ``tdc_steer`` takes a constant 1 while the ring runs, so every stop edge
sets it, while the strobe latches accept a stop only once ready has risen through four gates after the
flag's fall. A stop in that window therefore starts a new hold-off of four half-lap ticks, and the macro
ignores edges for up to about 33 ns after the accepted stop at ss_cold, against the specification's
24.8 ns. The strobes, token moves and valid bits still agree, so R4's own check passes.

The fix is to give the flag's flip-flop the data hf or ready, built as a NAND of hfn with a NAND of ready
and runq, so that its path from ready is two gates like the token's and a stop sets the flag only where
it can set a strobe latch. The flag's path must stay the faster of the two, so that no accepted stop goes
without a hold-off, and the holdoff_step bench must show both sides (its ``holdoff_missing`` figure and
the flag's peak for every rejected step). A trial of that change (``signoff sim`` of holdoff_step and
merge at ss_cold on a copy, not kept) merged as before (rearm 15.0 and 16.4 ns), but every rejected step,
down to 2 ps ahead of the first accepted stop (now 512 ps after the flag falls), still drove the flag to
the rail, so the two paths are not matched closely enough. The flag may instead have to be set from the
strobe latches' own outputs.

That is the fix now in ``tdc_steer``. The flag is the OR of two set-only flip-flops with their data tied
high. One is clocked by "odd" (one or three strobe latches set) and the other by "even" (two or four), so
every acceptance raises exactly one of the two clocks, and both are cleared at the end of the fourth tick.
A stop that sets no strobe latch cannot start a hold-off, wherever it falls against ready. In
``signoff sim crossings/crossings.toml holdoff_step --corner ss_cold`` on the extracted ring, the five
rejected steps left the flag below 10 mV (``holdoff_restarted = 0``, a figure added with the fix), the
six accepted ones set it, and the counts agreed at every step. The first accepted stop now reaches the
steering 283 ps after the flag falls. The flag rises a flip-flop delay later than before, so the rearm
time grew little: merge at ss_cold gives 14.6 and 16.2 ns and at ff_cold 7.7 and 8.1 ns.

Case decks and ngspice plots
----------------------------

The first holdoff_step run stopped at its first bisection step, because a vector made with ``let``
after a transient belongs to that transient's plot and is gone once ``reset`` and the next ``tran`` make
a new one. Every value that the deck keeps across runs is now made before the first run. A
``meas ... find ... at=`` right at the end of a transient that the control section started
(``tran ... $&tend``) can fall outside the interval, so the deck reads 0.1 ns earlier. The first hold
run named the second counter's dynamic nodes by the stage's port (``xstage.qb``), while ngspice names
them by the net in ``lapcnt_bit`` (``xcount.ca0``); signoff voided that run on the errors.

DNL attempts
------------

The first design missed the dnl row on the schematic at tt. The 30 mismatch samples of the ``dnl`` bench
in CI gave 0.31 to 0.71 LSB, 15 of them over 0.5, and ``signoff sim signoff/tdc.toml dnl --corner tt
--samples 3 -j 2`` split the error into three parts. Units behind a falling tap decided 10.5 ps later than
units behind a rising one (0.14 LSB on every other bin), the unit offsets spread with a sigma of 7.3 to
9.1 ps for a rising tap and 4.6 to 5.5 ps for a falling one, and the t/c crossings alone gave bins with a
sigma of 9.2 to 9.8 %.

The causes were found in scratch copies of the dnl deck at tt without mismatch, which are not kept.

* Skew between the polarities. The lines cross at 0.77 to 0.79 V at a rising tap and at 0.92 to 0.94 V
  at a falling one, and 50 ps ahead of the crossing, when the unit clock rises, their common mode is 0.72 V
  against 1.12 V. The t edges take 78 and 62 ps (rise and fall, 20 to 80 %) and the c edges 144 and
  104 ps, so the common mode moves the other way on the two polarities. The n-channel pair conducts less
  at the lower common mode, so the unit behind a rising tap decides 57 ps after its clock and the one
  behind a falling tap 47 ps after it. A tap-buffer deck swept the sizes of ``ring_tap``. A stronger
  transmission gate moves the crossings further apart (0.58 and 1.11 V), because c has no inversion
  delay, and a stronger t inverter brings them to 0.88 and 0.85 V but leaves the common mode ahead of
  the crossing at 0.69 to 0.75 V against 1.11 to 1.17 V in every sizing. So ``ring_tap`` was left as it is.
* Unit offset. A 100 mV offset was put on the gate of one device of the unit at a time, on its own taps.
  The decision moved by 0.08 to 0.11 ps/mV for a latch n-channel device, 0.06 to 0.11 for a bleed and 0.03
  to 0.06 for an input device. With the kit's threshold mismatch of 33, 16 and 44 mV for these sizes, the
  latch pair gives about 5 ps, the bleeds 2.5 ps and the input pair 2 ps of the rise sigma. Note that the
  kit's standard n-channel device at 0.5 by 0.15 um has a threshold sigma of 44 mV, and its low-Vt device
  of the same size 20 mV.
* Crossings. A 50 mV offset on one ring inverter's n-channel device (55 mV sigma at 0.42 by 0.15 um)
  moves the bin that its falling edge closes by 5.2 ps, so the ring stages give about 5.8 ps of bin
  sigma. The tap buffer adds 2.6 ps through xbn and 2.0 ps through xtn, and every other device of the
  tap under 1 ps. Only the tap buffer may change size, and it is not the main term, so the crossings
  were left as they are.

Attempt 1 kept standard devices and doubled the latch n-channel pair (w = 1.28 um) and the bleeds (w =
0.84 um, l = 0.5 um). The three samples of ``signoff sim signoff/tdc.toml dnl --corner tt --samples 3 -j 2``
gave 0.60 to 0.82 LSB, all three over 0.5. The offset sigma grew to 12.1 to 13.9 ps for a rising tap
and 8.1 to 10.2 ps for a falling one, because the wider bleeds take current from the input pair, and the
skew still alternated the bins by 0.06 to 0.19 LSB.

Attempt 2 made the input pair (w = 0.5 um) and the latch n-channel pair (w = 0.64 um) low-Vt and kept the
old bleeds. Two samples (``--samples 2 -j 1``) gave 0.32 and 0.46 LSB. The offset sigma fell to 2.5 to
2.6 ps for a rising tap and 2.2 to 2.5 ps for a falling one, but the skew stayed at 8.7 to 8.9 ps
(alternation 0.09 to 0.13 LSB), and the bins had a sigma of 13.1 to 16.5 %.

Attempt 3 added bleeds of w = 0.84 um, l = 0.5 um to attempt 2, since in runs without mismatch that width
took the skew from 10.5 to 2.6 ps on standard devices. Their current does not depend on the common
mode. Two samples gave 0.35 and 0.40 LSB with a skew of 4.3 to 5.1 ps, but the offset sigma of a rising
tap went back up to 7.7 to 8.0 ps, where the pair conducts least and the bleeds' own mismatch counts most.

Attempt 4 traded the bleeds against the input pair in four variants of attempt 3, two samples each. Low-Vt
bleeds of w = 0.63 um gave 0.35 and 0.35 LSB (rise sigma 7.4 to 8.1 ps). An input pair of w = 0.75 um
gave 0.35 and 0.36 LSB, with a rise sigma of 6.1 to 6.6 ps, a skew of 3.2 to 4.0 ps and a bin sigma
of 13.1 to 13.8 %. An input pair of w = 1.0 um gave 0.32 and 0.38 LSB (bin sigma 12.9 to 13.3 %), and
w = 0.75 um with bleeds of w = 0.63 um gave 0.31 and 0.39 LSB (bin sigma 12.6 to 14.4 %). The w = 1.0 um
pair gains little over w = 0.75 um at twice the input gate area of the first design, so attempt 4
went on with w = 0.75 um and bleeds of w = 0.84 um.

The 30 samples of ``signoff sim signoff/tdc.toml dnl --corner tt --samples 30 -j 2`` with that unit gave
0.30 to 0.60 LSB, with a median of 0.40 and 5 samples over 0.5. The offset sigma was 4.8 to 8.6 ps for a
rising tap, and in samples 11 and 6 the largest bin was set by one unit that decided 12 or 20 ps away
from the mean of its polarity, on top of a crossing error of 0.27 and 0.18 LSB.

Attempt 5 took the bleeds back to w = 0.63 um (l = 0.5 um), between attempts 2 and 4, with the input pair
of w = 0.75 um. The 30 samples of ``signoff sim signoff/tdc.toml dnl --corner tt --samples 30 -j 2`` give
0.26 to 0.54 LSB, with a median of 0.40 and 2 samples over 0.5 (0.54 in samples 19 and 28), against 0.31
to 0.71 and 15 for the first design. This is the design now, and the row is still missed. The offset sigma
is 2.5 to 5.7 ps for a rising tap and 1.8 to 3.0 ps for a falling one, the skew alternates the bins by
0.04 to 0.11 LSB, and the crossings alone give bins with a sigma of 8.7 to 13.2 % and a DNL of up to 0.45
LSB (sample 7). In both failing samples the largest bin opens at a rising tap whose unit decides 6 to 7
ps early and closes at a falling tap, on a crossing error of 0.33 and 0.40 LSB. What is left is the spread
of the ring's own stages, which the tap buffer cannot take out, and the skew that the bleeds cannot
remove without adding mismatch.

Without mismatch (``signoff sim signoff/tdc.toml dnl --corner tt --samples 0``) the design gives 0.14 LSB
with a skew of 7.7 ps. On the same schematic at tt, ``lsb`` gives 74.3 ps and 570 uA (558 uA in the CI run
before the input pair grew), ``early`` accepts the stop with a path offset of 11.76 codes (+0.26 LSB after
N_OFFSET, and +0.56 LSB at ss_cold), and ``merge`` merges the close stop and rearms in 8.9 to 10.8 ns.

Every attempt above ran on the schematic ring. With the drawn ring's extraction, the 30 samples of the
``dnl`` bench in the ``signoff run`` of ``.ci/run`` at 35d5b43 give 0.28 to 0.53 LSB, 2 of them over 0.5
(0.504 and 0.527), with crossing bins of 7.1 to 12.1 % sigma. That is the best figure, and the row stays
pending. With the convergence tolerances of 100 uV and 100 pA (``.ci/run`` at b6ff0b4) the samples give
0.28 to 0.53 LSB with one over 0.5 (0.528).

Path offset on the extracted ring
---------------------------------

With the ring drawn and the capture unit redesigned, the early bench (``signoff sim signoff/tdc.toml
early`` at each corner, extracted ring) measured a path offset of 11.81, 11.79, 12.54 and 11.60 codes at
tt, ss_hot, ss_cold and ff_cold, against 11.49 to 12.09 on the schematic. The stop delay's stages are not
drawn and did not speed up with the ring, so at ss_cold the offset grew by half a code, and N_OFFSET = 11
left +1.04 LSB there, over the path_offset row. N_OFFSET is now 12, the whole number that puts the
midrange of the four offsets, less the half code of rounding down, nearest zero: -0.69, -0.71, +0.04 and
-0.90 LSB.

Default solver after a reset
----------------------------

The merge, early and edges benches set ``option klu`` once in their control section, and ngspice
restores the default solver at every ``reset``, so their second and third transients ran on SPARSE
1.3 (their logs say "Using SPARSE 1.3" after the first run). Each ``reset`` is now followed by
``option klu``. On merge at ff_cold (``signoff sim``, scratch copies) both placements then run on KLU and
give the same figures as before (merged, rearm 7.41 and 7.96 ns).

Convert run time on the extracted ring
--------------------------------------

In the ``.ci/run`` at 35d5b43 convert took 1961 s at ff_cold for 15,075 time points, against 1504 s for
17,497 points on the schematic ring in the run before: 0.13 s a point against 0.086, with 6.3 Newton
iterations a point against 5.7 and 14 ms a load against 10. The lsb bench at ff_cold with and without
``--schematic`` (``signoff sim``) shows part of the cause: the extraction's 1,265 coupling capacitors
raise the rejected steps from 17 to 28 % and the cost of a point by 12 %. A scratch run of convert on the
schematic ring with six other simulations on the machine also cost 14 ms a load, so the rest is likely
the four whole-macro runs sharing memory bandwidth, which this has not shown. Not mended: the run is
over the 25 CPU minutes of the plan, and CI took 62.7 minutes against 60 (mended in the next note).

Where the convert run spends its time
-------------------------------------

A copy of the convert deck at ff_cold on the extracted ring (written by ``signoff sim signoff/tdc.toml
convert --corner ff_cold``, run by hand with a trace of the ring enable) shows where its 15,075 time
points go: 5,900 in the 100 ns that the ring runs for the wake calibration, 5,735 in the 95 ns of the
burst, and 3,450 (23 %) in the idle stretches, where each clk_ref period costs about 65 points (two
edges, each about 20 points of switching in the first 0.4 ns and then a doubling step up to the 20 ns
maximum). The decode alone, 24 periods, takes 1,621. The same deck run by ``signoff sim`` alone on the
machine took 1581 s, against 1961 s in the CI run with other simulations beside it.

Scratch copies of that deck, three at a time, tried the solver's settings. Raising itl4 to 30 changed
nothing (no step is rejected for want of convergence; every rejection is the truncation error).
``method=gear`` took 21,123 points and 1790 s against 15,075 and 1465 s. ``xmu=0.4`` damped the
integration and slowed the ring numerically: DC 1854 codes against 1833. A node tolerance of 100 uV
(``vntol=1e-4``, against 1 uV) with a branch tolerance of 100 pA (``abstol=1e-10``, against 1 pA) took
1235 s against 1465 s: 89,431 Newton iterations against 95,683, and 825 s of device evaluation against
1028, since more idle devices are bypassed. DC and the four results stayed the same, except the third
hit, which moved by one code (1209 to 1210). ``vntol=1e-3`` (run two at a time) saved about 5 % more and
was not taken. Every figure in this paragraph is on the extracted ring. On the lsb bench at tt the LSB
stays 73.944 ps and on the early bench the path offset 11.812 codes; one dnl sample at tt costs the same
58 s with and without them (DNL 0.4305 and 0.4306 LSB). The two tolerances are set for every bench in
signoff/tdc.toml and signoff/ring.toml ([spice] options).

The rest is the machine: the whole-macro runs share its memory bandwidth, and five simulations run
at once in CI (``SIGNOFF_JOBS``), which shortens the wall time but lengthens each run.

In the ``.ci/run`` at b6ff0b4 (extracted ring), with both changes, convert took 998, 737, 756 and 1258 s
at tt, ss_hot, ss_cold and ff_cold (against 1548, 1154, 1190 and 1961 s at 35d5b43), ripple 1005 s
(1459), one dnl sample 62 to 70 s (74 to 102) and the lsb runs 291 s in all (553). CI took 2155 s wall
and 158 CPU minutes (3761 s and 227.9). Every run gained more there than the scratch runs showed (16 %
for convert); the scratch runs each had two others beside them, the CI runs four (and at the start the
runs of signoff/ring.toml), so the bypassed devices likely saved memory traffic as well as evaluation,
which these runs do not separate. The figures moved by at most one code: DC at ss_cold 909 against 910,
and the errors at ss_cold +11, +64, +7 and +50 ps against 0, +22, -66 and -55, and the third at ff_cold
+12 against -43. A dnl sample still costs more than the plan's one minute in CI (58 s with one other run
on the machine). A search of four steps over a window of 24 ps either side (3 ps at the end, against 2.5
ps after five steps over 40 ps) cost 55 to 61 s a sample (``signoff sim`` of the 30 samples, six at once,
with the generator changed for that run and then restored), but moved the samples' DNL by up to 0.074 LSB
(0.030 on average) and the worst to 0.553 against 0.528, so the search keeps its five steps and that
budget stays missed.

Route violations at the die edge
--------------------------------

A first route of ``tdc_ctrl`` at 35 % core utilisation (``make flow``, with the flow's core margin of 1
um) kept 30 metal-spacing violations on met3 through the stubborn-tile iterations, all between VDD and
output pins on the right edge. The power grid had put a met4 stripe along the core's right edge, 217.7
to 219.3 um, and the met2 and met3 pads of its via stacks came within spacing of the met3 pins, which
reach 0.8 um into the 219.6 um die. With a core margin of 4 um (``CORE_MARGIN`` in ``flow/config.mk``)
the stripe's pads end 2.7 um inside the pins, and detailed routing ends clean after six iterations.

The model's ring against the transistors' over a burst
------------------------------------------------------

The model must decode the convert bench's stops to the same codes as the whole macro on transistors,
and at the slow corners one code (about 110 ps) is more than the 100 ps agreement limit. In a first
attempt the characterisation took the steady stage delays from laps 1 to 3 of its core run. The convert
runs at the four corners (``signoff sim signoff/tdc.toml convert``, extracted ring, scratch folders)
then gave a model edge of tap 0 at about 93 ns after the start that was -44, -46, +6 and +13 ps off the
transistors' at tt, ss_hot, ss_cold and ff_cold, and at ss_hot the model decoded the fourth hit one code
late (884 against 883), 108 ps apart. The cause is the solver, not the ring: in the convert run at tt
the lap of tap 0 moves between 4591 and 4598 ps from one lap to the next, and laps 1 to 3 average about
2 ps less than the 20 laps of the burst. In the second attempt the steady delays are the mean of laps 1
to 8. With the parameters of the model bench's runs at the four corners, the same transistor runs read
-22, -25, +19 and +24 ps, every count at ss_hot and ss_cold is equal, and the largest difference of a
result is 74 ps at tt and 52 ps at ff_cold, each one code of one value. The plan's tracking budget of
2 ps is still missed, because the lap-to-lap scatter of the solver is larger than that, and a flip of
one code at a slow corner can come back with other stops. The convert bench prints the tracking error
as ``tracking_ps``, and the second attempt costs about 80 CPU s more a characterisation at tt.

XSPICE bridges and the step control of ngspice
-----------------------------------------------

A first characterisation deck without any XSPICE element gave an LSB of 77.1 ps at tt, where the convert
bench's reference count (DC = 1350 for 100 ns) gives 74.07 ps. ngspice controls its steps differently
once a deck holds an XSPICE bridge, and the ring then took steps of about 24 ps instead of about 60 ps.
The core deck of the characterisation now carries bridges on the engine's outputs, as the convert bench
does, and the aperture search one idle bridge. Its LSB then equals 100 ns over DC at tt, ss_cold and
ff_cold (74.07, 109.99 and 54.56 ps), at about twice the time points.

The INL sweep in Icarus
-----------------------

The model bench sweeps about 13,500 bursts of four stops over 0 to 1000 ns at tt. In Icarus 200 bursts
took 28 s, so the sweep would take about half an hour a corner, most of it in the logic's combinational
decode and dividers. The same sources built with Verilator (``benches/model_sim.py``) ran the 200 bursts
in 0.09 s with the same counts, so the sweep uses Verilator, and the convert bench, the logic bench and
the reset test keep Icarus.

Supply sensitivity and rise-fall skew at ss_cold
------------------------------------------------

The characterisation at ss_cold finds the ring 1.45 % slower for each 10 mV less supply, against the
plan's 1 % per 10 mV (0.84 % at tt), and a unit aperture of about 1 ps for a falling node against 38 ps
for a rising one (52 and 45 ps at tt). The ripple row is stated at tt and the DNL row under mismatch at
tt, so no row judges either at ss_cold, and the design is left as it is. The model carries both, so the
model bench's ripple figures and INL show their effect at ss_cold.

A stop ahead of the start swallowed the nearest echo
----------------------------------------------------

The ten-stage stop delay, longer than the start-to-armed time, let a stop that led the start reach an
armed steering. The early bench, rewritten to decode bank 0's captures, found the acceptance threshold
at -0.506, -0.719, -0.831 and -0.380 ns at tt, ss_hot, ss_cold and ff_cold on the circuit before the
fix. A stop 0.5 ns ahead of the start was captured at tt, ss_hot and ss_cold (DB -6, -4 and -4) and
started a hold-off, so a real echo in the next 92 to 124 codes would have been merged into it and lost.
The strobe latches are now armed through three stop-delay stages after the start latch (``armed`` in
``tdc_steer``), and only the first arming after a start is delayed. The thresholds are now -0.128,
-0.128, -0.172 and -0.084 ns, and a stop 0.5 ns ahead is ignored at every corner while one 0.2 ns
after the start is accepted (rows ``prestart_ignored``, ``acceptance_threshold``, ``early_stop``).

Stop delay slower than the ring
-------------------------------

The stop delay's stages kept the ring inverter's old sizes (0.42 and 1.0 um, 6 fF) when the ring was
widened. A chain of stages in a scratch deck gave 82.4, 130.6 and 62.1 ps a stage at tt, ss_cold and
ff_cold against the ring's 75.6, 110.5 and 56.5 ps, 18 % long at ss_cold, so the path offset in codes
moved with the corner. The stages now carry the ring inverter's sizes, a dummy tap-buffer input and the
extracted ring's 2.7 fF of wire on each node, and give 73.0, 107.8 and 54.0 ps, within 3 % of the ring.
The path offset measured from bank 0's decoded capture (four stops a quarter code apart) is now 10.78
to 11.34 codes over the corners, so N_OFFSET is 11. The leaf-clock method that it replaces read 0.6 to
0.8 code less, because the units decide tens of ps after their clock rises.

Phantom hit at the range timeout
--------------------------------

Halt cleared the start latch directly, and the fall of run both stopped the ring and cleared the lap
counters, while a stop accepted just before the halt closed its bank's lap latches about ten gates after
its strobe-latch clock. The ``halt`` bench on the circuit of that time (core_bank0 at tt, extracted
ring) accepted 11 of its 21 steps, and every accepted capture decoded to about code 41 against a
ring-stop code of 140, a short interval that the logic would have returned valid. Halt now takes ready
low at the strobe latches first (393 ps after the halt pin at tt), and halt, the fourth strobe and the
calibration strobe clear the start latch through a lag of nine stages (``steer_lag``), so the ring stops
1.62 ns after the halt pin at tt. The counters are held clear while busy is low and are never cleared by
the ring enable, so a stopped ring keeps a frozen count. The ``ring_stop`` bench finds 380 to 862 ps
from the last leaf clock of the capturing bank to the ring stop over the four corners (row
``ring_stop_margin``, at least 150 ps).

Late reads at the halt edge
---------------------------

With the fix above, no stop stepped across the halt edge read short of its free-running capture by more
than one code, but the last accepted stop read late: +2 codes at tt and +3 at ss_cold with the halt 7 ns
after the start, and +1 at ss_hot and ff_cold with the halt 11 ns after it (ff_cold from 28 of its runs
before the 30-minute time-out). The strobe latch of that stop was clocked while the halt took its data
input low, and it resolved late, so its bank captured a later ring phase. Two runs of the same stop also
differ by one code now and then where a unit sits on its decision (a 1 ps change of the strobe), so the
``halt_capture`` row allows one code either way and counts the rest as failures.

Attempt 2. A scratch deck of ``tdc_steer`` alone at tt, with the halt fixed and the stop bisected to the
last one whose strobe rises, gave the strobe latch's clock-to-strobe delay as 334 ps for a stop 50 ps
ahead of that point, 381 ps at 5 ps, 449 ps at 1 ps, 544 ps at 0.1 ps and 642 ps at 0.01 ps: about 100 ps a
decade, so a stop anywhere in the last 1.7 ps read more than a code late. Wider keepers and a wider NOR
in the latch's master (two to four times) left 60 to 75 ps a decade, because the latch resolves through
its slave and output stages as well. So the decision and the strobe are now split. An acceptance latch
(``steer_accept``, the same flip-flop with a slave three times as wide) is clocked five stages into a stop
delay of twelve stages and decides against ready, and the token and the hold-off flag follow it. The
strobe latch samples it seven stages later, at the end of the stop delay, so its strobe comes at its
usual time or not at all, unless the acceptance latch settles within the strobe latch's own aperture.
At tt the acceptance latch's output reaches the strobe latch's master 222 ps ahead of that latch's clock.
The arming delay is gone, since the acceptance latches are clocked five stages earlier than the strobe
latches were, and the start latch keeps the arming stage's load (``xrunload``) so that the start path is
unchanged. The ``accept_latch`` bench (``tdc_steer`` alone, row ``accept_lateness``) now gives the
strobe's lateness for a stop 0.01 ps ahead of the boundary as 0.49, 1.34, 0.96 and 0.09 codes at tt,
ss_hot, ss_cold and ff_cold (``signoff sim`` at each corner, the steering from its schematic), so that row
is missed at ss_hot, where the strobe latch resolves slowest, and pending; at 0.1 ps it is 0.33 codes or
less everywhere. Wider keepers in the master of either latch (scratch decks at ss_hot) did not shorten
it. The stop delay is two stages longer, so the path offset grew by two codes less the lighter load on the strobe latches (from 11.07 to
11.60 codes to 12.28 to 12.84, ``early`` bench at every corner), and N_OFFSET is now 13. The acceptance
threshold moved from -0.172 to -0.084 ns to between +0.003 and +0.047 ns, still inside -0.5 to +0.2 ns.
The halt lag has four more stages (thirteen), since the strobe of the last accepted stop now comes seven
stages after the acceptance latch's clock. Two cuts on the way failed in scratch decks of the steering
alone. A lag of twelve stages is even, so the start latch stayed in reset and no stop was ever accepted;
the lag must keep an odd count. Clocking the acceptance latches at the third stage of the old ten-stage
delay, with two arming stages, moved the acceptance threshold to +0.31 ns at tt, since each stage that
the acceptance latch gains is a stage later that a stop is first accepted; so the delay grew by two
stages instead.

With the split, the ``halt`` bench (``signoff sim`` at each corner on the extracted ring, the halt 6 ns
after the start) accepted 10, 11, 11 and 11 of its 21 steps at tt, ss_hot, ss_cold and ff_cold, and
every accepted capture decoded to its free-running one within a code: the words were equal but for one
at tt and three at ff_cold, one code apart where a unit sits on its decision. Row ``halt_capture`` is
met at every corner, and CI now runs it at every corner. The last leaf clock of bank 0 came 576, 923,
1043 and 416 ps before the ring stopped (row ``halt_stop_margin``, at least 150 ps, which the halt bench
now gives in place of the ``ring_stop`` bench's halt case). Those runs took 916 to 1664 s each, with
seven other simulations on the machine, against the 10 CPU minutes asked; the halt now comes 4 ns after
the start at 1.98 V and 5 ns at 1.8 V, where the laps are shorter, to save ring time in every run. In
the CI run at 69bc7d9 the row was met at every corner again, with margins of 574, 923, 1043 and 425 ps,
and the bench took 740 to 1173 s a corner (README run table), still over the 10 minutes.

Operating point at half the supply with device bypass
------------------------------------------------------

With the acceptance latches in place, the characterisation's core deck at ss_hot (``signoff sim
signoff/tdc.toml convert --corner ss_hot``) stopped with a sizing LSB of -229 ps: its operating point
had every node near half the supply and the supply node at 0.92 V, drawing 0.7 A through the 1 ohm feed,
so the ring was running from the first picosecond. Dynamic gmin stepping had failed and true gmin stepping
settled on that solution, which is a real but unstable one. Operating points alone of the same decks
(scratch copies) gave the same with ``option bypass=1`` at ff_cold for the convert deck (1.10 V), with or
without ``noopiter``, and the right one (1.62 and 1.98 V) without bypass. The same scratch operating point
of the convert deck with the steering of 2f98fae also gave 1.11 V at ff_cold, so the convert runs at
ff_cold of the earlier CI runs started from it too and recovered in the reset phase before the first
start; only the characterisation's calibration case, which times the ring from the first instant, failed
on it. The characterisation's core deck and the generated convert, ripple and timeout decks now run
without device bypass. In the CI run at 69bc7d9 convert took 1150 to 2054 s a corner against 671 to
1231 s before, more than the 12 % that bypass saved on a machine with one run; how much of that is the
bypass and how much the busier machine was not measured. An operating point found without bypass, with
bypass only for the transient, may win the time back.

A stop 2 ns behind another was accepted
---------------------------------------

In the first cut of the split above, the token and the hold-off flag still followed the strobe latches,
seven stages after the acceptance latches. At ss_cold (``signoff sim signoff/tdc.toml merge --corner
ss_cold``) the stop 2 ns behind an accepted stop was then clocked into the acceptance latches before
ready fell, and bank 1 captured it in both placements of the merge bench (row ``merge`` missed). The
token and the hold-off flag now follow the acceptance latches, as they followed the single latch before,
and the merge bench merges the second stop at tt and ss_cold again (rearm 11.0 and 16.2 ns).

DNL with the tap lines drawn
----------------------------

With the tap lines drawn into the ring's layout, each t line carries 6.55 to 6.81 fF and each c line
6.75 to 6.89 fF, against the 10.7 fF of the estimate, but 1.8 fF of that couples a t line to its own c
line, which switches the other way, and about 1.5 fF to a neighbouring tap's line. The ring without
mismatch gave a DNL of 0.25 LSB against 0.14 before, with the rise-fall decision skew grown to about
10.5 ps, and 10 mismatch samples at tt gave 0.33 to 0.66 LSB (``signoff sim signoff/tdc.toml dnl
--samples 10``). The row stays missed and pending.

Model agreement with the tap lines drawn
----------------------------------------

In the CI run at 9b2f69a the model returned the third stop at ss_hot one code short of the transistors
(-108 ps against the 100 ps limit, one LSB at ss_hot), where the run at c420c6f agreed to the code. The
model's tap 0 edge drifted from the transistors' by +57, +71, -5 and +16 ps over the burst at tt,
ss_hot, ss_cold and ff_cold, against -23 to +24 ps before the lines were drawn and the plan's 2 ps. The
cause of the larger drift has not been found. The characterisation and the convert bench simulate the
same extracted ring, and the model ran with the characterisation's steady laps. The row is missed and
pending.

Pre-start case judged tighter than the path offset
--------------------------------------------------

In the same run the early bench's pre-start case failed at ff_cold although the stop ahead of the start
was ignored and started no hold-off, because the stop 3 ns after the start decoded 1.57 LSB from its
time against the 1 LSB that the case allowed. The path offset after N_OFFSET is allowed 1 LSB by its own
row (+0.60 LSB at ff_cold), and one stop's truncation takes up to one more code, so the case now allows
2 LSB. The run's logs judged again by the changed script give prestart_ok = 1 at every corner.
