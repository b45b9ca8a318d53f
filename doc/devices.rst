Device tables
=============

The solver runs cuts of the macros from tables of drain current and terminal charge, one table
for every device geometry of the cut at every corner. Poram sweeps each table in ngspice from the
kit's ``sky130_fd_pr`` models through ``libs.tech/combined/sky130.lib.spice`` and proves it
against ngspice at bias points that took no part in building it. The tables live in the build
folder (``OUT/CORNER/KEY.table``) and are never committed.

Geometries
----------

The list is read from the cut itself, so a slice and a macro cut each get exactly their own set.
Every ``X`` card whose subcircuit is a ``sky130_fd_pr`` device adds its model, W and L. The
multiplier ``m`` is not part of the key, and widths and lengths are compared on a 0.1 nm grid, so
``w=2`` and ``w=2.0`` are one geometry (key ``sky130_fd_pr__pfet_01v8_w2_l0.15``). The old name
``special_pfet_pass`` is read as ``special_pfet_latch``, as the netlist reader does.

Five models have a sweep set-up. Any other model stops the run with an error that names the
device and corner.

.. list-table::
   :header-rows: 1

   * - model
     - ngspice model
     - charges that ngspice reports
   * - ``nfet_01v8``, ``pfet_01v8``, ``special_nfet_01v8``
     - BSIM4 (level 54, version 4.5)
     - intrinsic ``qg``, ``qd``, ``qs``, ``qb``
   * - ``special_nfet_latch``, ``special_pfet_latch``
     - BSIM3 (level 49, version 3.2)
     - terminal ``qg``, ``qd``, ``qb``, no ``qs``

Bias space
----------

A table is indexed by gate-source, drain-source and bulk-source voltage. Every node of the circuit
lies between the rails, and we allow a tenth of the supply beyond each rail for coupling
overshoot:

.. list-table::
   :header-rows: 1

   * - axis
     - range
   * - vgs
     - -1.1 vdd to 1.1 vdd
   * - vds
     - 0 to 1.1 vdd
   * - vbs
     - -1.1 vdd to 0.1 vdd

A pFET table is stored mirrored. Its voltages, its current and its charges are all negated, so it
reads like an nFET table and the header says ``polarity -1``. Negative vds is not swept. The
solver calls ``lookup()``, which exchanges source and drain: the table is read at vgd, -vds and
vbd, the current changes sign and ``qd`` and ``qs`` trade places. Before the exchange it takes out
the parts that the exchange would turn over at vds = 0, the drain current there and half of
``qd`` - ``qs``, as *Method*, section "The solver", describes. Interpolation is ``interpolate()``
(monotone cubic in vgs and vds, linear in vbs).

The drain current is the current into the drain terminal, read from a 0 V source in series with
the drain. It therefore includes the drain junction leakage and the substrate current. The bulk
current is not tabulated, so the exchange for negative vds takes the source current as minus the
drain current. Both bulk currents are far below the bounds. An off device at vgs = -vdd and
vds = vdd reads 1.81 pA at tt_025C_1v80 and 1.61 pA at ss_100C_1v60 in every nFET table of the run
below, which is exactly ngspice's minimum conductance (1e-12 S) across the drain junction.

Sweeps
------

Every ngspice session runs one geometry at one corner in its own run folder, with the kit's
``spinit`` copied in as ``.spiceinit`` and ``set num_threads=1``. The deck is
``decks/device_sweep.sp``. ngspice's ``dc`` command only steps a source evenly, so the gate and the
drain are driven by behavioural sources that map a swept whole-number index to an arbitrary list of
voltages (``pwl(v(gate_index), ...)``). One two-variable ``dc`` over the two indices covers a whole
plane of an uneven grid, and ``.control`` steps the bulk source with ``alter``. A third index walks
a list of scattered points (check points, and the one-dimensional sweeps below). Each table is
printed with ``print`` after an ``echo poram-block NAME`` marker. The reader checks every row's
index and its gate, drain and bulk voltages against the plan, so a missing, extra or garbled row
is an error that names the device and corner. A run that exits non-zero, a block without its
table, a measure that does not trigger or a log without the closing ``ngspice-45 done`` line is an
error too. Once a log has been read, its table rows are dropped from ``ngspice.out`` to save space.
A log that fails to read is kept whole.

