===================
AGMAT specification
===================

AGMAT is a library of tapped, guard-ringed standard cells for IHP SG13G2.
Every cell is drawn by a solver on the row template below. Rule names such as
NW.e or pSD.j are those of SG13G2 Layout Rules, sections 5.1 NWell to
5.19 Via1, with the kit's values.

Row template
============

A row is 12 Metal1 tracks of 0.42 µm, so 5.04 µm high, on its own site of
0.48 µm. We place the NMOS at the bottom and the PMOS at the top. A ptap ring
encloses the NMOS and an ntap strip lies under the VDD rail, so every cell
carries both taps. Rows are flipped in pairs, so the VSS rails, the bottom tap
strips and the NWells of neighbouring rows merge. The template does not abut
sg13g2_stdcell.

==============  ==========================================================
Item            Value
==============  ==========================================================
site            ``agmat12t``, 0.48 × 5.04 µm, CLASS CORE, SYMMETRY Y
VSS rail        Metal1, 0.30 µm wide, centred on y = 0, full cell width
VDD rail        Metal1, 0.30 µm wide, centred on y = 5.04, full cell width
Metal1 tracks   y = 0.42·k for k = 0 … 12 (tracks 0 and 12 are the rails)
Metal2 tracks   x = 0.24 + 0.48·j, in the middle of each site
==============  ==========================================================

The rails are 0.30 µm wide because that is the widest Metal1 line to which
M1.e does not apply (SG13G2 Layout Rules, section 5.16 Metal1). A wider rail
would need 0.22 µm of space beside it, which Metal1 on tracks 1 and 11 does
not keep.

The ring's top strip runs between the NMOS and the PMOS, so no poly crosses
from one to the other. Each gate has an NMOS poly stub contacted on track 4
and a PMOS poly stub contacted on track 6, and the two are joined over the
ring on Metal1. The NMOS and PMOS orders are therefore free to differ.

Vertical bands
--------------

The template gives the pitches, the rail width, the 0.05 µm slot step and
tracks 4, 5 and 6. The engine derives every height below from the rule table
when it loads the template, and stops with an error if the template breaks
one of the rules it checks there.

=====================  ================  ==========================================================
Band                   y (µm)            Set by
=====================  ================  ==========================================================
ptap strip Activ       −0.15 … 0.15      one contact (Cnt.a) with Cnt.c on each side, on the VSS rail
ptap strip pSD         −0.18 … 0.18      pSD.c1 0.03 around the tie
NMOS Activ             0.48 … 1.46       pSD.j 0.30 above the ptap pSD, Cnt.e 0.14 below the track 4 contacts
NMOS gate contacts     1.68 (track 4)    template
ring top strip Activ   1.95 … 2.25       track 5, one contact high, Cnt.e and Gat.d to the gate contacts
pSD lower edge         1.92              pSD.c1 0.03 below the ring strip
NWell lower edge       2.49              NW.f 0.24 above the ring strip
PMOS gate contacts     2.52 (track 6)    template
PMOS Activ             2.80 … 4.56       NW.c 0.31 inside the NWell, pSD.i 0.30 inside the pSD
pSD upper edge         4.86              pSD.d1 0.03 below the ntap
ntap strip Activ       4.89 … 5.19       one contact high, on the VDD rail
NWell upper edge       5.43              NW.e 0.24 beyond the ntap
=====================  ================  ==========================================================

One NMOS finger is therefore at most 0.98 µm wide and one PMOS finger at most
1.76 µm. A wider device is folded into equal fingers.

The heights of the NWell edges (2.49 and 5.43 µm) and of the pSD edges (1.92
and 4.86 µm) are part of this specification. Every cell draws NWell and pSD
across its full width at exactly these heights, so the layers of neighbouring
cells join.

Side edges
----------

The ring's sides lie on the cell's left and right edges, so neighbours share
them.

=================  ========================================  ============
Shape              x                                         y (µm)
=================  ========================================  ============
ring side Activ    0.15 µm wide, centred on each side edge   −0.15 … 2.25
pSD leg            0.31 µm wide, centred on each side edge   −0.18 … 2.28
ntap strip Activ   from 0.24 µm inside each side edge        4.89 … 5.19
=================  ========================================  ============

A pSD leg must be 0.31 µm wide (pSD.a), which puts its inner edge 0.155 µm
inside the cell. The NWell ends at the cell edge at the end of a row, so the
ntap strip stops 0.24 µm short of each side edge to keep NW.e.

Topologies
==========

A cell starts as a topology, one ``.subckt`` of MOS devices with VDD and VSS
among its ports. The engine reads it in either of two formats, and every
device of a topology must be given in the same one.

==================  ==============================================  ============================================
Item                Base units (``cells/CELL.spice``)               PDK format (CDL or an xschem export)
==================  ==============================================  ============================================
devices             ``M`` lines with model ``nmos`` or ``pmos``     ``M`` or ``X`` lines with ``sg13_lv_nmos``
                                                                    or ``sg13_lv_pmos``
