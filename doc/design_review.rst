Design review findings
======================

This is our table of the findings from the review of the plan, together with the
findings we have made while building the library. Each row gives the failing case,
its severity, the fix (or why there is none) and what covers the case now. Figures
in the failing cases come from the reviewers' runs on the kit's models, except
where a row names another run.

The library has INV_X1, NAND2_X1, BUF_X2, DFF_PG, TAP_VNW and FILL, with Liberty at
the three CI corners, Verilog models, datasheets, ``erva leakage``, ``erva vmin``
and ``erva retention``, and the routed block wake4, which ORFS synthesises from RTL
on our platform. All of it passes the drc, abutment, lvs, pex, lef, original,
rebuilt, liberty, logic and routed checks of ``signoff run signoff/erva.toml``, and
the items of the arcs check that fail stand in ``signoff/pending``. LSUP and the
other row cells are not drawn, and most of the mismatch runs are not built, so the
rows about them name the part that will cover them.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1, B3
     - ``tapcell -distance 30`` puts the first tap 30 um into a row and then one every
       60 um, so Activ at the start of a row, or in a short row beside a macro, is more
       than 20 um from a tie. LU.a and LU.b fail on the routed block, and a row
       segment with no tap leaves its NWell floating.
     - high
     - ``tapcell -distance 14`` (a tap every 28 um, staggered between rows) and a
       TAP_VNW at both ends of every row segment, beside macros too. The values are
       in ``template.toml`` under ``[taps]``.
     - ``make block``: ``python -m erva blockcheck --stage placed`` on the placed
       wake4 (a TAP_VNW at both ends of every row, no cell more than 20 um from one),
       standing in for ``signoff run --early``, which refuses a configuration of kind
       cells (``wake4:early`` in ``signoff/pending``). Then the routed check of
       ``signoff/erva.toml`` runs the kit's DRC deck, LU.a and LU.b included, on the
       routed GDS, and LVS compares every transistor's body. Tests in
       ``tests/test_blockcheck.py``.
   * - O2
     - A metal short from VNW to VDD ties two ideal sources together, and ngspice
       stops on a singular matrix instead of reporting a failure. If the PMOS bodies
       are moved to VDD instead, the VNW current stays near zero and a 1 nA bound
       still passes.
     - high
     - A 1 kOhm sense resistor on every supply. The fault is planted as INV_X1 with
       its PMOS bodies on VDD in schematic and layout, and ``erva leakage`` fails a
       cell when reverse bias does not cut the leakage of every pull-up-off state by
       at least 3 times.
     - The planted fault ``body_on_vdd`` (INV_X1's PMOS body and NWell on VDD in
       schematic and layout, with an ntap under the VDD rail) is caught by ``erva
       leakage``'s cut check. Every supply goes through a 1 kOhm sense resistor.
       Tests in ``tests/test_leakage.py``.
   * - O3
     - A counter with clear synthesises no tie cells, probably no INV_X4 or MUX2_X1,
       and ORFS removes buffers. The routed block then lacks row cells, and the
       routed check fails with "has no instance".
     - high
     - The RTL instantiates every row cell, the tie cells drive real inputs, and all
       are kept with ``set_dont_touch``.
     - wake4 instantiates INV_X1, NAND2_X1 and BUF_X2 and keeps them with
       ``set_dont_touch``. ``python -m erva blockcheck`` fails a block that lacks a
       row cell, and the routed check fails on "has no instance". The tie cells are
       not drawn yet, so that part waits for them and for counter8.
   * - O4
     - ORFS inserts a low-supply buffer after each LSUP output, or the resizer takes
       LSUP for a buffer. The block's outputs then swing only to VDD, and LVS still
       passes.
     - medium
     - ``DONT_BUFFER_PORTS = 1``, LSUP marked ``is_level_shifter`` and dont_use for
       the resizer, and our own check that an LSUP drives every output port directly.
     - ``DONT_BUFFER_PORTS = 1`` is in ``platform/erva/config.mk``, and
       ``python -m erva blockcheck --stage routed`` fails an output port that is not
       driven directly by one of our cells (tests with a kit buffer and a port
       feed-through). The LSUP-specific check waits for LSUP.
   * - O5, B2
     - At ss and -40 C a fanout-of-4 delay at 0.25 V is about 0.2 ms, so 1 ms
       vectors and a 1 kHz clock turn Vmin into a speed test. A transmission-gate
       flip-flop failed at 0.25 V with a 1 kHz clock and worked down to 0.21 V at
       100 Hz.
     - high
     - Each vector and clock phase lasts 100 fanout-of-4 delays measured at the same
       supply and corner, and never less than 1 ms. The highest working clock is
       reported on its own, and the Vmin row is locked only after the sizing study.
     - ``erva vmin`` (``tests/test_vmin.py``, with a cell that is slow but correct)
       and the ``vmin_*`` rows of ``signoff/erva.toml``. The FO4 delay it measured at
       ss, -40 C and 0.25 V is 0.33 ms.
   * - B1
     - The 60 minute CI limit must hold on 2 cores as well as on 8. The planned 15
       minutes of characterisation on 8 cores are already 120 core-minutes, and 5 by 5
       setup and hold tables with 12-step searches come to about 7,200 runs.
     - high
     - A budget of 100 core-minutes in all with an allowance per stage, 3 by 3
       constraint tables whose searches start from the clock-to-Q, Vmin run once
       inside signoff's bench, and the kit's figures moved to ``make compare``.
     - The stage times, in wall seconds and core-minutes, that ``.ci/run`` prints.
       In the CI run of commit 91a44eb on an 8-core machine, the three CI corners of the
       central set took 1.7, 1.8 and 1.7 core-minutes, and the whole run 216 s and
       about 10 core-minutes.
   * - B4
     - A 32.768 kHz clock has a 30.5 us period, but a register-to-register path of the
       counter takes 40 to 70 us at slow_0p36V_m40C.
     - medium
     - The block is clocked at 8.192 kHz.
     - wake4 registers its flag in DFF_PG on a 4.096 kHz clock. All 30 mismatch
       samples of the extracted DFF_PG capture at 8.192 kHz (rows F3 and X5), but
       the worst path with its own mismatch derate does not fit that period (row
       C1). ``make block`` prints its worst path and slack at the three Liberty
       corners and fails on negative slack at slow_0p36V_m40C unless
       ``signoff/pending`` lists it (row U6). The register-to-register paths of
       counter8 wait for DFF_PPC.
   * - B5
     - The goal of a tenth of the kit cell's leakage holds (6 to 7%) only with NMOS
       of 0.15 um at L = 0.13 um. At 0.30 um NAND2 reaches 10.3%, a longer NMOS leaks
       7 times more, and NOR2, INV_X4, BUF_X2 and the tie cells had no kit cell to
       compare with.
     - medium
     - NMOS kept at 0.25 um or narrower at minimum length, with the PMOS made weaker
       to balance. The nearest kit cell is named for every cell except TAP_VNW, FILL
       and LSUP, which have none.
     - ``doc/leakage.md`` and ``doc/compare.md``: at typ_0p40V_25C with reverse bias
       the mean leakage of INV_X1 is 0.0766 and of NAND2_X1 0.0862 of the kit
       cell's (``erva compare`` at commit f59114f, after the sizing study moved both
       PMOS to W = 0.20 um, L = 0.30 um).
   * - L1
     - DFF_PG with the clock parked low holds a 0 in its slave through a PMOS
       feedback pass gate. With VNW at 1.2 V that gate is too weak to hold, and Q
       falls from 1 to 0 at slow_0p36V_m40C, tt -40 C, ss 125 C and fs 25 C (a
       12-device trial without parasitics). Every planned check ran at nominal bias,
       and a DC operating point quietly settles in the other state.
     - high
     - ``erva retention`` as a spec row for every sequential cell (each stored state,
       clock parked low and high, VNW ramped to reverse bias and back). The feedback
       gate is resized or the datasheet states the clock level standby needs.
       ``erva leakage`` reads the stored state back, and sf and fs join
       ``make corners``.
     - Not built yet. ``erva retention`` spec rows, once DFF_PG is drawn.
   * - L2
     - The planted VNW short either leaves the VNW current at zero (bodies moved to
       VDD) or makes ngspice print "DC solution failed" and exit 0 (ports merged).
       A 1 nA bound on VNW current is also within 25% of clean junction leakage of a
       flip-flop at ss and 125 C.
     - high
     - The reverse-bias cut test of O2, the sense resistors, a check that VNW and VDD
       are separate nodes, a failed operating point treated as an error, and the VNW
       bound raised to 1 uA.
     - The ``leak_vnw_*`` and ``leak_body_*`` rows, the planted fault, and tests of
       ``erva leakage`` with a merged netlist and a failed operating point. The
       largest VNW current at reverse bias in the CI tables is 122 pA (BUF_X2 at
       slow_1p08V_125C).
   * - L3
     - Bisection from 0.02 V to 0.60 V reports about 0.02 V for TIEHI, TIELO, FILL
       and TAP_VNW and about 0.60 V for a cell that never works. ngspice exits 0
       after a failed operating point or measurement, which would be read as "not
       functional".
     - medium
     - Both ends are simulated first and reported as bounds, cells with no output are
       left out with the reason, and any failure in the log is a tool error.
     - Tests of ``erva vmin`` with a cell that always works, one that never works, a
       failing run and a garbled netlist (``tests/test_vmin.py``).
   * - L4
     - At 125 C a PMOS with VNW 0.30 V below VDD draws 0.76 nA of forward junction
       current and its VDD leakage rises eight times. The device model has no
       parasitic PNP.
     - low
     - The forward-bias limit becomes a junction-current bound measured by the
       forward-bias set and compared with a closed-form PNP estimate.
     - Not built yet. The forward-bias set, in the next release.
   * - P1
     - A layout probe after the review showed that signoff does not judge a tap's
       well ties inside the tap cell, so the planted fault "TAP_VNW contact removed"
       could never fail ``lvs:TAP_VNW``. The probe also hit DRC rules the template
       had missed (NWell and pSD overhang, Act.b across the top edge, pSD.j beside a
       ptap, Act.d, M1.c1, M1.d).
     - high
     - The fault moves to the routed check, and the routed block follows right after
       the central set has Liberty. The template table gained the missed rules.
     - The rules: the cells pass drc and abutment in ``signoff/erva.toml``. The
       fault: ``tap_contact`` in ``signoff/erva.toml`` rebuilds TAP_VNW without its
       ntap contacts and the block with it, and the routed check must fail.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - In signoff's abutment check, the ptap pSD of two TAP_VNW facing each other
       across the VSS edge, or standing side by side, were 0.15 um apart where pSD.b
       asks for 0.31 um. A TAP_VNW with no pSD over its NWell part also broke the pSD
       band along the VDD edge.
     - high
     - The ptap pSD is kept 0.155 um (half of pSD.b) from every edge of the tap, and
       TAP_VNW carries a 0.31 um pSD band under its top edge (``psd.tap_inset`` and
       ``psd.tap_band`` in ``template.toml``).
     - The abutment check of ``signoff run signoff/erva.toml``, which now passes.
   * - D2
     - The characteriser capped the ngspice step at a fiftieth of the input ramp.
       BUF_X2 with a slow input has an output edge 40 times faster than that ramp,
       so its output transition at the slowest slew came out up to 25% long and
       was not monotonic in load. signoff's arcs check passed at its sample points.
     - medium
     - A tighter truncation-error and charge tolerance (trtol=1, chgtol=1e-16),
       which resolves the fast edge within 1% of a 2 ps fixed-step run at a
       quarter of the cost of a fine step everywhere.
     - ``tests/test_char.py`` checks every committed table for monotonic delay and
       transition in load.
   * - D3
     - At 1.2 V the gate current that an input at 1 draws is larger than the off
       PMOS leakage of INV_X1 and NAND2_X1, and no well bias acts on it, so a cut
       that counted it came out 1.5 times. BUF_X2 with A at 0 also leaks through
       its first stage's off NMOS, and its cut is 2.92 times at 0.40 V.
     - medium
     - The cut counts the power through the cell's own VDD and VNW pins, and the
       gate current is listed apart. The Liberty keeps counting every source, as
       signoff's re-simulation does. BUF_X2's cut stays a miss.
     - ``erva:spec:leak_cut_BUF_X2`` in ``signoff/pending``, and the strict xfail
       ``test_buffer_cut_at_low_supply``.

