Design review table
===================

Two readings of the plan raised findings R1 to R15, a review of the
two-drive sizing raised R16 to R20, and a review of the release-2 and release-3
plan raised R21 to R25. Findings starting with P
were found while the cells were built. Each is given with the case
that fails without its fix, its severity and the test or run that shows the fix
holds. A finding whose fix is not built yet is marked open and names the part
that will cover it. That part has a row in ``signoff/pending`` until it is built.

Severity is blocking where sign-off can never pass or a cell or block computes a
wrong value, major where a fault or a wasted current goes undetected or a budget
is broken, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A healthy ``fa_dml_inv_bu_1`` leaks about 0.44 nA at the slow corner,
       which ``signoff`` takes for a figure without its unit's prefix against
       a limit of 1 uA, and a deck that prints ``i(vdd)`` reports as negative,
       so the row fails a good cell.
     - blocking
     - The precharge rows are in nA against 50 nA, and the deck prints the
       current drawn from VDD as a positive number.
     - ``benches/precharge.sp`` in ``signoff run signoff/central.toml``.
       The clean cells pass all three precharge rows at both corners, with
       at most 0.656 nA. ``tests/test_precharge.py`` plants 10 uA on each
       state's supply in turn and expects 10000 nA.
   * - R2
     - The footer fault edits the cell description while the copy keeps the
       old GDS and schematic under build/, so the row passes and the fault is
       never caught.
     - blocking
     - ``make cell CELL=NAME`` rebuilds one cell's views and is the fault's
       ``build``, and the precharge deck lists its own input states.
     - The fault ``nand2_af_no_footer``, caught by
       ``spec:precharge_nand2_af`` at 40924 nA in
       ``signoff run signoff/central.toml``.
   * - R3
     - ``[[rebuilt]]`` compared each committed view with itself, so a stale
       commit passed.
     - major
     - Views are built under build/, only ``make views-commit`` refreshes the
       committed folders, and each folder has one ``[[rebuilt]]`` entry.
     - The fault ``stale_lef`` (``tests/faults/stale_lef.patch``), caught as
       ``rebuilt:lef/fa_tap_1.lef`` by ``signoff run signoff/central.toml``.
   * - R4
     - Metal2 and Metal3 power straps over the rows land on the Metal2 pins,
       so the routed block fails DRC and LVS.
     - blocking
     - No Metal2 or Metal3 power over cells. Metal1 rails reach Metal5 stripes
       through via stacks on the rails, and every pin ends one M2.b space from
       the rail.
     - ``routed`` in ``signoff run signoff/central.toml`` passes the kit's
       DRC and LVS on ``rf4x4_cla4``. ``flow/stream.py`` finds the nearest
       cell pin 1.29 um from a power via landing on Metal2, and
       ``tests/test_flow.py`` checks that measurement.
       ``fileadder.template.build`` stops unless every pin ends one M2.b
       space from the rail.
   * - R5
     - ``magic::gencell`` with only w, l, nf and m draws Via1, Metal2 and poly
       contacts off the pin tracks.
     - major
     - Every generator call passes the whole parameter set with vias and gate
       contacts off.
     - ``tests/test_devices.py``, which generates devices with Magic and finds
       no Via1, Metal2 or poly contact in them.
   * - R6
     - ``logic`` drives RWL and RWLB high together, where Z floats while the
       model drives it, and the latch's constraints are simulated with WWLB
       frozen.
     - blocking
     - ``legal`` declares each complementary pair, and the characteriser
       switches both wires of a pair together.
     - ``legal = "RWL ^ RWLB"`` is on ``fa_rbldrv_1`` and
       ``legal = "WWL ^ WWLB"`` on ``fa_latch_1``, and ``logic`` and ``arcs``
       pass for both in ``signoff run signoff/central.toml``.
       ``tests/test_three_state.py`` shows that RWL and RWLB stay complements
       through a characterisation run and that RWLB is frozen without the
       pair. ``tests/test_latch.py`` checks that every latch session switches
       WWLB as the complement of WWL and that the latch is refused without
       its pair.
   * - R7
     - With 31 inputs ``logic`` samples vectors that select two words or both
       wires of a pair, and with ``legal`` alone it finds almost none.
     - blocking
     - The block's ``[[cell]]`` gives its own ``vectors`` from the committed
       sums operations and holds CLK high and CLKB low through ``bias``.
     - ``logic`` passes on the extracted ``rf4x4_cla4`` at both corners in
       ``signoff run signoff/central.toml``, on the 59 vectors of
       ``signoff/rf4x4_cla4.toml``, written from the committed operations.
   * - R8
     - At about 21 ms per time point a 32-operation sums bench takes about
       35 minutes a corner, and the energy study about three hours.
     - major
     - The sums bench runs at the typical corner with C-only parasitics, and
       the energy study is ``make study``, outside CI, with a four-pair slice
       in CI.
     - Partly covered. The ``sums`` bench runs at the typical corner only,
       with C-only parasitics, as four slices side by side, and took 6 min
       57 s in ``signoff sim signoff/central.toml sums`` against 16 min 11 s
       in one thread (``doc/block.md``). ``tests/test_sums.py`` holds the
       slices to the same 32 reads as the single run. Open for ``make
       study`` in release 3.
   * - R9
     - 7 by 7 setup and hold tables with 20-step bisection cost about 23,500
       transients for the latch-like cells at two corners.
     - major
     - 4 by 4 constraint tables on the kit's index, bisection from the
       neighbouring point's bracket in at most 10 steps, one ngspice session a
       table.
     - ``make lib`` writes 4 by 4 setup and hold tables and a pulse-width
       table for ``fa_latch_1``, each in one ngspice session, every point in
       at most 10 trials. ``tests/test_latch.py`` runs the search on bounds
       just past a bracket and on a reversed bracket, which fail, and compares
       one setup with a plain sweep. ``arcs`` finds the cell working at each
       checked setup, hold and pulse width and disturbed 30 % short of it. The
       four logic cells characterise in about 25 s a corner on 8 cores.
   * - R10
     - A later configuration can't add rows to the locked central limits, so
       the central cells would never be sampled.
     - major
     - The central limits hold sampled rows (``samples = 200``) beside the
       unsampled ones, and the footer fault runs only the unsampled row.
     - The three sampled precharge rows and the four sampled margins rows
       pass over 200 samples in ``signoff run signoff/central.toml``
       (``doc/montecarlo.md``), and the footer fault ran one simulation a
       corner. ``make check`` runs ``python3 -m fileadder.mismatch`` before
       ``signoff``, and ``tests/test_mismatch.py`` fails it on models without
       the section and on a section whose parameter file is missing.
   * - R11
     - A type B NAND3 or NAND4 fed by type B outputs contends in every
       precharge while every sum and every cell row passes.
     - major
     - The block generator refuses wrongly typed connections with the net's
       name, and the ``sums`` bench reports the block's precharge current
       against 2 uA.
     - Partly covered. ``fileadder.block`` checks every pin against
       ``fileadder/levels.toml`` and stops with the net's and the pin's
       names. ``tests/test_block.py`` refuses an unheaded INV-B fed by a
       port, a latch, a bitline and a type B output, accepts NAND2-A, INV-B,
       NAND2-A, and checks that only footed gates read ports and bitlines.
       The row ``sums_precharge_current`` passes at 0.384 uA against 2 uA in
       ``signoff run signoff/central.toml``.
   * - R12
     - A high BN during precharge fights the NMOS that precharges the DMPL
       NAND2-B low, and the unfooted DMPL XOR2-A with both operands low pulls
       down against its precharge PMOS.
     - major
     - Each input pin carries a required precharge level, and the block
       generator checks every driver against it.
     - Partly covered. ``fileadder/levels.toml`` gives the DMPL pins their
       levels, and ``tests/test_block.py`` refuses BN, A, AN and B fed at the
       wrong level by net and pin name. Open for the ``precharge`` bench on
       both DMPL cells, which come in release 2.
   * - R13
     - With every read wordline of a port low the bitline floats, and a NAND2
       reading it at mid-rail draws 2.86 uA in static mode.
     - major
     - Exactly one read wordline per port is high at all times, writes
       included.
     - Partly covered. ``fileadder.reference`` refuses an operations step
       whose read port has two wordlines high or none, and
       ``tests/test_reference.py`` checks the committed operations and
       planted steps with two, none and a garbled line. The row
       ``sums_idle_current`` passes at 13.9 nA against 100 nA, measured by
       the ``sums`` bench between a write and the next read.
   * - R14
     - Read as a latch transparent while EN is high, ``fa_wwldrv_1`` keeps WWL
       high after EN falls, so the next write reaches the old word.
     - blocking
     - D is captured while EN is low and held while EN is high, WWL is the
       held D and EN, and WWLB is its complement.
     - Open. The Verilog model and the benches of ``fa_wwldrv_1``.
   * - R15
     - With four words written once some COUT product term never decides the
       output alone, so a generator that drops it passes LVS, ``logic`` and
       ``sums``.
     - major
     - The sums operations rewrite words between groups of reads, and GOUT
       and POUT are compared too.
     - ``tests/test_reference.py`` reads the terms from
       ``fileadder.block.EQUATIONS`` and finds, for each term of C1, C2, C3,
       GOUT and COUT and each of COUT's five expanded products, a committed
       read in which it alone decides a compared output. The first 16 reads,
       before any word is rewritten, leave G1 P2 P3 uncovered. A term dropped
       from the equations fails the comparison with the reference, and in
       iverilog the block then mismatches. The ``sums`` bench compares all
       32 reads on the extracted block in static and in dynamic mode with no
       error.

   * - R16
     - The template leaves 0.905 um between the P row's lower edge and the
       upper gate row, and every device is one finger. The kit's 1.12 um PMOS
       in a ``_2`` INV-B, NAND3-B, NAND4-B or DMPL NAND2-B would stop the
       layout with "too wide for the template", and two fingers would make a
       ``_2`` NAND4-B about 10 sites wide.
     - blocking
     - The ``_2`` opposite networks are capped at 0.90 um, the widest single
       finger (``WIDEST_FINGER`` in ``fileadder/sizing.py``), and the beside
       networks are at 0.15 um. A precharge device wider than one finger is
       drawn as two equal fingers on one gate, side by side, and the cell
       grows by the sites that this takes: ``fa_dml_nand2_af_2`` has two
       0.60 um precharge fingers on 6 sites. The ``_2`` INV-B has a 0.90 um
       PMOS and a 0.15 um NMOS, the ``_2`` NAND2-A 0.74 um NMOS and 0.15 um
       PMOS.
     - ``tests/test_sizing.py`` checks the capped ``_2`` widths, and
       ``tests/test_template.py`` that a second finger shares the first
       one's pad and that a device past two fingers is refused.
       ``fa_dml_nand2_af_2`` and ``fa_dml_inv_bu_2`` pass ``drc`` and ``lvs``
       in ``signoff run signoff/central.toml``. The other ``_2`` cells come
       with their ``plan:cell:*_2`` rows in ``signoff/pending``.
   * - R17
     - A footed ``_2`` NAND2-A with both inputs high driving a ``_2`` INV-B
       takes 182 ps to precharge to 90 % at tt and 316 ps at ss through a
       minimum-width precharge device, against 59 ps to evaluate. The
       precharge bench counts both outputs as misses.
     - major
     - Dynamic-mode speed is stated per cycle, precharge included. The sizing
       study chooses each ``_2`` precharge device by the least cycle
       T_pre + 8 T_eval of the eight-stage ``_2`` chain at tt, over a 0.15 um
       grid up to two fingers of 0.90 um: 1.20 um in two fingers for the
       NAND2-A and 0.45 um for the INV-B. The earlier rule, precharge no
       slower than evaluate, left the NAND2-A at a single 0.90 um finger and
       is dropped. The beside networks at 0.15 um and shorter output pins
       take the ``_2`` chain from 46.5 to 40.4 ps a stage and from 97.9 to
       83.1 ps of precharge on the extracted cells.
     - ``make sizing-check`` and ``tests/test_sizing.py`` cover the search.
       The ``chain`` bench gives the cycle of both chains and the kit's:
       406.0 ps for ``_2`` against 298.7 ps, 1.36 times, a missed stretch row
       listed as ``plan:spec:chain_cycle2_over_kit`` in ``signoff/pending``.
   * - R18
     - With the network beside the precharge device held at 0.15 um and the
       opposite network set by the ``_1`` study, a wider ``_2`` DML gate sits
       off centre (INV-B ``_2`` midpoint 0.650 V, smaller margin 0.470 V
       against 0.527 V at ``_1`` widths).
     - minor
     - The study centres the CMOS gate, not the DML gate. The ``_2`` drive
       scales only the opposite network of that CMOS gate, and the beside
       network stays at 0.15 um as the thesis sizes it. The noise-margin
       rows judge the DML gate's own curve. Note that the ``_2`` CMOS gate is
       then off centre: at tt its smaller margin falls from 527.3 to
       481.9 mV for the INV and from 519.3 to 449.7 mV for the NAND2.
     - ``make sizing-check`` in ``make check`` rebuilds ``doc/sizing.md``,
       which gives the DML gate's VIL, VIH, NML and NMH at both drives at tt.
       The ``_2`` DML gates have 481.9 mV (INV-B) and 453.0 mV (NAND2-A).
       The ``margins`` bench holds the ``_2`` cells at both corners with the
       ``_1`` limits: 0.453 and 0.397 V for the NAND2-A, 0.482 and 0.427 V
       for the INV-B.
   * - R19
     - For the CMOS inverter with NMOS at 0.15 um, the smaller margin changes
       by less than 2 mV between PMOS widths of 0.425 and 0.455 um, so the
       best width is 0.44, 0.45 or 0.425 um with a sweep step of 1, 2 or
       5 mV, and a check on a 0.01 um width passes or fails on the step
       alone.
     - major
     - ``fileadder/sizing.py`` fixes the step at 1 mV and the grid at
       0.01 um, holds the network beside the precharge device at 0.15 um,
       and fails a drawn ``_1`` width whose CMOS smaller margin is more than
       5 mV below the best, naming the cell, its width, its margin and the
       best.
     - ``make sizing-check`` in ``make check``. The drawn ``_1`` widths pass,
       PMOS 0.43 um in ``fa_dml_inv_bu_1`` 1.3 mV below the best at 0.44 um,
       and NMOS 0.18 um in ``fa_dml_nand2_af_1`` 0.9 mV below the best at
       0.20 um. ``tests/test_sizing.py`` fails a width 5.1 mV short, passes
       one 4.9 mV short, and holds the margins against a 0.25 mV step.
   * - R20
     - At 23.4 fF and 0.0966 ns, a ``_2`` NAND4-B falls in 0.703 ns at tt
       against 0.608 ns with minimum-width PMOS, because the wide PMOS drains
       load the same minimum-width NMOS stack. A static resizer that swaps
       ``_1`` for ``_2`` makes the path slower.
     - major
     - Each DML drive has a Liberty footprint of its own
       (``dml_nand2_af_1``, ``dml_nand2_af_2`` and so on), so no resizer
       swaps them. The block generator chooses each gate's drive by its load
       (R25) instead.
     - ``tests/test_footprints.py`` checks that the footprints of ``_1`` and
       ``_2`` differ in both committed Liberty files. ``tests/test_block.py``
       covers the drive rule.
   * - R21
     - The core block holds release-1 cells that a core configuration of
       release-2 cells alone does not list, so ``routed``, the block's
       ``lvs`` and ``pex`` and the core sums bench can't find them.
     - blocking
     - ``signoff/core.toml`` lists every release-1 cell beside the core
       cells, and both configurations include their shared cell entries from
       ``signoff/cells.toml``. The core block is not built yet.
     - ``tests/test_core.py``. In ``signoff run signoff/core.toml`` the
       release-1 cells pass ``drc``, ``lvs``, ``pex``, ``logic`` and
       ``arcs`` again. ``routed`` is open as ``core:routed`` and
       ``plan:block:core`` in ``signoff/pending``.
   * - R22
     - A core DML cell held by a tie-cell fixture alone has CLK driven by
       ``signoff`` as well, so the tie fights that source and its current
       enters the leakage and energy figures.
     - major
     - Open. ``fa_tiehi_1`` and ``fa_tielo_1`` are drawn. Each core DML and
       DMPL cell will take ``bias = {CLK = "open"}`` beside its fixture, and
       a static-mode function without CLK.
     - ``logic`` and ``arcs`` of the core DML cells, and a core cell whose tie
       is removed, listed with those cells as ``plan:cell:...`` rows in
       ``signoff/pending``.
   * - R23
     - A diode added by ``repair_antennas`` after routing finds no site among
       the fill, and one that is placed is missing from the schematic, so
       the block's ``lvs`` fails. With a single violation 3 % over its limit,
       a placement change can also leave the block with no ``fa_antenna_1``,
       and ``routed`` then fails on its use.
     - major
     - The block generator places one ``fa_antenna_1`` on CLK and one on
       CLKB and writes them into the Verilog and the schematic.
       ``flow/place.tcl`` moves each onto the gate of its net farthest from
       the port, legalises it and fixes it before fill. ``check_antennas``
       then writes every ratio, and ``flow/antennas.py`` fails the flow on any
       violation and on a missing or unreadable report.
     - ``make block``: 0 violations, the worst ratio 99.0 against 200 on
       CIN, and on the clock nets 90.4 against 200 (CLKB, Metal2).
       ``routed`` in ``signoff run signoff/central.toml``.
       ``tests/test_flow.py`` fails a ratio 0.01 over its limit, a flag that
       disagrees with the figures, a garbled, empty and missing report.
   * - R24
     - The CMOS twin of release 3, judged as a configuration of kind
       ``block``, would get no transistor extraction and no bench, so its
       energy could never be simulated.
     - blocking
     - Open. The twin will be a ``[[cell]]`` with ``row = false`` and C-only
       parasitics in a configuration of kind ``cells``.
     - Its ``drc``, ``lvs`` and ``pex`` and the energy slice, listed as
       ``plan:block:rf8x8_cmos`` in ``signoff/pending``.
   * - R25
     - No INV-B of ``rf4x4_cla4`` drives more than two gates, while NAND2-A
       outputs drive up to four, so a fanout rule above two leaves
       ``fa_dml_inv_bu_2`` without an instance and ``routed`` fails on its
       use.
     - blocking
     - ``fileadder.block`` takes a gate at ``_2`` where the input
       capacitance that it drives, from the typical Liberty file, plus 10 fF
       on each output port reaches 8 fF. The seven port drivers take ``_2``
       and no other gate, whose largest load is 5.2 fF. The generator stops
       when a listed row cell has no instance.
     - ``tests/test_block.py``: a gate at the threshold and one 0.001 fF
       below, two unequal loads in both orders, an unreadable load naming the
       gate, a garbled or missing Liberty file, and a block without a listed
       cell. ``routed`` in ``signoff run signoff/central.toml``.

   * - R32
     - Both INV-B drives gave Y = !(A | CLK), but with A low and CLK high
       Y sits at 0.63 to 0.65 V.
     - major
     - Liberty function ``!A``. The Verilog model gives x in that state.
     - ``tests/test_states.py``
   * - P1
     - With ``fa_rbldrv_1`` in the library, the abutment sample placed two
       ``fa_tap_1`` on either side of a VSS rail, offset by exactly their
       width, and their substrate-tie pSD met corner to corner (pSD.a and
       pSD.b).
     - blocking
     - The tie's pSD reaches 0.435 um past the VSS edge, as far as into the
       cell, so the pSD of taps across the rail always merges along an edge.
     - ``abutment`` in ``signoff run signoff/central.toml``, and
       ``tests/test_template.py``, which checks that the tie's pSD is
       symmetric about the rail.
   * - P2
     - A first ``fa_latch_1`` with six transistors held Q through a feedback
       inverter that was never switched off, so every write fought it. With
       a 2.5 ns edge on D, Q flipped only once D reached about 80 % of VDD,
       and the setup grew to 3.1 ns, D to Q to 1.25 ns and D's capacitance to
       12 to 14 fF.
     - major
     - The feedback inverter is clocked by WWL and WWLB and off while the
       latch is open. Its clock column and the write gate are split columns
       whose gates cross, so a diffusion break between them carries one poly
       bridge for WWLB. The cell grew from 6 to 7 sites.
     - ``liberty`` and ``arcs`` in ``signoff run signoff/central.toml``. At
       2.5 ns slews the typical setup is now 1.8 ns and D to Q at 0.0234 pF
       0.48 ns, and D's capacitance is 6.4 fF with 1 fF on Q.
       ``tests/test_template.py`` checks that one poly joins the two WWLB
       gates and no WWL gate.
   * - P3
     - The characteriser's largest time step followed the input ramp, so a
       15 ps output edge under a 0.29 ns ramp was taken in steps of 12 ps.
       The kit latch's D to Q slew at 0.174 ns and 1 fF came out 18 to 30 %
       slow, and ``arcs`` failed it against ngspice.
     - major
     - Every characterisation deck sets ``chgtol=1e-16``, so that ngspice's
       step control holds the fast edge. At that point the slews move from
       23.8 and 20.0 ps to 18.6 and 16.9 ps, within 2 % of a run with a
       2 ps step, at the same run time. A step cap of a tenth of the output
       edge gave the same figures at four times the run time and was dropped.
     - ``arcs`` in ``signoff run signoff/neighbours.toml`` on
       ``sg13g2_dlhq_1``, and in ``signoff run signoff/central.toml``.
   * - P4
     - Latch runs started the closed latch from a nodeset or an initial
       condition on its outputs. That reaches the storage node of
       ``fa_latch_1``, whose Q is that node, but not the internal node of
       ``sg13g2_dlhq_1``, whose Q is buffered. The kit latch's opening arcs
       came out negative, and its leakage run stopped on a closed state
       whose Q held 1.2 V instead of 0 V.
     - major
     - Each latch run first solves the open latch writing the level to be
       stored and starts from all of its internal nets.
     - ``arcs`` and ``liberty`` in ``signoff run signoff/neighbours.toml``
       on ``sg13g2_dlhq_1``. ``tests/test_latch.py`` reads the printed nets
       and fails on a missing or garbled one.
   * - P5
     - Once the LEF carries antenna areas, ``check_antennas`` on the routed
       ``rf4x4_cla4`` finds net CLKB at ``inv0/CLK`` (``fa_dml_inv_bu_1``)
       with a cumulative Metal4 area ratio of 206 against 200. That CLK
       gate is 0.15 by 0.13 um, the library's smallest.
     - minor
     - ``fa_antenna_1`` on each clock net (R23). Its 0.2304 um2 of diode is
       past the 0.16 um2 at which the technology LEF's limit steps up.
     - As R23. ``tests/test_antenna.py`` compares the areas of
       ``fa_dml_nand2_af_1`` pins A and Y, and the diode area of
       ``fa_antenna_1``, with hand calculations.
   * - P6
     - ``arcs`` in kind models also judges points between index values, at
       points drawn from a seed. With one extra load (0.0122 pF) the kit
       neighbours passed the default draw only, and a lower
       ``max_capacitance`` moved the draw onto a failing point between
       0.001 and 0.0122 pF at large slews (``sg13g2_nand2_1`` B to Y rise,
       6.8 % short). Seed 2 then drew ``sg13g2_ebufn_2`` TE_B to Z enable
       rise at 640.8 ps and 6.1 fF, where the table gave 118.0 ps against
       110.9 ps in ngspice, because the characteriser released Z from an
       initial condition 0.1 ns before the edge, while ``signoff`` holds Z
       at the other rail until 0.57 ns before it.
     - major
     - The models' load index gets 0.0061 and 0.0122 pF (replaced by the
       refined index of P10). Every enable run
       holds the output at the other rail as ``signoff`` does, through a
       conductance that is released 1.96 ns into the run, and the enabling
       edge starts half its ramp after 2 ns. The ``sg13g2_ebufn_2`` point
       now gives 110.5 ps in the table and in ngspice. Seed 2 still fails
       ``sg13g2_inv_1`` A to Y rise at the slow corner between points
       (146.4 ps against 154.2 ps at 485.1 ps and 3.55 fF, 5.1 % short),
       listed in ``signoff/pending`` as ``plan:check:neighbours_arcs_seed``
       until P10.
     - ``signoff run signoff/neighbours.toml`` in ``make check``, and
       ``--seed 1`` to ``4`` outside CI, of which seeds 1, 3 and 4 pass.
       ``signoff run signoff/central.toml --only arcs,liberty,logic`` passes
       ``fa_rbldrv_1``. ``tests/test_three_state.py`` checks the pull's rail,
       conductance and release and the edge's start for both enabled levels
       and both orders of two unequal points, fails a garbled deck, and
       simulates Z within 12 mV of the other rail until the edge.
   * - P7
     - With an ``fa_antenna_1`` on CLK and on CLKB, the ``sums`` bench was
       stopped unfinished after 22 minutes at ``reltol=1e-3`` and reached
       ``signoff``'s 30-minute time-out at 5e-3. Alone on a
       250 MHz clock, the kit's ``dantenna`` took 490 000 time points for
       40 ns at 5e-3, and more than a million for 0.2 ns at 1e-3. A copy of
       the ``darea`` card without its transit time, or without its soft
       breakdown, runs normally.
     - major
     - The ``sums`` bench is a command that writes its own deck around the
       extraction, and replaces each ``dantenna`` by its zero-bias junction
       capacitance, 0.251 fF, from the kit's ``darea`` and ``dperim`` cards.
       The diode's current comes from the clock source, not from VDD. The
       substitution is listed in ``signoff/pending`` as
       ``plan:check:sums_antenna_diodes``.
     - ``tests/test_sums.py`` holds the capacitance to a hand calculation
       from the kit's cards and checks each diode's own size in both orders.
       ``sums`` in ``signoff run signoff/central.toml``.
   * - P8
     - In the ``chain`` bench a stage that never came within 10 % of its
       precharge rail left the previous stage's measured time in place, so
       the precharge figure named another stage's time.
     - major
     - Each stage has a measure of its own, and a stage that never settles
       voids the precharge and cycle figures.
     - ``tests/test_chain.py`` plants a stage that never precharges and
       holds the bench's ``_2`` cycle to the stage delays and precharge
       times read from the waveform.
   * - P9
     - With the ``_2`` NAND2-A redrawn with a 0.15 um pull-up, the ``sums``
       bench found 1 of 32 dynamic reads wrong: S[3] was 0.08 V at the end
       of evaluate instead of high. Its gate discharges early in every
       evaluate phase, because both inputs are type A outputs, and it must
       then recover through its pull-up into 14.0 fF of routed port wire,
       because the pins were placed before the cells.
     - blocking
     - ``flow/place.tcl`` places the pins at random for a first placement,
       then beside the cells that use them, and places again. S[3] then
       carries 1.9 fF and no output port more than 3.7 fF.
     - ``sums`` in ``signoff run signoff/central.toml``: 32 reads, no error,
       in both modes.
   * - P10
     - ``signoff run signoff/neighbours.toml --only arcs`` failed with seeds
       2, 11 and 23 between index points, for example ``sg13g2_inv_1`` A to Y
       rise at the slow corner, 192.7 ps in the table against 203.2 ps in
       ngspice at 951.9 ps and 3.55 fF. Every table was written on the kit's
       7 by 7 index, whose first load interval runs from 1 to 23.4 fF, and
       the same error in ``lib/fileadder_*.lib`` went unjudged, because
       ``signoff`` judges kind ``cells`` only at index points.
     - major
     - ``fileadder.refine`` gives each timing group its own index. It
       halves an interval where interpolation misses the centre of a table
       cell, or the middle of its side, by more than half of 5 % or 2 ps,
       up to 16 values an axis. Two tables of each library still miss at
       that cap and are listed as ``plan:check:index:...`` rows.
     - ``tests/test_refine.py`` (a miss just past and just inside the bound,
       two unequal misses in both orders, the cap, a missing or garbled
       figure, and ``fa_dml_nand2_af_1`` A to Y fall at 0.25 ns and 8 fF
       against ngspice). ``signoff run signoff/neighbours.toml --only arcs
       --seed N`` passed for N = 0 to 12 and 23, run once outside CI.
   * - P11
     - The core library is characterised while the central run goes on, and
       a core cell's Verilog has no ``specify`` block until then. With the
       core views in the central folders, the central ``rebuilt`` check
       would compare ``verilog/fa_buf_1.v`` with that unfinished copy and
       fail, and its Liberty glob would also take in the core files. This
       was found by reading the ``[[rebuilt]]`` globs, before any such run.
     - blocking
     - A cell description names its part. The core cells' views are built
       into ``build/VIEW/core/`` and committed in ``VIEW/core/``, the core
       Liberty files are ``lib/fileadder_core_*.lib``, and each
       configuration's ``[[rebuilt]]`` entries reach only its own files.
       ``make check`` starts the core run only after the central run has
       passed.
     - ``tests/test_core.py`` (the central run compares no core file, the
       core run compares every core view, and the ``check`` recipe starts
       the core run after the central one).
   * - P12
     - The layout generator took a gate only on an input or on a port that
       has diffusion, so a buffer's middle node and a tie cell's held node
       could not be drawn. With inner nets allowed, the first ``fa_buf_4``
       failed LVS in ``signoff extract``: the strap of the middle node ran
       to the track beside the output's drain, and the two shorted.
     - blocking
     - An inner net that is both a gate and a diffusion node is wired like
       a port but carries no label. The buffers fix the middle node to the
       first track, left of every output drain.
     - ``tests/test_template.py`` (an inner net is wired without a label, and
       a gate on no diffusion fails). ``lvs`` of ``fa_buf_1``, ``fa_buf_4``,
       ``fa_tiehi_1`` and ``fa_tielo_1`` in ``signoff run
       signoff/core.toml``.
   * - P13
     - A buffer's transfer curve rises, so the noise margin reader, which
       looks for the points of slope -1, found none and the locked rows
       ``noise_buf_1`` and ``noise_buf_4`` could not be measured.
     - blocking
     - ``fileadder.margins`` reads a non-inverting curve at the points of
       slope +1, with VOL at the low input and VOH at the high one, from
       ``benches/core_margins.sp``.
     - ``tests/test_margins.py`` (a rising logistic curve, NML and NMH
       each the smaller, an inverting curve refused). ``noise_buf_1`` and
       ``noise_buf_4`` with their 200 mismatch samples in ``signoff run
       signoff/core.toml``.
   * - P14
     - ``doc/block.md`` gave the ``sums`` bench's 2 ns phases without their
       corner or load. At the slow corner with 10 fF on each output, COUT
       fails.
     - minor
     - ``doc/block.md`` states both, in Sums bench and Clocking.
     - No run. ``sums`` runs at the typical corner only.