width               ``w`` in base units (``w=1``)                   ``w`` in SI units (``740n``, ``1.12u``,
                                                                    ``7.4e-7``)
other parameters    none                                            ``l``, which must be 0.13 µm, and ``m``
                                                                    and ``ng``, whole numbers
fingers             folded where the band needs it                  at least m · ng, of w/ng each
==================  ==============================================  ============================================

In the PDK format a device of ``w``, ``m`` and ``ng`` is m · ng fingers of
w/ng each, so w · m in all, as the PDK's LVS counts it. The widths are taken as
relative sizes within each device type: the narrowest finger of each type is
one base unit. The drive, the Wp/Wn ratio and the stack factor then set the
widths as they do in base units. The PDK's sg13g2_inv_4 (NMOS ``w=2.96u
ng=4``) at drive 1 and Wp/Wn 1.5 is, for example, four NMOS fingers of 0.74 µm
and four PMOS fingers of 1.11 µm. A finger wider than its band is folded
further.

Anything else is refused with the file and line at fault, among it another
device (``sg13_hv_nmos``, a resistor or a subcircuit instance), a parameter
that the engine does not read (``ad=0.2p``), an ``l`` other than 0.13 µm, a
number that can't be read, and a second ``.subckt``. A topology must also be
one from which a gate can be drawn. The engine refuses, naming the net or row:

* a device in one row only (cells with no device at all, such as FILL, are
  allowed),
* a signal port that touches no device,
* a net that is not a port and has only one terminal,
* a net that reaches gates only, so that no device drives it,
* an output, that is a signal port on a drain or source, with no path through
  the devices' channels to VDD or to VSS.

The PCell ``AgmatCell`` takes the netlist, the cell name (the ``.subckt``'s
name where left empty), the drive, the Wp/Wn ratio, the stack factor, the
placement space (``free`` by default) and guide groups. A call needs no entry
in ``cells/sizing.toml``, whose ``[base]`` width is the base unit. The
library's own cells take their sizing, space and groups from their
``[cell.NAME]`` entries through ``make cells``.

Slots
=====

In x the engine places devices on slots 0.36 µm apart. A slot holds a gate, a
contacted diffusion, an uncontacted diffusion or nothing. The first slot lies
0.50 µm from the left edge. This margin is half a pSD leg, the pSD.d space to
the NMOS diffusion and half a contacted diffusion (pSD.a/2 + pSD.d + Cnt.a/2 +
Cnt.c = 0.485 µm), rounded up to the template's 0.05 µm step. The last slot
lies at least as far from the right edge.

A gate contact pad is 0.30 µm wide, so pads of two gates in neighbouring slots
would break Gat.b (SG13G2 Layout Rules, section 5.8 GatPoly). In that case
each pad moves 0.06 µm outward, away from the other. Two diffusion islands
need one empty slot between them to keep Act.b (SG13G2 Layout Rules, section
5.5 Activ).

A cell is as many sites wide as its slots need. For n slots that is
2 × 0.50 + (n − 1) × 0.36 µm, rounded up to whole sites of 0.48 µm.

Width proof
===========

The lower bound counts, in each row, the gates, the fewest diffusion islands
that cover the row's diffusion graph, the junctions that two gates may share
without a slot, and one empty slot between islands. Widths under it need no
search. From the bound upward, each width is found (a placement routes),
refuted (every placement of the cell's placement space was refused) or
exhausted (the rlimit ran out first). The first found width is the cell's
width. An exhausted width stops the build with an error that names the cell
and the width, and a wider width is never tried in its place, so the width
does not depend on the rlimit.

Each cell declares its placement space in ``cells/sizing.toml``. In the
``free`` space each row takes any order, flip and break. In the ``aligned``
space both rows hold their gates in one common order of gate nets, and each
row is still free in flips and breaks. The proof covers exactly the declared
space. In the free space the engine tries the aligned placements first, which
changes only the order of the search.

Before the router sees a placement, the master applies crossing rules read from
the routing graph. A net with terminals on both sides of the line between two
neighbouring slots must cross that line on Metal1 or poly, because Metal2 runs
only along its columns, or on Metal2 where the cell lets it run across them
(below). Each net takes a track of the line, and two nets
never take one track, or tracks of neighbouring lines, whose links all collide.
The poly bridges of the gate-contact rows (tracks 4 and 6) are a track of their
own beside the Metal1 of those tracks, and a bridge is open to a net only where
the placement puts a gate of that net on both of its slots, as the router
needs. A track is closed to a net where a diffusion contact, a gate or the only
pad of a gate, all fixed by the placement on another net, collides with every
link there. A routed answer meets these rules, so they only exclude placements
that the router would refute. At AOI21_X1's bound they exclude 4 of its 56
placements, and at NAND2_X1's none. The test input
``tests/cases/engine/nor2_par.spice``, with two PMOS gates of one net, has 4
of its 80 placements at 7 sites excluded by the bridge rule alone, and each is
refuted by the router.

A gate reaches its net only through its own pad or a poly bridge to the gate
beside it. Where the routing graph has no pads for three gates side by side
that keep apart, as in a stack of three without a spacer, the master refuses
to place three gates so unless one shares its net with a neighbour. The rule is
added only to a row that has a transistor with a shareable net on each side,
because no other row can put three gates side by side. Like the crossing rules
it only excludes placements that the router would refute.

The router checks each placement with every element closed to the nets that
can't reach it. A net reaches an element from one of its terminals (a rail, a
gate, a diffusion contact, or any landing of a signal port) through elements
open to that net. An element that the placement draws, and every element in
conflict with it, is open to the drawn element's net alone. A routed answer
loses only wires that reach no terminal when the closed nets are dropped, so
the pruning refutes no placement that the router would route without it. The
unsat core of a pruned check is a nogood only where it needed no pruning or
its own gate slots and flips prune alike. Otherwise those gate slots and flips
are checked once more with every net open, under as much rlimit as the pruned
check spent, and the nogood is that check's core, or the whole placement where
the check does not refute them.

