#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "netlist.hpp"
#include "rules.hpp"
#include "template.hpp"

namespace agmat {

struct Shape {
    Layer layer = Layer::Metal1;
    Rect rect;
    bool drawn = true;  // false: kept clear for the router's via, never drawn
};

enum class Kind {
    Rail,         // a supply rail, fixed to its net
    GateStub,     // the poly of a gate from its band to its contact row
    GateContact,  // poly pad, Cont and Metal1 on a gate, at one of three offsets
    PolyBridge,   // poly joining two gates in neighbouring slots on the contact row
    DiffContact,  // the contacts of a diffusion slot and the Metal1 over them
    M1Node,
    M1Across,     // Metal1 between two slots on a track
    M1Along,      // Metal1 between two tracks on a slot
    Access,       // a Via1 landing for the router, on a Metal2 column and a Metal1 track
    Via,          // Via1 with its Metal1 and Metal2 pads
    M2Node,
    M2Along,
    M2Across,     // Metal2 between two columns on a track of metal2_across
    Seam,         // a stage's Metal1 track at a seam slot: the terminal of the net that crosses there
    RingContact,  // a contact on the ring's top strip at a seam slot, with its Metal1, tied to VSS
    Trunk,        // Metal2 across a stage's window on one track, carrying its net where the trunk takes that track
};

struct Element {
    Kind kind = Kind::M1Node;
    Row row = Row::N;
    int slot = -1, slot2 = -1, track = -1, track2 = -1, column = -1;
    Coord offset = 0;  // gate contact pad offset, or the diffusion contact's width class
    std::vector<Shape> shapes;
    std::string fixed_net;  // rails and trunks
    int cost = 0;           // wire length in units of 10 nm
    int column2 = -1;       // the second column of a Metal2 wire across columns
};

// Two elements that may not both be drawn as they would be.
struct Conflict {
    int a = 0, b = 0;
    std::string rule;         // the rule family that forbids it
    bool same_net_ok = false; // same net allowed, where `fillers` join them
    std::vector<int> fillers; // same-net elements that close the gap between them
};

// A connection between two vertices of the routing graph: a wire element, or (element -1) two
// shapes that overlap, which join whenever both carry the net.
struct Link {
    int a = 0, b = 0;
    int element = -1;
};

// Vertices: nodes, terminals, pin landings and vias. Wires are links.
bool is_vertex(Kind kind);
// Terminals are set by placement or are the rails; they need no second link.
bool is_terminal(Kind kind);

struct RoutingGraph {
    int sites = 0, slots = 0;  // slots usable under the margins
    Coord width = 0;
    // A stage's window of a larger cell: local slot 0 is the cell's slot `origin`, and a side that is
    // a seam has its slot empty, with Seam and RingContact elements there in place of Metal1 nodes.
    int origin = 0;
    bool seam[2] = {false, false};
    Coord left = 0, right = 0;  // the edges that shapes keep inside: the cell's sides or the seam lines
    std::vector<Element> elements;
    std::vector<Conflict> conflicts;
    std::vector<Link> links;
    std::vector<std::vector<int>> incident;  // link indices at each vertex
    std::vector<Coord> diff_widths[2];       // width classes of diffusion contacts in each row
};

// Every element of a cell `sites` wide, with conflicts and connections derived from the rule table.
RoutingGraph build_routing_graph(const SizedCell& cell, const Template& tmpl, const RuleTable& rules, int sites);

// A trunk as one stage holds it: its net, the tracks it may take, and the sides at which it runs on
// into the next stage.
struct StageTrunk {
    std::string net;
    std::vector<int> tracks;
    bool onward[2] = {false, false};
};

// The slots of one stage of a larger cell. A side with a seam ends at the middle of its empty seam
// slot; the cell's left side lies at x = 0 and its right side at `right`. Each trunk that passes the
// stage is a Metal2 wire across the window on each track it may take, which reaches the seam line
// where the trunk runs on and keeps half a spacing inside the window where it ends.
struct Window {
    int origin = 0, slots = 0;
    bool seam[2] = {false, false};
    Coord right = 0;  // the cell's right side, where seam[1] is false
    std::vector<StageTrunk> trunks;
};
RoutingGraph build_stage_graph(const SizedCell& cell, const Template& tmpl, const RuleTable& rules, const Window& window);

// Half the side of the square Metal1 over a ring contact, which alone meets M1.d.
Coord ring_pad_half(const Template& tmpl, const RuleTable& rules);

// How two elements meet on their shared layers: shapes that overlap may not carry different nets, and
// shapes closer than the layer's spacing may carry neither different nets nor one net unless a third
// shape of it fills each gap listed in `gaps` (layer, bridge).
struct Gap {
    Layer layer;
    Rect bridge, a, b;
};
struct Clash {
    bool any = false, overlap = false;
    bool cut = false;  // two Cont or Via1 shapes meet or lie under their spacing, whatever their nets
    bool metal2 = false;  // among them two Metal2 shapes
    std::string rule;  // "short" where shapes overlap, else the spacing rule
    std::vector<Gap> gaps;
};
Clash clash_between(const Element& a, const Element& b, const RuleTable& rules);

// The x of an element's middle
Coord centre_x(const Element& e);

// For each element, the elements it may not be drawn beside on another net: its conflicts.
std::vector<std::set<int>> collisions(const RoutingGraph& graph);

// The links across the line between slots s and s + 1, rails aside, by track. Every link has its
// two ends and its wire, if any, in `links`. A link whose ends lie on two tracks stands alone (track
// -1). The poly bridges of a gate row lie on the Metal1 track of its gate contacts, and are kept as a
// track of their own. A track is exclusive where every two of its links share an element or collide,
// so that it carries one net at most; a link alone always is.
struct TrackCrossing {
    int line = 0, track = -1;
    bool poly = false;
    std::vector<std::vector<int>> links;
    bool exclusive = false;
    bool metal2 = false;  // Metal2 across the columns, a track of its own beside the Metal1 on that track
};
std::vector<TrackCrossing> line_crossings(const RoutingGraph& graph, const Template& tmpl, int s, const std::vector<std::set<int>>& collide);
// Every element of `a` against every element of `b`: some pair is one element or collides.
bool links_collide(const std::vector<int>& a, const std::vector<int>& b, const std::vector<std::set<int>>& collide);

// Shapes of a diffusion contact column over an Activ of width w in a row.
std::vector<Shape> diffusion_contact_shapes(const Template& tmpl, Row row, Coord x, Coord w);

// Space rule name and value for a layer; empty where no same-layer spacing is derived.
std::string space_rule(Layer layer);

}  // namespace agmat
