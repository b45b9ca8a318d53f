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

``decks/read.sp`` is filled per corner. Both clocks run at a 16 ns period, 10 ns high. The clock of
each port is a ramp whose 10 to 90 percent time equals the Liberty slew, with its 50 percent
crossing on the nominal edge. The target word is
written with ones and read as the value 1. The other word of the same mux group on the same row
holds zeros and is read as the value 0.

These macros have no output latch. The latch-type sense amplifier is the last stage before the
output inverter, and it keeps its last decision between reads, because the column mux is nMOS and
nothing restores its inputs. Until ``s_en`` fires, its isolation pFETs are on, so ``dint_bar``
follows the bitline down during a read of 1 and ``dout`` can rise before the amplifier is enabled.
A read that starts from the opposite decision must first pull ``dint_bar`` down from the full
supply, so ``dout`` rises later. A read of 1 therefore depends on what came before it, and every
read arc is measured after each history that can precede it. A write of port 0 can also leave
``dout0`` high, so some writes are histories of the return to 0 (see below). One transient per
clock slew holds 51 cycles:

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 56

   * - cycle
     - port 0
     - port 1
     - histories measured
   * - 1
     - deselected
     - deselected
     -
   * - 2
     - write ones
     - deselected
     - port 0 ``write_idle_after_idle_then_zero`` (return to 0 only)
   * - 3
     - read 0
     - read 0
     -
   * - 4
     - read 1
     - deselected
     - port 0 ``zero_idle``
   * - 5
     - read 1
     - read 0
     - port 0 ``one_other_after_idle``
   * - 6
     - read 1
     - deselected
     - port 0 ``one_idle``
   * - 7
     - read 0
     - read 0
     -
   * - 8
     - read 1
     - read 1
     - port 0 and port 1 ``zero_same``
   * - 9
     - read 1
     - read 1
     - port 0 and port 1 ``one_same``
   * - 10
     - read 1
     - read 0
     - port 0 ``one_other``
   * - 11
     - read 1
     - read 1
     - port 0 ``one_same_after_zero``, port 1 ``zero_same_after_one``
   * - 12
     - read 0
     - read 1
     - port 1 ``one_other``
   * - 13
     - read 1
     - read 1
     - port 0 ``zero_same_after_one``, port 1 ``one_same_after_zero``
   * - 14
     - read 0
     - read 0
     -
   * - 15
     - write zeros
     - deselected
     -
   * - 16
     - read 1
     - deselected
     - port 0 ``write_zero_idle``
   * - 17
     - write zeros
     - deselected
     -
   * - 18
     - read 1
     - read 1
     - port 0 ``write_zero_same_after_idle``, port 1 ``idle_same_after_write_zero``
   * - 19
     - read 0
     - read 0
     -
   * - 20
     - deselected
     - read 0
     -
   * - 21
     - read 1
     - read 1
     - port 0 ``idle_same_after_zero``, port 1 ``zero_same_after_idle``
   * - 22
     - read 0
     - read 0
     -
   * - 23
     - deselected
     - read 1
     - port 1 ``zero_idle``
   * - 24
     - deselected
     - read 1
     - port 1 ``one_idle``
   * - 25
     - read 1
     - read 0
     - port 0 ``idle_other_after_one``
   * - 26
     - read 0
     - deselected
     -
   * - 27
     - read 1
     - read 1
     - port 0 ``zero_same_after_idle``, port 1 ``idle_same_after_zero``
   * - 28
     - read 0
     - read 0
     -
   * - 29
     - write ones
     - deselected
     - port 0 ``write_idle_after_zero_then_masked_write`` (return to 0 only)
   * - 30
     - masked write
     - deselected
     - port 0 ``masked_idle_after_write_one_then_zero`` (return to 0 only)
   * - 31
     - read 0
     - deselected
     -
   * - 32
     - masked write
     - deselected
     - port 0 ``masked_idle_after_zero_then_one`` (return to 0 only)
   * - 33
     - read 1
     - deselected
     - port 0 ``masked_idle``
   * - 34
     - read 0
     - deselected
     -
   * - 35
     - deselected
     - read 1
     - port 1 ``idle_idle``
   * - 36
     - read 1
     - read 1
     - port 0 ``idle_same_after_one``, port 1 ``one_same_after_idle``
   * - 37
     - read 0
     - read 0
     -
   * - 38
     - deselected
     - deselected
     -
   * - 39
     - read 1
     - read 1
     - port 0 and port 1 ``idle_same``
   * - 40
     - read 0
     - read 0
     -
   * - 41
     - deselected
     - read 0
     -
   * - 42
     - read 1
     - deselected
     - port 0 ``idle_idle``
   * - 43
     - read 1
     - read 1
     - port 0 ``one_same_after_idle``, port 1 ``idle_same_after_one``
   * - 44
     - read 0
     - read 0
     -
   * - 45
     - write ones
     - deselected
     - port 0 ``write_idle_after_zero_then_one`` (return to 0 only)
   * - 46
     - read 1
     - read 1
     - port 0 ``write_one_same_after_idle``, port 1 ``idle_same_after_write_one``
   * - 47
     - read 0
     - read 0
     -
   * - 48
     - deselected
     - read 0
     -
   * - 49
     - masked write
     - deselected
     - port 0 ``masked_idle_after_idle_then_one`` (return to 0 only)
   * - 50
     - read 1
     - read 1
     - port 0 ``masked_same_after_idle``, port 1 ``idle_same_after_masked``
   * - 51
     - read 0
     - read 0
     -

A history is named by the port's own previous cycle (``one`` or ``zero`` for a read of 1 or 0,
``write_one`` or ``write_zero`` for a write of ones into the target word or of zeros into the other
word, ``masked`` for a masked write, ``idle`` for a deselected cycle) and by what the other port
does in the same cycle: deselected (``idle``), reading the target word (``same``), whose cell then
drives both ports' bitlines, or reading the other word of the row (``other``). Where the other port
reads in the same cycle its sense amplifier fires with this port's, and the kickback that dips
``dout`` depends on the decision that amplifier held before. The other port's previous cycle is then
added after ``_after_`` where it differs from the port's own: ``one_same_after_zero`` is a read of 1
after a read of 1, with the other port reading the same word after its read of 0, and ``one_same``
one after a read of 1 on both ports. A write of the other port in the previous cycle is added the
same way. Port 1 is deselected in every write cycle, so no read meets a write of the same row.
Cycles 8 to 50 read the target word on both ports after each of the twelve pairs of previous cycles
that can precede that read: a read of 1, a read of 0 or a deselected cycle on each port, and port
0's three writes with port 1 deselected.

