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
model bins each, and ngspice expands a full copy for every instance. Decks of 250, 1,000 and 3,000
inverters took 5 s, 77 s and more than 8 minutes to parse, at about 1 MB for each transistor. With
``set skywaterpdk`` (in ``[spice] init`` of ``signoff/tdc.toml``) the 1,000-inverter deck parsed in 26 s
instead of 77 s, with the same memory. The whole core of about 6,000 transistors therefore needs about
7 GB for each run, which limits how many whole-macro runs can share the machine.

Banks as loads in the lsb bench
-------------------------------

The lsb bench with four real banks (about 5,400 transistors) took 545 CPU s and 4.5 GB in a first
trial. The ring only needs the banks as a load while they are not strobed, so the bench now loads
every line with ``tdc_bank_load``, which holds each unit's input pair and tail as the bank has them
with the strobe low. The merge bench keeps bank 0 on transistors and loads the ring with three bank
loads (``benches/core_banks0.spice``), for the same reason.

Whole-macro runs are long
-------------------------

The convert run at tt took about 45 CPU minutes in 5.1 GB, most of it with the ring running: the
transient steps stay at a few picoseconds while any of the 31 stages switches, and the ring runs for
one reference period at wake and for the burst. The ripple bench runs two bursts and about twice as
long, so it is written (``benches/ripple.sp``) and not yet listed in ``signoff/tdc.toml``; its row stands
in ``signoff/pending``. CI runs ``signoff`` with at most four simulations at once, so that four convert
runs fit in 24 GB.
