#pragma once

#include <string>
#include <vector>

#include "routing_graph.hpp"

namespace agmat {

struct SlotContent {
    enum Type { Empty, Gate, Contacted, Uncontacted } type = Empty;
    int transistor = -1;  // index into the cell's transistors
    bool flipped = false; // drain on the left
    std::string net;      // a diffusion's net
    Coord width = 0;      // a contacted diffusion's width class
};

// A placed and routed cell: what each slot of each row holds and the net of every element used.
struct Layout {
    int sites = 0, slots = 0;
    RoutingGraph graph;
    std::vector<SlotContent> rows[2];
    std::vector<int> element_net;  // index into nets, or -1 where unused
    std::vector<std::string> nets;
};

}  // namespace agmat