The platform as a user meets it
-------------------------------

A small always-on design of another shape was taken through ``platform/erva``
following only the README, and showed eight faults of the platform (U1 to U8).
Each is fixed at its cause. The figures are from ``make block`` at commit c81bf1f
(the CI run of that commit, 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The README said that Yosys's ABC can't map onto the library, but ABC maps a
       4-bit adder onto INV_X1 and NAND2_X1, and ORFS's own synthesis does too.
     - medium
     - wake4 is RTL (``code >= threshold``) that ORFS synthesises on our Liberty at
       slow_0p36V_m40C. Only its output BUF_X2, which synthesis would not choose,
       is instantiated. The README describes that flow.
     - ``make block``: ORFS mapped wake4 onto 7 INV_X1 and 13 NAND2_X1 beside the
       kept BUF_X2, and ``erva blockcheck`` requires every row cell in the placed
       and the routed block.
   * - U2
     - ``export PLACE_DENSITY = 0.55`` in the platform replaced a design's own value,
       so wake4 was placed at 0.55 although it asks for 0.45.
     - medium
     - Every value of ``platform/erva/config.mk`` is a default (``?=``), except
       ``ADDITIONAL_LEFS``, which appends to the design's list.
     - ``tests/test_platform.py`` sets every variable of the platform to a design
       value and reads it back through make, with a planted plain assignment that
       must be caught, and reads ORFS's ``print-PLACE_DENSITY`` for a design that
       asks for 0.37. ``make block`` fails unless the global placement log shows
       ``-density 0.45`` for wake4.
   * - U3
     - The flow removed buffers that a design instantiated on purpose (RSZ-0026 in
       timing-driven global placement), and only wake4's own ``POST_PDN_TCL`` kept
       its cells.
     - high
     - The platform variable ``ERVA_KEEP_INSTANCES`` names the instances to keep.
       ``keep.tcl`` runs as ``PRE_FLOORPLAN_TCL`` and marks them dont_touch before the
       first buffer removal, and the flag is saved in the odb. ``pdn.tcl`` releases
       them around ``global_connect``, which skips dont_touch instances and had left
       u_wake's VNW pin unconnected (PSM-0069 in the final report).
     - wake4's BUF_X2 survives (``RSZ-0026 Removed 0 buffers``, and ``erva
       blockcheck`` requires a BUF_X2). The flow stops when a name matches nothing
       (FLW-9001) or when a named instance is not kept (FLW-9002, in
       ``tapcell.tcl``).
   * - U4
     - ``block/wake4/sta.tcl`` named wake4, so it could not time another design.
     - low
     - ``platform/erva/sta.tcl`` takes ``DESIGN_NAME``, ``RESULTS`` and ``CORNER``.
     - ``make block`` runs it at the three corners for wake4.
   * - U5
     - FILL and TAP_VNW were ``CLASS CORE``, and ORFS reported the routed core as
       726 um2 and 100% utilised, with taps and fillers counted as logic.
     - low
     - FILL is ``CORE SPACER`` and TAP_VNW ``CORE WELLTAP``, from the kind in each
       cell's table.
     - ``tests/test_lef.py`` and signoff's lef check. ORFS now lists 246 fill cells
       and 18 tap cells apart and gives a design area of 230 um2 (32%), which still
       counts the taps, as OpenROAD counts every well tap.
   * - U6
     - The platform timed and repaired at typ_0p40V_25C only, and a design with a
       buffer on each output missed the 8.192 kHz clock by 1.56 us at
       slow_0p36V_m40C unseen.
     - high
     - ``ERVA_CORNER`` defaults to slow_0p36V_m40C, so synthesis, repair and the
       flow's timing run where setup binds. ``erva blocksta`` prints the worst path
       at every Liberty corner and fails on negative slack at slow_0p36V_m40C; a
       miss that ``signoff/pending`` lists as ``DESIGN:slack:CORNER`` stands open,
       and a listed row whose slack is met fails.
     - ``make block``. wake4's worst path (code[0] to wake, 12 stages) arrives at
       83.05 us at slow_0p36V_m40C, a slack of +39.02 us against 122.07 us, and at
       261.9 ns and 1.424 ns at typ_0p40V_25C and typ_1p20V_25C. Tests in
       ``tests/test_blocksta.py``.
   * - U7
     - There is no antenna diode cell, so the router can't repair an antenna
       (GRT-0246), and nothing checked the routed block's antennas.
     - medium
     - ``platform/erva/antenna.tcl`` runs OpenROAD's ``check_antennas`` on the routed
       odb, with the gate areas that Magic writes into our LEF, and ``erva
       blocksta`` fails on any net or pin violation.
     - ``make block`` (wake4 has 0 net and 0 pin violations). The missing diode
       cell is ``plan:cell:ANTENNA`` in ``signoff/pending``.
   * - U8
     - ``make`` built its Python environment with whatever ``python3`` came first,
       and on a machine whose ``python3`` is 3.13 the install stopped with
       "requires a different Python".
     - low
     - The environment is made from ``python3.11`` (``make PYTHON=...`` names
       another), and any other version stops with one line that names the
       interpreter and its version.
     - Run with ``PYTHON=/usr/bin/python3`` (3.13) and with a missing interpreter,
       each stopping with that line.