Charges
-------

Charges, not capacitances, are tabulated, so that charge is conserved. Every table holds the full
terminal charge: intrinsic, overlap and junction. ngspice reports them differently for the two
model families, and we have to put the parts together as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - part
     - BSIM4
     - BSIM3 latch devices
   * - intrinsic
     - ``@m[qg]``, ``@m[qd]``, ``@m[qs]``, ``@m[qb]``
     - in the reported ``qg``, ``qd``, ``qb``
   * - overlap
     - integral of ``@m[cgso]`` over vgs, ``@m[cgdo]`` over vgd and ``@m[cgbo]`` over vgb
     - in the reported charges
   * - junction
     - integral of ``@m[capbs]`` over vbs and ``@m[capbd]`` over vbd
     - in the reported charges, and zero for these netlists
   * - ``qs``
     - reported
     - minus the sum of the other three

For BSIM4, ngspice's instance query returns the intrinsic charges of the charge model only. The
overlap charge is added at the internal nodes and the junction charge sits on the separate
junction nodes of the body network (``rbodymod = 1``), and neither shows in ``qg`` to ``qb``.
``capbd`` and ``capbs`` are the only report of the junction. Each session therefore also sweeps the
gate alone (drain, source and bulk at 0) from -2.2 vdd - 0.1 V to 2.2 vdd + 0.1 V and the bulk
alone from -2.2 vdd - 0.1 V to 0.1 vdd + 0.1 V, in 10 mV steps. The reported overlap and junction
capacitances are integrated from 0 V (trapezoids, exact for a capacitance linear between samples)
and added at each point's internal voltages (``@m[vgs]``, ``@m[vds]``, ``@m[vbs]``, which differ
from the terminal voltages by the drop on the source and drain resistance):

- qg = qg,int + Q_gso(vgs) + Q_gdo(vgd) + Q_gbo(vgb)
- qd = qd,int - Q_gdo(vgd) - Q_jd(vbd)
- qs = qs,int - Q_gso(vgs) - Q_js(vbs)
- qb = qb,int - Q_gbo(vgb) + Q_jd(vbd) + Q_js(vbs)

Note that in reverse mode (internal vds below 0) ngspice reports the BSIM4 ``qd`` and ``qs`` of the
effective drain, which is the source, so the reader exchanges them. This matters only for the
negative-vds check points. BSIM3 reports the charges that ngspice integrates, which already
include overlap and junction charge and are labelled by terminal. The kit's latch models give no
``qs``, so it is taken as minus the sum of the other three. The same sum on BSIM4, where ngspice
does report ``qs``, is the proof that this is right (see the results).

The kit's netlists give no drain and source areas or perimeters. The device wrappers then set
``ad``, ``as``, ``pd`` and ``ps`` to 0 and pass them on to the model, so nothing falls back to a
model default. The BSIM4 cards have ``permod = 1``, so the given perimeter is taken to include the
gate edge, and with 0 given the isolation-edge perimeter is clamped to 0. The area and
isolation-edge terms vanish, and only the gate-edge sidewall term (``cjswgs`` times the effective
width, 0.238 fF/um for ``nfet_01v8`` at zero bias) is left. BSIM3 version 3.2 takes the gate-edge
sidewall from the drain and source perimeters, so with 0 given it has no junction capacitance at
all. An operating point of the four latch geometries of the cut, run on 2026-12-20 with the tt and
the ss sections, reports ``capbd = capbs = 0`` for every one.

