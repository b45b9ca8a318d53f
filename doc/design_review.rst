Design review
=============

This table lists the cases in which the plan in *Poram architecture* was found to fail, with the
severity of each, its fix or the reason for none, and the test or run that covers it today. Rows 1
to 13 come from the first review of the plan and rows 14 to 19 from a second one.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The kit median cannot be met for ``dout``. The delay chain and ``control_logic_rw`` each
       take longer on their own than the shipped clk-to-dout, the output inverter rises over ten
       times more slowly than the shipped slews, and the shipped 100 C table of
       ``sram_1rw1r_32_256_8_sky130`` is 13 times its 25 C table.
     - high
     - The gate is kept. The ``dout`` classes are expected to miss at every corner that the kit
       ships, and the whole Liberty file of a macro and corner that misses is withheld and listed
       as pending with its measured error (row 14). Corners without a kit table carry every arc.
     - The kit comparison, run in CI at tt_025C_1v80 with per-class histograms in
       ``reports/kit_sky130_sram_1kbyte_1rw1r_8x1024_8_tt_025C_1v80.txt``, and ``poram publish``.
   * - 2
     - ``dout`` has no output latch and returns to 0 after the next rising edge. A ``cell_fall``
       under ``falling_edge`` then has no crossing to measure. A one-sided pass rule cannot fail on
       a read of 0, which never moves, and a ``csb`` setup on a stored 0 passes at any separation.
     - high
     - The rise of ``dout`` is written under ``falling_edge`` and its return to 0 under
       ``rising_edge``. The pass rule is two-sided, with its deadline before the next rising edge.
       Every constraint run reads opposite data in turn, and an address constraint keeps a rival
       row that holds the opposite data (*Poram architecture*, section "Read cycle").
     - The read deck ``decks/read.sp`` reads ones and then zeros under the two-sided rule, tested
       in ``tests/unit/read_deck_test.cpp``. The timing types are tested in
       ``tests/unit/liberty_test.cpp``. The constraint runs are pending: poram:constraints.
   * - 3
     - A pass gate of doubled length (L = 0.30 um) lies outside the single model bin of
       ``special_nfet_latch``, so ngspice stops with no valid model, which is a crash and not a
       catch. A valid series form moved ``dout`` by only about 12 percent in a rough column deck,
       barely past the 10 percent path bound.
     - high
     - Each read pass device of the live cell is replaced by two L = 0.15 um devices in series,
       and the run must finish. The fault is caught on bitline swing time (5 percent or 2 ps)
       against the recorded full-netlist figure, with the whole read path as a second reading.
     - pending: poram:fault:pass_gate
   * - 4
     - ``sram_1rw1r_32_256_8_sky130``, the only macro with kit tables other than TT 1.8 V 25 C,
       uses ``special_pfet_pass``, which ngspice 45 rejects as an unknown subcircuit with the
       models in ``libs.tech/combined``. The single-port ``openram_sp_cell`` cannot be simulated,
       so there are no one-port points to fit the ports exponent.
     - high
     - The reader maps ``sky130_fd_pr__special_pfet_pass`` to ``sky130_fd_pr__special_pfet_latch``,
       as the kit's netgen set-up does for backward compatibility, and *Poram*, section "Notes on
       the kit", says so. The ports exponent is not fitted and the size-model report says so.
     - The reader test on the old name in ``tests/unit/spice_test.cpp``. A running cut of that
       macro is pending: poram:macro:sram_1rw1r_32_256_8_sky130. The ports exponent is pending:
       poram:size_model.
   * - 5
     - A live dual-port cell with no initial condition sits at its metastable point (about 0.71 V
       on both nodes at tt), and the first port to fire decides its value. With a different row
       for each port, port 1's row can never be written and ``dout1`` never rises.
     - medium
     - Both ports read the same target row, the live cells start from an ``.ic`` of the read state,
       and every run begins with one unmeasured precharge cycle.
     - The ``.ic`` start and the reads of both values on both ports in ``decks/read.sp``. For
       signoff, the start map in the signoff configuration.
   * - 6
     - Loading the sky130 models costs about 5 s at every ngspice start. With one deck per point, a
       macro at one corner needs about 969 runs of 9 s or more, and the CI sample would use most
       of the hour before signoff starts.
     - high
     - Many points run in one session, with the clock slew changed by ``alter`` on the clock
       sources and the loads placed on different bits. Each session runs in its own run folder
       with the kit's own ngspice set-up (``set ngbehavior=hsa`` and ``set ng_nomodcheck``), which
       brought the start of a session on the CI macro's cut from about 200 s to about 20 s. The CI
       sample is one macro at ss_100C_1v60 and tt_025C_1v80.
     - The sessions, points, times and peak memory in
       ``reports/characterisation_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``, which CI prints.
   * - 7
     - ngspice needs about 0.7 MB for each sky130 FET instance. The periphery that a macro cut
       keeps (about 3,550 FETs) took 2.7 GB before the first time step, and eight parallel
       signoff sessions would need more than the 20.7 GB free.
     - high
     - Held loads are merged, which leaves the CI macro's cut with about 2,800 FETs and a session
       at about 1.6 GB. Workers are limited by free memory at 3 GB a session.
     - The peak memory per session in
       ``reports/characterisation_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``.
   * - 8
     - Every signoff fault copy repeats the whole arcs check on a share of the cores, at about
       45 s a trial on the macro cut, so the two Liberty-writer faults alone would take about 30
       minutes.
     - high
     - The two Liberty-writer faults rebuild the Liberty from cached measurements with
       ``poram liberty``, so their copies repeat only signoff's arcs check. If CI still exceeds
       the hour, they move to a configuration of their own (*Poram architecture*, section
       "Budgets").
     - The two ``[[fault]]`` entries in ``signoff/sky130_sram_1kbyte_1rw1r_8x1024_8.toml``, run by
       ``signoff run`` in CI.
   * - 9
     - Direct full-netlist runs for every constraint cannot be afforded. A run takes over 14
       minutes and 1.5 GB, and the 34 values of every macro and corner add up to about 530
       core-hours even as bare pass or fail checks.
     - high
     - The macro cut is the direct reference for setup, hold, pulse width and period. Full
       netlists are used only in recorded studies of the cut's read path, on the CI macro at
       tt_025C_1v80 and ss_100C_1v60.
     - pending: poram:neighbourhood. The direct constraint runs are pending: poram:constraints.
   * - 10
     - ngspice 45 does not reach the analysis of a whole macro netlist within a working day. Its
       set-up grows about with the square of the cell count (3 s for 256 dual-port cells, 45 s for
       1,024), because every FET subcircuit carries its own model cards. The 8x1024 and 32x256
       netlists were still in set-up after 95 and 135 minutes.
     - high
     - Cuts keep the instance count low by merging. The study writes its netlists flat with one
       model card per geometry and corner, proves that form equal to the kit's own, and measures
       set-up on growing blocks. A whole macro stays out of reach (4,096 cells took 615 s), so the
       reference is the largest netlist in which every device on the kept bitlines and wordlines
       is whole and live (*Poram architecture*, section "Checks and bounds").
     - The merged cut in ``tests/unit/cut_test.cpp``, and its session start of about 20 s with
       about 2,800 FETs. The study, its equality proof and its set-up series are pending:
       poram:neighbourhood.
   * - 11
     - The kit's ``falling_edge`` group holds fall tables for a transition that a return-to-zero
       ``dout`` never makes, while our fall is the precharge pulling ``dout`` low after the rising
       edge. Paired by table name, the comparison would set two different events against each
       other and withhold the arc that a downstream hold check needs.
     - medium
     - Tables are paired by pin, related pin, timing type and table. The kit's ``falling_edge``
       fall tables are not compared. Our ``rising_edge`` class has no kit table at any corner, so
       it is carried at every corner and judged by signoff and the direct runs.
     - The pairing tests in ``tests/unit/kit_test.cpp``.
   * - 12
     - A swap fault that exchanges the table names leaves a ``falling_edge`` cell_fall and a
       ``rising_edge`` cell_rise, which the circuit never shows. Signoff cannot simulate them and
       reports an error, which is not a catch.
     - medium
     - The patch exchanges the measured values between the two groups and keeps their kinds and
       table names. Its ``fails`` names the ``falling_edge`` rise delay of ``dout0``.
     - The swap ``[[fault]]`` entry in ``signoff/sky130_sram_1kbyte_1rw1r_8x1024_8.toml``, with the
       Liberty rebuilt from cached measurements by ``poram liberty``.
   * - 13
     - Every corner shift of the FET models is zero at tt, so an equality proof at tt alone cannot
       see a dropped or misscaled threshold shift. A block of bitcells also holds only 4 of the 21
       geometries of the 8x1024 netlist and none of the periphery.
     - medium
     - The equality proof runs at both study corners on a block that holds every geometry of the
       macro, and compares node voltages tightly.
     - pending: poram:neighbourhood
   * - 14
     - If only the ``dout`` rise arc were withheld, a tt library would lack its access arc, and
       STA would time a late read from the rising edge and pass it.
     - high
     - Fixed. When any compared class misses the kit median at a corner, the whole Liberty file of
       that macro and corner is withheld and listed as pending.
     - ``poram publish`` and its pending row
       ``poram:withheld:sky130_sram_1kbyte_1rw1r_8x1024_8/tt_025C_1v80``.
   * - 15
     - The minimum clock high time is bisected only with consecutive reads. A write leaves a
       bitline fully low, and the next read of the opposite value from another row of the same
       column can fail at a high time that the reads pass.
     - medium
     - Not built yet. High time and period will also be bisected with a write followed, after a
       long low time, by a read of the opposite value from another live row of the same column,
       for both values.
     - pending: poram:min_pulse_width
   * - 16
     - A column-select address bit has no rival row. Its rival word is another column of the same
       row, which the cut must keep live with the opposite data.
     - medium
     - Partly handled. The macro cut keeps the columns of the second word live (cells, precharge
       and mux) and stores the opposite data in them. The constraint runs are not built.
     - The macro cut in ``tests/unit/cut_test.cpp``. The constraint runs are pending:
       poram:constraints.
   * - 17
     - Setup and hold never capture the inactive level of ``csb``, ``web`` and ``wmask``.
     - medium
     - Not built yet. Runs will capture each inactive level. They pass only if a stored word
       opposite to ``din`` is unchanged after a blocked write, and a deselected read of a stored 1
       leaves ``dout`` low.
     - pending: poram:constraints
   * - 18
     - A long clock high time hides a late capture in the setup and hold runs.
     - medium
     - Not built yet. Every setup and hold bisection and its direct reference will run at the
       written minimum pulse width.
     - pending: poram:constraints
   * - 19
     - The return-to-zero arc ends valid data, so it must be written from the fastest bit and not
       the slowest.
     - high
     - Fixed. ``worst_bits()`` takes the rise from the slowest bit and the ``rising_edge`` arc
       from the fastest.
     - The planted fast bit in ``tests/unit/measured_test.cpp``. The worst-over-columns search is
       pending: poram:worst_columns.