A cell may also list its devices in groups by function in
``cells/sizing.toml``. The guide then orders the search. It takes, in each
group, the common gate orders of both rows whose runs share diffusions (Euler
paths of each row's diffusion graph), joins the groups side by side in every
order of the groups, and sorts the results by diffusion breaks and then by the
columns that the signal nets span. The master tries the first 64 such orders
one at a time before the rest of the declared space. A guide order fixes the
order and the flips of both rows, and leaves the slots and breaks to the
master. The guide never narrows the space that the proof covers.

A separate program, ``agmat-enumerate``, confirms the width of each cell of six
transistors or fewer without any solver code. It builds every order, flip and
break of both rows and searches each placement's routing depth first, judging
a layout by the engine's own drawing and checks. It prunes by cut capacity (the
rule above, on the state of the search) and by distance to the nearest target.
Under the engine's width every search must end, and at the width one routed
placement is enough. ``make test`` runs it on INV_X1, NAND2_X1, AOI21_X1 and
the three-stack test input.

=========  =====  ======  =====  ======================================
Cell       Space  Bound   Width  Narrower widths
=========  =====  ======  =====  ======================================
INV_X1     free   4       4      under the bound
NAND2_X1   free   6       6      under the bound
AOI21_X1   free   7       7      under the bound
FILL       free   1       1      none
=========  =====  ======  =====  ======================================

The widths are those that ``make bench`` prints. Each cell's JSON summary
records every width tried, how it was settled, and ``proved_minimal``, which
is derived from those records.

AOI21_X1 puts B1's PMOS at VDD and the parallel A pair at Y, so both rows hold
their gates in the order A2, A1, B1 at the same slots. With the pair at VDD and
B1's PMOS at Y (``tests/cases/engine/aoi21_textbook.spice``) the cell has no
layout at 7 sites. Under the name AOI21_X1, ``make bench`` at commit 5757bd3
refuted that topology's 7 sites and ran out of rlimit at 8 sites after 74
placements, 73 of them refuted. The router's refutations there name M1.b, M2.b,
M2.d, Cnt.b, Gat.b, Act.b, pin access and connectivity. Their cores are not
minimised, so they single out no one template resource.

Cells in stages
===============

A cell of more than 8 placed fingers (after sizing and folding) is solved in
stages, which the cell declares in ``cells/sizing.toml`` as ``stages``, an
ordered list of device groups. ``pcell/draw.py`` takes them as
``-rd stages="MN1 MP1;MN2 MP2"`` and the PCell as its ``stages`` parameter.
Each device lies in exactly one stage and no stage holds more than 8
fingers; a list that breaks either, or names a device the cell does not
have, is refused with the stage and the device named, and a larger cell
without stages is refused too. A smaller cell may declare stages as well.

The staged space is this. The stages lie side by side in their order on the
cell's own slots. Between two neighbours lies a seam: one empty slot, so no
diffusion island crosses it. A net with terminals on both sides of a seam
crosses it on exactly one Metal1 track (1 to 11), the same track in both
stages, and a net with no terminal inside a stage passes through it from
seam to seam. Each stage is placed and routed in any placement of its own
free space. A pin whose net has terminals in several stages lands in one of
them. A stage's free space holds the mirror image of each of its layouts, so
a flipped stage adds no layout, and the top level has no flips.

The engine solves each stage with the same master and router as a cell, in a
window of the cell's grid: its own slots and the seam slot on each side that
has a neighbour. At a seam slot the window has one Metal1 terminal per track
and no other shape but the ring contact below. Every other routing shape keeps
half a spacing inside the seam line, as it does inside a cell's side, so two
stages never meet except on a crossing. Slots (0.36 µm) and Metal2 columns
(0.48 µm) meet in four phases, so a stage is solved at the phase at which it
lands (its first slot modulo 4), and two windows of one stage with the same
width and phase hold the same layouts moved by whole columns. The last stage
also keeps the room to the cell's right side.