A transient in the same session proves the sum of the parts. Every terminal has a 0 V source in
series, and ngspice integrates the current into each over a 1 ns ramp of the gate from 0 to vdd
(vds = vbs = 0, so no channel current flows) and over a 1 ns ramp of the drain from 0 to vdd with
the gate at 0 (the device is off). The charge into each terminal must match the table's change of
that charge within 2 percent of the gate swing. Leaving out the overlap would be caught many times
over. For the W = 7 um nFET, 2 ``cgso`` W vdd = 2 x 2.449e-10 F/m x 7 um x 1.8 V = 6.2 fC of its
16.0 fC gate swing at tt_025C_1v80.

Grid
----

The first grid steps vgs and vds by 0.1 vdd and vbs by 0.2 vdd, with 0, vdd and the ends of the
box on the axes (23 x 12 x 8 points). A refinement round sweeps the grid together with the
mid-point of every interval along each axis, on every line of the other two axes. An interval is
split when its mid-point misses half of a bound (current or charge, see below) on any line. A table
has settled when a round splits no interval. A run allows 6 rounds unless ``--rounds`` says
otherwise, and ``make devices`` allows 12 so that its tables settle (see Recorded axes). The same
session layout then sweeps the final grid.

No transform of the current is needed. The refinement puts the points where the current is
exponential. In the ``nfet_01v8`` W = 0.55 um table at tt_025C_1v80 (run below), the current at
vds = vdd and vbs = 0 rises a decade from 0.91 nA at vgs = 0.36 V to 9.2 nA at 0.45 V. That table
steps vgs by 22.5 mV from 0.45 to 0.945 V, vds by 22.5 mV next to 0, and vbs by 45 mV over most of
its range and 22.5 mV above 0, because the interpolation is linear in vbs and the body effect moves
the subthreshold current exponentially. The 1 nA floor keeps the rounds from chasing relative
error at currents that no delay depends on.

The table file holds a header and one line of five values (A and C) for each point, vgs varying
fastest, then vds, then vbs:

.. code-block:: text

   poram device table
   model sky130_fd_pr__nfet_01v8
   w_um 0.55
   l_um 0.15
   corner tt_025C_1v80
   supply_v 1.8
   temperature_c 25
   ngspice ngspice-45
   polarity 1
   vgs_v 48 -1.98 ...
   vds_v 17 0 ...
   vbs_v 37 -1.98 ...
   values id_a qg_c qd_c qs_c qb_c
   ...
   end

``read_table()`` refuses a table whose model, W, L, corner, supply, temperature or ngspice version
differs from the request, whose axes do not rise, whose counts do not match or which is cut
short, with a message that names the device and corner asked for.

Checks
------

Each table is checked at 1000 bias points drawn uniformly over the box from a fixed seed (1). A
point is redrawn when any of its coordinates lies within 1 mV of a grid value or of a mid-point of
any round, so no check point took part in building the table. A check that compared no point
fails, and so does a charge check without a pair of points or a ratio that is not a number.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - check
     - compared
     - bound
   * - drain current
     - table against ngspice at each point
     - 2 percent or 1 nA, whichever is larger
   * - terminal charge
     - change of each of ``qg``, ``qd``, ``qs``, ``qb`` between consecutive points, table against
       ngspice
     - 2 percent of the gate swing
   * - symmetry
     - ngspice at 12 points with vds below 0 (gate, drain and source between the rails, bulk at its
       rail) against ``lookup()``, current and absolute charges
     - as above
   * - charge over swing
     - transient charge into each terminal over the two ramps against the table's change
     - 2 percent of the gate swing
   * - ``qs`` by sum
     - largest abs(qg + qd + qs + qb) of the BSIM4 grids as ngspice reports them
     - reported
   * - hand calculation
     - intrinsic gate charge of ``nfet_01v8`` W = 7, L = 0.15 against Cox W L (vgs - Vt)
     - 30 percent

The gate swing of a device is abs(qg(vgs = vdd) - qg(vgs = 0)) at vds = vbs = 0, with the table's
full gate charge, in fC. It is each device's own figure, so no floor in fF can hide a tenth of the
charge of a small device. The read access device (``special_nfet_latch``, W = 0.21, L = 0.15)
swings 0.47 fC at tt_025C_1v80, so its charge bound is 0.0095 fC.

Hand calculation
----------------

