#include <doctest/doctest.h>

#include "crossing.hpp"
#include "support.hpp"

using namespace agmat;

namespace {

struct Excluded {
    size_t placements = 0, excluded = 0, refuted = 0;
    std::uint64_t rlimit = 0;
};

enum class Rules { Crossing, Counting, Pads };

// Every placement of the cell at this width, those that the rules exclude, and how many of those a
// router without the rules refutes. The crossing rules are checked on the master's placements, and
// the counting constraints and the pad rules on those of the master without counting.
Excluded check_excluded(const Request& request, int sites, Rules which) {
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    auto all = placements(in, bound, sites, 100000, which == Rules::Crossing);

    z3::context ctx;
    Families families(ctx);
    int slots = in.tmpl.slots_for(sites);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    RoutingGraph graph = build_routing_graph(in.cell, in.tmpl, in.rules, sites);
    z3::solver rules(ctx);
    rules.set(solver_params(ctx, 0));
    for (const auto& r : placement.rules()) rules.add(r);
    if (which == Rules::Crossing)
        for (const auto& r : crossing_rules(ctx, families, placement, in.cell, graph, in.tmpl)) rules.add(r);
    else if (which == Rules::Pads)
        for (const auto& r : pad_rules(ctx, families, placement, in.cell, graph)) rules.add(r);
    else
        for (const auto& r : placement.counting(bound)) rules.add(r);
    Router router(ctx, families, in.cell, in.rules, std::move(graph), placement, 0, 0);

    Excluded out;
    out.placements = all.size();
    Budget budget{request.rlimit, 0};
    for (const auto& c : all) {
        Held held = placement.hold(c.slot, c.flipped);
        z3::expr_vector assumptions = families.all();
        for (const auto& l : held.literals) assumptions.push_back(l);
        Budget once{request.rlimit, 0};
        z3::check_result r = check(rules, assumptions, once);
        REQUIRE(r != z3::unknown);
        if (r == z3::sat) continue;
        ++out.excluded;
        std::optional<z3::expr> nogood;
        Router::Outcome o = router.route(held, budget, nogood);
        REQUIRE(o != Router::Outcome::Exhausted);
        if (o == Router::Outcome::Unroutable) ++out.refuted;
    }
    out.rlimit = budget.spent;
    return out;
}

struct Case {
    Request request;
    int sites;
    bool excludes;  // the rules must exclude some placement here
};

void check_cases(Rules which, const std::vector<Case>& cases) {
    for (const auto& c : cases) {
        Excluded e = check_excluded(c.request, c.sites, which);
        MESSAGE(c.request.cell << " at " << c.sites << " sites: " << e.placements << " placements, " << e.excluded << " excluded, "
                               << e.refuted << " of them refuted by the router in rlimit " << e.rlimit);
        CHECK(e.refuted == e.excluded);
        if (c.excludes) CHECK(e.excluded > 0);
    }
}

}  // namespace

// The router holds no crossing rules, so each refutation below rests on routing alone. The rules
// exclude some placements of the AOI21 whose B1 PMOS sits at Y, and none of NAND2_X1's. NOR2_LONG
// has pairs of gates of one net side by side, joined by poly, so either pad of a pair may be left out
// and neither is an obstacle to the other nets. At 8 sites two of its placements route with each
// pair's pad on its outer gate, and rules that took every pad as fixed would exclude them.
// NOR2_PAR's PMOS row holds the two gates of B, and at 7 sites a diffusion always lies between
// them. The rules exclude four of its placements there, because the poly bridges of track 6 are a
// track of their own and each is open only between two gates of one net. Rules that counted that
// poly and the Metal1 of track 6 as one track, and opened a bridge beside a diffusion, excluded none.
TEST_CASE("the crossing rules exclude only placements that the router refutes") {
    check_cases(Rules::Crossing, {{cell_request("AOI21_TEXTBOOK", "tests/cases/engine/aoi21_textbook.spice"), 7, true},
                                  {cell_request("AOI21_X1"), 7, false},
                                  {cell_request("NAND2_X1"), 6, false},
                                  {cell_request("NOR2_LONG", "tests/cases/engine/nor2_long.spice"), 8, false},
                                  {cell_request("NOR2_PAR", "tests/cases/engine/nor2_par.spice"), 7, true}});
}

// The counting constraints rest on the lower bound. At the stack of three's bound they exclude the
// placements with its three gates in neighbouring slots, whose pads can't all be drawn.
TEST_CASE("the counting constraints exclude only placements that the router refutes") {
    check_cases(Rules::Counting, {{cell_request("STACK3", "tests/cases/engine/stack3.spice"), 7, true},
                                  {inverter_request(), 4, false},
                                  {cell_request("NAND2_X1"), 6, false},
                                  {cell_request("AOI21_X1"), 7, false}});
}

// A gate with no gate of its net beside it needs a pad of its own. At the stack of three's bound the
// pad rules exclude its three gates in neighbouring slots, and nothing of the cells with pairs.
TEST_CASE("the pad rules exclude only placements that the router refutes") {
    check_cases(Rules::Pads, {{cell_request("STACK3", "tests/cases/engine/stack3.spice"), 7, true},
                              {inverter_request(), 4, false},
                              {cell_request("NAND2_X1"), 6, false}});
}
