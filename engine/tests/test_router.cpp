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
