#pragma once

#include <string>
#include <vector>

#include "netlist.hpp"

namespace agmat {

struct RowBound {
    int transistors = 0;
    int trails = 0;           // fewest diffusion islands
    int shared_junctions = 0; // junctions that may go without a contact slot
    int slots = 0;
};

struct Bound {
    RowBound rows[2];
    int slots = 0;
    int sites = 0;
    int break_slots = 0;  // empty slots between two islands
};

// Nets that may sit uncontacted between two gates of a row: exactly two diffusion terminals in
// that row, of equal width, and nothing else on the net.
std::vector<std::string> shareable_nets(const SizedCell& cell, Row row);

// Lower bound on slots from the diffusion multigraphs (nets as nodes, transistors as edges).
Bound lower_bound(const SizedCell& cell, const Template& tmpl);

}  // namespace agmat
