Wire RC of the bitcell
======================

The read slice will place the wordlines and bitlines of the dual-port bitcell
``sky130_fd_bd_sram__openram_dp_cell`` as RC ladders, with coupling capacitors between ladders.
The kit's netlists carry no wire parasitics, so we extract them once from the kit's layout with
Magic and the kit's Magic tech file, and commit the figures for one cell in
``tests/cases/wire/openram_dp_cell.rc``. ``read_wire_rc()`` (``src/netlist/wire.h``) reads that
file into SI units. The slice itself is not built here.

The file holds one figure a line, as name, value and unit (``um``, ``ohm`` or ``fF``), with ``#``
comments. The reader rejects a missing file, a line of any other shape, an unknown or repeated
name, a unit of the wrong kind, a negative value, a zero length or resistance and a missing
figure, and names the file and line. A capacitance of zero is valid, because Magic writes nothing
for two nets that do not couple.

Every figure below comes from one run on 2026-12-20 with Magic 8.3.629 and tech sky130A 1.0.493,
extract style ``ngspice()``::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        tests/cases/wire/extract_rc.tcl

The script writes the figure file, with the date and tool versions in its header, and keeps its
scratch cells and ``.ext`` files in ``build/wire/extract``. It takes about 5 s.

Layout
------

We extract the cell where the kit places it, in the bitcell array of
``sky130_sram_1kbyte_1rw1r_8x1024_8`` (``libs.ref/sky130_sram_macros/mag``). That array holds
64 columns by 128 rows of ``sky130_fd_bd_sram__openram_dp_cell_3``, mirrored in x on odd columns
and in y on odd rows. Its layout is that of ``sky130_fd_bd_sram__openram_dp_cell`` in the same
folder, apart from port numbers and GDS properties, and the script stops if that ever changes.
The kit's other dual-port macros place ``sky130_fd_bd_sram__openram_dp_cell`` itself or its
copies ``_1`` and ``_2``, which differ from it only in labels and ports. The copy in the separate
``sky130_fd_bd_sram`` cell library is a different drawing (other well and implant layers, via
shapes one unit larger) and is not used.

The cell is 3.12 um along the wordlines and 1.975 um along the bitlines.

.. list-table::
   :header-rows: 1

   * - line
     - layer
     - drawn position in the cell (5 nm units)
     - neighbours on the same layer
   * - ``wl0``
     - metal2, 0.24 um
     - y 323 to 371
     - gnd strap below, ``wl0`` of the mirrored row above, 0.24 um apart
   * - ``wl1``
     - metal2, 0.24 um
     - y 103 to 151
     - gnd straps on both sides
   * - ``bl0``
     - metal1, 0.18 um
     - x 78 to 114
     - gnd rail and ``br0``, 0.18 um apart
   * - ``br0``
     - metal1, 0.18 um
     - x 150 to 186
     - ``bl0`` and vdd rail
   * - ``bl1``
     - metal1, 0.18 um
     - x 294 to 330
     - vdd rail and ``br1``
   * - ``br1``
     - metal1, 0.18 um
     - x 366 to 402
     - ``bl1``, and the metal1 landings of the wordline vias

Capacitance
-----------

A lone cell is a poor model of its place in the array. Its bitlines are drawn from y -104 to 420,
a third longer than the pitch, because the mirrored rows above and below draw the same wire over
the overlap. Its edges also face empty space where the array has wires. We therefore cut windows
out of the kit's array and extract those:

- ``flatten -dobox`` copies a window of the array into a flat cell in scratch, and the script
  labels every line, every column's vdd and the gnd net in it.
- Bitline windows are 3 columns wide and 6 or 8 rows tall. Wordline windows are 3 rows tall and 6
  or 8 columns wide. All start near the middle of the array.
- The figure for one cell is the difference between the longer and the shorter window for the
  middle line, divided by the two cells added. Both windows end in the same place of the mirror
  pattern, so their edge effects cancel.
- Windows of 4 rows and of 4 columns are extracted as well. The figures from 4 and 6 agree with
  those from 6 and 8 to 0.01 aF, so the windows are long enough.

Magic names the substrate after the net that the taps connect it to, and this cell ties its
p-well to gnd, so the gnd wires and the substrate come out as one node. That node is ``ground`` in
the file, and it is what a ladder should tie to 0 V. The script extracts every window a second
time with the tap contacts (``psubdiffcont``) erased, which parts the two into ``gnd`` and
``sub``. Their sum must equal ``ground`` within 2 percent. It does to within half a percent on
every line, and it shows that a bitline sees almost nothing of the substrate itself.