Of the states that can precede a read of 1, the sequence does not measure these, which stand on the
pending list:

- on either port, a read of 0 before it with the other port reading the other word;
- on port 1, a deselected cycle before it with port 0 reading the other word;
- on port 0, a write or a masked write before it with port 1 reading the other word, and a write of
  ones before it with port 1 deselected;
- with the other port reading the other word, the pairs of previous cycles other than the four of
  cycles 5, 10, 12 and 25;
- with the other port deselected, any previous cycle of the other port but the one that the
  sequence gives. That port's sense amplifier does not fire, so its previous cycle is not named;
- on either port, a deselected cycle that follows a read of 1. The sequence follows every read of 1
  with a selected cycle of its port, so the sense amplifier enters each deselected cycle holding 0.
  In a probe of the same-word decks with a read of 1 before the deselected cycle (2026-12-21, both
  bench slews, eight loads from 5.9 to 11.6 fF), the rise slew after it was at most 1.5 percent
  over the library's and the rise delay under it.

Every read of 1 and every write history is followed by a selected cycle of its port, because
precharge is gated by chip select and ``dout`` returns to 0 only when the next cycle is selected.
The ``rising_edge`` arc is therefore the earliest fall, taken with the next cycle selected. In a
deselected cycle nothing precharges and ``dout`` holds a read 1 until leakage pulls the sense
amplifier over. A hold deck reads a 1 on both ports and then deselects both, for 8 clocked cycles
and then with the clock stopped low until 60 us, at ss_100C_1v60 and at the hottest corner
characterised. The run report gives the time from the first deselected rising edge to the output
fall threshold, or says that ``dout`` held through the whole window. The window is 1.5 times the
longest hold seen at ss_100C_1v60 (40.3 us on ``dout1`` in a 100 us run of the main job of
2026-12-20), which saves 40 percent of the deck's time. Only leakage moves in the long part, so that
deck allows steps of up to 20 ns. At ss_100C_1v60 the same deck with steps of up to 10 ns gave holds
of 22.2778 and 40.2602 us on ``dout0`` and ``dout1``, against 22.2778 and 40.2599 us at 20 ns, and a
run with steps of up to 2 ns (30 us, probe run of 2026-12-20) gave 22.277 us on ``dout0``. The
Verilog view holds ``dout`` in deselected cycles to match.

During a write of port 0 the write drivers pull the bitlines of the written column, and through the
nMOS column mux and the open isolation devices they pull the sense amplifier's inputs too, so
``dout0`` shows the written word in the low phase of the write. A masked write leaves the drivers
off while the wordline fires, so ``dout0`` then shows the stored word. The read decks measure the
highest ``dout0`` in every write cycle (writes of ones, writes of zeros and masked writes apart),
and the hold deck's write of ones gives a second reading. The Verilog view drives ``dout0`` with
the written word, or the stored word under a mask, and makes ``dout`` unknown after a deselected
rising edge with a new column address, because the column address flops take the ungated clock.
No Liberty arc describes the rise of ``dout0`` in a write.

The return to 0 after a write
-----------------------------

At the next selected rising edge ``dout0`` returns to 0 after a write as it does after a read, so a
write that leaves it high is a history of the ``rising_edge`` arc. Such a history has no rise and
never takes part in the ``falling_edge`` tables. It is named by the write (``write`` for ones
written, ``masked`` for a masked write over stored ones), by port 1 in the same cycle, by port 0's
previous cycle and by its next cycle, as in ``masked_idle_after_zero_then_one``. The next cycle
counts because the column address flops switch the column mux at its edge. A probe of the macro
cut at ss_100C_1v60 (read deck with a sequence of its own, clock slew 0.005 ns, one load a bit,
2026-12-20) gave these returns to 0:

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - cycles around the rising edge
     - 4 fF (ns)
     - 75 fF (ns)
   * - write of ones over zeros, then a read of 0 of the other word
     - 2.251
     - 4.556
   * - write of ones over ones, then a read of 0 of the other word
     - 2.249
     - 4.583
   * - write of ones with port 1 reading the other word, then a read of 0 of it
     - 2.244
     - 4.577
   * - write of ones, then a write of zeros to the other word
     - 2.267
     - 4.651
   * - write of ones, then a read of 1 or a write of ones of the same word
     - 1.927
     - 4.044
   * - masked write after a write of zeros, then a read of 0 of the other word
     - 2.239
     - 4.412
   * - masked write after a read of 0, then a read of 1 of the same word
     - 1.915
     - 3.835
   * - read of 1, then a read of 0 of the other word
     - 3.151
     - 5.658
   * - read of 1, a deselected cycle, then a read of 0 of the other word
     - 3.101
     - 5.599

A write followed by a cycle of the same word returns 0.3 to 0.5 ns earlier than one followed by the
other word. After a write of ones, a read of 1 and a write of ones of the same word gave the same
return to 1 ps, so only the column of the next cycle counts. A masked write also depends on the
cycle before it, because nothing enables the sense amplifier and ``dout0`` follows the bitline
from where that cycle left it. After a read of 0 or a write of zeros it has not settled by the
rising edge at heavy loads (1.06 V at 75 fF), so it returns earliest. A write of ones drives the
bitlines and depends far less on the cycle before it.

The sequence therefore measures, with port 1 deselected, a write of ones before a cycle of each
word (cycle 2 before the other word, cycles 29 and 45 before the same word), and a masked write
after a write of ones before the other word (cycle 30), after a read of 0 before the same word
(cycle 32) and after a deselected cycle before the same word (cycle 49). We do not measure:

- a write of ones over stored ones before the other word, or over zeros before the same word. The
  stored value moved the return by at most 0.6 percent.
- a write followed by a write of zeros to the other word. It returned 0.8 and 1.5 percent later
  than before the read of 0 that is measured.
- a masked write after a read of 0 before the other word, or after a write of ones before the same
  word. Both return later than the masked write after a read of 0 before the same word. For the
  first, the probe's masked write after a write of zeros (which leaves ``dout0`` at the same 1.06 V
  at 75 fF) came 0.32 and 0.58 ns later. The second came 0.24 ns later at 75 fF (4.081 against
  3.841 ns) in a run of an earlier form of this sequence on 2026-12-20.