Rows 20 to 27 come from a review of one change to the plan: signoff's generic logic and arcs
checks ran for hours on the macro cut, so our own read and capacitance benches, bounded by the
published library, stand in for them.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - Two bench points leave most of each table unchecked: the large slews and loads, and every
       sharp bend. A clock ramp drawn over the whole slew rather than its 10 to 90 percent time
       shifts the delay by about 60 ps at 0.5 ns and under 1 ps at 0.005 ns.
     - high
     - The read bench checks four points for every bit of both ports: a grid point, the middle
       of the next interval in both axes, the table's far corner (0.5 ns, 0.075 pF) and the middle
       of its last interval. Sharp bends are not sought.
     - ``tests/unit/bench_test.cpp``; the bends are pending: poram:tool:arcs.
   * - 21
     - The bench is not independent of the characteriser: thresholds, stimulus and the bilinear
       bound are ours, so a threshold misread from the header would pass.
     - high
     - The bench's thresholds are tested against the header's values, and the interpolation
       against hand calculations. signoff still runs the decks with its own models and corner.
     - ``tests/unit/bench_test.cpp``, ``tests/unit/liberty_test.cpp``; pending: poram:tool:arcs.
   * - 22
     - If only the read bench stood in, the capacitance rows would never run and the fF fault
       would not be caught.
     - medium
     - Both benches are listed and run; each fault names the row it must fail.
     - The ``[[fault]]`` entries of the signoff configuration.
   * - 23
     - A read of 1 proves nothing about the write if the word starts at 1.
     - medium
     - Already handled: the word starts at 0 and is written with ones; the read of 0 comes from
       live cells of another column of the same row.
     - ``decks/signoff_read.sp`` and ``tests/unit/cut_test.cpp``.
   * - 24
     - Each bit is bounded on both sides around the bus value, which comes from the worst bit,
       so a spread of over 5 percent between bits would fail a correct library.
     - medium
     - No fix needed while the cut has no wire RC: every bit of a port is the same circuit, and
       the measured spread between bits on one load is 0.0000 ns. The rows must change with wire
       RC.
     - The run report; pending: poram:wire_rc.
   * - 25
     - The CI budget of the benches was unproven.
     - high
     - Measured: the whole ``signoff run`` took 13.5 minutes, the read bench 5.5 of them. The
       read bench is now four benches, one a point, which signoff runs side by side.
     - CI's measured wall time.
   * - 26
     - The supply is a constant in the decks.
     - low
     - Every row is limited to the library's corner, whose supply the decks use.
     - ``tests/unit/bench_test.cpp``.
   * - 27
     - A withheld tt corner signs nothing off at tt.
     - low
     - Chosen: a corner whose ``dout`` class misses is withheld whole (row 14).
     - pending: poram:withheld:sky130_sram_1kbyte_1rw1r_8x1024_8/tt_025C_1v80