The script also stops if any capacitance is negative, if a labelled net is missing from an
extraction, or if a wordline-to-bitline coupling differs by more than 2 percent between the
wordline and the bitline windows (they agree to 0.001 aF).

Per-cell capacitance of each line, in fF:

.. list-table::
   :header-rows: 1

   * - line
     - ground
     - gnd
     - sub
     - vdd
     - cell
     - next
   * - ``wl0``
     - 0.5750
     - 0.4415
     - 0.1335
     - 0.0705
     - 0.1516
     - 0.5561
   * - ``wl1``
     - 1.1219
     - 0.9889
     - 0.1330
     - 0.0726
     - 0.1640
     - 0
   * - ``bl0``
     - 0.2690
     - 0.2630
     - 0.0051
     - 0.0003
     - 0.0967
     - 0.0115
   * - ``br0``
     - 0.0647
     - 0.0578
     - 0.0069
     - 0.2256
     - 0.1599
     - 0.0013
   * - ``bl1``
     - 0.2296
     - 0.2211
     - 0.0085
     - 0.2391
     - 0.1583
     - 0.0167
   * - ``br1``
     - 0.1999
     - 0.1841
     - 0.0149
     - 0.0004
     - 0.0976
     - 0.0032

``vdd`` includes the n-well, which the cell ties to vdd. ``cell`` is the two storage nodes of
every cell the line passes. ``next`` is the same kind of line in the adjacent rows (wordlines) or
columns (bitlines).

Coupling between lines, per cell, in fF:

.. list-table::
   :header-rows: 1

   * - pair
     - fF
     - pair
     - fF
   * - ``bl0``-``br0``
     - 0.2139
     - ``wl0``-``bl0``
     - 0.0327
   * - ``bl1``-``br1``
     - 0.2256
     - ``wl0``-``br0``
     - 0.0585
   * - ``bl0``-``bl1``
     - 0.0165
     - ``wl0``-``bl1``
     - 0.0246
   * - ``bl0``-``br1``
     - 0
     - ``wl0``-``br1``
     - 0.0674
   * - ``br0``-``bl1``
     - 0.0233
     - ``wl1``-``bl0``
     - 0.0242
   * - ``br0``-``br1``
     - 0.0101
     - ``wl1``-``br0``
     - 0.0244
   * - ``wl0``-``wl1``
     - 0.0359
     - ``wl1``-``bl1``
     - 0.0527
   * -
     -
     - ``wl1``-``br1``
     - 0.0848

The pair coupling is close to the largest other figure of each bitline, so a ladder that ties it
to ground misstates the differential swing. The vdd rail between the ports keeps their
coupling to a tenth of that. The adjacent columns add little because the gnd rail at each column edge
shields them. Across rows it is the other way round for ``wl0``. It faces the ``wl0`` of the
mirrored row 0.24 um away, in metal2 and in its poly gate line, and that coupling is as large as
its ground figure. ``wl1`` lies between gnd straps and has no such neighbour.

Reported figures
----------------

An earlier Magic extraction of this cell was reported at about 0.42 fF from ``bl0`` to substrate,
0.29 fF from ``bl0`` to ``br0``, and for ``br0`` 0.190 fF to substrate and 0.299 fF to vdd. Those
are the figures of the lone cell. Our script extracts the lone cell too and writes its figures
as a comment in the figure file, and they match (0.4214, 0.2916, 0.1902 and 0.2991 fF). The
per-cell figures in the array are lower:

.. list-table::
   :header-rows: 1

   * - figure
     - reported, lone cell
     - in the array
     - change
   * - ``bl0`` to ground
     - 0.42
     - 0.2690
     - -36 percent
   * - ``bl0`` to ``br0``
     - 0.29
     - 0.2139
     - -27 percent
   * - ``br0`` to ground
     - 0.190
     - 0.0647
     - -66 percent
   * - ``br0`` to vdd
     - 0.299
     - 0.2256
     - -25 percent

Most of the drop is the overhang. A bitline of the lone cell is 2.62 um long against a 1.975 um
pitch, which alone takes a quarter off. The rest of the drop for ``br0`` is field that reaches
the substrate in the lone cell and ends on neighbouring wires in the array. With the taps
parted, the lone ``br0`` has 0.1019 fF to the substrate itself against 0.0069 fF a cell in the
array.

Resistance
----------

