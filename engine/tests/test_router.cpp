#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

namespace {

// The candidates that one router, kept across them in this order, finds routable.
std::set<size_t> routable(const Inputs& in, const Request& request, int sites, const std::vector<Candidate>& candidates,
                          const std::vector<size_t>& order, std::uint64_t& spent) {
    z3::context ctx;
    Families families(ctx);
    int slots = in.tmpl.slots_for(sites);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    Router router(ctx, families, in.cell, in.rules, build_routing_graph(in.cell, in.tmpl, in.rules, sites), placement, 0, request.shrink_rlimit);
    std::set<size_t> out;
    Budget budget{request.rlimit, 0};
    for (size_t i : order) {
        std::optional<z3::expr> nogood;
        Router::Outcome o = router.route(placement.hold(candidates[i].slot, candidates[i].flipped), budget, nogood);
        REQUIRE(o != Router::Outcome::Exhausted);
        if (o == Router::Outcome::Routed) out.insert(i);
    }
    spent = budget.spent;
    return out;
}

}  // namespace

// NAND2_X1 has 80 placements at its width, too many to route twice here, so the test takes the
// master's first six.
TEST_CASE("a nogood learned under one held placement refutes no placement that another order routes") {
    Request request = cell_request("NAND2_X1");
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    auto candidates = placements(in, bound, bound.sites, 6);
    MESSAGE(candidates.size() << " placements");
    std::vector<size_t> forward(candidates.size());
    for (size_t i = 0; i < forward.size(); ++i) forward[i] = i;
    std::vector<size_t> backward(forward.rbegin(), forward.rend());
    std::uint64_t spent_forward = 0, spent_backward = 0;
    auto a = routable(in, request, bound.sites, candidates, forward, spent_forward);
    auto b = routable(in, request, bound.sites, candidates, backward, spent_backward);
    MESSAGE(a.size() << " routable, rlimit " << spent_forward << " and " << spent_backward);
    CHECK(a == b);
    CHECK_FALSE(a.empty());
    CHECK(a.size() < candidates.size());
}

// A pruned check rests on the flips as well as the gate slots, so a core that leaves out a flip may
// cover placements that route. Each placement that a nogood excludes here must be refuted by a
// router that keeps every net of each element's kind. Of NAND2_X1's first eleven placements at 6
// sites, seven are refuted, one placement routes with the gate slots of a refuted one and other
// flips, and the nogoods cover three more placements.
TEST_CASE("a nogood from a check pruned for its placement excludes only placements that the unpruned router refutes") {
    Request request = cell_request("NAND2_X1");
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    auto all = placements(in, bound, bound.sites, 100000);
    int slots = in.tmpl.slots_for(bound.sites);
    RoutingGraph graph = build_routing_graph(in.cell, in.tmpl, in.rules, bound.sites);

    z3::context ctx;
    Families families(ctx);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    Router router(ctx, families, in.cell, in.rules, graph, placement, 0, request.shrink_rlimit);
    auto unpruned = [&](const Held& held, Budget& budget) {
        Router full(ctx, families, in.cell, in.rules, graph, placement, 0, 0);
        full.set_pruning(false);
        std::optional<z3::expr> nogood;
        Router::Outcome o = full.route(held, budget, nogood);
        REQUIRE(o != Router::Outcome::Exhausted);
        return o;
    };

    Budget budget{request.rlimit, 0}, again{request.rlimit, 0};
    int refuted = 0, excluded = 0, flips_routed = 0;
    for (size_t i = 0; i < 11 && i < all.size(); ++i) {
        std::optional<z3::expr> nogood;
        Router::Outcome o = router.route(placement.hold(all[i].slot, all[i].flipped), budget, nogood);
        REQUIRE(o != Router::Outcome::Exhausted);
        if (o != Router::Outcome::Unroutable) continue;
        ++refuted;
        z3::solver excludes(ctx);
        excludes.add(*nogood);
        for (const auto& c : all) {
            Held held = placement.hold(c.slot, c.flipped);
            z3::expr_vector assumptions = families.all();
            for (const auto& l : held.literals) assumptions.push_back(l);
            if (excludes.check(assumptions) == z3::unsat) {
                ++excluded;
                CHECK(unpruned(held, again) == Router::Outcome::Unroutable);
            } else if (c.slot[0] == all[i].slot[0] && c.slot[1] == all[i].slot[1]) {
                flips_routed += unpruned(held, again) == Router::Outcome::Routed;
            }
        }
    }
    MESSAGE(all.size() << " placements, " << refuted << " of the first eleven refuted in rlimit " << budget.spent << ", their nogoods exclude "
                       << excluded << ", " << flips_routed << " placements route with their slots; rlimit " << again.spent << " unpruned");
    CHECK(refuted > 0);
    CHECK(excluded > refuted);
    CHECK(flips_routed > 0);
}