A seam assignment gives each crossing net its track, says whether the seam
holds a ring contact, and says in which stage each shared pin lands. Each of
these is a literal of the stage's z3 model, assumed by its master and router
in every check and never built into the model, so one search per window
serves every assignment. A router's nogood names the literals its core
needed, and the pass that shrinks a nogood drops only placement literals. A
stage refuted under an assignment therefore gives the top level a nogood over
its window and exactly those literals. The router's pruning counts each seam
terminal as a terminal of every net that may cross there, whatever the
assignment, and keeps a ring contact open to VSS, so it depends on the
placement alone. A stage that runs out of its rlimit leaves its assignment
open: that assignment is blocked and the search goes on.

Besides the check under one assignment, the engine checks a stage with parts
of the assignment left open for the stage to choose: at an open side each
crossing net takes whichever track it reaches, on one path to that side's
tracks, and open ring contacts and pins are the stage's to draw or not. An open
part admits every value of it, so a refutation holds for all of them. A net
that passes between two open sides is left free, so such a check refutes but
finds no layout. The top level asks three such checks:

- a window, once, with every part open: a refutation excludes the window under
  every assignment, with one check where the exact checks would need one per
  assignment;
- the stage under the left side and ring contacts of the master's assignment,
  its right side and pins open: a refutation names only left parts, and a
  layout found gives the tracks and pins it took, under which the stage is then
  found;
- after such a refutation, the stage with both sides open under the same ring
  contacts: the tracks it took at its left are offered to the stage on the
  left.

What stages took are hints: the master assumes them first and, while they
leave it no assignment, drops those of the rightmost stage in its core. An open
side is also kept off every combination of tracks under which the neighbour
there was refuted at its window. A refutation that needs such a combination
names no assignment and excludes nothing. Hints and these combinations order
the search and never decide a refutation. The doctests of
``engine/tests/test_stage.cpp`` on these checks compare, with a scripted
oracle, every assignment the top level excludes against the script.

The top level is a z3 master over the stages' widths, the seam tracks, the
ring contacts and the pins' stages. At a width in sites, the stages' slots and
seams fill the cell's slots exactly, and each stage's window and phase follow
from the widths before it. The first width at which an assignment has every
stage found is the cell's width. A narrower width is refuted when every one of
its assignments has a refuted stage. A narrower width that kept an open
assignment fails the build, naming the cell, the width, the stage and the
assignment, as does a top level that runs out of its own rlimit
(``top_rlimit``) or of stage checks (``stage_checks``) at a width. Each stage
check has ``stage_rlimit``, all in ``engine/engine.toml``.

The ring's top strip is tie Activ, and LU.d1 allows 6 µm of it beyond a
contact. Where the cell is wider than 4.8 µm, the top level reserves ring
contacts at seams so that no run of the strip between two contact places, the
cell's sides among them, is longer than 4.8 µm. A ring contact is a Cont on
the strip at the seam slot with a 0.30 µm square of Metal1 over it, which
meets M1.d alone, so that seam offers no crossing on track 5, and the two
stages beside it keep their Metal1 clear of the square. A cell no wider than
4.8 µm has no ring contact. A cell solved whole, which has no seam, has none
either. Before the LEF is written the engine checks LU.d1 on the whole drawing,
measured along the tie Activ to a contact on the strip or through a ring side
to the tap contacts under VSS, together with its own spacing check and every
pin's landing.

A cell may let its Metal2 run across the columns as well, on the Metal1 tracks
that ``metal2_across`` in ``cells/sizing.toml`` names, which must lie inside a
diffusion band (CAP8_STAGED and DFFR_X1 name every diffusion track, 1 to 3 and
7 to 10; a track of the gate contacts, the ring or a rail is refused). The PCell
takes them as ``metal2_across`` and ``pcell/draw.py`` as
``-rd metal2_across="1 2 3 7 8 9 10"``. Such a wire is 0.20 µm of Metal2 from
the Metal2 node of one column to that of the next on the track. Its conflicts
come from the rule table as every element's do: it overlaps another net's node
on the track above or below at either of its columns, while a node two columns
on keeps 0.28 µm, and its end nodes, as every node, keep another net's node two
tracks away at M2.b. The crossing rules count it as a track of its own at each
line it crosses, closed by nothing that the placement fixes. A node on track 1
would come within 0.06 µm of the cell's bottom edge, inside the half spacing
that Metal2 keeps from the flipped row, so the template has no node and no wire
across on track 1, and that track serves a trunk only (below). A cell without
``metal2_across`` has Metal2 on its columns only, as before. No library cell is
drawn with it yet; CAP8_STAGED and TRUNK3_STAGED are, and pass signoff's drc,
lvs, lef and abutment in ``make test-staged``.