The wide nFET of the cut (``nfet_01v8``, W = 7 um, L = 0.15 um) is compared in strong inversion
with the textbook charge of its gate. Every device run must make this comparison, so a cut without
the device, or a ``--geometries`` list that leaves it out, stops the run before any session.

- Cox = 3.9 x 8.854e-12 F/m / toxe, with toxe = 4.148 nm from the model card, is 8.325e-3 F/m2
  (8.325 fF/um2).
- Cox W L = 8.325 fF/um2 x 7 um x 0.15 um = 8.741 fF.
- Vt is ngspice's ``@m[vth]`` at vgs = vdd, vds = vbs = 0.
- The hand figure is Cox W L (vdd - Vt), and the simulated one is the intrinsic ``qg`` that ngspice
  reports at vgs = vdd less the one at vgs = Vt.

The simulated charge is expected to fall 20 to 25 percent short of the hand figure. The model's
capacitance length is L less twice ``dlc`` (0.130 um, 13 percent short of the drawn length), and
BSIM4's charge-thickness model (``capmod = 2``), which places the inversion charge below the oxide
surface, takes off most of the rest. A bound of 30 percent
still catches a factor of 2 either way. A unit test repeats the check on recorded ngspice figures
(``tests/cases/devices/hand_nfet_w7_tt.txt``) and fails when the charge is doubled or halved.

Recorded axes
-------------

Nearly all the ngspice time of a table goes into its refinement rounds, although only the final
grid makes the table. ``make devices`` therefore records the axes of every table
(``--record-axes``) in ``tests/cases/devices/axes_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``, which is
committed with the report. For each geometry and corner the file holds the final vgs, vds and vbs
axes exactly as the table holds them, and every mid-point that any round swept on each axis. Each
value is written with the fewest digits that read back to the same double, so the axes read back
bit for bit. The first line names the job and the run that wrote it, and the last line counts the
blocks:

.. code-block:: text

   Axes recorded by poram devices (make devices) on 2026-12-20 17:32 UTC from the run: ./build/poram ...
   ...
   device sky130_fd_pr__nfet_01v8_w1_l0.15
   corner tt_025C_1v80
   supply_v 1.8
   vgs_v 49 -1.98 -1.8 ...
   vds_v 17 0 0.0225 0.045 ...
   vbs_v 37 -1.98 -1.89 ...
   vgs_mid_v 74 -1.89 -1.71 ...
   vds_mid_v 21 0.01125 0.0225 ...
   vbs_mid_v 65 -1.935 -1.89 ...
   end
   ...
   blocks 42

The file is written only when every table met every check. The axes of a table that stopped at the
round limit were never swept with their own mid-points, so ``make devices`` allows enough rounds for
every table to settle.

With ``--axes FILE`` a run starts each table from its recorded axes instead of the first grid, and
``make devices-ci`` runs its sample this way. One session a table sweeps the recorded grid with the
mid-point of every interval, as a refinement round does, together with the check points, the swing
and the ramps. The grid of that session is the table, so no final sweep is needed. The table must
need no split. A mid-point that misses half of a bound fails the table, the report names the
mid-points that would have been added, no table file is written and nothing is refined further.
It means that the recorded axes no longer fit the models, and ``make devices`` has to be run again.

A check point is redrawn when it lies within 1 mV of the recorded grid, of its mid-points or of a
recorded mid-point of any round of ``make devices``. The check points, the swing and the ramps are
therefore the same as in the run that recorded the axes, and so are the checks and their bounds.

A run from recorded axes stops before any session, with an error that names the file and line,
when:

- the file has no block for a geometry and corner of the run,
- the file is garbled or cut short (a bad number, a count that does not match its values, a block
  without its ``end``, or a closing count that does not match the blocks),
- an axis or a list of mid-points does not rise,
- a block's supply differs from that of its corner, or its axes do not span the corner's bias box.

Results
-------