Magic's own resistance extraction was tried once on 2026-12-20, on a copy of the lone cell's
``.mag`` in scratch (saved as ``cell.mag``), with the same Magic set-up::

    load cell
    extract do resistance
    extract all

Magic 8.3.629 ended with a segmentation fault (exit status 139) after "Processing cell cell for
resistance extraction" and left an empty ``.res.ext``. We did not pursue it.

The resistance is therefore the drawn geometry times the tech file's sheet resistance. Each line
runs the whole pitch on one layer, so no via or contact is in series along it. The script reads
the width of each line in the middle cell of a window with ``select chunk`` and the sheet
resistance from the tech file's ``resist`` lines (125 mohm/sq for both metal1 and metal2), so
``wl0`` and ``wl1`` have 13 squares (1.625 ohm a cell) and the bitlines 10.97 squares
(1.3715 ohm a cell). Two simplifications are made:

- The wordline widens at its via landing (82 units long), which the squares ignore. The
  resistance is about 3 percent high.
- The wordline's poly gate line runs in parallel with the metal2 and is ignored. At 48.2 ohm/sq it
  carries well under 1 percent of the current.

Hand calculations
-----------------

The checks are unit tests in ``tests/unit/wire_test.cpp`` on the committed file, with each
calculation written out beside its test. Every band is narrower than a factor of 2 either way.
We doubled and halved all capacitances, and then all resistances and lengths, in the file and
ran the tests, and every change failed at least one check of its kind.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - hand
     - extracted
     - band
   * - cell pitch
     - 624 and 395 units of 5 nm
     - 3.12 and 1.975 um
     - 3.12 and 1.975 um
     - x/÷ 1.01
   * - ``wl0``, ``wl1`` resistance
     - 0.125 ohm/sq x 3.12 um / 0.24 um
     - 1.625 ohm
     - 1.625 ohm
     - x/÷ 1.25
   * - bitline resistance
     - 0.125 ohm/sq x 1.975 um / 0.18 um
     - 1.372 ohm
     - 1.3715 ohm
     - x/÷ 1.25
   * - ``bl0`` to ground per um
     - area 25.78 aF/um2 x 0.18 um, sidewall to the gnd rail 44 aF/um / (0.18 + 0.25), metal2 gnd
       straps over 131 of 395 units at 133.86 aF/um2
     - 114.9 aF/um
     - 136.2 aF/um
     - x/÷ 1.4
   * - ``bl0``-``br0``, ``bl1``-``br1`` per um
     - sidewall rule 44 aF/um / (0.18 + 0.25), above the oxide plate 3.9 e0 x 0.36 / 0.18 = 69.1
       aF/um
     - 102.3 aF/um
     - 108.3 and 114.2 aF/um
     - x/÷ 1.3
   * - ``br0`` to vdd per um
     - sidewall to the vdd rail 102.3 aF/um, n-well under it 25.78 aF/um2 x 0.18 um
     - 106.9 aF/um
     - 114.2 aF/um
     - x/÷ 1.3
   * - ``wl0`` to the adjacent ``wl0``
     - metal2 50 aF/um / (0.24 + 0.3) x 3.12 um, poly 16 aF/um / 0.24 x 2.70 um
     - 0.469 fF
     - 0.5561 fF
     - x/÷ 1.4

A hand check of the ground figure alone would pass with the pair coupling missing, so the pair
coupling has its own check, with the plate as a floor. The pitch check (624 by 395 units of 5 nm)
catches the factor of 2 between Magic's internal units and lambda in this layout
(``magscale 1 2``).

Not extracted
-------------

- Gate, overlap and junction capacitance of the access devices. They belong to the transistor
  models, and the tech file leaves diffusion and gate area to them.
- The branch from a bitline down to its access device passes one metal1-to-li contact and one
  li-to-diffusion contact (9.3 ohm and 185 ohm in the tech file). That resistance is neither in
  these figures nor in the kit's netlist.
- The extraction corners of the tech file (``hrhc``, ``lrlc`` and the others). All figures are the
  nominal style.
- Cells at the array edge, and the replica and dummy columns. The figures are for an interior
  cell.
- No hand check covers the storage-node, substrate-only or wordline-to-bitline figures, which
  come from many small shapes. The ground sum and the row-against-column agreement check them
  instead.

Run hazard
----------

Magic writes a cell's ``.ext`` file next to its ``.mag``. Running ``extract all`` on a kit cell
loaded by name writes into the kit's own folder, which is writable on this machine. The script
flattens every window into a new cell and saves it in scratch before it extracts.