The cap of 8 fingers is met with Metal2 across every diffusion track. The
first stage of ``tests/cases/staged/CAP8_STAGED.spice``, two NAND2s with two
seam crossings and four pins, is found at its bound of 9 slots with its right
side open, as the top level asks it first, in 51.5 M, and again under the
tracks it took (Y2 on track 1, Y1 on track 3) in 13.3 M (the doctest "the cap:
a stage of 8 fingers with its seam terminals open is found at its bound, and
found again under what it took"). The whole cell is found and proved at its
staged bound of 13 sites. Under Y1 on track 5 and Y2 on track 8, the
assignment that the first cap doctest fixed, the same stage is still
exhausted at 9 slots within the stage rlimit of 200 M. That doctest stays in
as a listed miss (pending ``library:case:cap8_fixed_tracks``).

Trunks
------

A net that crosses most seams of a cell in stages multiplies the seam
assignments, because it takes a track at each seam. Such a net may run on a
Metal2 trunk instead, declared in ``cells/sizing.toml`` as ``trunks``, a table
of nets, each with the Metal1 tracks on which its trunk may lie
(``trunks = {CLK = [1, 9, 10], cn = [1, 9, 10]}``). The PCell takes them as
``trunks``, one string each (``"CLK 1 9 10"``), and ``pcell/draw.py`` as
``-rd trunks="CLK 1 9 10;cn 1 9 10"``.

A trunk is a 0.20 µm Metal2 wire on its track from the net's first stage to its
last. In each stage of that span it is a fixed wire of the net across the
stage's window, which reaches the seam line where the trunk goes on and stops
half a Metal2 spacing inside the window where it ends. The pieces of the stages
meet at the seam lines. The stage's router reaches the trunk through a Via1 on
its track, or through the 0.72 µm Metal2 node of a via on the track beside it,
which overlaps the trunk. So a trunk on track 1 is reached from track 2. Its
conflicts come from the rule table: the trunk closes its own track to every
other net's vertical Metal2, and the tracks beside it to every other net's via,
whose node would overlap it. The crossing rules count the tracks it closes
wherever its track is taken, and let its net cross every line of the stage on
it. A trunk net takes no seam track, so the seam assignments carry only the
local nets.

Each trunk's track is a literal of the top level, assumed in every stage check
like a seam track. A refutation names the trunk tracks it needed, and the width
proof covers every choice of them. The check of a window with every part open
leaves the trunks' tracks open too. Two trunks lie at least two tracks apart,
and leave a Metal2 column open from a track of the NMOS band (1 to 3) to one of
the PMOS band (7 to 11): no trunk on the column's tracks or on the track beside
either end, where it would close the via. With this template a trunk lies on
track 1 or on track 9 or above, and two trunks take track 1 and track 9 or 10.
The summary names each trunk's net, track and stages.

The engine refuses a declaration, naming the trunk, where

- its net is VDD or VSS, or a track is 0 or 12 (a trunk on a rail);
- its net crosses fewer than half the cell's seams (two of five for DFFR_X1's
  RESET_B), or the cell has no stages;
- a track is not one of ``metal2_across``, is listed twice, or alone closes
  every column between the bands (2, 3, 7 and 8);
- two trunks have no pair of tracks that lie two apart and leave a column, or
  more than two trunks are declared.

The lower bound of the staged space is the sum of the stages' own lower bounds
and the seams. The summary gives it beside the cell's own bound, each stage's
window, phase, assignment, checks and rlimit, the top level's rlimit at each
width, and the ring contacts.

=============  ======  ======  =========  ==========================================
Test cell      Flat    Staged  Stages     Why the staged cell is wider
=============  ======  ======  =========  ==========================================
BUF_STAGED     6       7       2          the seam slot, and the two inverters no
                                          longer share their supply diffusion
AND2_STAGED    7       9       2          the NAND2 takes 5 slots and the inverter
                                          3, with the seam 9, against 7 flat
CHAIN6_STAGED          19      6          9.12 µm wide, with a ring contact at the
                                          third seam, at 4.46 µm
CAP8_STAGED            13      2          a stage of 8 fingers at its bound of 9
                                          slots, Metal2 across every diffusion track
TRUNK3_STAGED          14      3          S on a trunk on track 1 and n1 on Metal1
                                          past the inverter; 13 sites refuted
=============  ======  ======  =========  ==========================================

These widths, in sites, come from the doctest "the buffer and the AND2 in two
stages are never narrower than flat, and each passes the self-check" and from
``make test-staged``, which draws the five cells of ``tests/cases/staged`` and
passes them through signoff's drc, lvs, lef and abutment checks. The cells of
more than 8 fingers have no flat width. Each staged width but TRUNK3_STAGED's
is found at the staged space's lower bound, and that one is proved one site
above it. The proof covers the staged space only: flat, the smaller cells are
narrower.

DFFR_X1
=======

DFFR_X1 has 24 devices. The clocked devices take CLK itself and cn = !CLK from
one inverter, where the first topology had a second clock inverter and 26
devices. That removes two devices and the inverter that switched on every clock
edge, and the cell's own lower bound falls from 26 to 23 sites (28 slots; the
kit's sg13g2_dfrbp_1 is 29 sites at 3.78 µm). Its transmission gates overlap
for one inverter delay at each edge, as the two-inverter topology's did. The
other 24-device variant, Q taken from the slave's feedback inverter, was not
built: it puts the output load on the storage node, and the glitch bench that
it would need was not written.

