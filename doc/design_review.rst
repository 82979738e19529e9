=============
Design review
=============

Four reviews have looked at the library's design. The first read the requirements and the design
before any code existed. The second read the design and the specification and found the four cases
under `Second review`. The third looked at the first engine, which solved placement and routing in
one joint model (`Joint model review`). The fourth read the engine's present design, a placement
master beside a router, with the measurements that led to it (`Engine redesign review`). The
cases that came up while building AOI21_X1 and the enumerator follow (`Findings while building
AOI21_X1`), then those of DFFR_X1 (`Findings while building DFFR_X1`), and then those of
trying the PCell as a new user would and of a draw of mutants (`Inputs and mutants`). The review of
staged solving, with the cases found while building it, comes next (`Staged solving`), then those of
staging DFFR_X1 and of the review of Metal2 across the columns, then the review of room to route,
with the cases found while building the trunks (`Room to route`), and last the skew of the drawn
cells (`Skew of the drawn cells`). Each table
row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row whose part is not built yet names the test that will come with that part, and its
status says so.

First review
============

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hand-written schematic was both the engine's input and the LVS reference, so a cell of
       drive 4, a study point or the Wp/Wn fault would compare a sized layout with an unsized netlist.
     - high
     - Topology in base units plus ``cells/sizing.toml``; one sizing step in the engine serves both
       the layout and ``make schematics``, which writes the LVS reference.
     - Exists: the doctest "the sizing step applies drive, ratio and stack factor", and signoff lvs
       on INV_X1. Comes later: signoff lvs on INV_X4 (drive 4) and NAND2_X1 (stack factor 1.2).
   * - 2
     - A first slot 0.44 µm from the edge leaves a ring-side pSD leg of 0.21 µm (pSD.a) or, widened,
       0.135 µm from the first N+ Activ (pSD.d).
     - medium
     - First slot 0.50 µm from each edge, pSD legs 0.31 µm, every margin derived from the rule table.
     - Exists: signoff drc and abutment on INV_X1 and FILL (pass); the doctest "the template's bands
       follow from the rule table".
   * - 3
     - A cache keyed by the request and the engine's version returns an old layout after a patched
       rule table or sizing step, so planted faults pass unseen.
     - high
     - The key hashes the sized netlist, the sizing, the ``agmat`` binary, the rule table and the
       template.
     - Exists: ``tests/test_request.py`` (the key follows the rule table, the sizing and the binary),
       and the fault ``m1_spacing``, whose patched rule table makes INV_X1 solve afresh.
   * - 4
     - M1.b never binds between wires on this grid, so relaxing it may change no layout and the
       spacing fault goes uncaught.
     - high
     - The rule and the cell are chosen by a witness (E3 below).
     - Exists: the doctest "a relaxed M1.b changes INV_X1 and leaves Metal1 under the real M1.b"
       (M1.b at 0.12 µm; M1.e relaxed changes nothing) and the fault ``m1_spacing``, which signoff
       faults reports as caught by drc on INV_X1 (M1.b, four markers).
   * - 5
     - One sizing can't meet 5 % at 1.2 V and 10 % near threshold, so a plain minimum-energy supply
       fails the low-supply rows.
     - high
     - The reduced supply is the cheapest point of the sweep at which one sizing per cell meets both
       FO4 rows at tt and ss.
     - Comes with the supply sweep (pending ``library:spec:reduced_supply``).
   * - 6
     - The reduced corners would be locked before the sweep chooses them.
     - high
     - Only the 1.2 V corners and rows are locked now.
     - Exists: signoff lock in a checkout beside the locked files.
   * - 7
     - 5 x 5 constraint tables with fine bisection need hours for DFFR_X1 on two cores.
     - high
     - Scalar constraints per corner, bisection to 0.5 ps in one ngspice process, fault builds
       re-solve only what their patch changes, and a timed CI run on two cores in every closing note.
     - Exists: the timed CI run of this step. Comes later: the characteriser's budget.
   * - 8
     - Two neighbouring gates' pads are 0.06 µm apart (Gat.b 0.18), so three neighbouring gates can't
       all be contacted, and DFFR_X1 has a stack of four.
     - medium
     - Pads move 0.06 µm outward (derived from Gat.b), an uncontacted spacer slot may sit between
       two gates, and the lower bound lets at most half the gates of a row share a junction without a
       slot.
     - Exists: the doctests on the bound of a series pair, "a stack of three is bounded with a spacer
       slot and a pair, and solved at the bound", and "a stack of three held to its fewest slots
       routes with the pair's pads pushed outward" (pads at −0.06 and +0.06 µm, the spacer
       uncontacted, the self-check clean), on ``tests/cases/engine/stack3.spice``; the enumerator
       confirms that case at 7 sites. Comes later: the DFFR_X1 solve.
   * - 9
     - A two-slot Metal1 span holds a legal Via1 landing on a Metal2 track only for some slot phases.
     - medium
     - Every signal pin holds a drawn landing, the Metal1 of a Via1_XX centred on a Metal2 column and
       a Metal1 track, and the model requires one per signal net. The drawing is checked for a legal
       landing on each signal pin before the LEF is written.
     - Exists: the doctests "a span of three slots holds a landing at every slot phase, and a span of
       two at only some" (two of four phases), "a landing pad 5 nm off its Metal2 column is refused",
       and the M1.b and M2.b cases at the rule and 5 nm nearer. The pytest that only repeated how
       landings are drawn is gone. Comes later: signoff routed.
   * - 10
     - Gaps of one or two sites between cells break NW.b and pSD.b, and the first block had no buffer
       for its clock tree.
     - medium
     - FILL is drawn with the first cells; the first block runs with an ideal clock.
     - Exists: signoff drc and abutment on FILL. Comes later: signoff routed on the first block.
   * - 11
     - DFFR_X1's RESET_B to Q only falls, so its skew can't be measured, and MUX2_X1's S is
       non-unate.
     - medium
     - Skew rows cover arcs with both output edges, non-unate arcs per side state; RESET_B to Q gets a
       delay bound of its own.
     - Comes with the FO4 bench for DFFR_X1 and MUX2_X1.
   * - 12
     - One Verilog file per cell can't keep specify delays inside the tables of both supplies.
     - medium
     - Two sign-off configurations, agmat at 1.2 V and agmat_lowv at the reduced supply.
     - Comes with the reduced supply.

Second review
=============