COUT terms and four words
-------------------------

Each COUT term after G3 (G2 P3, G1 P2 P3, G0 P1 P2 P3 and C0 P0 P1 P2 P3) can
decide COUT alone only when G3 is low and P3 high, that is for a pair of words
whose bit 3 differs. G2 P3 also needs bit 2 equal and high in both words. The
other three terms need bit 2 to differ, and their needs on bits 1 and 0 exclude
each other, so each needs a pair of its own. That makes four pairs, three of which
differ in bit 2.

Four words written once give at most four pairs that differ in bit 3, when two
words have bit 3 high and two low. Among those four pairs, an even number differ
in bit 2, so three can't. A split of one word against three gives only three
pairs. The ``sums`` operations therefore rewrite words between groups of reads.

Bitline at mid-rail
-------------------

You can simulate the reader's side of R13 from the project root. Run
``signoff extract signoff/central.toml fa_dml_nand2_af_1`` and then
``ngspice -b tests/cases/bitline_midrail.sp``, which sweeps input A of the
extracted NAND2 with B and CLK at 1.2 V (tt, 25 C). That run gave a supply
current of 2.86 uA at A = 0.59 V, against 3.7 pA at A = 0 V and 5.7 pA at
A = 1.2 V. A bitline left at mid-rail therefore costs close to a million times
the gate's leakage for as long as it floats.