``signoff sim`` of ``dffr_function`` on the schematic, with DFFR_X1 listed in a
copy of ``signoff/agmat.toml``, met all five rows at all 20 points (two
corners, 1.2 V to 0.45 V, 25 °C and 125 °C). The least margins were
``hold_high_min`` 0.99864 (slow, 25 °C, 0.6 V) and ``hold_low_max`` 0.0030
(slow, 25 °C, 0.45 V). The same run of the 26-device topology also met all five
rows.

Keepers narrower than the other devices would leave more tracks free over their
diffusions. With the ten keeper devices at 0.5 base units, Q was at VDD in
windows where it must be low at tt, 125 °C, 1.2 V: the off transmission gates'
leakage overcame both keepers. Either keeper alone at 0.5, or all ten at 0.6,
met every row, the latter with ``hold_low_max`` 0.0226 at that point against
0.0030 at full width. The keepers stay at full width.

``cells/sizing.toml`` declares six stages, left to right. The nets that cross
each seam are:

=====  ==========================================  ==========================
Seam   Between                                     Crossing nets
=====  ==========================================  ==========================
1      clock inverter and master gate | master     CLK, cn, mA
       keeper
2      master keeper | master NAND                 CLK, cn, mA, mb
3      master NAND | slave gate and inverter       CLK, cn, mb, RESET_B
4      slave gate and inverter | slave keeper      CLK, cn, RESET_B, sA, sb
5      slave keeper | output inverter              sA
=====  ==========================================  ==========================

CLK and cn reach both latches, so they cross every seam but the last. Over
every order of the eight groups (the clock inverter, the two gates, the two
keepers, the master NAND, the slave inverter and the output) and every way to
join neighbours into stages of at most 6 devices, no split has fewer than 8 seam terminals on its
busiest stage. The staged space's lower bound is 30 sites, against the cell's
own 23.

The stages stay within the cap of 8 fingers while no device folds. At drive 1
the widest devices are the stacked ones, 0.89 µm NMOS in a band of 0.98 µm and
1.555 µm PMOS in one of 1.76 µm, so a stack factor above 1.32 folds the stacked
NMOS, and at stack 1.2 a ratio above 1.98 folds the stacked PMOS. A fold in the
slave keeper, the only stage of 6 devices, takes it past 8 fingers, and a stage
of 4 reaches 8 only when all four of its devices fold. Under the Wp/Wn swap every
NMOS folds, so the swap fault's build names only the cells it tests (design
review S5).

DFFR_X1 is not drawn yet (pending ``library:cell:DFFR_X1``). Measured with a
copy of the engine that prints each stage check, one core, stage rlimit
200 M (design review D1 to D6):

- The master keeper, with every part open, is refuted at 4 and 5 slots (2 to
  25 M at each phase tried) and found at 6 slots in 4 to 12 M, with Metal2
  across on tracks 2 and 9. Without it, in a run before an open side had one
  path, 6 slots ran out of the rlimit.
- Its seam tracks are few. With one track for each net on both sides, five
  plans were each refuted at 6 and 7 slots. Under the tracks its layout at 7
  slots took, the first stage is found at 8 slots and refuted at 7, and the
  master NAND is refuted at 5, 6 and 7 slots.
- With every part open, the slave gate and inverter, the slave keeper and the
  master NAND each ran out of the rlimit at 7, 8 and 6 slots.
- Three top-level runs, one on this split and two on others, each made
  hundreds of stage checks without settling a width, and were stopped.

``cells/sizing.toml`` now gives DFFR_X1 Metal2 across every diffusion track
and CLK and cn on trunks, each on track 1, 9 or 10. Both trunks run from the
first stage to the fifth, so the seams carry only the local nets: mA at the
first, mA and mb at the second, mb and RESET_B at the third, RESET_B, sA and sb
at the fourth and sA at the fifth. The staged lower bound stays 30 sites. The
engine at this commit, on one core with the limits of ``engine/engine.toml``,
gave (the same figures with a copy of the engine that printed each stage
check):

=====  ========================================  ============================
Sites  Outcome                                   Stage checks (rlimit)
=====  ========================================  ============================
30     refuted after 2 assignments: the master   stage 1 at 7 slots found with
       keeper at 4 slots is refuted under every  its right side open (3.8 M);
       assignment                                stage 2 at 4 slots (2.9 M)
31     not settled: the top level used its 400   stage 1: 4 (12.1 M); stage 2,
       stage checks on 371 assignments (0.76 M   the master keeper at 5 slots:
       of its own rlimit), and the build stops   167 (515 M); stage 3, the
                                                 master NAND at 5 slots: 211
                                                 (267 M); stage 4, the slave
                                                 gate and inverter at 7 slots:
                                                 20 (881 M); stages 5 and 6:
                                                 none
=====  ========================================  ============================

