Method
======

Poram reads the kit's SPICE netlist of a macro, flattens it, cuts it down to one row and the
columns that a read uses, simulates the cut in ngspice and writes Liberty from what it measures.
This note states the rules a timing engineer needs in order to check the numbers.

The cut
-------

The reader takes ``.SUBCKT`` and ``X`` cards, continuation lines and ``*.PININFO``. Node names are
compared without regard to case, as SPICE does; the kit's flip-flop arrays depend on it (their
instances name ``VDD``, ``GND`` and ``CLK`` what the array's ports call ``vdd``, ``gnd`` and
``clk``).

Both ports read the same target row (row 0 in the CI sample). The cut keeps live:

- every cell on the target row's two wordlines and on the replica wordlines whose bitlines belong
  to the target word's columns, to the columns of the second word that is read as the opposite
  value, or to the replica columns;
- the precharge and column-mux devices of those columns;
- the decoder and wordline-driver gates that drive the target row;
- everything else of the periphery.

Every other device with a terminal on a kept net stays as a load. Its other terminals are tied to
the rail that the idle read state gives them: address flops at the target word, wordline enables,
sense and write enables low, precharge on, held cells storing 0. The state is found by a
switch-level pass over the flat netlist. A terminal whose level that pass leaves unknown (the
series node of a NAND whose two inputs are off) is tied low, and the count is reported. Devices on
the same four nets with the same geometry are merged into one with ``m`` set to their count, which
is exact. For ``sky130_sram_1kbyte_1rw1r_8x1024_8`` the cut holds 2,405 live and 400 held devices
of the 142,694 in the flat netlist (``poram cut``, the run of the committed report).

The cut has no wire RC yet, so every bit of a port is the same circuit.

The read deck
-------------

``decks/read.sp`` is filled per corner. The clock of each port is a ramp whose 10 to 90 percent
time equals the Liberty slew, with its 50 percent crossing on the nominal edge. The cycles are:

1. a precharge-only cycle, with both ports deselected;
2. a write of ones to the target word on port 0;
3. a read of the target word on both ports: ``dout`` rises after the falling edge;
4. a read of the second word, which holds zeros: ``dout`` returns to 0 after the rising edge and
   must stay below 10 percent of the supply until the next rising edge;
5. a deselected cycle.

The live cells start from ``.ic`` at the stored values, because a dual-port cell with no initial
state resolves to whichever port fires first. Each data bit carries its own load, so one transient
gives every load of the index. The clock slews run in one ngspice session each, changed with
``alter`` on the clock sources. Each session starts with the kit's own ngspice set-up
(``libs.tech/combined/spinit``, written as ``.spiceinit``), which drops the per-instance model
check; without it a session spent over 200 s in set-up on this cut, with it about 20 s.

Delays run from the clock's input threshold to the output threshold, and slews between the slew
thresholds, all read from the shipped Liberty header. A measure that does not trigger, a read of 1
that has not risen before the next rising edge, a return to 0 that has not happened while the
clock is high, and a read of 0 that rises above 10 percent of the supply are errors for that point.

A bus arc is written from its worst bit: the rise under ``falling_edge`` from the slowest bit, and
the return to 0 under ``rising_edge`` from the fastest, because it ends valid data and a hold check
downstream must see the earliest.

Pin capacitance is the charge drawn from each input's source while it ramps from 0 to the supply
in 2 ns, divided by the supply, with the other inputs at rest; a bus takes its largest bit.

Publishing
----------

``poram publish`` compares every library of a corner that the kit ships with the kit's tables
(pairs by pin, related pin, timing type and table; the kit's ``falling_edge`` fall tables are not
compared, since ``dout`` never makes that transition). A corner whose compared classes do not all
meet the 25 percent median is withheld whole, so that no library carries ``dout`` with one arc, and
it must stand on ``signoff/pending``. The published libraries go to ``build/lib`` with a
return-to-zero Verilog view, whose path delays are taken from the slowest published library.