Review of the platform repair
-----------------------------

One reviewer who had no part in the repair read the issue and the plan, and ran
short ORFS stages on wake4 and three small test designs. The findings and what
was done:

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 44

   * - id
     - failing case
     - severity
     - fix
   * - G1
     - The slack and antenna gates ran inside the recipe of ``6_final.gds``, which
       ORFS had already written, so a second ``make block`` after a failed gate did
       nothing and passed.
     - high
     - The gates have a target of their own (``build/block/gates.ok``), and the
       Makefile has ``.DELETE_ON_ERROR``.
   * - G2
     - Yosys drops an instantiated cell whose output reaches no port before
       ``keep.tcl`` runs, so such a cell can't be kept by name alone.
     - medium
     - The README asks for ``(* keep *)`` on such an instance. The flow stops on a
       name that matches nothing.
   * - G3
     - ``ERVA_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))...)`` in wake4's
       config is expanded late, against ORFS's own makefile.
     - medium
     - wake4 keeps the immediate ``:= $(or ...)`` form.
   * - G4
     - The plan said the new classes leave taps out of utilisation, but OpenROAD's
       design area still counts them.
     - medium
     - Row U5 says what the classes change and what they don't.
   * - G5
     - ``check_antennas -report_file`` leaves the report empty when there is no
       violation, so only its log carries the counts.
     - low
     - ``erva blocksta`` reads the log and fails when either count is missing.
   * - G6
     - The plan gave a wrong reason for Python 3.11.
     - low
     - The README names the pin in ``pyproject.toml``.
   * - G7
     - A cell's LEF did not depend on its table, which now sets its class.
     - low
     - The LEF rule lists ``cells/CELL/CELL.toml``.
   * - G8
     - A design with its own ``PRE_FLOORPLAN_TCL`` would lose ``keep.tcl``
       silently.
     - low
     - ``tapcell.tcl`` stops the flow when a named instance is not dont_touch.