``make bench`` took 572 s on one core for it. No check under a whole assignment ran out of its rlimit,
so no assignment was left open. The checks of stage 4 at 7 slots with its
sides open and ring contacts at both seams ran out of 200 M under CLK on
track 1 and cn on 10 and under CLK on 10 and cn on 1, and were refuted in
150 M under CLK on 9 and cn on 1; every exact check of that window was
refuted. Most checks went to the second seam, where the master keeper and
the master NAND, each at 5 slots, were refuted in turn under one pair of
tracks for mA and mb after another, and under each pair of trunk tracks
again: of the 400 checks, 214 took CLK on 1 and cn on 10, 184 CLK on 10 and cn
on 1, and 25 CLK on 9 and cn on 1. A scratch copy that also kept an open side
off the tracks under which its neighbour was refuted together with parts that
held in the assignment at hand made the same stall at 31 sites (348
assignments, 400 checks).

With the limits of the third trial, 4,000 stage checks and a top rlimit of
1 G, in a scratch request, 31 sites were refuted after 2,015 assignments and
2,103 stage checks (the master keeper 1,266 checks and 2.47 G, the master NAND
786 and 0.77 G, the slave gate and inverter 30 and 1.08 G). At 32 sites the
slave gate and inverter, now at 8 slots, was checked under one set of tracks
for RESET_B, sA and sb at its right seam after another, each refuted in 3 to
119 M. That run had not settled 32 sites after 189 checks there and 63
minutes in all on one core. So the trunks take CLK and cn off the seams, and
the search now stalls on the local nets between neighbouring stages, first at
the master's keeper and NAND and then at the slave's gate. DFFR_X1 stays
undrawn (pending ``library:cell:DFFR_X1``).

Pins
====

Pins are on Metal1. Every signal pin holds a drawn Via1 landing, which is the
Metal1 of a Via1_XX (0.29 × 0.21 µm) centred on a Metal2 track and a Metal1
track. The router's via can then land inside the pin. The engine also keeps
all of the cell's own Metal2 clear of the landing's Metal2 pad and of the
shortest Metal2 that meets M2.d there (0.20 × 0.72 µm), whatever its net,
because the LEF writes every Metal2 shape of the cell as an obstruction. The
solver accepts no layout in which a signal pin lacks such a landing. The
drawing is checked again before the LEF is written: a signal pin needs a point
on a Metal2 column and a Metal1 track where its Metal1 covers the via's pad
along the track (0.145 µm each side of the centre) for a wire's width, the pad
keeps M1.b from every other net's Metal1, and the via's Metal2 keeps M2.b from
all of the cell's Metal2 and half of it inside the cell. A pin of a trunk net
therefore lands two tracks or more from every trunk. A Metal1 span of three slots holds such a
point at every slot phase against the Metal2 columns, and a span of two at only
two phases of four. VDD and VSS are the rails.

A pin's LEF direction is the one that the topology gives in ``*.PININFO`` lines
inside its ``.subckt``, as the PDK's CDL writes them (``*.PININFO D:I CLK:I
RESET_B:I Q:O VDD:B VSS:B``). I is written INPUT, O OUTPUT and B INOUT, and
several lines add up. Every library cell declares its ports this way, because
an input can reach diffusions only, as DFFR_X1's D does at the master's
transmission gate. A topology without ``*.PININFO`` gets OUTPUT for a signal
port on a drain or source and INPUT for any other. The engine refuses, naming
the netlist and line, a name that is not a port, a port given twice, a letter
other than I, O or B, a rail that is not B, and a signal port left out where
``*.PININFO`` is given. The sized schematic keeps the line, which SPICE and LVS
read as a comment.

===========  ========================================================
Layer        Content
===========  ========================================================
8/2          pin shapes, every Metal1 shape of the pin's net
8/25         labels, on the landing or at mid-width on the rail
189/4        prBoundary, the cell outline from y = 0 to 5.04
===========  ========================================================

Skew at 1.2 V
=============

Skew is ``|tpLH - tpHL|`` as a percentage of the mean of tpLH and tpHL,
measured from 50 % of the input to 50 % of the output. It is checked on every
arc that has both output edges, with a 10 fF load, a fan-out of 1 and a
fan-out of 4. The input comes from the source through two copies of the cell,
so that the cell under test sees the edge of a copy of itself whatever the
source's edge. The loads are copies of the cell, each taking the output on the
pin and in the side state of the arc under test. The corners and rows below
are the locked sign-off limits.

===============  =======  ======  ===========
Corner           Process  VDD     Temperature
===============  =======  ======  ===========
typ_1p20V_25C    tt       1.2 V   25 °C
slow_1p08V_125C  ss       1.08 V  125 °C
===============  =======  ======  ===========

==================  =============  =====  ================
Row                 Bench          Limit  Kind
==================  =============  =====  ================
skew_fo4_nominal    fan-out of 4   5 %    binding
skew_fo1_nominal    fan-out of 1   5 %    stretch, printed
skew_10ff_nominal   10 fF load     5 %    stretch, printed
==================  =============  =====  ================

