#include "bound.hpp"

#include <algorithm>
#include <lemon/connectivity.h>
#include <lemon/list_graph.h>
#include <map>

namespace agmat {

std::vector<std::string> shareable_nets(const SizedCell& cell, Row row) {
    std::map<std::string, std::vector<Coord>> widths;
    std::map<std::string, bool> elsewhere;
    for (const auto& t : cell.transistors) {
        elsewhere[t.gate] = true;
        for (const auto& n : {t.drain, t.source}) {
            if (t.type == row) widths[n].push_back(t.w);
            else elsewhere[n] = true;
        }
    }
    std::vector<std::string> out;
    for (const auto& [net, w] : widths) {
        if (cell.leaves(net) || elsewhere[net]) continue;
        if (w.size() == 2 && w[0] == w[1]) out.push_back(net);
    }
    return out;
}

Bound lower_bound(const SizedCell& cell, const Template& tmpl) {
    Bound bound;
    bound.break_slots = tmpl.break_slots;
    for (Row row : {Row::N, Row::P}) {
        lemon::ListGraph graph;
        std::map<std::string, lemon::ListGraph::Node> nodes;
        auto node = [&](const std::string& net) {
            auto it = nodes.find(net);
            if (it != nodes.end()) return it->second;
            auto n = graph.addNode();
            nodes.emplace(net, n);
            return n;
        };
        RowBound& rb = bound.rows[static_cast<int>(row)];
        for (const auto& t : cell.transistors) {
            if (t.type != row) continue;
            graph.addEdge(node(t.drain), node(t.source));
            ++rb.transistors;
        }
        if (rb.transistors == 0) continue;

        // Each connected component needs max(1, odd nodes / 2) trails to cover its edges.
        lemon::ListGraph::NodeMap<int> component(graph);
        int components = lemon::connectedComponents(graph, component);
        std::vector<int> odd(components, 0), edges(components, 0);
        for (lemon::ListGraph::NodeIt n(graph); n != lemon::INVALID; ++n) {
            int degree = 0;
            for (lemon::ListGraph::IncEdgeIt e(graph, n); e != lemon::INVALID; ++e) degree += graph.u(e) == graph.v(e) ? 2 : 1;
            if (degree % 2) ++odd[component[n]];
        }
        for (lemon::ListGraph::EdgeIt e(graph); e != lemon::INVALID; ++e) ++edges[component[graph.u(e)]];
        for (int c = 0; c < components; ++c)
            if (edges[c] > 0) rb.trails += std::max(1, odd[c] / 2);

        // Junctions without a slot pair two gates, and a third gate in a run needs a spacer (design review 8),
        // so pairs never chain: at most half the gates gain one.
        int shareable = static_cast<int>(shareable_nets(cell, row).size());
        rb.shared_junctions = std::min(shareable, rb.transistors / 2);
        int diffusions = rb.transistors + rb.trails - rb.shared_junctions;
        rb.slots = rb.transistors + diffusions + (rb.trails - 1) * tmpl.break_slots;
        bound.slots = std::max(bound.slots, rb.slots);
    }
    bound.sites = tmpl.sites_for(bound.slots);
    return bound;
}

}  // namespace agmat
