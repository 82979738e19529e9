#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <vector>
#include <z3++.h>

#include "layout.hpp"
#include "placement.hpp"
#include "routing_graph.hpp"

namespace agmat {

struct RouteStats {
    int nogoods = 0, paths = 0, cuts = 0, shrink_checks = 0;
};

struct Objective {
    std::string name;
    long value = 0;
    bool least = false;  // proved least for the placement kept, within the optimise rlimit
};

struct Optimised {
    std::vector<Objective> objectives;
    std::vector<std::string> core;  // families that the proofs of least values needed
};

// The nets that an element of the routing graph may carry in this cell, as indices of the placement's nets.
std::vector<int> allowed_nets(const Element& e, const SizedCell& cell, const Placement& placement);

// Routes one held placement at a time in a solver that keeps what it learns across placements:
// flow paths, cuts and nogoods all hold for every placement.
class Router {
public:
    enum class Outcome { Routed, Unroutable, Exhausted };

    Router(z3::context& ctx, Families& families, const SizedCell& cell, const RuleTable& rules, RoutingGraph graph,
           const Placement& placement, unsigned seed, std::uint64_t shrink_rlimit);

    // An unroutable placement leaves a nogood over its gate slots and flips, added here and returned
    // in `nogood` for the master. It is the unsat core's, shrunk by a deletion pass where the shrink
    // rlimit is not 0.
    Outcome route(const Held& held, Budget& budget, std::optional<z3::expr>& nogood);
    // Metal2, then vias, then wire length, each made least in turn with the placement held.
    Optimised optimise(const Held& held, Budget& budget);
    Layout layout() const;
    const RouteStats& stats() const { return stats_; }
    const RoutingGraph& graph() const { return graph_; }

private:
    z3::context& ctx_;
    Families& families_;
    const SizedCell& cell_;
    RoutingGraph graph_;
    const Placement& placement_;
    std::uint64_t shrink_rlimit_ = 0;
    z3::solver solver_;
    std::int64_t m1_area_ = 0;

    std::vector<std::map<int, z3::expr>> uses_;  // [element][net]
    std::vector<z3::expr> used_;
    std::map<std::pair<int, int>, int> stub_;               // (row, slot)
    std::map<std::tuple<int, int, Coord>, int> contact_;   // (row, slot, width class)
    int rails_[2] = {-1, -1};
    std::map<std::pair<int, int>, int> seam_;              // (side, track)
    std::set<std::tuple<int, int, int>> paths_;            // (net, from, to); to is -1 for any landing
    std::unique_ptr<z3::model> model_;
    RouteStats stats_;

    void require(const std::string& family, const z3::expr& e) { solver_.add(families_.guard(family, e)); }
    void build();
    std::optional<z3::expr> link_on(int link, int n, int from) const;
    std::vector<int> answer_nets(const z3::model& m) const;

    void add_paths(const Held& held);
    // `when` guards the path further: a pin that lands in this stage only under a seam assignment.
    void add_path(int n, int from, int to, std::optional<z3::expr> when = std::nullopt);
    // Both take the net of every element in an answer.
    bool join_pieces(const std::vector<int>& net);
    std::vector<z3::expr> area_cuts(const std::vector<int>& net);
    z3::check_result solve(const std::vector<z3::expr>& held, Budget& budget);
};

}  // namespace agmat