Rows 28 and 29 keep the numbers of the review of the changed plan in *Design review of the
architecture* (section "Review of the changed plan"): row 28 comes from that review's probes of the
read histories, row 29 from a probe of the first macro cut with deselected cycles.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - Taking the largest value over histories entry by entry pairs one history's delay with
       another's slew. A two-sided bench row on the delay's history then bounds the slew too
       tightly and fails a correct library (at ss_100C_1v60 the read after a 1 has the larger
       slew and the read after a 0 the larger delay).
     - high
     - Fixed. The history that set each entry of each table is recorded in ``measured.txt`` and
       the run report. Each bench point gets a two-sided row on the history that sets that table
       there and a one-sided row on every other history (an upper bound for the rise, a lower
       bound for the return to 0), with the side fixed by the arc and not taken from the writer.
     - ``SelectHistory.DelayAndSlewMaximaFromDifferentHistories`` and
       ``Bench.OtherHistoriesGetOneSidedRows`` in ``tests/unit``; the ``fastest_history``
       ``[[fault]]``; the read benches in ``signoff run``.
   * - 29
     - Precharge is gated by chip select, so a deselected cycle after a read of 1 leaves
       ``dout`` high. A Verilog view that returns ``dout`` to 0 on every rising edge is wrong,
       and the held value decays at a corner-dependent time.
     - high
     - Fixed. Every read of 1 in the read sequence is followed by a selected cycle, so the
       ``rising_edge`` arc is the earliest fall with the next cycle selected, as the method note
       and README say. The Verilog view holds ``dout`` in deselected cycles. A hold deck reads a 1
       and then deselects both ports; the run report gives how long ``dout`` holds.
     - ``Histories.ReadOfOneBeforeDeselectedCycleFails``, the ``HoldDeck`` tests,
       ``verilog_view_holds_when_deselected`` and its failing twin in CTest, and the hold line
       of ``reports/characterisation_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``.

Rows 30 to 32 come from *Design review of the architecture* and are answered by the read slice.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 30
     - Bitline swing time taken at the sense amplifier never triggers, because its inputs keep the
       previous decision's differential (0.62 V at tt_025C_1v80), so the pass-gate fault cannot be
       caught on it.
     - high
     - Fixed. The swing is taken between the live column's own bitlines above the column mux
       (``bl0`` and ``br0`` at the mux, which the precharge pulse equalises every cycle), from the
       far end of ``wl0`` at 50 percent to ``bl0 - br0`` at 10 percent of the supply. Every slice
       run reads the other cell (0) on both ports in the cycle before, so the amplifier starts from
       the opposite decision.
     - The slice figures in ``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt`` (``make
       slices``); the rows ``slice_tt_025C_1v80.bitline_swing`` and
       ``slice_ss_100C_1v60.bitline_swing`` in ``signoff run``, which the ``pass_gate_swing``
       ``[[fault]]`` fails.
   * - 31
     - A slice with one port's control and one live cell cannot reproduce the slowest history, and a
       second port on the row takes 22 to 24 percent of a port's read current.
     - high
     - Fixed. The slice keeps both ports' control logic and wordline drivers, and a second live cell
       of the same mux group storing 0, read on both ports in the cycle before the read of 1 on both
       ports. Without wire ladders at ``N = 128``, ``M = 64`` its clk-to-dout is 2.2694 ns at
       tt_025C_1v80 and 3.4783 ns at ss_100C_1v60, against 2.2581 and 3.4672 ns on the macro cut
       under the same four cycles (0.50 and 0.32 percent).
     - The ``compare`` lines of ``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``.
   * - 32
     - A ladder of capacitance to ground alone drops the coupling within a bitline pair, and the
       swing comes out fast.
     - high
     - Fixed. Coupling capacitors join the lines of each kept column (``bl0``, ``br0``, ``bl1``,
       ``br1``) and the two wordlines at every ladder position. Coupling to a line that is not
       laddered at that place goes to ground. The unit tests check the ladder's totals against
       hand calculations from the wire file, the pair coupling among them.
     - ``SliceHand.BitlineResistance``, ``SliceHand.WordlineResistance``,
       ``SliceHand.BitlinePairCoupling`` and ``SliceHand.BitlineCapacitanceToGround`` in
       ``tests/unit/slice_test.cpp``; ``tests/unit/wire_test.cpp``.