- port 1 reading the row during the write. It moved the return 0.2 percent earlier (2.244 against
  2.249 ns at 4 fF), and port 1 stays deselected in every write cycle so that no read meets a write
  of the same row.
- deselected cycles between a write or a read of 1 and the next selected edge. ``dout`` holds
  through them, and one deselected cycle after a read of 1 brought the return 1.6 percent earlier
  (3.101 against 3.151 ns at 4 fF, taken from the selected edge). Every history is measured with
  its next cycle selected.

The stored value, port 1 and the deselected cycles can make the written return to 0 late by about
the amount given, so they stand on the pending list.

In the main job of 2026-12-20 (``poram characterise`` as in the Makefile, with ``--workers 4``) the
masked write after a read of 0 set every ``dout0`` cell_fall entry at ss_100C_1v60, 1.919 ns at
4 fF and 3.841 ns at 75 fF at a clock slew of 0.005 ns, against 2.777 and 5.273 ns when only reads
were histories. At tt_025C_1v80 it set all but four entries, and the write of ones before a masked
write set those. The rise tables did not change.

The live cells start from ``.ic`` at the stored values, because a dual-port cell with no initial
state resolves to whichever port fires first. Each data bit carries its own load, so one transient
gives every load of the index. The clock slews run in one ngspice session each, changed with
``alter`` on the clock sources. Each session starts with the kit's own ngspice set-up
(``libs.tech/combined/spinit``, written as ``.spiceinit``), which drops the per-instance model
check; without it a session spent over 200 s in set-up on this cut, with it about 20 s.

Every read session steps at 50 ps at most. A probe of the read deck at ss_100C_1v60 (clock slew
0.04763 ns, 0.01299 pF on every bit) moved the rise delays by up to 1.1 percent and the rise slews
by up to 1.6 percent when the step was halved to 25 ps, and by up to 25 percent on a slew when it
was raised to 200 ps. Where the kickback's dip meets 90 percent of the supply, 50 ps is not short
enough. The dip probe of 2026-12-22 ran fifteen cycles in which port 1 reads the target word alone
after its read of 0, its read of 1 and a deselected cycle, and port 0 reads it after a masked write
and after a write of ones while port 1 reads it after a deselected cycle (the bench's dip sequence,
section "Publishing", holds these cycles too), at ss_100C_1v60, a clock slew of 0.04 ns and loads
from 8.9 to 10 fF, at largest steps of 50, 25, 10 and 5 ps, a session each:

- halving the step from 10 to 5 ps moved every figure by at most 0.3 percent (``dout0``'s rise slew
  after ``masked_same_after_idle`` at 9.3 fF, 1.2335 against 1.2368 ns), so 10 ps has converged
  there;
- at 10 ps the rise slews jump with the load: ``dout1``'s by 7.3 percent between 9.0 and 9.1 fF
  after ``one_idle`` (1.1310 to 1.2132 ns), and ``dout0``'s by 7.1 percent between 9.2 and 9.3 fF
  after ``masked_same_after_idle`` (1.1521 to 1.2335 ns). At 50 ps the same slews climb smoothly
  (1.1282 and 1.1478 ns after ``one_idle`` at 9.0 and 9.1 fF), 5.4 percent under the converged
  figure at worst; at 25 ps the jumps lie one 0.1 fF step higher. Away from the jumps, 50 ps
  moved the rise delays by up to 1.5 percent, the returns to 0 by up to 1.1 percent and their
  slews by up to 0.8 percent;
- at 9.1 fF, after ``one_idle``, ``dout1``'s return to 0 at 10 ps crosses 10 percent of the supply
  a second time, so its fall slew is 6.46 ns against 1.23 ns at 9.0 fF.

The whole read sequence at 10 ps on the same loads adds port 0's ``one_same`` and
``one_same_after_zero``, whose rise slews jump by 10.3 and 10.5 percent between 9.5 and 10 fF (1.150
to 1.268 and 1.154 to 1.275 ns). That session stopped with "timestep too small" at the start of the
clock edge of 479.975 ns, as did the fifteen cycles at 20 ps (at 89.975 ns) and the whole sequence
at 10 ps and a clock slew of 0.5 ns (at 41.6875 ns). At 20 ps the stop stayed at 89.975 ns with
``method=gear``, without KLU, with a clock written as a PWL source, and with ``xmu=0.49``,
``abstol=1e-10``, ``gmin=1e-10``, ``itl4=50`` or ``rshunt=1e12``; ``reltol=1e-4`` got past it, and
with it three of the five sessions of the first scan below ran whole. Steps of 10 ps take 3.9 times
as long as 50 ps (1,416 against 366 s on the fifteen cycles, with other sessions running), which
the CI sample cannot hold (``poram:ci_two_cores``). Tighter truncation settings at 50 ps do not
follow the jumps: on the whole sequence at 0.04 ns and 9.0 to 13.25 fF, ``trtol=1``,
``chgtol=1e-15`` or ``1e-16``, ``reltol=1e-4`` and ``method=gear`` each left its worst rise slew
5.4 to 7.2 percent from a run at 9 ps, a step of 25 ps left 5.2 percent, and steps near 7 ps only in a 4 ns
window after each falling clock edge (forced by two sine sources outside the circuit) left 6.1
percent, with the jumps 0.1 to 0.2 fF from those at 9 ps (runs of 2026-12-22). The read sessions
therefore keep 50 ps, the ss_100C_1v60 library starts above the jumps of most histories, at 10.5 fF,
and the bench's dip deck holds it at 10 ps just above that load.

Delays run from the clock's input threshold to the output threshold, and slews between the slew
thresholds, all read from the shipped Liberty header. A slew runs from the first crossing of the
near threshold to the last crossing of the far threshold before the next clock edge, because
``dout`` need not rise monotonically. Before ``s_en`` fires it follows ``dint_bar`` through the
output inverter, and the amplifier's kickback then dips it (from 1.471 V to 1.428 V at 4 fF) before
it settles at the supply. At ss_100C_1v60 and light loads the dip lies on the 90 percent threshold
(1.44 V), so a first-crossing slew of ``dout0`` after ``zero_idle`` jumped from 0.78 ns to 0.98 ns
between 4.0 and 4.5 fF. With the last crossing the jump remains but moves to between 3.2 and 3.7 fF
(0.717 ns to 0.958 ns at a clock slew of 0.005 ns; probe runs of 2026-12-20). No table can
interpolate across such a jump.