These cases were found by reading the design; no part they concern is built yet. Each rule is in the
specification (doc/spec.rst, section Rules for parts not built yet) and each case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 20 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - AOI21_X1's B1 to Y rises through one or both A PMOS devices, depending on A1 and A2. A bench that
       holds A1 = A2 = 0 reports the fast case, and a clock path through B1 with one A high misses
       the skew limit (OAI21_X1 on its falling edge likewise).
     - high
     - Skew benches and the characteriser measure every arc, unate ones too, in every sensitising
       side state and keep the worst; sizing may size the parallel pair apart from the series device.
     - Comes with the skew benches (pending ``library:case:skew_side_states``).
   * - S2
     - Setup and hold found only as "Q captured D" end within 0.5 ps of failure, where CLK to Q is
       far above the table's settled value, so a path at zero slack fails in the block.
     - high
     - A capture fails when CLK to Q is more than 10 % above its settled value; the search runs at
       the four extreme pairs of D and CLK transition and keeps the largest.
     - Comes with DFFR_X1's characterisation (pending ``library:case:dffr_constraint_knee``).
   * - S3
     - Near threshold, cells are slower cold than hot, so ss at 125 °C is not the slow corner of the
       reduced supply.
     - high
     - The supply choice, logic check, Liberty and skew rows also take ss at 0.9 times the supply and
       25 °C or below.
     - Comes with the supply sweep (pending ``library:case:cold_slow_corner``).
   * - S4
     - The supply is chosen when only four cells exist; if NOR2_X1 or MUX2_X1 can't meet both rows
       there, the supply and all that follows must be redone.
     - medium
     - The sweep sizes the schematics of every logic cell, drawn or not, before the supply is
       locked.
     - Comes with the supply sweep (pending ``library:case:supply_before_cells``).

Joint model review
==================

The first engine solved one joint model of placement and routing. Each net was a tree of elements
with one parent per vertex, a net in pieces got one cut per layer of a breadth-first region between
two pieces, and a placement that could not be routed became a nogood of the placement literals in its
unsat core. A fresh reviewer, who saw only the requirements and that engine, reported the cases
below. The rows keep their fixes in the present engine unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - J1
     - A remaining budget of 0 means "no limit" to z3, and a budget over 32 bits wraps.
     - high
     - Every check goes through one function that returns unknown without a check when nothing is
       left, and clamps each check to 32 bits.
     - The doctest "an exhausted width ends the run" with rlimits of 1 and 20,000; the pytest with an
       rlimit of 1; the fault ``solve_unknown``.
   * - J2
     - Nothing bounds the width from above.
     - high
     - ``max_sites`` in ``engine/engine.toml`` (default: the bound plus eight sites). A widest width
       under the bound, or every width refuted up to it, exits non-zero, naming the cell.
     - The doctest and the pytest with a widest width of 3 sites; the fault ``solve_unsatisfiable``.
   * - J3
     - A cut that left out an element because the held placement blocked it would be wrong for other
       placements.
     - high
     - No change: separating cuts are grown over every element that may carry the net, from the
       static graph, never from the answer.
     - The doctest "a nogood learned under one held placement refutes no placement that another order
       routes" routes six placements of NAND2_X1 in two orders through one router each.
   * - J4
     - A ring of wire with no terminal, or a pin landing on such a ring, passes a check that only
       joins terminals.
     - high
     - Every piece of a net is compared, not only terminals; one landing per signal net is required;
       the self-check fails a net drawn in more than one piece.
     - The doctest "the self-check fails a net drawn in two pieces"; signoff lvs.
   * - J5
     - Nogoods learnt under an optimisation bound could remove placements at the next stage.
     - medium
     - The optimise step now holds the one placement kept and learns no nogood; each bound is an
       assumption.
     - No test of its own.
   * - J6
     - The two-link rule forbids the stub that a one-contact diffusion needs to meet M1.d.
     - medium
     - A diffusion contact's Metal1 is drawn long enough to meet M1.d alone.
     - The doctest on a one-contact diffusion's Metal1 area.
   * - J7
     - A filler that touches both shapes of a gap may still leave a notch, so a width called
       satisfiable fails the self-check.
     - medium
     - The self-check fails the run, so no layout with a notch is written. The model keeps the
       pairwise filler test; no library cell is known to show the notch.
     - The doctests on notches in the self-check. Open: no test shows the case.
   * - J8
     - M1.e and the cross-layer rules (Cnt.e, Cnt.f, Gat.d, Act.c) are not pairwise same-layer
       spacings.
     - medium
     - Rails are exactly 0.30 µm, the widest Metal1 that M1.e leaves alone. The template checks
       Cnt.e, Cnt.f, Gat.d and Act.c when it loads (Act.c across the diffusion between two gates in
       neighbouring slots and between a gate and its contact). signoff drc runs the PDK's deck on
       every cell.
     - The doctests "a template that breaks the rule table is refused" and "Act.c holds across two
       gates in neighbouring slots"; signoff drc.
   * - J9
     - The router's smallest legal Metal2 at a landing (0.20 x 0.72 µm) may meet the cell's own
       Metal2 under M2.b.
     - medium
     - The cell's Metal2 keeps clear of that shape as well as of the via's pad.
     - signoff lef and drc on NAND2_X1, which draws Metal2. No test of its own.
   * - J10
     - Learning that names particular slots carries poorly to shifted placements, so a cell with many
       placements runs out of its budget.
     - medium
     - The engine was split into a placement master and a router (`Engine redesign review`), and
       the master has crossing rules (F2 below). AOI21_X1, with B1's PMOS at VDD, is found at its
       bound of 7 sites on the third placement.
     - ``make bench``.

Engine redesign review
======================

