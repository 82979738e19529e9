#pragma once

#include <string>
#include <vector>

#include "bound.hpp"
#include "netlist.hpp"

namespace agmat {

// Both rows left to right in one common order of gate nets, each transistor with its flip: runs of
// transistors that share a diffusion are Euler paths of the row's diffusion graph.
struct GuideOrder {
    std::vector<int> order[2];  // indices into cell.transistors
    std::vector<bool> flipped[2];
    int breaks[2] = {0, 0};     // neighbours that share no diffusion net
    int slots = 0;              // the wider row's slots: its bound, and two for each island over the bound's
    int span = 0;               // half-columns between each net's outermost terminals, summed over the signal nets
};

// Guide orders for a cell whose transistors are split into groups by function, each group's rows in
// one common gate order and the groups side by side in every order. Sorted by slots, breaks and span;
// at most `limit`. A group lists devices by their topology name, and every device lies in exactly one.
std::vector<GuideOrder> euler_orders(const SizedCell& cell, const Bound& bound, const std::vector<std::vector<std::string>>& groups,
                                     size_t limit);

}  // namespace agmat