Rows 34 to 36 come from the runs of the read histories themselves.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - During a write of port 0 the write drivers reach the sense amplifier through the nMOS
       column mux and the open isolation devices, so ``dout0`` rises to the supply in the low
       phase of a write of ones (1.594 V at ss_100C_1v60). A view that leaves ``dout0`` at 0 in a
       write cycle is wrong, and no Liberty arc gives the delay of this event.
     - medium
     - The Verilog view drives ``dout0`` with the written word. The Liberty arc is not built.
     - ``verilog_view_without_write_through`` (must fail) in CTest, the write peaks of the run
       report; pending: poram:write_through.
   * - 35
     - The read sessions step at 50 ps at most. Halving the step moved rise delays by up to 1.1
       percent and rise slews by up to 1.6 percent at ss_100C_1v60; a step of 200 ps moved a slew
       by 25 percent. The bench uses the same step, so it cannot see this error.
     - low
     - None yet. The error at 50 ps is under a third of the 5 percent bound, and halving the step
       costs half again the session time, which CI cannot afford.
     - The step probe recorded in the method note.
   * - 36
     - ``dout`` does not rise monotonically: the sense amplifier's kickback dips it (from 1.471 V to
       1.428 V at 4 fF and ss_100C_1v60). Where the dip lies on the 90 percent threshold the slew
       jumps with the load, and the first signoff run of the read histories failed the middle of the
       second load interval at ss_100C_1v60 (``dout0`` after ``zero_idle`` rose in 0.989 ns against
       a library value of 0.897 ns).
     - high
     - Slews end at the last crossing of the far threshold. The jump of ``dout0`` between 3.2 and
       3.7 fF remains; with both ports reading one word ``dout1`` falls back through the delay
       threshold at 4.25 and 4.5 fF, and at a step of 10 ps the rise slews jump between 9.0 and 10
       fF (row 94). The ss_100C_1v60 library therefore starts at 10.5 fF and the lighter loads are
       listed; above it port 0's ``one_idle`` still climbs steeply between 12 and 12.75 fF, and the
       library lies within 2.2 percent of two scans of every history at 10 ps or less, from 10.5 to
       75 fF, at the scanned loads.
     - The bench rows in ``signoff run``, among them the same-word and dip decks;
       ``ReadDeck.MeasuresEachReadInItsOwnCycle``; pending: poram:dout_light_load:ss_100C_1v60,
       poram:load_scan.

Row 33 keeps the number of the review of the changed plan in *Design review of the architecture*
(section "Review of the changed plan").

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 33
     - The latch devices are BSIM3 and report no ``qs``. A charge floor in fF read as fC would let
       the access device's table lose a fifth of its 0.47 fC gate-charge swing, and a tenth of the
       wordline's charge at 64 columns. The CI netlist uses ``special_nfet_01v8``, not
       ``special_nfet_pass``.
     - medium
     - ``qs`` is minus the sum of the other three charges where the model does not report it, and
       the same sum on the BSIM4 devices is at most 5.6e-10 of the gate swing. Charge is bounded
       on its change between random points, at 2 percent of each device's own gate swing in fC.
       The geometry list is read from the cut (21 geometries, ``special_nfet_01v8`` among them).
     - ``Devices.LatchSourceChargeIsMinusTheSum``, ``Devices.ChargeChangeJustPastItsBound`` and
       ``Devices.ListsEachGeometryOnce`` in ``tests/unit``; the accuracy checks of ``poram
       devices`` (all 21 geometries in ``reports/devices_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``,
       six of them in CI).

Rows 37 and 38 come from the extraction of the bitcell's wire RC for the read slice.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 37
     - The plan's per-cell wire figures (0.42 fF from ``bl0`` to substrate, 0.29 fF from ``bl0`` to
       ``br0``) come from the cell extracted on its own. Its bitlines are drawn 2.62 um long over a
       1.975 um pitch, and in the array part of the field ends on neighbouring wires, so the lone
       cell overstates the per-cell load (``bl0`` to ground 0.269 fF, ``bl0`` to ``br0`` 0.214 fF,
       ``br0`` to ground 0.065 fF in the array).
     - medium
     - The figures are extracted from windows of the kit's own array (8 against 6 rows or
       columns), so every neighbour is in place.
     - ``tests/unit/wire_test.cpp`` on ``tests/cases/wire/openram_dp_cell.rc``, made by
       ``tests/cases/wire/extract_rc.tcl``.
   * - 38
     - The slice's ladders were to couple the bitlines of a pair and the two ports' bitlines. A
       wordline couples 0.556 fF a cell to the wordline of the next row, as much as to ground.
     - medium
     - Fixed in the read slice. The coupling to the next row's wordline is placed to ground at every
       ladder position, because that wordline is held low.
     - ``SliceHand.WordlineResistance`` in ``tests/unit/slice_test.cpp``; pending: poram:wire_rc
       (the macro cut has no ladders).

