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
    int nogoods = 0, paths = 0, cuts = 0, shrink_checks = 0, prunings = 0;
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

// Routes one held placement at a time in a solver that keeps what it learns across placements. Each
// check closes every net that can't reach an element under the placement held, by a literal of its
// own, so flow paths, cuts and nogoods still hold for every placement.
class Router {
public:
    enum class Outcome { Routed, Unroutable, Exhausted };

    Router(z3::context& ctx, Families& families, const SizedCell& cell, const RuleTable& rules, RoutingGraph graph,
           const Placement& placement, unsigned seed, std::uint64_t shrink_rlimit);

    // An unroutable placement leaves a nogood over its gate slots and flips, added here and returned
    // in `nogood` for the master. It is the unsat core's where the core needed no pruning or its own
    // literals prune alike, else the core of a second check of those literals with every net open,
    // else the whole placement's. A deletion pass shrinks it where the shrink rlimit is not 0.
    Outcome route(const Held& held, Budget& budget, std::optional<z3::expr>& nogood);
    // Metal2, then vias, then wire length, each made least in turn with the placement held.
    Optimised optimise(const Held& held, Budget& budget);
    Layout layout() const;
    // Whether an expression holds in the last routed answer
    bool holds(const z3::expr& e) const;
    // A rule over the placement's literals, kept in every model the router builds
    void add_rule(const z3::expr& e) {
        extra_.push_back(e);
        if (solver_) solver_->add(e);
    }
    const RouteStats& stats() const { return stats_; }
    const RoutingGraph& graph() const { return graph_; }

    // The z3 core of the route and optimise steps, set before the first route
    void set_backends(Backend route, Backend optimise) {
        route_backend_ = route;
        optimise_backend_ = optimise;
    }
    // For tests only: every element keeps each net that its kind allows, whatever the placement.
    void set_pruning(bool on) { pruning_ = on; }

private:
    // A placement held in whole or in part: each device's gate slot and flip, -1 where left open
    struct Partial {
        std::vector<int> slot[2], flip[2];
    };
    using Nets = std::vector<std::vector<int>>;  // [element] -> nets, ascending

    z3::context& ctx_;
    Families& families_;
    const SizedCell& cell_;
    RoutingGraph graph_;
    const Placement& placement_;
    unsigned seed_ = 0;
    std::uint64_t shrink_rlimit_ = 0;
    Backend route_backend_ = Backend::Smt, optimise_backend_ = Backend::Smt;
    bool pruning_ = true;
    std::int64_t m1_area_ = 0;

    std::map<std::pair<int, int>, int> stub_;               // (row, slot)
    std::map<std::tuple<int, int, Coord>, int> contact_;   // (row, slot, width class)
    int rails_[2] = {-1, -1};
    std::map<std::pair<int, int>, int> seam_;  // (side, track)
    std::map<TrunkTrack, int> trunk_;
    Nets allowed_;

    std::unique_ptr<z3::solver> solver_;
    Backend backend_ = Backend::Smt;
    std::vector<std::map<int, z3::expr>> uses_;  // [element][net]
    std::vector<z3::expr> used_;
    std::map<Nets, z3::expr> prunings_;
    std::set<std::tuple<int, int, int>> paths_;  // (net, from, to); to is -1 for any landing
    std::unique_ptr<z3::model> model_;
    std::vector<z3::expr> extra_;
    RouteStats stats_;

    void require(const std::string& family, const z3::expr& e) { solver_->add(families_.guard(family, e)); }

    Partial partial(const Held& held, const std::vector<z3::expr>& literals) const;
    // The nets that each element may carry under a placement, by its kind and what the placement fixes
    std::vector<std::vector<bool>> open_nets(const Partial& part) const;
    // The terminals of each net under a placement: rails, gates, diffusion contacts and, for a
    // signal port, every landing.
    std::map<int, std::vector<int>> terminals(const Partial& part) const;
    // The nets that can reach each element from one of their terminals, through elements open to
    // them. More terminals only widen it.
    Nets reach(const Partial& part, const std::map<int, std::vector<int>>& terminals) const;
    Nets pruned(const Partial& part) const;

    void build(Backend backend);
    // A literal that closes every net outside `nets`, one per pruning
    z3::expr pruning(const Nets& nets);
    std::optional<z3::expr> link_on(int link, int n, int from) const;
    std::vector<int> answer_nets(const z3::model& m) const;

    void add_paths(const Held& held);
    // `when` guards the path further: a pin that lands in this stage only under a seam assignment.
    // `ends_at`, with `to` below -1, ends the path at any one of those elements instead of a landing.
    void add_path(int n, int from, int to, std::optional<z3::expr> when = std::nullopt, const std::vector<int>* ends_at = nullptr);
    // Both take the net of every element in an answer.
    bool join_pieces(const std::vector<int>& net);
    std::vector<z3::expr> area_cuts(const std::vector<int>& net);
    z3::check_result solve(const std::vector<z3::expr>& held, Budget& budget);
};

}  // namespace agmat