The present engine splits each width into a placement master and a router. The master chooses the
order, flip and breaks of both rows, with counting constraints taken from the lower bound. The
router keeps one z3 solver across the master's answers, holds each answer's gate slots and flips by
assumption, and asks for a two-terminal flow path between the terminals of every net, guarded so that
the path holds for any placement. An unroutable placement becomes a nogood over its gate slots and
flips, shrunk by a deletion pass under its own rlimit. In the free space the master tries placements
in one common gate order first and then the rest, which changes only the order of the search. A fresh
reviewer read the requirements, this design and the engine formulation trial, and worked cases
through them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - If a width that runs out of rlimit counted as "no layout", AOI21_X1 exhausted at 7 sites would
       be drawn at 8 with CI green, and a guided DFFR_X1 could pass its bound with unguided
       placements never refuted. The width would depend on the rlimit.
     - high
     - Each width is found, refuted or exhausted. An exhausted width exits non-zero, naming the cell
       and the width, and the search never moves past it. Each cell declares its placement space in
       ``cells/sizing.toml`` (``free`` or ``aligned``), the proof covers that space exactly, and
       ``proved_minimal`` is derived from how each narrower width was settled.
     - The doctests "an exhausted width ends the run", "a summary whose narrower widths were refuted
       says so" and "proved_minimal needs every width between the bound and the width refuted"; the
       pytest with a tiny rlimit on NAND2_X1; the fault ``solve_unknown``; ``make bench`` at commit
       5757bd3, where the AOI21 with B1's PMOS at Y stopped at 8 sites with that error. Comes later:
       the DFFR_X1 solve.
   * - E2
     - A brute-force enumerator's depth-first routing search, without learning, can't refute
       AOI21_X1 or OAI21_X1 at 7 sites within the test stage, where z3 itself needed over 786 M. A
       search stopped by a node count is undecided and fails.
     - high
     - Exact pruning (cut capacities, crossing counts), each rule tested against the unpruned search
       on cells small enough to finish, and a node limit whose exhaustion fails. It is measured on
       AOI21_X1 before the test budget relies on it.
     - Exists: ``agmat-enumerate`` in ``make test`` confirms INV_X1 at 4 sites, NAND2_X1 at 6,
       AOI21_X1 at 7 and the three-stack case at 7; ``tests/test_enumerator.py`` compares each
       pruning rule with the search without it on INV_X1's four placements (two end in both), and
       fails a narrower layout, a node limit and bad input. Open: on the AOI21 with B1's PMOS at Y
       the search of the first placement at 7 sites did not end within 50 M nodes (pending
       ``library:engine:enumerator``).
   * - E3
     - No library cell names a Metal1 rule one site below its width: INV_X1 and NAND2_X1 are refused
       there by the master before any routing. A relaxed Metal1 rule then changes a layout only if
       the router or the optimiser happens to use the new room.
     - high
     - The rule and the cell of the Metal1 spacing fault are chosen by a witness: with the rule
       relaxed the cell's layout changes, and the engine's geometry check against the real rule finds
       a Metal1 pair below it. The summary records binding rules from the master's refutation below
       the width and from the optimiser's proofs.
     - Exists: ``binding_rules`` and ``optimise.binding_rules`` in each cell's summary; the witness
       doctest and the fault ``m1_spacing`` (row 4).
   * - E4
     - Fault builds re-solve every cell, because the rule table and the sizing step are in every
       cache key. After the Wp/Wn swap every NMOS over 0.98 µm folds, DFFR_X1 gets an unmeasured
       solve, and an exhausted width there would stop the build before the skew row is reached.
     - medium
     - Each fault names the cells that it rebuilds (the witness cell, INV_X1, MUX2_X1), its build must
       succeed, and the named check must fail. Fault builds have their own budget line.
     - Exists: ``m1_spacing`` rebuilds only INV_X1 (``make build/gds/INV_X1.gds``). Comes with the
       other two faults (pending ``library:fault:*``).
   * - E5
     - The PDK's CDL gives w as the total over ng fingers (inv_4: NMOS w=2.96u ng=4), and its LVS
       counts w · m. Reading each finger as w would draw four times the width.
     - medium
     - A device becomes m · ng fingers of w/ng each, w · m in all, in the shared sizing step.
     - Exists: the doctest "widths in the PDK's format are relative sizes of the narrowest finger of
       each type" (inv_4 at drive 1 and Wp/Wn 1.5 is four NMOS fingers of 0.74 µm and four PMOS
       fingers of 1.11 µm), and ``make test-kit``, where signoff drc, lvs, lef and abutment pass on
       the PDK's inv_1, inv_4 and nand2_1 topologies drawn by the engine.

Findings while building AOI21_X1
================================

These cases came up in the runs of this step, on AOI21 at its bound and on the enumerator. Until
the last of them the AOI21 had B1's PMOS at Y (now ``tests/cases/engine/aoi21_textbook.spice``).
The figures are from ``make bench`` and from solves of that topology in a scratch copy of the
project with the engine of this step, each on one core.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The deletion pass that shrinks a nogood, at 1 M per check, took 7 to 8 M of the about 10 M
       that each unroutable placement of that AOI21 cost at 7 sites, and no shrunk nogood ever covered a
       second placement: all 56 were tried with shrink rlimits of 20 k, 50 k, 100 k, 300 k and
       1 M. The width was exhausted at 200 M.
     - high
     - ``shrink_rlimit = 0`` in ``engine/engine.toml`` keeps the unsat core's held literals without
       the pass. The 7 sites are then refuted within the rlimit (53.5 M for 56 placements without
       the crossing rules, 49.9 M for 46 with them).
     - ``make bench``; the doctest on learning across placement orders still runs the pass at 1 M.
   * - F2
     - A crossing rule that excluded a routable placement would make a width look refuted.
     - high
     - The rules are read from the routing graph: a crossing is any link between the two sides of a
       line, a track holds one net only where every two of its links collide, and only elements
       fixed by the placement close a link. A routed answer meets them.
     - The doctest "the crossing rules exclude only placements that the router refutes": at 7
       sites they exclude 10 of the AOI21 test input's 56 placements and 4 of AOI21_X1's 56, and a
       router without them refutes each; of NAND2_X1's 80 at 6 sites they exclude none.
   * - F3
     - The crossing rules are weak where spacing, not topology, blocks the routing. At 8 sites the
       AOI21 with B1's PMOS at Y fails on M1.b: with that family left out of the assumptions an
       aligned placement routes (the sixth tried), and the rules excluded one of its 56 aligned
       placements. Each unroutable placement there costs 1 to 5 M in the router, so its 256 free
       placements do not fit 200 M.
     - high
     - AOI21_X1 puts B1's PMOS at VDD. Both rows then hold A2, A1 and B1 at the same slots, and the
       third placement routes at 7 sites (``make bench``). The router's cost on an unroutable
       placement is unchanged and stays a risk for DFFR_X1.
     - ``make bench``; the crossing doctest keeps the other topology as a test input.
   * - F4
     - The enumerator's distance pruning stopped lengthening a path once no path of the current
       length reached a target, so a target reachable only at the next length but one was missed:
       on INV_X1 a placement that the plain search routed was given up.
     - high
     - A branch cut by distance now counts as one that a longer path may take, so the lengths go on.
     - ``tests/test_enumerator.py``, "each pruning rule keeps every outcome of the search without
       it".
   * - F5
     - One of INV_X1's four placements at 4 sites ends neither with nor without pruning within
       100 M nodes, so the pruning rules are compared on the other placements only.
     - medium
     - None: an exhaustive routing search of that placement does not end in a count the test stage
       can spend.
     - Pending ``library:engine:enumerator``.
   * - F6
     - The enumerator built 360 placements of the stack of three at 7 sites (gate slots, flips and
       contacts), and the master with its counting constraints 288. Counting rests on the lower
       bound, which lets at most one pair of the three gates share a junction, so it drops those with
       all three in neighbouring slots.
     - high
     - None needed: those three gates' pads can't all be drawn, and the router refutes each of them
       (72 of 192 by gate slots and flips) without the counting constraints.
     - The doctest "the counting constraints exclude only placements that the router refutes" on the
       stack of three, INV_X1, NAND2_X1 and AOI21_X1 at their bounds.