Rows 39 to 47 come from a review of the changed plan (settled slews, the ss load index, the hold
deck, the write-through and the CI budget) by a reviewer who had no part in it and read only the
requirements and the plan. The reviewer ran a reduced deck of the kit's own subcircuits (bitcell,
sense amplifier, column mux, precharge and write driver, port 0 only, two columns) with ideal
control waveforms, so its absolute times differ from the macro cut's and only its ratios and
mechanisms carry over.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - Where the slew jumps depends on when ``s_en`` fires against the bitline, which moves with the
       history, the other port, the bit and the row. In the reduced deck, moving ``s_en`` by 0.1 ns
       put a jump of 0.849 to 1.008 ns between 5.0 and 5.5 fF, inside the ss index.
     - high
     - Open. Every history is measured at every index point and the bench re-simulates every
       history at four points of each table, which found no jump on the macro cut; a fine load
       scan per corner is not built.
     - pending: poram:load_scan.
   * - 40
     - A slew to the last crossing of 90 percent overstates the downstream delay across the dip.
       Driving ``sky130_fd_sc_hd__inv_1`` in the reduced deck, the real delay moved 0.1684 to
       0.1724 ns, while a ramp of the last-crossing slew gave 0.1744 to 0.1902 ns (+10.3 percent).
     - high
     - Open. A slew that predicts the downstream delay (for example through the 10 and 70 percent
       points) needs a measured reason under the header's thresholds and the same definition in
       the bench.
     - pending: poram:slew_definition.
   * - 41
     - A ``min_capacitance`` of 10.5 fF on ``dout`` at ss_100C_1v60 is above the input of several
       ``sky130_fd_sc_hd__dfxtp_1`` (1.578 fF each at that corner), and the index no longer covers
       the kit's range.
     - medium
     - The README says that a minimum-capacitance check is needed with this library; the light
       loads stay on the pending list.
     - pending: poram:dout_light_load:ss_100C_1v60.
   * - 42
     - With one load a bit, each table point comes from one bit, and the eight bits leave no room
       for extra load points. In the reduced deck the delay bends where its 50 percent crossing
       passes ``s_en``, and linear interpolation between 12 and 27.56 fF missed by 6.0 percent at
       16 fF.
     - medium
     - Open. The bits are one circuit while the cut has no wire RC (spread 0.0000 ns). A second
       transient per slew for extra points does not fit the CI budget.
     - pending: poram:load_scan, poram:wire_rc.
   * - 43
     - The column address flops are clocked by the ungated clock, so a new column in a deselected
       cycle connects ``dint_bar`` to another bitline. In the reduced deck ``dout0`` fell through 50
       percent 2.81 ns after that edge at ss_100C_1v60, against a hold of microseconds with the
       address held.
     - high
     - The Verilog view makes ``dout`` unknown after a deselected edge with a new column. The hold
       deck holds the address; a run with a new column on the macro cut is not built.
     - ``verilog_view_holding_after_new_column`` (must fail) in CTest; pending: poram:hold.
   * - 44
     - ss_100C_1v60 is not the corner with the shortest hold: in the reduced deck tt_100C_1v80 held
       5.7 times shorter. Two characterised corners can sit at the same top temperature.
     - medium
     - Open. The hold deck runs at ss_100C_1v60 and the hottest corner of the run.
     - pending: poram:hold.
   * - 45
     - A masked write leaves the write drivers off while the wordline fires, so ``dout0`` shows the
       stored word, not the written one (1.594 V with a stored 1 in the reduced deck).
     - medium
     - The Verilog view drives ``dout0`` with the stored word in a masked write. Confirmed on the
       macro cut, where the read deck's masked writes over ones lift ``dout0`` to 1.595 V at
       ss_100C_1v60 (main job of 2026-12-20) and it returns to 0 at the next rising edge.
     - ``verilog_view_masked_write_shows_din`` (must fail) in CTest, the masked write peak of the
       run report; pending: poram:write_through.
   * - 46
     - After a write of ones ``dout0`` returns to 0 earlier than after any read: in the reduced deck
       2.50 ns (2.39 ns after a masked write) against 3.35 ns, so a ``rising_edge`` arc taken over
       reads alone is late for a hold check downstream.
     - medium
     - Confirmed on the macro cut at ss_100C_1v60 (clock slew 0.005 ns): after a write of ones
       ``dout0`` returned to 0 2.251 ns after the rising edge at 4 fF and 4.556 ns at 75 fF,
       against 2.777 and 5.273 ns in the library of the time, and earlier still when the next
       cycle addresses the same word. Writes of ones and masked writes over ones are now histories
       of the ``rising_edge`` arc only (*Method*, section "The return to 0 after a write"), and the
       library's return to 0 comes from the earliest of them. The states that are not measured
       stand on the pending list.
     - ``Histories``, ``SelectHistory``, ``Measured`` and ``Bench`` unit tests, the signoff read
       bench rows of every write history; pending: poram:write_through.
   * - 47
     - CI needs about 170 core-minutes and cannot end within 60 minutes on 2 cores.
     - high
     - Met with almost no margin by the design of the runs, with no check, table point, history,
       bench row or fault dropped (rows 68 and 79 to 81, 88): workers that follow the usable cores,
       every session in one queue, tt measured at the kit's clock slews in CI, a shorter hold window
       and longer hold steps, a load a bit in the signoff bench, and fault copies that reuse
       unpatched objects.
     - The 2-core and 8-core CI runs named in the README's table of the CI sample; pending:
       poram:ci_two_cores.