Where both ports read one word, the dip also depends on the decision that the other port's
amplifier held before. A load scan at 50 ps (runs of 2026-12-21, below) found at ss_100C_1v60:

- at 4.25 and 4.5 fF, ``dout1`` falls back through the delay threshold 2.35 to 2.42 ns before the
  next rising edge, after it has risen through it (after ``idle_same_after_write_one`` and
  ``idle_same_after_masked`` at 4.25 fF, after ``zero_same_after_one`` and ``idle_same_after_one``
  at 4.5 fF, at each clock slew up to 0.15 ns). Such a read crosses 50 percent of the supply three
  times, and the read deck fails on it;
- the largest rise slew of ``dout1`` steps by 6.2 percent between 5.84 and 5.87 fF (0.9790 to
  1.0400 ns at a clock slew of 0.00125 ns, set by ``one_same_after_idle`` and
  ``one_same_after_zero``);
- between 9.0 and 9.5 fF the largest rise slew climbs by 6.0 percent on ``dout1`` (``one_idle``)
  and by 7.1 percent on ``dout0`` (``masked_same_after_idle``), smoothly at 0.05 fF steps; at 10
  ps these climbs are the jumps above.

The ss_100C_1v60 library therefore covers loads from 10.5 fF up, and the lighter loads stand on the
pending list (``poram:dout_light_load:ss_100C_1v60``). The library of 2026-12-21, written from 6.0
fF, lay 5.3 percent under ``dout1``'s rise slew at 10 ps at 9.1 fF (1.1486 against 1.2132 ns) and
5.4 percent under ``dout0``'s at 9.3 fF (1.1673 against 1.2335 ns), at 0.04 ns.

Above 10.5 fF every history of the 51-cycle sequence was run at the five grid slews with steps of
10 ps or less and ``reltol`` 1e-4, which moves the dip probe's figures by at most 0.03 percent, in
two scans and at the index's own loads (runs of 2026-12-22, characterisation-form decks, one ngspice
session a slew and load set):

- the first at 9.5, 9.75, 10, 10.5, 11, 12, 13.25 and 14.5 fF, at 10 ps. The sessions at 0.00125,
  0.005 and 0.15 ns ran whole. The one at 0.5 ns stopped with "timestep too small" at 41.69 ns and
  ran whole at 9 ps; the one at 0.04 ns stopped at 493 ns, and a rerun at 9 ps ran whole;
- the second at 9 ps, at 12.25 to 14 fF in steps of 0.25 fF and at 16, 18, 20, 24, 27.56, 35, 50
  and 75 fF. All ten sessions ran whole, in 3,800 to 4,000 s each with ten sessions on eight cores;
- at 9 ps on the eight loads of the index. The five sessions ran whole, in 2,975 to 3,152 s each
  with five sessions on six cores.

