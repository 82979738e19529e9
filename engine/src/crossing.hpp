#pragma once

#include <vector>
#include <z3++.h>

#include "families.hpp"
#include "placement.hpp"
#include "routing_graph.hpp"
#include "template.hpp"

namespace agmat {

// What routing needs of a placement, put to the master before the router sees it (family
// "crossing"). A net with terminals on both sides of the line between two neighbouring slots crosses
// that line on a link of the routing graph, and every such link lies on one track, because Metal2
// runs only along its columns. The poly bridges of a gate-contact row are a track of their own, open
// to a net only where the placement puts a gate of it on both slots. Two nets never share a track
// of a line where every pair of links on it collides, and a link is closed to a net where a diffusion contact, a gate or a gate's only pad,
// fixed by the placement on another net, collides with it. Everything is read from the routing
// graph's elements, links and conflicts, so the rules hold for every routed answer.
std::vector<z3::expr> crossing_rules(z3::context& ctx, Families& families, const Placement& placement, const SizedCell& cell,
                                     const RoutingGraph& graph, const Template& tmpl);

// A gate reaches its net only through a pad or a poly bridge to the gate beside it, so a gate with
// no gate of its net beside it needs a pad of its own (family "pads"). Where the routing graph has
// no pads for two or three such gates side by side that keep apart, the master may not place them so.
std::vector<z3::expr> pad_rules(z3::context& ctx, Families& families, const Placement& placement, const SizedCell& cell, const RoutingGraph& graph);

}  // namespace agmat