Delays near threshold
---------------------

A second simulation, written apart from the project's code, found that a chain of
our cells was slower than STA on our Liberty at the same slews and loads: INV_X1
by 10% at typ_0p40V_25C and by up to 29% on the rise at slow_0p36V_m40C, NAND2_X1
by 16% and 24%. The datasheets also read every edge at one slew and at INV_X1's
load, and gave no kit figure at 0.40 V. Rows V1 to V5 are those findings, and the
figures are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A straight-ramp driver lacks the long tail of a real edge near threshold, so
       the tables were fast against a chain. Measured at the chain's own slews and
       4 times the pin capacitance, the fourth INV_X1 of a fanout-of-4 chain was
       20% (rise) and 14% (fall) slower than the old tables at typ_0p40V_25C and
       56% slower on the rise at slow_0p36V_m40C.
     - high
     - Every input edge has the shape of the fourth stage's output in a fanout-of-4
       chain of INV_X1 at that corner, whose side stages carry a fanout of their own
       (``erva/char/waveform.py``), and each corner's Liberty carries its shapes as
       ``normalized_driver_waveform`` groups. The edge alone left the tables 8 to
       17% slow, because 4 times the whole-swing pin charge overstates the load
       that a driver sees up to its own 50% point (review W1). Pin capacitance is
       now the charge up to the input's 50% point, over half the swing.
     - ``tests/test_char.py``: ``test_fanout_chain_against_liberty`` holds every
       stage of the chain within 5% of the tables read at its own measured input
       slew at typ_0p40V_25C and typ_1p20V_25C. At slow_0p36V_m40C the second stage's fall is 6.43 us
       against 6.80 us in the table, a strict xfail with that figure, because its
       input comes from a first stage driven by an ideal source.
       ``test_pin_capacitance_against_a_chain`` holds the pin capacitance within 8%
       of the charge drawn by four receivers in a chain at every CI corner. signoff's
       arcs check passes every delay and slew with the library's own waveform, and
       its pin-capacitance items for INV_X1's fall and BUF_X2's input stand open in
       ``signoff/pending`` (``erva:arcs:*/capacitance/*``).
   * - V2
     - The datasheets read both edges at one slew and every cell at INV_X1's load,
       and set sg13g2_inv_1's table value at INV_X1's point beside ours.
     - medium
     - Each edge is read at the slew that the cell gives itself in a fanout-of-4
       chain of that cell (the other edge for an inverting arc, the same edge for a
       buffer), at four of its own input pins, by a fixed-point iteration that
       fails when it leaves the table above or does not settle.
     - ``test_fanout_figures_match_a_chain`` in ``tests/test_datasheet.py`` holds
       INV_X1's datasheet figures within 5% of a transistor-level chain at
       typ_0p40V_25C (+1.0% rise, +3.8% fall) and slow_0p36V_m40C (-1.1%, -0.7%). At
       typ_1p20V_25C they are -9.6% and -11.4%, a strict xfail with those figures,
       because the tables' slews at that load fall short of the chain's.
   * - V3
     - The kit has no 0.40 V Liberty, and the datasheets gave no kit figure there.
     - medium
     - ``make compare`` characterises sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_2
       with our characteriser from their ``signoff extract signoff/kit.toml``
       netlists at the three CI corners, on our grid and beside INV_X1, into
       ``doc/compare.json``. A kit cell's fanout-of-4 slew may lie under the grid's
       first slew (sg13g2_buf_2 at typ_1p20V_25C), where the reading extrapolates
       linearly as OpenSTA does.
     - The datasheets and ``doc/compare.md`` read those figures, and stop when the
       INV_X1 of that run differs from ``lib/`` by more than 0.5%. At 1.2 V our
       characterisation of the kit cells is within -3% to +9% of IHP's own
       Liberty in delay.
   * - V4
     - Nothing compared STA on the routed block with a simulation of its path.
     - high
     - ``python -m erva pathcheck`` rebuilds wake4's worst path in ngspice from the
       extracted cells and the block's SPEF (coupling grounded, as OpenSTA reads
       it), with side inputs at their non-controlling rails and the first input an
       ideal step, as STA takes an input port. Run as signoff's bench
       ``path_wake4``, its row ``path_wake4_error`` holds OpenSTA within 5% either
       way at every CI corner.
     - The CI run of commit 289c23c gives OpenSTA +6.5% at typ_0p40V_25C, +5.9% at
       slow_0p36V_m40C and -2.7% at typ_1p20V_25C on wake4's worst path (code[0] to
       wake, 11 cells), so the row stands open in ``signoff/pending``. A NAND2_X1
       edge into a light load has less tail than the INV_X1 fanout-of-4 edge that
       the Liberty carries (review W2). Tests in ``tests/test_pathcheck.py``,
       among them the closed-form RC line and a NAND2 case with its edges
       inverted.
   * - V5
     - ``erva compare`` gave leakage only.
     - low
     - ``doc/compare.md`` also gives, at each CI corner, the fanout-of-4 delay,
       energy per transition and leakage-delay product of our cells and the kit's.
     - ``tests/test_compare.py``. At typ_0p40V_25C INV_X1 is 1.91 times slower
       than sg13g2_inv_1, with 0.44 of its energy per transition and 0.26 of its
       leakage-delay product (``make compare`` at commit 3693285 with this change).
   * - C5
     - ``[models] waveform`` would force one edge on every corner, while the tail
       matters 10% at typ, 29% at slow and little at 1.2 V.
     - medium
     - Each corner's Liberty carries its own normalised driver waveform and
       ``[models] waveform`` stays unset in ``signoff/erva.toml``.
     - signoff's arcs check re-simulates every delay and slew item with the
       library's own waveform at each corner (worst 1.5%), and the path check runs
       at all three CI corners.
   * - V6
     - Documents blamed signoff for the capacitance row, called hot retention
       under mismatch unrun though it fails at fs_0p36V_125C, and never forbade
       VNW below VDD.
     - medium
     - Corrected in ``signoff/pending``, the README and the datasheet.
     - Reading only.

Review of the timing repair
---------------------------

One reviewer who had no part in the plan read the issue and the plan, and ran
chains of INV_X1 and NAND2_X1, OpenSTA and Yosys on trial Liberty files.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 44

   * - id
     - failing case
     - severity
     - fix
   * - W1
     - With the measured edge but the whole-swing pin charge as the lumped load, an
       INV_X1 stage came out 12 to 19% slower in STA than in its chain.
     - high
     - Pin capacitance is the charge up to the input's 50% point (row V1).
   * - W2
     - The edge shape depends on what drives the net. On wake4's path a NAND2 edge
       gives 3 to 7% less delay than the INV_X1 fanout-of-4 edge at the same slew,
       and unloaded side stages in the chain moved the slow rise's tail.
     - medium
     - The chain's side stages carry a fanout of 4 of their own. The NAND2 part
       stands as the path check's miss (row V4).
   * - W3
     - A ``normalized_driver_waveform_template`` group makes OpenSTA warn (1256).
     - medium
     - The template is an ``lu_table_template`` with ``normalized_voltage``, which
       OpenSTA and Yosys read with no warning.
   * - W4
     - OpenSTA grounds coupling capacitance at full value, and leaving it out moves
       wake4's arrival by 5 to 6%.
     - high
     - The path check grounds every coupling capacitance of a path net at full
       value and says so in its output.
   * - W5
     - Reading each edge at the opposite edge's slew is wrong for a buffer.
     - medium
     - A non-inverting arc reads each edge at its own edge's slew (row V2).
   * - W6
     - A single RC answers a rise and a fall alike, so the closed-form case can't
       catch a swapped edge.
     - medium
     - A one-NAND2 case with STA's edges inverted must fail, and the RC case is read
       through the SPEF parser in kohm and fF.
   * - W7
     - Tests only 5.1% either side would pass a check that always fails.
     - low
     - 4.9% either side must pass.
   * - W8
     - The kit's sg13g2_buf_2 was not extracted, and the kit cells' ports differ from
       ours.
     - low
     - ``signoff/kit.toml`` lists sg13g2_buf_2, and ``erva/char/cells.py`` loads a
       kit cell's ports from the kit's schematic.

The flip-flop
-------------

Probes at schematic level after the central set landed showed that the thesis's
single-phase pass-gate flip-flop (Even Låte, doctoral thesis, Article A, cell 9)
does not work on SG13G2 near threshold, so a study chooses DFF_PG's form
(``doc/study/dff_pg.md``, ``make study``). The figures below are from the study's
run at commit 13dc575 (1,088 ngspice runs in 8.1 minutes on 3 workers), at
schematic level.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The thesis's form (12 devices, a PMOS pass gate into the master open on CK
       low, an NMOS pass gate into the slave) never captures a 0 at ss, -40 C,
       0.36 V: the PMOS pass gate leaves the master node at the next inverter's
       trip point. It also fails at sf and fs, -40 C.
     - high
     - DFF_PG takes the all-NMOS form: long NMOS pass gates (0.25 / 0.50 um) on a
       local inverted clock, readers with a long NMOS and a 0.40 um PMOS, so that
       their threshold lies below the weak 1 that an NMOS passes.
     - The study's capture rows: the thesis's form fails at slow_0p36V_m40C,
       sf_0p36V_m40C and fs_0p36V_m40C, and the all-NMOS form captures at every
       corner with 61 us phases. Also ``plan:review2:dff_pg_write`` (row R4).
   * - F2
     - In standby (VNW 1.20 V, D held opposite) the thesis's form with CK parked
       low loses a stored 1 within 0.3 s at ss, -40 C.
     - high
     - Every form is held 1 s in standby at both clock levels and judged by an
       operating point started from the final state. DFF_PG keeps both states at
       both levels, and its datasheet names CK parked high.
     - The study's retention rows. The closest case is a stored 1 at
       fs_0p36V_125C with CK high, which ends 4.8% of VDD off its rail.
   * - F3
     - Every one of 30 mismatch samples capturing at 61 us phases rejects even the
       transmission-gate form in the probes (19 of 20), and the all-NMOS form
       captures in 24 of 30 at 61 us.
     - medium
     - The 30-sample capture is judged with 1 ms phases, and the highest clock at
       which all samples capture bounds the block's clock.
     - The study's mismatch rows: DFF_PG captures in 30 of 30 samples with 1 ms
       phases and in all up to 5.53 kHz, which held wake4 at 4.096 kHz until the
       differential form (row X5) brought every sample to 8.192 kHz. This is
       case C4 of the plan's review.
   * - F4
     - A form that passes standby at 0.40 V without mismatch could fail the
       retention row at 0.36 V, where the holding device's on/off ratio is about
       4 times lower at -40 C.
     - medium
     - The study's standby runs at the row's own corners: slow_0p36V_m40C, tt 85 C
       at 0.40 V, and sf and fs at 125 C and 0.36 V.
     - The study's retention rows (case C3 of the plan's review).
   * - F5
     - On its extracted netlist DFF_PG loses a stored 1 at fs_0p36V_125C with CK
       parked high while VNW is raised to 1.20 V over 61 us, and all its mismatch
       samples capture only up to 4.54 kHz. The schematic held both levels there,
       4.8% of VDD from the limit.
     - medium
     - The differential form (rows X1 to X6), whose PMOS feedback gates hold a
       closed latch's 1 at full level.
     - The study's extracted row: at commit ab5bc7d the drawn cell keeps all 8
       stored states at both clock levels, the closest a stored 1 at
       fs_0p36V_125C 4.7% of VDD off its rail.
   * - F6
     - The master node behind DFF_PG's NMOS pass gate creeps towards VDD for about
       30 us at typ_0p40V_25C and 40 ms at slow_0p36V_m40C, so the clock-to-Q of a
       1 depends on how long D has been steady. By the 10% push-out rule its setup
       time at slow_0p36V_m40C is 0.37 to 3.4 ms, and wake4's path into it misses
       the 4.096 kHz clock by 974 us. The study judged capture only.
     - high
     - DFF_PG was drawn again in the study's differential form (rows X1 to X6
       below). A second master pass gate writes the inverse of D into the
       reader's output, so each master node takes its 0 through a fully-on NMOS,
       and a PMOS beside each feedback gate restores the 1 of a closed latch.
     - The study's push-out row, and ``make block``: with the Liberty of commit
       ab5bc7d the characterised setup of DFF_PG at slow_0p36V_m40C is at most
       44 us, and wake4's slack there was +167.9 us at 4.096 kHz.
   * - F7
     - The planted fault that exchanges DFF_PG's clock phases in schematic and
       layout leaves a layout that Magic does not finish extracting within
       signoff's time-out, so the logic check never runs on it.
     - medium
     - The patch was drawn again on the new layout. The clock inverter's gate and
       drain change places and the poly bar under the NMOS row takes cn, so the
       patched layout is clean in the kit's DRC, matches the patched schematic,
       and Magic extracts it in about a second.
     - signoff's faults check: ``dff_pg_swap`` fails ``logic:DFF_PG``.

DFF_PG's second form
--------------------

Probes at schematic level on the drawn all-NMOS form (rows F5 and F6) led to the
differential form, and a reviewer who had no part in it then read the issue and
the plan and ran the study's own benches, with mismatch, on the first version of
it (17 devices, 0.13 um clock-inverter NMOS, no PMOS feedback gates). The figures
are at slow_0p36V_m40C unless a row names another corner.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A PMOS half-keeper on each latch node (W 0.15 um, L 0.5 to 2.0 um) stops
       the all-NMOS form capturing at slow and at sf, -40 C, because a 0.15 / 0.13
       PMOS drives 18.5 nA at sf, -40 C against 1.3 nA of the driving INV_X1's
       NMOS.
     - high
     - No keeper. The master is written from both sides instead.
     - The study's text on the forms.
   * - X2
     - With the clock-inverter NMOS at 0.13 um, cn lags CK by 2.6 us, longer than
       the clock-to-Q of a 1 (0.88 us, or 1.24 us into another DFF_PG's D). The
       second of two DFF_PG in series ends its high phase 17% of VDD off its rail.
       At 0.50 um the lag is 0.56 us, but the master shuts before it has settled
       and the clock-to-Q of a 1 is 53% longer with D set up 61 us ahead than 16 ms
       ahead.
     - high
     - The clock inverter's NMOS is 0.25 / 0.20 um. Lengths from 0.16 to 0.30 um
       passed both the pair and the push-out in the trials.
     - The study's pair row at every CI corner, on schematic and extracted
       netlists.
   * - X3
     - With the differential master alone, the clock-to-Q of a 1 behind a 100 us
       clock ramp is 8.0 us with D set up 61 us ahead and 4.4 us with D set up
       16 ms ahead, because the closed latch still holds its 1 through an NMOS.
       The characterised setup at the largest clock slew (62.7 us) was 3.1 ms.
     - high
     - A 0.15 / 0.30 PMOS beside each feedback gate. Clock-to-Q behind the 100 us
       ramp is then 8.8 us both ways, and the characterised setup is at most 44 us.
     - ``tests/test_study_dff.py`` (every setup time at slow_0p36V_m40C below one
       61 us phase).
   * - X4
     - With mismatch, the first version loses a stored 0 at fs, 125 C with CK
       parked high in 7 of 30 samples (m2 pulled towards db through the new pass
       gate), and both that version and the all-NMOS form lose states at sf,
       125 C in 3 or 4 of 30. No clock level holds every sample.
     - high
     - None in this issue. The study's retention rows run without mismatch, as
       the issue names them. Retention under mismatch is ``make mismatch``'s.
     - Not covered: ``make mismatch`` runs retention at typ_0p40V_25C and
       slow_0p36V_m40C, where all 60 samples of the drawn cell hold, but not at sf
       and fs, 125 C (``plan:mismatch:hot_retention`` in ``signoff/pending``).
   * - X5
     - The slave still passes a 1 through an NMOS, so the clock-to-Q of a
       captured 0 is 24.9 us, 28 times that of a 1, and with mismatch it reaches
       47.9 us. At 61 us phases 23 of 30 samples capture, all failures being
       captured 0s.
     - medium
     - The slave pass gate is 0.75 um wide. All 30 samples then capture with
       61 us phases, on the schematic and on the extracted netlist, so DFF_PG
       allows the block 8.192 kHz. The block runs at 4.096 kHz for its path's
       mismatch derate (row C1).
     - The study's mismatch rows and its all-sample clock (8.73 kHz for the
       extracted cell, in the run named in ``doc/study/dff_pg.md``).
   * - X6
     - The push-out row's reference (D set up 16 ms ahead) is not shown to be the
       characteriser's, whose nominal clock-to-Q settles by a 1% rule over a
       sixteenfold half period.
     - low
     - The row is named the study's own rule, and compared once with the
       characteriser.
     - ``tests/test_study_dff.py``, as in X3.
   * - X7
     - signoff's arcs check re-simulated DFF_PG's clock-to-Q of a 1 with D set up
       0.49 us ahead of the edge at typ_0p40V_25C, inside the Liberty's own setup
       of a 1 there (1.05 us at the smallest slews), and found it 9.2% over the
       table (5.5% at typ_1p20V_25C). The setup table at typ_0p40V_25C is itself
       uneven, 1.05 us at the smallest clock slew and 41 ns at the next, because
       the 10% push-out is measured against the cell's fastest clock-to-Q there.
     - medium
     - ``step_ns = 2000`` for DFF_PG in ``signoff/erva.toml``, so each vector is
       longer than the cell's longest setup at that corner. The uneven setup
       table stands and is not explained further.
     - signoff's arcs items of DFF_PG pass at every corner (``signoff run
       signoff/erva.toml --only arcs,logic`` at commit 7193a3f with the step
       uncommitted).
   * - X8
     - In standby at typ_0p40V_25C, with CK high, D opposite and VNW at 1.20 V,
       DFF_PG draws 41.0 pW with a 0 stored and 52.5 pW with a 1, against 49.0
       and 49.5 pW for sg13g2_dfrbpq_1 with its bodies on VDD. Reverse bias cuts
       only the PMOS leakage, and which devices carry the rest has not been
       analysed.
     - medium
     - None in this issue. The standby leakage of each device is the next study.
     - ``make compare`` (``python -m erva compare --standby``), in
       ``doc/compare.md``; the bench agrees within 5% with the study's operating
       points (``tests/test_compare.py``).
   * - X9
     - D fed the master's pass gate, so a driving INV_X1 stalled on its charge
       and STA passed failing captures (18.6 ns needed, 8.27 ns in the Liberty).
     - high
     - D drives two local inverter paths only.
     - ``erva driven`` (rows ``driven_*_DFF_PG``).

Standby and mismatch
--------------------

``erva retention`` and the flip-flop sequence of ``erva vmin`` were planned before
they were built, and one reviewer who had no part in the plan read the issue and
the plan and ran schematic probes on DFF_PG. Rows M1 to M6 are the reviewer's, and
C1 and C2 are the plan's own cases on mismatch.

.. list-table::
   :header-rows: 1
   :widths: 8 38 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A Vmin run that stores each value once from the operating point's state
       may never write a 0 over a written 1. A DFF_PG with a weakened slave passes
       the order 0, 1 at slow_0p36V_m40C and fails 1, 0.
     - medium
     - The sequence stores 0, 1, 1, 0, 0, 1, so both changes start from a written
       state and each value is also followed by itself.
     - ``tests/test_vmin.py`` (a latch fails and a flip-flop passes).
   * - M2
     - The study's capture pattern changes D only at the falling edge, so a
       sample whose master never closes passes it (worst 0.000 at
       slow_0p36V_m40C and typ_0p40V_25C).
     - medium
     - The CI mismatch row runs the Vmin sequence with D moving in the middle of
       the high phase.
     - ``capture_DFF_PG`` in ``signoff/erva.toml``, 30 samples, and the latch
       test in ``tests/test_vmin.py``.
   * - M3
     - A clock search from 1 us cannot see DFF_PG's 4 MHz at typ_0p40V_25C, and an
       input ramp as long as the fanout-of-4 ramp (6.1 us at slow) gives
       non-increasing PWL points below 6.1 us phases.
     - medium
     - The search runs from 10 ns to 1 ms in 12 halvings on a log scale, prints
       its bound, and caps the ramp at a twentieth of the phase.
     - ``tests/test_vmin.py`` (the search in both directions and at its bounds).
   * - M4
     - A retention cross-check at tt, 85 C within 1% of VDD also passes a bench
       that never raises VNW (0.0014 against 0.0002 of VDD).
     - low
     - The cross-check runs at fs_0p36V_125C, where the stored 1 sits about 5% of
       VDD off its rail, within 0.5% of VDD.
     - ``tests/test_retention.py``, against the flip-flop study's retention bench.
   * - M5
     - The plan compared neither the flip-flop's Vmin nor its clock with a second
       estimate, and left Vmin out of ``make corners``.
     - low
     - The study's capture bench must capture two search steps above the Vmin
       found and fail two steps below it, and ``make corners`` runs Vmin and
       retention at sf and fs, 0.36 V, -40 C and 125 C.
     - ``tests/test_vmin.py``, and ``make corners``: every Vmin there is at most
       0.231 V and DFF_PG keeps every state (``doc/cells/DFF_PG.md``).
   * - M6
     - The 61 us VNW ramp pushes a stored 1 at slow_0p36V_m40C to 2.3% of VDD above
       its rail, which a distance in either direction counts as a loss.
     - low
     - Only the drift towards the other rail counts.
     - ``tests/test_retention.py``.
   * - C1
     - A late derate taken from one stage's spread (sigma/mean 0.68, so
       1 + 3 x 0.68 = 3.04) makes a 70 us register path 213 us against the 122 us
       period, and an early 3-sigma derate is negative.
     - high
     - The late derate is the routed block's worst path's own 30-sample spread.
       At slow_0p36V_m40C wake4's path has a sigma/mean of 0.2558, about the
       0.23 that 0.68 over the square root of its nine stages predicts, so the
       late derate is 1.768 and the early one 0.232 (``block/wake4/derate.tcl``,
       from ``python -m erva derate``).
     - The ``path_wake4_spread`` row of ``signoff/erva.toml`` (at most 0.256, the
       spread the derates were made from), and ``make block``, which times wake4 at
       slow_0p36V_m40C with both derates. The derated path of 128.1 us misses the
       122.1 us period of 8.192 kHz, so wake4 runs at 4.096 kHz, where its slack
       is +112.2 us and its hold slack +0.81 us.
   * - C2
     - Vmin, retention, setup and hold with 30 samples for two flip-flops need
       about 84 transients per sample, some 77 core-minutes.
     - high
     - CI keeps each flip-flop's 30-sample capture, which takes about 2 core-minutes
       for DFF_PG, and the rest runs from ``signoff/erva_mismatch.toml`` by ``make
       mismatch``. That run took 21 minutes on 8 cores (153 core-minutes).
     - ``capture_DFF_PG`` in ``signoff/erva.toml``, and ``make mismatch`` at commit
       67e0398: retention holds in all 60 samples (worst 1.75% of VDD), Vmin is at
       most 0.198 V in the 57 samples measured, and 5 of 60 samples fail to capture
       with D at the Liberty's setup or hold. The last two stand in
       ``signoff/pending``.

Second review of the plan
-------------------------

A second review read the plan and found five cases, none of them simulated by the
reviewer. They concern DFF_PG, LSUP, ``erva retention``, the sequential part of
``erva vmin`` and mismatch, none of which was built then, so none could be run
against the design. We entered each as a rule for that part and as a row of
``signoff/pending`` (``plan:review2:*``), which stays until the part is built and
the case is run.

.. list-table::
   :header-rows: 1
   :widths: 8 40 36 16

   * - id
     - failing case
     - rule for the part
     - state
   * - R1
     - DFF_PG parked with CK low keeps a 0 on its slave through a weak PMOS feedback
       gate. If D is held at the opposite value, the off NMOS slave pass gate leaks
       the node up, and at ss, -40 C and 0.36 V the drift can take up to a second,
       so a retention run that holds D at the stored value, or only for
       milliseconds, passes a cell that later loses its state.
     - ``erva retention`` holds D at both values for every stored state and clock
       level, and also judges each state at reverse bias by a settled operating point
       started from that state.
     - built: ``erva retention``, run by the ``retention_DFF_PG`` rows
   * - R2
     - Every run uses global corners, so all devices of a type match. A 3-sigma
       threshold shift (about 60 mV for a 0.25 by 0.13 um device) slows a gate about
       8 times near threshold, which can break hold in the counter while OpenSTA
       shows positive slack, and makes Vmin and retention optimistic.
     - Vmin, retention, delay and hold also run with the kit's MOS mismatch models
       (``sg13g2_moslv_mod_mismatch.lib``) at fixed seeds and a stated sigma limit,
       and OpenSTA gets the early and late derates that follow.
     - built: DFF_PG's 30-sample capture and the worst path's spread in CI, with
       OpenSTA's derates from it, and Vmin, retention, setup and hold under mismatch
       by ``make mismatch``; its misses stand in ``signoff/pending``
   * - R3
     - The Vmin sequence changes D only on the falling clock edge, so D is steady
       while the master should hold. A transparent master (a plain latch) then reads
       correctly at every sample and passes as a flip-flop.
     - ``erva vmin`` also changes D while CK is high, after the hold time, for both
       stored values, and reads Q at the end of both clock phases.
     - built: the flip-flop sequence of ``erva vmin``, run by the ``vmin_DFF_PG``
       and ``capture_DFF_PG`` rows, and a latch that fails it in
       ``tests/test_vmin.py``
   * - R4
     - DFF_PG writes a 0 into its master through a PMOS pass gate whose drive falls
       steeply near the trip point. An estimate from the plan's figures gives about
       250 us for the write at ss, -40 C and 0.36 V, against a 61 us low phase at
       8.192 kHz, and the Vmin row with its 1 ms phases would not see it.
     - Before DFF_PG is laid out, both data values are simulated at that corner with
       61 us phases. If either write fails, the pass gates become transmission gates
       with a local clock inverter.
     - The flip-flop study simulates both data values at ss, -40 C and 0.36 V with
       61 us phases: the thesis's form fails and DFF_PG's all-NMOS form captures
       (rows F1 and F3).
   * - R5
     - LSUP's output side runs from VDDH, but power and leakage count only VDD and
       VNW. A level shifter whose internal node stops short of its rail can draw
       about 1 uA from VDDH with correct logic and Vmin, and nothing reports it.
     - Liberty power and the leakage tables count every supply pin, VDDH included,
       and ``erva leakage`` limits LSUP's static VDDH current for each input state at
       nominal and reverse-biased VNW.
     - not built yet (``plan:review2:lsup_vddh``)