Findings while building DFFR_X1
===============================

These cases came up in solves of DFFR_X1 (26 transistors, bound 26 sites) in its ``aligned`` space
and in the runs of its bench. The solves ran in a scratch copy of the project with this step's
engine and a trace of each master and router check, one core each, with the rlimit raised to
between 2 G and 4 G so that a check could end. The engine's own rlimit is 200 M per width.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - The master put the slave keeper's stack of three (MNS3 to MNS5) in three neighbouring slots,
       where the middle gate has no pad that keeps Gat.b from both others. The router refuted each
       such placement, at 37.2 M and 18.7 M for the first two at 26 sites and 1 to 4 M each for
       the 40 tried at 27 sites.
     - high
     - Pad rules in the master (family ``pads``): a gate with no gate of its net beside it needs
       its own pad, and two or three such gates may not lie side by side where the routing graph
       has no pads for them that keep apart. They are added only to a row with a transistor that
       has a shareable net on each side, so INV_X1, NAND2_X1 and AOI21_X1 solve as before.
     - The doctest "the pad rules exclude only placements that the router refutes": at 7 sites they
       exclude 72 of the stack of three's 192 placements (without counting), and the router refutes
       each; ``make bench`` for the other cells.
   * - G2
     - With its groups only in the order given (clock, master, slave, output), no guide order keeps
       the PMOS row at its four trails. The best have 2 and 5 or 3 and 4 breaks, so no guide order
       can hold the bound's 32 slots.
     - high
     - The guide joins the groups in every order. The least is then 7 breaks, with the PMOS row at 3.
     - The doctest "DFFR_X1's guide orders hold both rows in one gate order".
   * - G3
     - Sorted by breaks and then span, the first 64 guide orders were those that can't fit the
       bound, so at 26 sites the master refused every one before it reached an order that fits.
     - medium
     - Orders are sorted first by the slots of their wider row (its bound, and two slots for each
       island over the bound's trails).
     - The same doctest: the first order has 32 slots and the PMOS row at 3 breaks.
   * - G4
     - At 26 sites the master refuses each of the first 64 guide orders, which fit the bound's slot
       count, in 0.05 to 0.4 M. Without the crossing and pad rules it places the first of them
       (2.8 M), so the crossings between the rows, not the diffusion, keep DFFR_X1 off its bound.
       After the guide the master searches the aligned space unguided. ``python3 engine/bench.py
       DFFR_X1`` stopped after 163 s with "width 26 sites: exhausted after 200000000 of rlimit
       200000000 (0 placements tried, 0 refuted)". In a scratch run with 4 G the unguided master
       placed the cell at 26 sites after 2.20 G, so the aligned space at the bound holds placements
       that the crossing and pad rules admit. The router refuted two of them, the second in 179 M,
       and the width was exhausted at 4 G.
     - high
     - None in this step. The width can't be found at the bound, and every width from the bound up
       to the width must be refuted in the aligned space, which neither the master nor the router
       does within 200 M.
     - Pending ``library:cell:DFFR_X1``.
   * - G5
     - The router does not settle a DFFR_X1 placement within a width's rlimit. At 28 sites the first
       placement after the pad rules was refuted in 229 M, with a core of 39 held literals. At 30
       sites the first guided placement was refuted in 480 M, by a scratch router that first tried
       each path inside a window of 1.8 µm around its terminals and then without it. The same
       placement under the engine's router had not been refuted after 30 minutes. At 35 sites the
       first router check had not returned when the run was stopped after 60 minutes. With Metal2
       links along the tracks added to the routing graph in a scratch copy, the first router check
       at 28 and at 30 sites did not end within 3 G either, so more room between the rows alone does
       not make the router settle the cell.
     - high
     - None in this step: DFFR_X1 has no layout, and ``library:cell:DFFR_X1`` stays in
       ``signoff/pending``. A router that settles a cell of this size within the rlimit is the
       next step.
     - Pending ``library:cell:DFFR_X1``.
   * - G6
     - With ngspice's default tolerances the bench failed at 10 of its 16 points: the cell's charges
       lie far under the default ``chgtol``, so a step could pass over a whole edge, and inner nodes
       showed about −0.9 V.
     - high
     - The deck sets ``chgtol=1e-20``. With 100 ns edges a step could also grow long on the flat
       start of a ramp and the short step after it flip a latch, which came back at ``reltol``
       1.2e-4. The deck now uses 20 ns edges, at whose corners ngspice starts short steps, with
       ``reltol=5e-4 trtol=1`` and a step of at most 200 ns.
     - Every point was compared with a run of steps of at most 0.5 ns and ``reltol=1e-5``. The
       figures agreed within 2e-5 of VDD and the delays within 0.04 %.

Inputs and mutants
==================

These cases came from calls of the PCell as a new user would make them, in KLayout with the
sg13g2 technology, and from a random draw of 8 single-line mutants of engine/src and pcell/ (seed
20261221, from 32 candidates), each run through ``make`` and ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - ``layout.create_cell("AgmatCell", "AGMAT", {"netlist": "tests/cases/engine/stack2.spice",
       ...})`` printed ``cells/sizing.toml has no [cell.MY_NAND2]`` and left an empty cell: the request
       took the placement space and the groups from ``cells/sizing.toml`` even when the drive, ratio
       and stack were given.
     - high
     - The PCell takes the netlist, the cell name, the drive, the ratio, the stack factor, the space
       and the groups, and a request for a netlist reads no ``[cell.NAME]`` entry. Library cells get
       the same parameters from ``cells/sizing.toml`` through ``make cells``. A missing netlist, a
       wrong space, a netlist with two cells or none and a cell name that the netlist does not hold
       end with a message that names the netlist, and the variant is left empty.
     - ``tests/test_pcell.py`` (STACK2 drawn as the engine answers it, and each refusal through
       ``klayout -zz``); the pytest "a request for any netlist needs no entry in sizing.toml".
   * - H2
     - A topology with a PMOS drain on a net ``Z`` that nothing else touches, so that Y has no
       pull-up, and a topology of one NMOS were each solved and drawn at 4 sites without a word.
     - high
     - The engine refuses a device in one row only, a signal port that touches no device, a net that
       is no port and has one terminal, a net that only gates reach, and an output with no channel
       path to VDD or to VSS, naming the net or the row. FILL, with no device, is read as before.
     - The doctest "a netlist from which no gate can be drawn is refused with the net or row at
       fault", on six test inputs in ``tests/cases/engine``.
   * - H3
     - Named like a PDK cell (``sg13g2_inv_1``), a drawing of the PDK's topology got its port order
       and ``area_um2`` from the PDK's LEF in signoff lvs (5.44 µm² for a 9.68 µm² drawing).
     - low
     - The copies in ``tests/fixtures`` are renamed ``KIT_INV_1``, ``KIT_INV_4`` and
       ``KIT_NAND2_1``, and their LEF comes from the engine.
     - ``make test-kit``, which prints 9.68, 21.77 and 14.52 µm².
   * - H4
     - The LEF calls a port OUTPUT where it meets a drain or source, so DFFR_X1's D, which reaches
       only the master's transmission gate, would be written OUTPUT. The topology check of H2 needs a
       channel path from every such port to both rails, which refuses TIE (HI reaches only VDD and LO
       only VSS) and the data inputs of a transmission-gate MUX2 (no rail at all).
     - medium
     - The engine reads each port's direction from the ``*.PININFO`` lines inside the ``.subckt``,
       as the PDK's CDL gives them, and the LEF takes it (I as INPUT, O as OUTPUT, B as INOUT). Every
       library cell declares its ports, DFFR_X1's D as I. A netlist without ``*.PININFO`` keeps the
       directions taken from the drains and sources. The topology check of H2 does not read the
       directions yet, so TIE and the MUX2 would still be refused.
     - The doctests "port directions come from \*.PININFO, and a wrong or missing one is refused with
       the line named" and "a port on a pass device's diffusion only is written INPUT where
       \*.PININFO says so, flat and in stages, and OUTPUT without it", on
       ``tests/cases/engine/pass_gate.spice``. TIE and the MUX2 stay pending
       (``library:case:port_directions``).
   * - H5
     - Mutant: in the crossing rules a gate's pad was taken as fixed wherever the row holds a gate of
       its net (``gates_of[row][g] >= 1`` for ``== 1``). It survived, because no test input had two
       gates of one net in a row.
     - medium
     - A test input, ``tests/cases/engine/nor2_long.spice``, whose NMOS are each two devices in series
       on one gate and whose B PMOS are two in parallel. At 8 sites two of its placements route with
       each pair's pad on its outer gate. No input was found on which today's rule excludes a
       placement while two gates of one net share a row: of about 100 tried, none did.
     - The doctest "the crossing rules exclude only placements that the router refutes": NOR2_LONG at
       8 sites has no exclusion, and under the mutant 96, of which the router refutes 94.
   * - H6
     - Mutant: a terminal in the slot left of a line counted as right of it (``t < s`` for
       ``t <= s``). Caught only as a changed LEF.
     - medium
     - None needed in the product.
     - The doctest "a net whose terminals span slots a to b must cross exactly the lines a to b - 1"
       on four NAND2_X1 placements, which fails 15 checks under the mutant.
   * - H7
     - Mutant: Act.b between islands dropped (``d < break_slots`` for ``d <= break_slots``). Caught only
       because a doctest ran out of rlimit.
     - medium
     - None needed in the product.
     - The doctest "two diffusion islands need break_slots empty slots between them (Act.b)": one
       slot fewer is refused with Act.b in the core.
   * - H8
     - Mutant: OUTPUT and INPUT exchanged in the LEF. Caught only as a changed LEF, so ``make views``
       would have let it through.
     - medium
     - None needed in the product.
     - ``tests/test_views.py``, "every pin direction follows the schematic", on the LEFs just built
       and the committed ones.
   * - H9
     - Mutant: the template left out of the cache key. It survived, and the PCell would draw an old
       layout after a template edit.
     - high
     - None needed in the product.
     - ``tests/test_request.py``, "cache key follows the template", with a slot pitch of 0.38 µm.
   * - H10
     - Mutant: the left-edge keep-out of routing shapes dropped. It survived, and is harmless with the
       library's template, whose nearest shape lies 0.095 µm from the edge against a keep-out of
       0.09 µm.
     - low
     - None needed in the product.
     - The doctest "no routing shape comes within half a spacing of a side edge", on a template whose
       Metal2 columns lie 0.02 µm further left (``tests/cases/engine/near_edge.json``).

Staged solving
==============

One fresh reviewer read the requirements, the design for cells of more than 8 devices and the
measurements of "Engine formulation trial", section Second trial, and worked DFFR_X1 through them in
six stages. Rows S1 to S5 are that review's
cases, fixed in the design before the staged engine was built. The rows after them came up while
building it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Seam terminals built into a stage's router model are no assumptions, so a stage refuted with
       its crossing on one track gives a nogood over rule families only, and the top level takes it
       as refuted under every assignment, including one where it routes.
     - high
     - Each crossing, ring contact and shared pin is a literal of the stage's model, assumed by its
       master and router, and the shrink pass drops only placement literals; the top level's nogood
       is built from the literals in the core.
     - The doctest "a stage refuted under one seam assignment is found under another, and its core
       names the crossing it needed (S1)": the buffer's second inverter is refuted with Y on track 2,
       with that crossing alone in its core, refuted again with a ring contact added, and found with
       Y on track 5.
   * - S2
     - A stage solved alone sees phase 0 against the Metal2 columns, but lands at another phase once
       its left neighbour's width is known, which moves its vias and pins off the real columns.
     - high
     - Stage widths count in slots on the cell's grid, and each stage is solved at the phase where it
       lands; the engine checks every pin's landing on the assembled cell before the LEF is written.
     - The doctest "a stage found at each of the four phases lands its vias and pins on the cell's
       real Metal2 columns (S2)"; ``make test-staged``, signoff lef and drc on three staged cells.
   * - S3
     - Each stage is narrower than 4.8 µm, so none places a ring contact, and an assembled cell wider
       than that has top-strip Activ more than 6 µm from a contact (LU.d1).
     - high
     - The top level reserves ring contacts at seams, no more than 4.8 µm apart with the cell's sides,
       and takes track 5 out of those seams' choices; the engine checks LU.d1 on the assembled cell.
     - The doctests "a staged cell wider than 7.32 um takes a ring contact at a seam and meets LU.d1
       (S3)" and "the engine's LU.d1 check passes the ring's top strip just within reach of the tap
       contacts and fails it just beyond"; ``make test-staged``, where CHAIN6_STAGED (9.12 µm)
       passes signoff drc and abutment. Signoff drc can't show the fault itself: see S12.
   * - S4
     - With a stage exhausted under the assignment tried first, the build fails at a width that
       another assignment settles, so whether a cell builds depends on z3's order. The cap of 8 is
       unmeasured.
     - medium
     - An exhausted stage leaves its assignment open and blocked; the build fails only where a
       narrower width keeps an open assignment, naming the stage and the assignment.
     - The doctests "an exhausted stage under a losing assignment leaves the build to the assignment
       that is found (S4)" and "an exhausted stage under the only assignment of a narrower width
       fails the build, naming the stage and assignment (S4)"; the fault ``stage_unknown``
       (``tests/faults/stage_rlimit_one.patch``); for the cap, S13.
   * - S5
     - Under the Wp/Wn swap every NMOS folds, so two of DFFR_X1's stages would reach 9 fingers and the
       fault would fail in the engine, not in the skew row.
     - medium
     - The cap counts placed fingers after sizing, and a stage list over it is refused by name.
       DFFR_X1's stages are chosen to stay within it over the sizing study's range and under the swap.
     - The doctest "a stage holds at most 8 fingers after sizing, and a larger cell with no stages is
       refused" (8 accepted, 9 refused). DFFR_X1's stages come with that cell, and the sweep over
       them with the sizing study: pending ``library:cell:DFFR_X1`` and ``library:fault:swap_wp_wn``.
   * - S6
     - A flip per stage, as the design had it, adds no layout: a stage's free space holds the mirror
       image of each of its layouts, at the window where it lands.
     - low
     - The top level has no flips, which halves its assignments without narrowing the staged space.
     - None needed: the statement is about the space's definition, in doc/spec.rst, section Cells in
       stages.
   * - S7
     - With only the chosen tracks assumed, a stage could also take a second track of a crossing net,
       or a ring contact the top level did not reserve, both drawn past the seam line where the
       neighbour does not expect them.
     - high
     - Each crossing net takes at most one track at a seam in the stage's model, so the one assumed
       excludes the rest, and a ring contact is assumed present or absent.
     - ``make test-staged``: the three staged cells pass signoff drc and abutment, and each draw the
       engine's own spacing check.
   * - S8
     - Both stages beside a seam drew its ring contact, and the engine's own check found the two
       Conts on one spot (Cnt.b). The contact's Metal1, joined to VSS only through the ring's Activ,
       also counted as a second piece of VSS.
     - medium
     - The assembled cell takes a seam's crossings and ring contact from the stage on its left; the
       engine's connectivity check joins a Cont to the tap Activ under it.
     - ``make test-staged`` (CHAIN6_STAGED).
   * - S9
     - A ring contact's Metal1 must meet M1.d alone. A strip along track 5 would reach the
       neighbouring slots' track-5 nodes, and one across the tracks would come within M1.b of the
       seam's track 4 and 6 terminals.
     - low
     - A 0.30 µm square, which keeps 0.19 µm from the terminals on tracks 4 and 6; the stages beside
       it keep their track-5 Metal1 clear of it, from the conflicts the routing graph derives.
     - ``make test-staged``, signoff drc on CHAIN6_STAGED.
   * - S10
     - The design lets a net cross a seam on the poly of tracks 4 and 6 as well. The routing graph has
       poly only as gate stubs, pads and bridges between neighbouring gates, and a gate never lies
       beside the empty seam slot, so no poly reaches a seam.
     - low
     - None in this step: the staged space crosses seams on Metal1 only, and doc/spec.rst says so.
       Poly along a gate-contact row over the seam slot would need a poly wire element.
     - Pending ``library:engine:seam_poly``.
   * - S11
     - In a cell no wider than 4.8 µm a ring contact at each seam is optional, which doubles the
       assignments of each seam without a layout that needs it.
     - low
     - Such a cell has no ring contact, and the staged space says so.
     - The doctest "every assignment the top level excludes at a width has a stage that is refuted
       under it" counts assignments of the buffer at 8 and 9 sites with none.
   * - S12
     - The kit's LU.d1 grows a region from every Cont in steps of 0.21 µm, each cut back to Activ.
       A gate contact on track 4 lies 0.19 µm below the ring's strip, so its first step lands on the
       strip and it counts as a tie contact. CHAIN6_STAGED with its ring contact and all but one
       tap contact taken out of a scratch copy passed signoff drc, LU.d1 with 0 errors, while the
       strip's far end lies 11 µm along the tie from the one contact left.
     - medium
     - The engine's own LU.d1 check measures from contacts on the tie Activ only and stands in for
       the kit's rule. The deck is the kit's and is not changed.
     - The doctest "the engine's LU.d1 check passes the ring's top strip just within reach of the tap
       contacts and fails it just beyond"; pending ``library:drc:lu_d1``.
   * - S13
     - The cap measured: CAP8_STAGED's first stage, two NAND2s in 8 fingers with Y1 and Y2 leaving at
       the right seam on tracks 5 and 8 and four pins, is exhausted at its bound of 9 slots after the
       stage rlimit of 200 M (74 s on one core). In a scratch run of the same test from 10 slots,
       10, 11 and 12 slots were each exhausted at 200 M as well.
     - high
     - None in this step. A stage of 8 fingers with several pins and crossings is beyond the router
       within the stage rlimit, so DFFR_X1's stages must be smaller, as the engine trial's stages of
       4 devices were, until the cap is met. Met since with Metal2 across every diffusion track, where
       the stage takes its own seam tracks (row T4).
     - The doctests of row T4; under fixed tracks the case is a listed miss, pending
       ``library:case:cap8_fixed_tracks``.


Findings while staging DFFR_X1
==============================

These came up while solving DFFR_X1 in the stages of ``cells/sizing.toml``, with a copy of the
engine that prints each stage check, on one core with a stage rlimit of 200 M (doc/spec.rst,
section DFFR_X1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The master keeper's window at 4 slots was refuted under assignment after assignment (311 exact
       checks at one window), each core naming the tracks of one assignment, because a refutation
       that holds for every assignment was only ever asked under one.
     - high
     - A check of the window with every part open, once, before its first assignment. Its
       refutation excludes the window under every assignment.
     - The doctest "a window that under_any refutes costs one check, and no exact check is asked
       there"; in the traced run the keeper at 4 and 5 slots took one check at each phase.
   * - D2
     - The master, free to choose any track, proposed the next stage's tracks at random, and a stage
       found under one assignment was asked again under the next.
     - medium
     - The stage under its left side with its right side and pins open. What it takes is cached as
       found and kept as a hint that the master assumes first. After a refutation there, the stage
       with both sides open offers the tracks it took at its left to the stage on the left.
     - The doctests "a stage that open_right finds under another right side than the master gave
       ends the search at what it took, with no exact check" and "with the checks of open parts,
       every assignment the top level excludes has a stage the script refutes, and the width found is
       the same".
   * - D3
     - A check with an open side built a path from the net to each of its 10 tracks there, 70 path
       systems for the master keeper. At 5 slots its refutation took 73 to 114 M.
     - medium
     - One path to whichever track of the side the net takes. The same refutation took 15 to 25 M.
     - The doctest "the buffer's first stage with its right side open is found, and found again
       under the assignment it took"; the traced runs before and after.
   * - D4
     - A net crossing a stage from seam to seam passes each diffusion contact on about one Metal1
       track: the contact's strip covers tracks 1 to 3 or 7 to 11, and gate pads take 4 and 6 at
       the gate slots. The master keeper, with 3 nets crossing at its left and 4 at its right and
       every part open, ran out of 200 M at 6 slots (with a path to each track, before D3).
     - high
     - ``metal2_across = [2, 9]`` for DFFR_X1: Metal2 also runs across the columns over the
       diffusions. With it the keeper was found at 6 slots in 12 M with a path to each track, and in
       4 to 12 M with one path. A fresh review of the change preceded it (rows M1 to M6).
     - The doctest "Metal2 across columns runs only on the tracks the request names, and its
       conflicts come from the rule table"; the traced probe of the keeper at 6 slots, with and
       without.
   * - D5
     - The master keeper routes under few seam tracks. With one track for each net on both of its
       sides, five plans were refuted at 6 and 7 slots. Under the tracks its own layout at 7 slots
       took, the stage on its left is found only from 8 slots and the master NAND on its right is
       refuted at 5, 6 and 7.
     - high
     - None yet. The top level settles no width in hundreds of stage checks, and an exact proof over
       every track of every seam is out of reach of the stage rlimit. DFFR_X1 is not drawn.
     - Pending ``library:cell:DFFR_X1``.
   * - D6
     - Narrower keepers would free tracks over their diffusions, but with all ten keeper devices at
       0.5 base units Q flipped high in windows where it must be low at tt, 125 °C, 1.2 V: the off
       transmission gates' leakage overcame the keepers.
     - medium
     - The keepers stay at full width. At 0.6 units every row was met, but ``hold_low_max`` rose from
       0.0030 to 0.0226 at that point.
     - ``signoff sim`` of ``dffr_function`` on the schematic, at both corners and all 20 points, for
       each keeper width tried.

Metal2 across the columns
=========================

One fresh reviewer read the requirements and the proposed change, horizontal Metal2 on tracks 2
and 9, and nothing else of the project. These are that review's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The proposal's evidence was a count of tracks on a flat placement, not the stage that failed.
     - high
     - Measured on the master keeper before anything else: found at 6 slots with it, out of the
       rlimit without (D4).
     - The traced probe in D4.
   * - M2
     - A wire on track 2 takes Metal2 tracks 1 to 4 at both its columns, since its end nodes are
       0.72 µm tall, more than the proposal said.
     - high
     - The conflicts are derived from the shapes and the rule table, as for every element, so the
       router sees them.
     - The doctest in D4 checks another net's node on track 3 at both its columns, one two columns
       on, and one two tracks away.
   * - M3
     - The conflicts of the new wire are derived, never drawn and passed through the kit's deck,
       and a Via1 on a track-2 node lands among other nets' contact strips.
     - medium
     - None yet: no drawn cell uses the wire.
     - Pending ``library:engine:metal2_across``.
   * - M4
     - One template for every cell would change every cell's router model and perhaps its layout and
       proof cost.
     - high
     - ``metal2_across`` is a cell's own key in ``cells/sizing.toml``; no drawn cell has it.
     - Signoff's rebuilt check: the LEFs rebuilt at this commit equal ``views/lef``.
   * - M5
     - The crossing rules count the new track at lines where no such wire fits, near a seam, which
       loses pruning there.
     - low
     - None: counting it everywhere is sound, and the pruning lost is measured on no drawn cell.
     - Not covered.
   * - M6
     - A block router meets cell Metal2 across its own vertical Metal2 tracks as an obstruction.
     - medium
     - None yet: no drawn cell uses the wire, and no block is routed.
     - Pending ``library:engine:metal2_across`` and ``agmat:routed``.

Room to route
=============

One fresh reviewer read the requirements, the design with its paragraph on room to route (Metal2
across every track where it fits, trunks, contact strips of chosen extent) and the measurements of
"Engine formulation trial", section Third trial, and worked cases through them with the template's
geometry. Rows R1 to R5 are that review's cases, fixed in the design before trunks were built. The
rows after them came up while building Metal2 across every diffusion track and the trunks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trunk lies on every column of its span, so it closes its track to every other net's
       vertical Metal2, and the tracks beside it to every other net's via, whose 0.72 µm node would
       overlap it. Three trunks (CLK, cn, RESET_B on 2, 7 and 9) would leave other nets no column
       from the NMOS band to the PMOS band.
     - high
     - At most two trunks, two tracks apart, on tracks that leave a Metal2 column from a track of the
       NMOS band to one of the PMOS band with no trunk on it or beside its ends. A declaration that
       breaks this is refused, and the top level offers only pairs of tracks that keep it. The
       trunk's conflicts are derived from its shapes like every element's, and the crossing rules
       close every link that conflicts with a trunk to the other nets wherever its track is taken.
     - The doctests "a trunk closes its track to another net's column and the tracks beside it to
       another net's via (R1)", "trunks leave a column between the bands only two tracks or more
       apart and off the column's ends" and "the top level offers two trunks only on tracks that
       leave a column between the bands".
   * - R2
     - Trunk tracks fixed once before the stages are solved would decide refutations: a stage
       refuted under one trunk track may route under another, and the width would still be called
       proved.
     - medium
     - Each trunk's track is a literal of the top level, assumed in every stage check; a refutation
       names the trunk tracks in its core, and the proof covers every choice of them.
     - The doctests "a stage refuted under one trunk track is found under another, and its core
       names the trunk (R2)" (the engine on TRUNK3_STAGED's first stage: refuted under S on track 9
       in 11.2 M, found under track 1) and "the top level finds a width under the trunk track where
       every stage is found, and each exclusion has a refuted stage (R2)".
   * - R3
     - A whole-cell trunk lays its net over stages where it has no terminal and removes nothing from
       those seams, while closing tracks there; DFFR_X1's CLK and cn do not cross the last seam, and
       RESET_B crosses two of five.
     - medium
     - A trunk runs from its net's first stage to its last and stops half a spacing inside the
       window where it ends. A net that crosses fewer than half the seams is refused as a trunk.
     - The doctest "DFFR_X1's trunks run from their net's first stage to its last, and leave only the
       local nets at the seams (R3)"; the summary names each trunk's track and stages.
   * - R4
     - The LEF writes a trunk, as all of a cell's Metal2, as an obstruction with no net, but the
       landing checks kept only other nets away: a pin of a trunk net could land beside its own
       trunk, inside an obstruction for the block router.
     - high
     - The router's landings and the check before the LEF treat every Metal2 of the cell as
       foreign, whatever its net, so such a pin lands two tracks from every trunk.
     - The doctests "a pin's only landing beside a trunk of its own net is refused, and one two
       tracks from it kept (R4)" and "a landing beside Metal2 of its own net, as beside its net's
       trunk, may not be used on that net (R4)"; signoff lef on TRUNK3_STAGED, whose pin S is a
       trunk net.
   * - R5
     - A strip of one contact adds about 13 Ω on each side of a 1.555 µm PMOS finger, which the
       device model does not see, and signoff extract gives capacitance only, so partial strips on
       clock arcs would cost delay that no bench measures.
     - medium
     - None in this step: contact strips of chosen extent are the design's third step and are not
       built. Where they come, cells with partial strips are extracted with resistance, devices on
       skew arcs or driving a pin keep whole strips, and one case is checked by hand.
     - Not built; comes with the contact strips.
   * - T1
     - Metal2 across on track 1 draws nothing: a Metal2 node there would reach 0.06 µm from the
       cell's bottom edge, inside the half spacing kept from the flipped row, so no node, via or wire
       across exists on track 1. The third trial's "1, 2, 3, 7, 8, 9, 10" ran with 2, 3 and 7 to 10.
     - low
     - Track 1 stays in ``metal2_across`` for a trunk, which needs no node: a trunk on track 1 is
       reached through the node of a via on track 2, which overlaps it. doc/spec.rst says so.
     - The doctest of R1 (the trunk on track 1 is linked to nodes on track 2 only); TRUNK3_STAGED,
       drawn with its trunk on track 1, in ``make test-staged``.
   * - T2
     - The column rule of R1 leaves few trunk tracks: a single trunk on 2, 3, 7 or 8 already closes
       every column, so trunks lie on 1 or on 9 and above, and two trunks on 1 and on 9 or 10.
     - low
     - Each declared track is checked alone and refused where it closes every column; DFFR_X1 and
       TRUNK3_STAGED declare 1, 9 and 10.
     - The doctest "a trunk off the seams, on a rail, beside another or off metal2_across is refused
       with the trunk named".
   * - T3
     - With R4's landing rule INV_X1, NAND2_X1 and AOI21_X1 route differently at the same widths.
       NAND2_X1's first route held 14 units of Metal2, and the optimise step, which lowered Metal2
       one unit at a time, spent its whole 20 M on the first step, so the cell's LEF gained 14
       Metal2 obstructions where it had none. The router doctest on NAND2_X1 also lost its witness:
       among the first eight placements at 6 sites no refuted one had gate slots that route with
       other flips.
     - medium
     - The optimise step asks for no Metal2 and no via first, then steps down one unit at a time;
       NAND2_X1 reaches none in 0.3 M, and AOI21_X1, which had Metal2 before, has none either.
       ``views/lef`` is rebuilt from this commit. The router doctest takes the first eleven
       placements, of which seven are refuted and one routes with a refuted one's slots.
     - The doctest "NAND2_X1's optimise step reaches a route with no Metal2 and no via within 2 M";
       signoff's rebuilt check; the doctest "a nogood from a check pruned for its placement excludes
       only placements that the unpruned router refutes".
   * - T4
     - The third trial's 90.1 M for CAP8_STAGED's stage of 8 fingers was the whole solve, where the
       stage took tracks of its own. Under the tracks that the cap doctest fixed (Y1 on 5, Y2 on 8)
       the stage is still exhausted at its bound within 200 M, with Metal2 across every diffusion
       track, and in a scratch check with a stage rlimit of 2 G as well (24 minutes on one core).
     - medium
     - The cap is measured as the top level asks a stage first, with its right side open: found at
       its bound in 51.5 M, and again under the tracks it took in 13.3 M. The fixed-track case stays
       in.
     - The doctest "the cap: a stage of 8 fingers with its seam terminals open is found at its bound,
       and found again under what it took"; the doctest "the cap: a stage of 8 fingers under fixed
       seam tracks is found, and its rlimit is given", a listed miss (pending
       ``library:case:cap8_fixed_tracks``).
   * - T5
     - A staged solve that stopped left no record of the widths it had settled, only the message of
       the one that stopped it.
     - low
     - The engine prints each width's outcome, assignments, stage checks, top rlimit and each
       stage's checks and rlimit so far on stderr as it settles them, and ``make bench`` prints them
       for a cell that failed.
     - ``make bench`` on DFFR_X1.
   * - T6
     - DFFR_X1 with Metal2 across every diffusion track and CLK and cn on trunks: 30 sites are
       refuted, and 31 are not settled when the top level has used its 400 stage checks (371
       assignments). The seams now carry two to three local nets, but at the second seam the master
       keeper and the master NAND, each at 5 slots, are refuted in turn under one pair of tracks for
       mA and mb after another, and again under each pair of trunk tracks. The slave gate and
       inverter at 7 slots ran out of 200 M in its checks with both sides open. With 4,000 stage
       checks (a scratch request) 31 sites were refuted after 2,103 checks, and at 32 sites the
       slave gate and inverter at 8 slots was refuted under one set of tracks at its right seam
       after another, 3 to 119 M each, without settling the width in 189 checks.
     - high
     - None in this step. DFFR_X1 is not drawn. The design's next steps are contact strips of chosen
       extent (R5) and seams widened into switchboxes, so that neighbouring stages no longer agree
       on tracks at all.
     - ``make bench`` on DFFR_X1; doc/spec.rst, section DFFR_X1; pending ``library:cell:DFFR_X1``
       and ``library:engine:contact_strips``.

Skew of the drawn cells
=======================

This case came from a fan-out-of-4 bench run on the extracted cells at b178a33. The project holds
no FO4 bench yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The README called the library sized for matched delay, but the drawn NAND2_X1 and AOI21_X1
       fail skew_fo4_nominal at both corners.
     - high
     - The README, the pending row and the specification now say so.
     - Pending ``agmat:spec:skew_fo4_nominal``.