Port 0's ``one_idle`` rise slew climbs steeply between 12 and 12.75 fF at every slew, by 9.1 percent
at 0.04 ns (1.2379, 1.2611, 1.3005 and 1.3510 ns at 12, 12.25, 12.5 and 12.75 fF), and from 12.75 fF
by under 1 percent a 0.25 fF step. Taking every figure as the library takes it (the slowest rise,
the earliest return to 0), the library, measured at 50 ps, lies within 2.2 percent of both scans at
every scanned load from 10.5 fF, and within 2.02 percent at every grid point (``dout0``'s rise slew
at 12.75 fF after port 0's ``one_idle``, 1.3238 against 1.3511 ns at 0.005 ns). In the second scan
the rise slews lie within 2.16 percent (``dout0`` at 13.0 fF after port 0's ``one_idle``, 1.3323
against 1.3617 ns at 0.00125 ns), the rise delays within 1.48 percent (``dout0`` at 20 fF), the
returns to 0 within 0.84 percent and their slews within 0.92 percent.

The index is 10.5, 11.5, 12.75, 14.5, 20, 27.56, 50 and 75 fF. From 14.5 fF it keeps the points of
the index that a scan at 50 ps placed (runs of 2026-12-21: ``poram characterise`` with the 51-cycle
sequence on 56 loads from 4 to 75 fF at the five grid slews, a search for the eight loads whose
linear intervals gave the least worst error over the scanned loads from 6.0 fF, worst 2.0 percent),
with 20 fF added in the middle of its interval to 27.56 fF, which lies on the bend of ``dout0``'s
``fall_transition`` after the masked write; below 14.5 fF, where the rise slews climb most steeply,
its points lie 1 to 1.75 fF apart. These points were not searched for; they were set before any
session of either scan had ended, so the scans test them, at loads between them, as the bench's
points between index points do (section "Publishing"). The scanned loads lie 0.5 to 1 fF apart
from 10.5 to 12 fF, 0.25 fF apart from 12 to 14.5 fF and 1.5 to 25 fF apart above; between them the
curves were not sampled.

A measure of any history that does not trigger, a read of 1 that has not risen before the next
rising edge, a return to 0 that has not happened while the clock is high, and any read of 0 that
rises above 10 percent of the supply are errors for that point.

Within each history a bus arc takes its worst bit: the slowest for the rise and the fastest for
the return to 0. The library then takes, entry by entry, the largest rise over the read histories
and the smallest return to 0 over all histories, writes included, because the return ends valid
data and a hold check downstream must see the earliest. The history that set each entry is
recorded in ``measured.txt`` and printed in the run report, with the spread between histories on
each load, for the rise and for the return to 0. The largest delay and the largest slew can come
from different histories. In ``measured.txt`` a write history is marked ``write`` on its
``history`` line and carries the two return tables only. Every Liberty file and every signoff
bench is written only from measured histories that are exactly those of the sequence, in its order
and of its kind.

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

Each published library gets its signoff read bench, in which every bit of a port carries its own
load, as in the read decks. The bits take the second load of the index, the middle of the next
interval, the first load, the middle of the first interval, the last two loads, the middle of the
last interval and the middle of the interval before it. Three decks run these eight loads a port,
and three decks that read one word on both ports eight loads of their own (below):

.. list-table::
   :header-rows: 1

   * - deck
     - clock slew
     - sequence
   * - ``grid``
     - the last of the index, so the table's far corner is a point
     - the whole read sequence
   * - ``between``
     - the middle of the interval after the second
     - the whole read sequence
   * - ``fresh``
     - the middle of the last interval
     - ten cycles from power-up (below)
   * - ``same``
     - the third of the index
     - nine cycles from power-up that read one word on both ports (below)
   * - ``same_between``
     - the middle of the last interval
     - the same nine cycles
   * - ``dip``
     - the third of the index
     - eighteen cycles from power-up, at steps of 10 ps at most (below)

The fresh sequence writes ones, reads 0 and then 1 on both ports (each port's ``zero_same``, which
sets most of ``dout0``'s ``cell_rise`` at ss_100C_1v60), writes zeros with port
1 deselected, reads 1 on both (port 0's ``write_zero_same_after_idle`` and port 1's
``idle_same_after_write_zero``), and then lets port 1 read 0 and 1 alone (its ``zero_idle``) with
port 0 deselected. It reaches six measured histories by a stimulus other than the measuring one, so
its two-sided rows at both ends of the load index are not replays of a measuring transient.
Signoff's logic check and the two Liberty faults run on it, since it reaches ``zero_same``, among
the slowest histories of both ports, in ten cycles.

The same-word sequence writes ones, reads 0 on both ports, and then reads the target word on both
ports three times: after the read of 0 (``zero_same``), after that read of 1 (``one_same``), and
after a read of 0 and a deselected cycle (``idle_same``). Its bits take eight loads spread evenly
between 5.5 and 12 fF and clipped to the load index (10.59 to 11.91 fF at ss_100C_1v60), where the
rise slews climb steeply, each inside an interval of the index, at the third clock slew and at the
middle of the last slew interval.

The dip sequence writes ones and reads 0 on both ports; port 0 and then port 1 read the target word
alone after a read of 0 (``zero_idle``) and after a read of 1 (``one_idle``), and port 1 after a
deselected cycle (``idle_idle``). Port 0 then reads it, with port 1 reading it after a deselected
cycle, after a masked write (``masked_same_after_idle``) and after a write of ones
(``write_one_same_after_idle``); both ports read it after a read of 1 (``one_same``), and port 0
after its read of 1 while port 1 follows its read of 0 of the other word (``one_same_after_zero``
and ``zero_same_after_one``). At a step of 10 ps these reads' rise slews jump with the load between
9.0 and 12.75 fF at ss_100C_1v60 (section "The read deck"). The deck steps at 10 ps at most, so it
follows the jumps that the read sessions' 50 ps smooths, at the third clock slew, and its bits take
loads 0.1, 0.25, 0.5, 0.75, 1, 1.5, 2.5 and 4 fF above the first load of the index.

Every table of every bit gets a row for each history of its deck that takes part in it, so a write
gets rows on the return to 0 and none on the rise. The history whose own table, interpolated at the
bit's point, is the slowest (for the rise) or the earliest (for the return to 0) gets a two-sided
row of 5 percent or 2 ps around the library value. Every other history gets a one-sided row: an
upper bound for the rise and a lower bound for the return to 0. A history slower than the library
then fails its row, and a library whose delay and slew were set by different histories passes. The
direction of these rows is fixed by the arc, not taken from the writer. Every read of 0 in a
sequence must stay under 10 percent of the supply.

The bits of the cut agree to 0.0000 ns on one load, so each bit of a deck takes a load of its own.
The decks check 16 points of every history, 8 more of the six fresh histories, 16 more of each
port's three same-word histories and 8 more, at a step of 10 ps, of each history of the dip deck. The
second clock slew of the index is not a grid point of the bench, and every history but the fresh and same-word ones is checked in the last slew interval only
at its end.

The read slice
--------------

The read slice is the read critical path of one data bit, cut from the macro's own netlist by the
same code as the macro cut, with the same held loads and merging. It is the reference that the
solver will be held to, and its height and width are parameters, so that a slice can be built for
sizes that no macro has. ``poram slice`` builds and runs it, and ``make slices`` writes
``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``.

The slice keeps live:

- the control logic of both ports with the delay chain and the replica columns, and the address
  flops, predecoders and decoder gates of the target row;
- the wordline driver of each port for that row;
- the live cell (the target word's cell of the bit, storing 1) and a second live cell of the same
  mux group on the same row (the other word's cell, storing 0);
- the precharge and column-mux devices of those two columns, and the bit's sense amplifier, whose
  output inverter drives ``dout``. These macros have no output latch after the sense amplifier,
  which is itself the latch.

The other bits' sense amplifiers and write drivers, and every cell off the two columns and the
target row, stay as held loads on the nets that the slice keeps. Both ports read the row in the
same cycle, so that the slice repeats the slowest read history of the macro cut (``zero_same``, a
read of 1 after a read of 0 on both ports).

Height and width
~~~~~~~~~~~~~~~~

``N`` is the number of cells on each kept column, the live one included, and ``M`` the number of
array cells on the target row, both live cells included. The held cells of a kept column (``N - 1``),
of each replica column (the macro's count plus ``N`` less its rows) and of the row (``M - 2``) are
written as one cell's devices with ``m`` set to a group's size, in up to 8 groups a line. A slice
keeps the decoder, drivers, delay chain and periphery of the macro it is cut from, and we allow it
at most one doubling of that macro's array, the step between the kit's sizes: ``N`` from 2 to twice
the macro's rows and ``M`` from 2 to twice its columns. Any other size, a bit outside the macro and
a macro without a replica column are errors.

Wire ladders
~~~~~~~~~~~~

With the wire file of the bitcell (see *Wire RC of the bitcell*), every kept line becomes an RC
ladder with one section for each held group. The kit's layout places port 0's decoder to the left
of the array and its sense amplifiers below, and port 1's to the right and above, so the ladders run
as follows.

.. list-table::
   :header-rows: 1

   * - line
     - driven end
     - positions, in order
     - cells of wire at each position
   * - ``bl0``, ``br0`` of each kept column
     - bottom (port 0's precharge and mux)
     - ``b``, ``g1`` to ``gG``, ``t``
     - 0, the group sizes, 1
   * - ``bl1``, ``br1`` of each kept column
     - top (port 1's precharge and mux)
     - the same
     - the same
   * - ``wl0`` of the target row
     - left (port 0's driver)
     - ``l``, ``g1`` to ``gG``, ``o``, ``w``, ``r``
     - 1, the group sizes, 1, 1, 1
   * - ``wl1`` of the target row
     - right (port 1's driver)
     - the same
     - the same

The target row is placed at the top of the columns and the live cells at the right end of the row
(``o`` for the other cell, ``w`` for the live cell), which is the far corner for port 0. Port 1 then
reads a cell next to its own periphery, so its figures from this slice are the best case of the
array and feed no arc. The replica column of port 0 sits at ``l`` and that of port
1 at ``r``, and each replica wordline row next to its port's periphery. A resistor of the cells'
resistance leads into each position. The capacitance of those cells is split half to each end of
the resistor (pi sections), so that the far end sees the Elmore delay of the distributed line at
any section count. It is made of the line's ``ground``, ``cell`` and ``next`` figures to ground, its
``vdd`` figure to the supply, and a coupling capacitor to every other line of the same column (or
between ``wl0`` and ``wl1``) at the same position. Coupling to a line that is not laddered at that place (a wordline crossing a held
cell, a bitline under a held row cell) goes to ground, because that line holds still in a read.
The storage-node figure goes to ground too, for every cell.

The subcircuit's port list is the macro's inputs and supplies, the bit's ``dout0`` and ``dout1``,
and the probes ``wl_en0``, ``wl_en1``, ``wl0_far`` (the right end of ``wl0``), ``wl1_far`` (the left
end of ``wl1``), and ``bl0``, ``br0``, ``bl1``, ``br1`` (the live column's bitlines at their own
column mux). Without the wire file the same slice is written with no ladders, and a probe that is
then another net is joined to it by a zero-volt source.

Figures
~~~~~~~

The deck runs four cycles of 16 ns (10 ns high), the clock slew and load of the run on both ports:
a deselected cycle that precharges, a read of the other cell (0) on both ports, the read of the
live cell (1) on both ports, and a read of the other cell again.

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
   * - wordline delay
     - ``wl_en0`` rising through 50 percent
     - ``wl0_far`` rising through 50 percent
   * - bitline swing time
     - ``wl0_far`` rising through 50 percent
     - ``bl0 - br0`` rising through 10 percent of the supply
   * - clk-to-dout
     - ``clk0`` falling through its threshold
     - ``dout0`` rising through its threshold

The swing is taken between the live column's own bitlines above the column mux, because the sense
amplifier's inputs keep the previous decision's differential. Every run also measures ``dout`` of
both ports in the reads of 0 (each must stay under 10 percent of the supply), the rise of both
ports in the read of 1, and the lowest and highest voltage of each live cell's storage nodes from
the end of the first cycle on (each must stay on its side of half the supply). A wrong read or a
flipped cell is reported as a finding with the run and makes ``poram slice`` exit non-zero; it is
never dropped.

The slice without wire ladders at ``N = 128``, ``M = 64`` has the macro cut's own array, so the
same run compares its clk-to-dout with the macro cut's under the same four cycles, clock slew and
load.

Results
~~~~~~~

``make slices`` of 2026-12-20 (clock slew 0.04 ns, 0.012 pF on both ``dout`` pins, bit 0), every
figure in ns:

.. list-table::
   :header-rows: 1

   * - corner
     - N
     - M
     - wordline delay
     - bitline swing
     - clk-to-dout
     - read
   * - tt_025C_1v80
     - 32
     - 64
     - 0.2776
     - 0.2353
     - 2.5053
     - correct
   * - tt_025C_1v80
     - 64
     - 64
     - 0.2776
     - 0.3506
     - 2.7166
     - correct
   * - tt_025C_1v80
     - 128
     - 64
     - 0.2776
     - 0.5333
     - none
     - wrong
   * - tt_025C_1v80
     - 256
     - 64
     - 0.2774
     - 0.3564
     - none
     - wrong
   * - tt_025C_1v80
     - 32
     - 128
     - 0.3829
     - 0.2921
     - 2.5854
     - correct
   * - tt_025C_1v80
     - 128
     - 128
     - 0.3829
     - 0.6102
     - none
     - wrong
   * - tt_025C_1v80
     - 256
     - 128
     - 0.3829
     - 0.4544
     - none
     - wrong
   * - ss_100C_1v60
     - 32
     - 64
     - 0.4071
     - 0.4601
     - 3.9556
     - correct
   * - ss_100C_1v60
     - 64
     - 64
     - 0.4071
     - 0.6906
     - none
     - wrong
   * - ss_100C_1v60
     - 128
     - 64
     - 0.4071
     - 1.1290
     - none
     - wrong
   * - ss_100C_1v60
     - 256
     - 64
     - 0.4071
     - 1.9410
     - none
     - wrong
   * - ss_100C_1v60
     - 32
     - 128
     - 0.5364
     - 0.5639
     - 4.0775
     - correct
   * - ss_100C_1v60
     - 128
     - 128
     - 0.5364
     - 1.2448
     - none
     - wrong
   * - ss_100C_1v60
     - 256
     - 128
     - 0.5364
     - 2.0621
     - none
     - wrong

With the ladders the slice reads wrongly from ``N = 128`` at tt_025C_1v80 and from ``N = 64`` at
ss_100C_1v60. At ``N = 256`` and tt ``dout0`` even stays high through the reads of 0, since the
amplifier started from a 1. The sense amplifier is a cross-coupled latch whose pFETs are always on,
with pFET isolation devices to the column mux and an nMOS mux, so it keeps the previous decision
between reads. A probe at ``N = 128``, tt_025C_1v80 shows the mechanism. After the read of 0,
``dint`` sits at 1.18 V (a threshold below the precharged bitline) and ``dint_bar`` at the supply.
In the read of 1 the word column's select is high, but the latch pFET whose gate is ``dint`` holds
``dint_bar``, and through the isolation device the mux output, at 1.80 V, so the mux must sink that
pFET's current before ``dint_bar`` can fall. With the wire capacitance ``br0`` has fallen only to
0.88 V (and ``bl0``, pulled by the pair coupling, to 1.49 V) when ``s_en`` fires 1.9 ns after the
wordline, and the latch keeps 0. Without the ladders ``br0`` is at 0.16 V by then. The swing figure
depends on the latch's start state for the same reason (at ``N = 256``, tt, the latch already held a
1 and the swing came out shorter than at ``N = 128``). The precharge is a pulse of about 2 ns after
the rising edge, and with the ladders it leaves the bitlines of ``N = 128`` at 1.735 V.

Without the ladders at ``N = 128``, ``M = 64``, against the macro cut under the same four cycles:

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - slice (ns)
     - macro cut (ns)
     - difference
   * - tt_025C_1v80
     - clk-to-dout
     - 2.2694
     - 2.2581
     - 0.50 percent
   * - tt_025C_1v80
     - wordline delay
     - 0.1878
     - 0.1878
     - 0.03 percent
   * - tt_025C_1v80
     - bitline swing
     - 0.0971
     - 0.0921
     - 5.4 percent
   * - ss_100C_1v60
     - clk-to-dout
     - 3.4783
     - 3.4672
     - 0.32 percent
   * - ss_100C_1v60
     - wordline delay
     - 0.2798
     - 0.2796
     - 0.08 percent
   * - ss_100C_1v60
     - bitline swing
     - 0.1812
     - 0.1717
     - 5.5 percent

The macro cut's wordline delay and swing are measured on its own nets under the same stimulus, a
second simulation of both figures. The swing differs by more than 5 percent because ``bl0`` decays
further after the precharge pulse in the slice (1.697 V against 1.726 V before the read, probe at
tt_025C_1v80), so the read starts from a larger opposite differential; ``br0`` falls at the same
rate in both. In the slice the column select ``sel0_0`` rises later during the precharge pulse
(1.534 V against 1.642 V at 49.0 ns), so the mux output and ``dint`` charge later and draw more
charge from ``bl0`` after the pulse. The other bits' mux devices on ``sel0_0`` (14 of 16, and as many
on ``sel1_0``) are held loads with both channel terminals at the supply, where the macro cut keeps
them live. The macro cut with those 28 devices held the same way gives the slice's select edge,
``bl0`` level and swing (0.0971 ns, probe run at tt_025C_1v80), so the holding rule is the cause. The
difference stands on the pending list.

The pass-gate bench
~~~~~~~~~~~~~~~~~~~

``make slice-bench`` writes signoff's bench for the pass-gate fault from the recorded report,
without simulating: the slice at ``N = 128``, ``M = 64`` with the ladders at each corner, with rows of
5 percent or 2 ps around its recorded bitline swing time. Because that slice reads wrongly, its
clk-to-dout cannot be held, so the bench also runs the slice without ladders and holds its swing and
clk-to-dout. The ``pass_gate`` patch writes each read pass device of the live cell (the nFETs whose
gates are the wordlines) as two L = 0.15 um devices in series, since a single device of 0.30 um is
outside the model's only bin.

The fault moves the figures as follows (``poram slice`` built from a copy with the patch applied,
``N = 128``, ``M = 64``, runs of 2026-12-20):

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - without fault (ns)
     - with fault (ns)
     - change
   * - tt_025C_1v80
     - swing, ladders
     - 0.5333
     - 0.7300
     - +36.9 percent
   * - tt_025C_1v80
     - swing, no ladders
     - 0.0971
     - 0.1314
     - +35.3 percent
   * - tt_025C_1v80
     - clk-to-dout, no ladders
     - 2.2694
     - 2.3049
     - +1.6 percent
   * - ss_100C_1v60
     - swing, ladders
     - 1.1290
     - 1.6076
     - +42.4 percent
   * - ss_100C_1v60
     - swing, no ladders
     - 0.1812
     - 0.2564
     - +41.5 percent
   * - ss_100C_1v60
     - clk-to-dout, no ladders
     - 3.4783
     - 3.5601
     - +2.4 percent

Both swing rows catch the fault. Clk-to-dout of the slice without ladders does not, because there
``s_en``, timed by the replica column, and not the bitline sets the access time, and with the
ladders the read is wrong with and without the fault. That miss stands on the pending list.

The solver
----------

The solver runs a deck of the kind that ``decks/*.sp`` writes, from the same text that ngspice
reads, with the device behaviour taken from the tables of *Device tables*. ``poram solve DECK``
prints the deck's ``meas`` figures as ngspice prints them, so that one parser reads both.

It reads ``.temp`` (which must match the corner), ``.option`` lines (reported, never applied, so
that no deck tunes the solver), subcircuits through the project's netlist reader and flattener,
``X`` instances of the five ``sky130_fd_pr`` FET models with W, L and ``m``, resistors, capacitors,
voltage sources (DC, PWL with rising times, PULSE with all seven arguments), a B source of a node
voltage or a difference of two, ``.ic``, one ``tran`` from 0 with its step, stop and maximum step,
and ``meas tran`` lines of the trigger and target kind or of a maximum or minimum over a window.
A node name of the top that begins with an instance name (``xsense.dint``) is that instance's
net, in any case, as in ngspice, and an unknown one is an error that names it.
``.lib`` and ``.include`` of the kit's model file are read for the section only. Any other card or
element, a parameter on a subcircuit instance and an ``.include`` inside a subcircuit stop the run
with an error naming the file and line.

Equations
~~~~~~~~~

The unknowns are the node voltages and one current for each voltage source (modified nodal
analysis). A FET contributes its drain current and the time derivatives of its four terminal
charges, all read from the table of its geometry and corner (value and derivatives) and scaled by
``m``. The table is read as ``devices::lookup`` reads it: with source and drain exchanged for
negative vds, with the parts that the exchange turns over taken out at vds = 0 (see *What it does
not model*), and with the voltages, current and charges negated for a pFET, whose table is stored
mirrored. Capacitors are charges too, so the charge that leaves a supply equals the charge that the
circuit stores. Every node charge is integrated by backward Euler or by the trapezoidal rule; the
first step after every breakpoint is backward Euler, because the trapezoidal rule rings there on a
stiff node. Breakpoints lie at every corner of a PWL or PULSE source. Linear systems are solved by
Eigen's sparse LU, with the symbolic analysis done once a circuit and reused at every step.

Newton and tolerances
~~~~~~~~~~~~~~~~~~~~~

The tolerances are ngspice's defaults, each set once: reltol 1e-3, vntol 1e-6 V, abstol 1e-12 A,
chgtol 1e-14 C and trtol 7. A point has converged when the last update of every unknown lies within
reltol of the larger of its old and new value plus vntol (abstol for a source current), no FET
terminal was clipped in that iteration, and the residual of every node lies within reltol of the
largest single current into it plus abstol. Each FET terminal node moves at most 0.5 V in one
iteration, which keeps Newton on the tables' well-behaved side of a large step. The operating point
may take 100 iterations and a time step 10 (ngspice's itl1 and itl4).

The operating point at time 0 honours ``.ic`` as ngspice does without ``uic``: the named nodes are
held through 1e10 S while it is found and released for the transient. The hold counts in the residual
rule as a conductance to ground beside a current source of 1e10 S times the level, because one last
bit of a held node at the supply already carries about 2 uA. The update test therefore decides
convergence at a held node. A conductance of 1e-12 S
(ngspice's gmin) is placed from the drain and from the source of every FET to its bulk, and none
across drain and source. The lookup takes the drain junction's current at vds = 0 out of the
table's drain current, which then holds only the change of that current with vds. When the
operating point fails, gmin stepping from 1e-3 S and then source stepping in tenths are tried. A
node with no DC path is an error that names it.

Time step
~~~~~~~~~

The step follows ngspice's truncation-error rule, applied to the summed charge at each node:
backward Euler with a factor of one half, the trapezoidal rule with one twelfth and a square root.
A step whose proposed successor is under 0.9 of it is rejected; the next step is at most twice the
last and never above the deck's maximum step (``min(tstep, tstop/50)`` when the deck gives none).
After a Newton failure the step is divided by 8 and taken by backward Euler. Below 1e-11 of the
maximum step the run stops with an error that names the time and the node of the largest residual.
The first step is a tenth of ``min(tstop/100, tstep)``; after a breakpoint it is at most a tenth of
the smaller of the last step and the gap to the next breakpoint. No figure is written from a run
that did not finish.

What it does not model
~~~~~~~~~~~~~~~~~~~~~~

The solver knows only what the tables hold: the five FET models inside the bias box of the sweeps
(a tenth of the supply beyond each rail), at the corner's temperature, with no noise, mismatch or
self-heating. ``.param`` lines are kept but not applied, a B source can only copy a node voltage or
a difference of two, ``gnd`` is ground at the top level only, and a subcircuit in one file cannot
instance one from another file. A missing table is an error that names the geometry, the corner and
the ``poram devices`` command that sweeps it.

The tables' drain current at vds = 0 holds the drain junction's current, which is mostly ngspice's
gmin at the junction's reverse bias (1.81 pA at 1.8 V in the latch nFET), and their qd and qs there
differ slightly. Both parts change sign when the lookup exchanges source and drain, so a FET whose
drain and source sit at one voltage would be read differently on the two sides of vds = 0. The
bitcell case has such FETs (the port 0 access device of Q_bar with its bitline and Q_bar at the
supply, and the pull-downs of Q with drain and source at ground), and Newton alternated across
vds = 0 there until the run stopped. The lookup therefore takes both parts out before the exchange.
At every vgs and vbs the drain current loses its own value at vds = 0, and qd and qs lose half of
qd - qs there with opposite signs, which keeps their sum. qg and qb are read as stored. Every
reading is then continuous across vds = 0, and so are the drain current's first derivatives.

Inside the bias box the change is at most 2.4 pA of drain current in an nFET and 6.0 pA in a pFET
(at vgs = vbs = -1.1 vdd), 1.9e-18 C of qd or qs in the BSIM4 devices (``pfet_01v8`` W = 7, whose
qd - qs at vds = 0 is about 3.5e-18 C with the sign of vbs) and under 1e-25 C in the latch devices. The gmin of both junctions is put
back by the solver, so what is not modelled is the junction current beyond gmin at vds = 0 (0.01 pA
at 1.8 V of reverse bias in the latch nFET, up to 4 pA in a pFET at the edge of the box) and an
extra current of gmin times vds from drain to source. Against the bounds of the device checks of
*Device tables* the change moves a current ratio by at most 0.006 and a charge ratio by at most
0.016.

Held to ngspice on small decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``poram solver-cases`` (``make solver-small``) fills each deck of ``tests/cases/solver`` with a corner
and with an input ramp and a load drawn log-uniform from a fixed seed (0.005 to 0.5 ns, 2 to 75 fF,
one draw a case and corner), runs the same text in ngspice and in the solver, reads both logs with
the read deck's parser, and holds every figure to 5 percent or 2 ps. The cells come from the
macro's own netlist, copied into a fixture. No tolerance or step rule was set on any of these
decks, so none of them is a tuning deck.

.. list-table::
   :header-rows: 1

   * - case
     - figures
   * - ``rc_ladder``: 10 sections of 1 kohm and 20 fF
     - far-end 50 percent delay with both methods, and the far end never above the supply
   * - ``inverter``: two inverters of the cut's most common geometries
     - delay and 10 to 90 percent slew of both edges
   * - ``wordline``: the macro's wordline driver into 96 cells of port 0 as pi sections
     - enable to far end, 50 percent
   * - ``bitcell``: one dual-port cell reading its stored 0 into loaded bitlines, from ``.ic``
     - wordline at 50 percent to a bitline difference of a tenth of the supply
   * - ``sense_amp_after_0``, ``sense_amp_after_1``: the macro's sense amplifier after each prior
       decision
     - enable to ``dout`` (a read of 1); enable to the falling inner node, with ``dout`` held low
       (a read of 0, which gives ``dout`` no edge)

In the run of 2026-12-20 (``reports/solver_small_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``) every
figure of the six cases met its bound at both corners, the largest error being a 1.1 ps (5.5 percent
of 20.7 ps) fall slew of the inverter. The bitcell case gave 16.31 ps against 16.31 ps from ngspice
at tt_025C_1v80 and 40.01 ps against 40.00 ps at ss_100C_1v60. The trapezoidal rule put the ladder's
delay within 0.01 percent of ngspice and backward Euler within 1 percent. The solver ran a case in
0.004 to 0.95 s against 4.6 to 7.9 s for ngspice, most of which is the loading of the kit's models;
a paired timing with ``farm-bench`` is not made yet. The reads at vds = 0 cost time. Run one after
the other on the same machine, the wordline case took 1.22 s against 0.75 s for the build without
them.