Rows 48 to 50 come from the runs of the read slice (``make slices`` and probes of 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 48
     - With the extracted wire ladders the slice reads wrongly from ``N = 128`` at both corners:
       ``dout0`` never rises in the read of 1. The sense amplifier's latch pFETs are always on and
       its inputs reach the bitlines through an nMOS column mux, so after a read of 0
       ``dint_bar`` sits at 1.80 V and ``dint`` at 1.18 V. A probe at ``N = 128``, tt_025C_1v80
       showed ``br0`` at only 0.88 V (``bl0`` at 1.49 V, pulled down by the pair coupling) when
       ``s_en`` fired 1.9 ns after the wordline, with ``dint_bar`` still at 1.64 V, so the latch
       kept 0. Without wire ``br0`` was at 0.16 V by then.
     - high
     - Open. The finding is reported, not dropped, and the macro cut and its libraries stay
       without wire RC as the plan allows. The full-netlist neighbourhood study must confirm or
       refute it before wire RC enters a library.
     - The ``WRONG`` lines and findings of ``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``;
       pending: poram:slice, poram:wire_rc.
   * - 49
     - The precharge is a pulse of about 2 ns after the rising edge. With the wire ladders it
       leaves the bitlines of ``N = 128`` at 1.735 V (1.877 V without, where the pulse's end
       kicks them above the supply), so every read starts below the supply.
     - medium
     - None. It is the macro's own precharge; the slice's figures include it.
     - The probe of row 48.
   * - 50
     - The pass-gate fault moves the wired swing by 37 and 42 percent, but the clk-to-dout of the
       slice without wire by only 1.6 and 2.4 percent, because ``s_en`` and not the bitline sets
       that slice's access time. With wire the read is wrong with and without the fault, so no
       clk-to-dout row can be held there.
     - medium
     - The bench holds clk-to-dout of the slice without wire (the wired read is wrong). The
       ``pass_gate_clk_to_dout`` fault is a listed miss.
     - ``pass_gate_swing`` and ``pass_gate_clk_to_dout`` in ``[[fault]]``; pending:
       sky130_sram_1kbyte_1rw1r_8x1024_8:faults:pass_gate_clk_to_dout, poram:fault:pass_gate.

Rows 51 to 60 come from a review of the read slice by a reviewer who had no part in it and read only
the requirements, the plan and the slice's method note, with the figures of row 48.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 51
     - The wrong reads of row 48 were put down to a race, but at ``s_en`` the bitlines already
       differ by 0.61 V, so the reviewer suspected a wiring error of the slice (the sense amplifier
       seeing the wrong column).
     - high
     - Probed (``N = 128``, tt_025C_1v80): in the read of 1 the word column's select is high and the
       other column's low, as in the read of 0 before it the other way round. ``br_out`` (the mux
       output) stays at 1.80 V while ``br0`` falls to 0.88 V, because the latch pFET whose gate is
       ``dint`` (1.18 V, the mux's threshold drop below the precharged ``bl0``) holds ``dint_bar``
       and, through the isolation pFET, ``br_out`` at the supply. The mux must sink that pFET's
       current before ``dint_bar`` falls, and with the wire capacitance ``br0`` has not fallen far
       enough when ``s_en`` fires. With every ladder node folded back onto its line, the wired slice
       holds exactly the bare slice's devices, nets and multipliers.
     - ``Slice.LaddersFoldBackToTheBareSlice`` in ``tests/unit/slice_test.cpp``; the probe recorded
       here; pending: poram:wire_rc.
   * - 52
     - The bench holds figures of a slice that reads wrongly.
     - high
     - The wired swing is taken before ``s_en`` and does not depend on the latch's outcome, so it is
       held. Clk-to-dout, which does, is held on the slice without wire, and the bare slice's swing
       is held as well. Rows keep the 5 percent or 2 ps of the specification.
     - The ``slice_*`` rows in ``signoff run``.
   * - 53
     - The pass-gate fault does not push access time past its bound: clk-to-dout of the bare slice
       moves 1.6 and 2.4 percent. The swing of the bare slice was not measured with the fault.
     - high
     - The bare slice's swing is now a row too; the fault moves it from 0.0971 to 0.1314 ns at
       tt_025C_1v80 and from 0.1812 to 0.2564 ns at ss_100C_1v60, and the wired swing from 0.5333 to
       0.7300 ns and from 1.1290 to 1.6076 ns (fault runs of 2026-12-20). The access-time catch is
       unmet and listed.
     - ``pass_gate_swing`` in ``[[fault]]``; pending:
       sky130_sram_1kbyte_1rw1r_8x1024_8:faults:pass_gate_clk_to_dout.
   * - 54
     - Release 0.1's comparison needs three heights and two widths of a slice that reads; with wire
       only ``N = 32`` is known to.
     - high
     - ``N = 64`` is added to the slice runs to find where the reads start to fail. The solver is not
       built, and its comparison must print the read verdict of every point.
     - ``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``; pending: poram:slice.
   * - 55
     - Libraries from the plain cut understate access time: the wired slice at ``N = 32`` is already
       10.4 percent (tt_025C_1v80) and 13.7 percent (ss_100C_1v60) slower than the bare slice at
       ``N = 128``, and wire adds 48 and 45 percent to the wordline delay.
     - high
     - Open. The README and the pending list say so; wire RC enters no library until row 48 is
       settled by the neighbourhood study.
     - pending: poram:wire_rc.
   * - 56
     - The precharge is a self-timed pulse of about 2 ns, not the clock's high phase, and the
       bitlines then float for the rest of the cycle while the held cells leak, so the figures depend
       on the deck's high time.
     - medium
     - Open. The method note says so; the high-time dependence is not swept.
     - pending: poram:min_pulse_width.
   * - 57
     - A slice at ``M = 128`` cut from a 64-column macro keeps that macro's wordline driver, sized for
       64 cells.
     - medium
     - Open. The kit's 128-column macro (``sky130_sram_2kbyte_1rw1r_32x512_8``) is the natural donor
       for that width; slices from other macros are not built.
     - pending: poram:unshipped_sizes, poram:macro:sky130_sram_2kbyte_1rw1r_32x512_8.
   * - 58
     - The bitline-pair coupling in use (0.214 fF a cell) is 27 percent under the plan's 0.292 fF.
     - low
     - None. The plan's figure is the lone cell's; row 37 gives the reason for the array windows.
     - Row 37.
   * - 59
     - The live cells sit at port 0's far corner, so port 1 reads next to its own periphery and its
       figures are the best case of the array.
     - medium
     - The method note labels port 1's figures as best case; they feed no arc. A mirrored slice for
       port 1 is not built.
     - pending: poram:slice.
   * - 60
     - Lumping each section's capacitance at its far node makes the far end's Elmore delay
       (G + 1) / 2G of the line's, 12.5 percent high at 8 sections.
     - low
     - Fixed. Each piece of wire puts half its capacitance at either end (pi sections), which gives
       the distributed line's Elmore delay at any section count.
     - ``SliceHand`` totals in ``tests/unit/slice_test.cpp``; a doubling of the section count is
       not run.

Row 61 comes from the slice's comparison with the macro cut.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 61
     - Without wire the slice's bitline swing is 5.4 percent (tt_025C_1v80) and 5.5 percent
       (ss_100C_1v60) longer than the macro cut's. The slice holds the other bits' column-mux devices
       on the live column's select with both channel terminals at the supply, which delays the select
       during the precharge pulse (1.534 against 1.642 V at 49.0 ns), so the read starts from a 27 mV
       larger opposite differential. The macro cut with those 28 devices held the same way gives the
       slice's swing, 0.0971 ns.
     - medium
     - Open. A hold that keeps those devices' gate charge as in a live read is not built;
       clk-to-dout and wordline delay agree within 0.5 percent.
     - The ``compare`` lines of ``reports/slice_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``; pending:
       poram:slice:swing_against_macro_cut.

Rows 68 to 78 come from a review of the change that fits CI into 60 minutes on 2 cores, by a
reviewer who had no part in it and read only the requirements, the plan and the change. Rows 69
and 70 rest on the reviewer's own probes (``nproc`` under ``taskset`` and the OpenMP variables, and
the memory of a 1,400-FET ngspice session over time); the others are reasoning. Rows 79 to 81 come
from the work itself. Rows 62 to 67 are kept for the review of the solver plan.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 68
     - Projected from the changed plan's own figures, CI still needed about 65 minutes on 2 cores:
       5 ss and 3 tt read sessions, the hold and capacitance decks (about 47 minutes on two
       workers), then signoff's whole-sequence benches and the fresh deck four times.
     - high
     - Measured rather than projected: clean clones ran ``taskset -c 0,1 bash .ci/run`` green in
       59:08 (before rows 71 to 73 and the recorded device axes), 57:49 (the change complete) and
       60:53 (with the solver and row 88, while a second CI run shared the machine).
     - The runs in the README's table of the CI sample; pending: poram:ci_two_cores.
   * - 69
     - ``nproc`` follows ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT``, and a container's CPU quota
       shows in no affinity mask, so a worker count from either can be 1 or 8 on a 2-core machine.
     - medium
     - Fixed. poram counts the cores of its affinity mask, capped by the cgroup's ``cpu.max``
       quota; make's job count clears the OpenMP variables before ``nproc``.
     - ``Workers`` tests in ``tests/unit/runner_test.cpp``.
   * - 70
     - Free memory is read before the sessions start, but a session reaches its peak about 40 s
       later, so 8 sessions of a 3 GB cut could together exceed the machine's 23 GB.
     - medium
     - Open. The workers are held to free memory at 3 GB a session, and the CI macro's sessions peak
       at 1.6 GB (13 GB for 8). A reservation of each session's recorded peak is not built; it is
       needed before the 32-bit macros are characterised.
     - The peak memory column of the run report's session table; pending:
       poram:macro:sky130_sram_1kbyte_1rw1r_32x256_8.
   * - 71
     - With the grid deck at the second clock slew, the last slew row was simulated only in the
       middle of its interval, where a writer that repeats its last index row would show half its
       error and pass.
     - medium
     - Fixed. The grid deck runs at the last clock slew, so the table's far corner is a point of
       the bench again.
     - ``Bench.RowsHoldTheLibraryValues`` in ``tests/unit/bench_test.cpp``.
   * - 72
     - The first fresh-start deck, on which signoff's logic check runs, had no write of zeros, no
       deselected cycle and no read of port 1 alone.
     - medium
     - Fixed. The fresh sequence writes zeros with port 1 deselected and lets port 1 read 0 and 1
       with port 0 deselected (ten cycles).
     - ``Bench.FreshSequenceReachesMeasuredHistories``.
   * - 73
     - At heavy loads the slowest rise is port 0's ``write_zero_same_after_idle``, which only the
       whole-sequence decks reached, so the two-sided rows there were replays of the measuring
       stimulus.
     - medium
     - Fixed. The fresh sequence reaches ``write_zero_same_after_idle`` and port 1's
       ``idle_same_after_write_zero`` and ``zero_idle``. A check that each off-grid bit has a
       two-sided row from a deck other than the measuring one is not built.
     - ``Bench.FreshSequenceReachesMeasuredHistories``.
   * - 74
     - A shorter tt clock (10 ns, high 6 ns) could cut off a measure at large clock slews and loads.
     - medium
     - Not adopted. A probe at tt_025C_1v80 (clock slew 0.005 ns) with that clock did not measure
       the return to 0 of ``dout0[6]`` (0.05 pF) after the write of ones, so every corner keeps the
       16 ns clock.
     - The probe of 2026-12-20 in the closing note of the change.
   * - 75
     - A hold that reaches the end of the 60 us window could be read as a measured hold.
     - low
     - The run report gives such a hold as held through the clocked cycles and the rest of the
       window, with the lowest level reached, never as a fall time. The CI sample's holds (22.3 and
       40.3 us) lie inside the window.
     - ``HoldDeck.NoFallHoldsTheWholeWindow`` in ``tests/unit/read_deck_test.cpp``; the run report.
   * - 76
     - Recorded device-table axes could be missing on a clean clone or stale after a model change.
     - low
     - The axes are committed with their generator named, and CI fails a table whose recorded axes
       would now split an interval.
     - ``tests/unit/devices_test.cpp``; ``make devices-ci``.
   * - 77
     - The fault copies, built without optimisation, would run slowly if a fault's path ran the
       solver.
     - low
     - No fault path runs the solver today; poram's own runs in a fault copy write a library or
       decks and take seconds. To be looked at again when a solver fault lands.
     - The fault build times in signoff's fault logs.
   * - 78
     - The pass-gate fault can be caught by a missing figure on the largest wired slice that reads.
     - low
     - Not new: its clk-to-dout entry is a listed miss and its swing entry is caught on a value.
     - pending: poram:fault:pass_gate.
   * - 79
     - poram took the core count from ``std::thread::hardware_concurrency()``, which counts every
       online core, so under ``taskset -c 0,1`` it started 8 workers. With 2 workers
       ``characterise`` put every clock slew of a corner into one session (sessions were the
       workers less one), a critical path of about 47 minutes.
     - high
     - Fixed. Workers follow the usable cores (row 69), and every clock slew of every corner is a
       session of its own in one queue with the hold and capacitance decks, longest first.
     - ``Workers`` tests; the session table of the 2-core CI run, in which 11 sessions shared two
       workers evenly (4,325 session seconds in 2,173 s).
   * - 80
     - The four read bench decks each put one load on all eight bits of a port. The bits agree to
       0.0000 ns, so each 416 ns transient checked one point a table.
     - medium
     - Fixed. Every bit of a port takes its own load in the bench, as in the read decks (8 points a
       table a deck), and two whole-sequence decks and the fresh deck replace the four.
     - ``Bench`` tests.
   * - 81
     - signoff's logic check, which a bench stands in for on this macro, re-ran the whole-sequence
       grid deck (723 s) that spec runs again, and so did one Liberty fault.
     - medium
     - Fixed. The logic check and both Liberty faults run the fresh deck (101 s in its first,
       five-cycle form).
     - The faults and logic items of the 2-core CI run.