Every row applies at both corners. No drawn cell is sized for these rows yet,
and NAND2_X1 and AOI21_X1 fail skew_fo4_nominal at both corners. The reduced
supply, its corners and its skew rows are chosen later by the minimum-energy
sweep and are not in this page yet.

Cells
=====

INV_X1, NAND2_X1, AOI21_X1 and FILL are built now. DFFR_X1 has its schematic
and bench but no layout yet. The other cells follow. Every cell also has VDD
and VSS.

========  ==============================================  ==================  =======
Cell      Function                                        Pins                Status
========  ==============================================  ==================  =======
INV_X1    ``Y = !A``                                      A, Y                built
NAND2_X1  ``Y = !(A & B)``                                A, B, Y             built
AOI21_X1  ``Y = !((A1 & A2) | B1)``                       A1, A2, B1, Y       built
DFFR_X1   Q on CLK rising, cleared while RESET_B is low   D, CLK, RESET_B, Q  schematic
INV_X4    ``Y = !A``                                      A, Y                planned
BUF_X2    ``X = A``                                       A, X                planned
NOR2_X1   ``Y = !(A | B)``                                A, B, Y             planned
OAI21_X1  ``Y = !((A1 | A2) & B1)``                       A1, A2, B1, Y       planned
MUX2_X1   ``X = S ? A1 : A0``                             A0, A1, S, X        planned
TIE       ``HI = 1``, ``LO = 0``                          HI, LO              planned
TAP       well and substrate taps only                    none                planned
FILL      rails, wells, pSD and ring sides                none                built
========  ==============================================  ==================  =======

DFFR_X1 is a master-slave flip-flop of transmission gates with clocked
keepers, 24 transistors in all. One inverter makes ``cn = !CLK``, and the
clocked devices take CLK itself beside cn (section DFFR_X1 gives why). The
master is open while CLK is low and the slave while CLK is
high, and each storage node is written through its transmission gate while the
clocked gate that keeps it is off, so no write is ratioed and no keeper is
overpowered. RESET_B low holds the master's NAND and the slave's clocked NAND
at 1, so Q is low whatever CLK does. An inverter drives Q from the slave's
storage node.

=======  ===============================================================
Part     Devices
=======  ===============================================================
clock    MNC1 MPC1 (CLK to cn)
master   MNM1 MPM1 (D to mA), MNM2 MNM3 MPM2 MPM3 (NAND of mA and
         RESET_B to mb), MNM4 MNM5 MPM4 MPM5 (mb keeps mA while CLK is
         high)
slave    MNS1 MPS1 (mb to sA), MNS2 MPS2 (sA to sb), MNS3 to MNS5 and
         MPS3 to MPS5 (NAND of sb and RESET_B keeps sA while CLK is low)
output   MNO1 MPO1 (sA to Q)
=======  ===============================================================

D reaches only the master's transmission gate, so its pin is a diffusion, and
its direction comes from the ``*.PININFO`` line. Every device is one base unit
wide, and the stack factor widens the series devices of the NAND and the
keepers. ``cells/sizing.toml`` declares six stages (section DFFR_X1).

The bench ``benches/dffr_function.sp`` checks the function at both corners at
1.2, 1.08, 0.9, 0.6 and 0.45 V, each at 25 °C and 125 °C, with 20 ns edges. It
captures 1 0 1 1 0 0 on rising CLK edges, holds each level for 10 µs with CLK
idle high and 10 µs idle low while D toggles, and clears Q with RESET_B low
while CLK is held low, held high and toggling. Its rows are Q over VDD: at
least 0.9 where Q must be high and at most 0.1 where it must be low, at the
end of each window, over the hold windows and after RESET_B falls. The rows
stand in the sign-off configuration and stay pending until the cell has a
layout and is listed. Until then ``signoff sim`` runs the bench on the
schematic, with the cell listed in a copy of the configuration.

FILL is one site wide and contains no transistor. It carries the rails, the
wells, the pSD and the ring sides, and it fills the gaps between cells in a
row, because two cells one or two sites apart would otherwise break NW.b and
pSD.b. One site is too narrow for an ntap strip that keeps NW.e, so FILL has
none, and its whole NMOS band is pSD.

Rules for parts not built yet
=============================

These rules bind the characteriser, the skew benches and the supply sweep
when they are built. Each comes from a case of the design review.

* Skew rows and the characteriser measure every arc in every side state that
  sensitises it, unate arcs too, and keep the worst. AOI21_X1's B1 to Y, for
  example, is measured with A1 A2 at 00, 01 and 10. The sizing may size a
  parallel pair apart from the device in series with it.
* A setup or hold point fails where CLK to Q is more than 10 % above its
  settled value. The search runs at the four extreme pairs of D and CLK
  transition and keeps the largest result as the scalar.
* The reduced supply's slow corners are ss at 0.9 times the supply at 125 °C
  and at 25 °C or below. The supply choice, the logic check, the Liberty files
  and the skew rows all take both.
* The supply sweep sizes the schematic of every logic cell of the library,
  drawn or not, and the supply is locked only when all of them meet both FO4
  rows and pass the logic check.