The recorded axes come from a run of 2026-12-20 (``make devices WORKERS=4``, 765 s on 4 workers).
The report ``reports/devices_sky130_sram_1kbyte_1rw1r_8x1024_8.txt`` comes from the same command,
run again on 2026-12-21 with the lookup that takes out the parts at vds = 0. It took 412 s on 4
workers and wrote the same axes:

.. code-block:: text

   ./build/poram devices sky130_sram_1kbyte_1rw1r_8x1024_8 tt_025C_1v80 ss_100C_1v60 \
       --out build/devices/sky130_sram_1kbyte_1rw1r_8x1024_8 \
       --report reports/devices_sky130_sram_1kbyte_1rw1r_8x1024_8.txt --rounds 12 \
       --record-axes tests/cases/devices/axes_sky130_sram_1kbyte_1rw1r_8x1024_8.txt --workers 4

Without ``WORKERS`` the worker count comes from the cores and the free memory.

- The macro cut holds 21 geometries: 9 of ``nfet_01v8``, 7 of ``pfet_01v8`` (``w=2`` and
  ``w=2.0`` are one), 1 of ``special_nfet_01v8`` and 2 each of the latch models. That makes 42
  tables.
- A table has 10,944 to 34,850 points (882,285 in all). The BSIM4 nFETs need the most, mainly for
  the linear interpolation in vbs.
- 22 tables settled in 4 rounds, 1 in 5, 8 in 6, 9 in 7 and 2 in 8, so none reached the limit of
  12. With the default limit of 6, the 11 tables that needed 7 or 8 rounds would have stopped
  before settling.
- A final sweep session takes 3.7 to 6.5 s and 77 to 78 MB (``/usr/bin/time``). All sessions of
  one table take 21.5 to 57.6 s, and 1,503 s in all. The first run took 8 to 13 s, 40 to 112 s and
  2,819 s on a machine of the same kind, so these times vary by nearly a factor of two between
  hosts.

Every table met every check. The largest errors over their bounds were:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - check
     - largest error over bound
     - where
   * - drain current at random points
     - 0.796
     - ``nfet_01v8`` W = 1 at ss_100C_1v60, (0.589, 0.678, -0.511) V: 63.4 nA against 62.4 nA
   * - charge change between random points
     - 0.214
     - ``special_pfet_latch`` W = 0.14, L = 0.15 at tt_025C_1v80, ``qb``
   * - symmetry, current
     - 0.396
     - ``nfet_01v8`` W = 0.55 at ss_100C_1v60
   * - symmetry, charge
     - 0.055
     - ``special_pfet_latch`` W = 0.14, L = 0.15 at tt_025C_1v80, ``qs``
   * - charge over swing
     - 0.051
     - ``pfet_01v8`` W = 1.12 at ss_100C_1v60, ``qd`` over the drain ramp
   * - ``qs`` by sum (of the gate swing)
     - 5.6e-10
     - ``pfet_01v8`` W = 0.55 at tt_025C_1v80

The run before the lookup took out the parts at vds = 0 gave the same largest figures to the third
digit. Table by table, the change moved the largest current ratio by at most 0.002 and the largest
charge ratio by at most 0.014.

The hand calculation gave 7.392 fC from ngspice against 9.369 fC from the formula at tt_025C_1v80
(ratio 0.789, Vt = 0.728 V) and 6.122 fC against 8.011 fC at ss_100C_1v60 (ratio 0.764, Vt = 0.684
V).

The gate swing runs from 0.0365 fC (``special_pfet_latch`` W = 0.14, L = 0.08 at ss_100C_1v60)
to 16.0 fC (``nfet_01v8`` W = 7 at tt_025C_1v80). The smallest is a third of the same device's
0.116 fC at tt_025C_1v80. It comes from the kit's ss card, and the transient agrees with the table
within 0.009 of the bound, so it is not an artefact of the sweep.

``make devices-ci`` from these recorded axes took 29 s on 4 workers and 101 s of ngspice in its 12
sessions. Every table fitted its recorded axes, and every check figure in its report is the same
as that of the same table above. The same sample swept from the first grid with the default 6
rounds, run just before on the same machine, took 161 s and 565 s of ngspice in 70 sessions.