Rows 82 to 87 come from the first runs of the solver on the small decks (``make solver-small`` of
2026-12-20), and row 88 from the 2-core CI runs.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 82
     - A top-level element or ``.ic`` that named a node inside an instance (``xsense.dint``) got a
       new, unconnected net, whose lower-case key then shadowed the instance's own net, so the
       ``.ic`` of the sense amplifier case set the wrong node.
     - high
     - Fixed. Such names resolve, in any case, to the instance's net; an unknown one is an error
       that names it.
     - ``Solver.HierarchicalNameReachesInstanceNet`` in ``tests/unit/solver_test.cpp``.
   * - 83
     - The 1e10 S that holds an ``.ic`` node in the operating point was left out of the node's
       residual scale, so a held node that moved by one last bit carried about 2 uA and Newton
       reported no operating point.
     - high
     - Fixed. The hold counts as a current term of its node; the residual, the Jacobian and the
       charges are unchanged.
     - ``Solver.HeldNodeConvergesWithinLastBit``.
   * - 84
     - A FET with drain and source at one voltage is read differently on the two sides of vds = 0
       (the tables' drain-junction gmin current, 1.81 pA, changes sign with the exchange, and the
       drain and source charges differ by 2e-26 C), so Newton alternates across vds = 0 and the
       bitcell case stops in its first steps at both corners.
     - high
     - Fixed. Before the exchange, ``devices::lookup`` takes out the drain current's value at
       vds = 0 and half of qd - qs there, at every vgs and vbs, and the FET stamp places gmin at
       both junctions. The change is at most 6.0 pA and 1.9e-18 C inside the bias box. The bitcell
       case meets its bound at both corners, with no tolerance, step rule or bound changed.
     - ``Devices.LookupIsContinuousAcrossZeroDrainSource``,
       ``Devices.LookupChangeIsBoundedAwayFromZeroDrainSource`` and
       ``Devices.FirstRowReadsAsTheFullInterpolation`` in ``tests/unit/devices_test.cpp``, and the
       bitcell rows of ``reports/solver_small_sky130_sram_1kbyte_1rw1r_8x1024_8.txt``.
   * - 85
     - The sense amplifier gives ``dout`` no edge in a read of 0: while ``s_en`` is low its pass
       pFETs copy the bitlines onto its inner nodes, so the prior decision is gone within about
       40 ps and ``dout`` is low before ``s_en`` rises.
     - medium
     - The case of a read of 0 times the inner node's fall and holds ``dout`` under the supply, as
       the return-to-zero output of *Poram architecture*, section "Read cycle", expects.
     - ``sense_amp_after_1`` in the small-deck report.
   * - 86
     - The netlist reader passed over ``.include`` and ``.lib`` inside a subcircuit, and the
       flattener dropped ``m`` and every other parameter on a subcircuit instance, where ngspice
       applies them. No kit netlist has either, but a deck written for the solver could.
     - medium
     - Fixed. Both are errors that name the file and line or the instance.
     - ``Spice.IncludeInsideSubcircuitNamesFileAndLine`` and
       ``Spice.SubcircuitInstanceWithParametersFails`` in ``tests/unit/spice_test.cpp``.
   * - 87
     - A figure can only be measured on a flattened net name; a port seen through an instance
       (``v(xsense.bl)``) is not found. No case deck does this.
     - low
     - Open.
     - None yet.
   * - 88
     - Each of the five fault copies compiled poram from scratch without optimisation, 60 to 80
       core-seconds each with the solver in (trial builds of 2026-12-20), a sixth of the 2,400
       core-seconds of signoff on 2 cores.
     - medium
     - Fixed. ccache, with paths taken relative to the project and its store in the build folder,
       is warmed once before signoff; a copy then compiles only the files its patch touches (3 to 8
       s in a trial against about 80 core-seconds).
     - The faults time of the CI runs in the README's table.
   * - 89
     - No read of one word on both ports followed a read of 1; ``dout1``'s ss_100C_1v60
       rise_transition was 9.9 percent under that history at 6.72 fF.
     - high
     - Measured after every pair of the two ports' previous cycles (row 91); index placed on a
       scan.
     - Same-word and dip bench decks;
       ``Histories.SequenceReadsTheWordOnBothPortsAfterEveryPairOfPreviousCycles``.
   * - 90
     - ``dout0``'s ss_100C_1v60 ``cell_fall`` and ``fall_transition`` hold at the decks' 6 ns low
       time only, and its ``fall_transition`` after a masked write misses 5 percent against the
       whole macro netlist.
     - medium
     - Stated in the README and method note; listed.
     - Pending: poram:neighbourhood.
   * - 91
     - Histories omitted the other port's previous cycle; after a read of 1, with the other port's
       read of 0 before, ``dout1`` rose 7.3 percent over the library at 6.2 fF.
     - high
     - Named, measured; the light loads left out (row 94).
     - Grid and between decks; dip deck (``one_same_after_zero``, ``zero_same_after_one``).
   * - 92
     - The previous index had no point between 13.25 and 42 fF; ``dout0``'s ``fall_transition``
       after the masked write lay 2.4 percent under the scan at 24 fF.
     - medium
     - 27.56 fF is an index point again.
     - Grid deck at 38.78 fF; pending: poram:neighbourhood.
   * - 93
     - The pending row placed the masked-write ``dout0`` ``fall_transition`` miss against the whole
       macro netlist at loads up to 12 fF; that miss also holds at 14.5 fF and up to 27.56 fF.
     - medium
     - The row names the loads below 27.56 fF.
     - Pending: poram:neighbourhood.
   * - 94
     - The read sessions' 50 ps step smooths the rise slews' jumps where the kickback's dip meets 90
       percent; at 10 ps ``dout1`` rose 5.6 percent over the library at 9.1 fF.
     - high
     - Library from 10.5 fF, checked by scans at 10 and 9 ps to 75 fF; lighter loads listed.
     - ``dip`` deck at 10 ps; pending: poram:dout_light_load:ss_100C_1v60, poram:load_scan.
