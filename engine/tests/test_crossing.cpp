#include <doctest/doctest.h>

#include <set>
#include <sstream>

#include "crossing.hpp"
#include "support.hpp"

using namespace agmat;

namespace {

// The crossing rules name each net's choice of a track as "cross LINE NET GROUP".
using Choices = std::map<std::pair<int, std::string>, std::vector<z3::expr>>;

void collect_choices(const z3::expr& e, std::set<unsigned>& seen, Choices& out) {
    if (!e.is_app() || !seen.insert(e.id()).second) return;
    if (e.is_const()) {
        std::istringstream name(e.decl().name().str());
        std::string word, net;
        int line = 0, group = 0;
        if (name >> word >> line >> net >> group && word == "cross") out[{line, net}].push_back(e);
        return;
    }
    for (unsigned i = 0; i < e.num_args(); ++i) collect_choices(e.arg(i), seen, out);
}

}  // namespace

// Line L lies between slots L and L + 1. A net whose terminals, in either row, reach from slot a to
// slot b must take a track on the lines a to b - 1, and on no line at b or left of a. Each line is
// asked by forbidding every track of that net there.
TEST_CASE("a net whose terminals span slots a to b must cross exactly the lines a to b - 1") {
    Request request = cell_request("NAND2_X1");
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    auto some = placements(in, bound, bound.sites, 4);
    REQUIRE(some.size() == 4);

    z3::context ctx;
    Families families(ctx);
    int slots = in.tmpl.slots_for(bound.sites);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    RoutingGraph graph = build_routing_graph(in.cell, in.tmpl, in.rules, bound.sites);
    z3::solver solver(ctx);
    solver.set(solver_params(ctx, 0));
    for (const auto& r : placement.rules()) solver.add(r);
    Choices choices;
    std::set<unsigned> seen;
    for (const auto& r : crossing_rules(ctx, families, placement, in.cell, graph, in.tmpl)) {
        solver.add(r);
        collect_choices(r, seen, choices);
    }

    int spans = 0;
    for (const auto& c : some) {
        Held held = placement.hold(c.slot, c.flipped);
        z3::expr_vector assumptions = families.all();
        for (const auto& l : held.literals) assumptions.push_back(l);
        Budget budget{request.rlimit, 0};
        REQUIRE(check(solver, assumptions, budget) == z3::sat);

        // Hold the diffusion too, so that each net's terminals are those of this model.
        z3::model model = solver.get_model();
        std::map<std::string, std::pair<int, int>> reach;  // net -> first and last slot
        auto terminal = [&](const std::string& net, int slot) {
            auto it = reach.find(net);
            if (it == reach.end()) reach[net] = {slot, slot};
            else it->second = {std::min(it->second.first, slot), std::max(it->second.second, slot)};
        };
        for (int row = 0; row < 2; ++row) {
            std::vector<SlotContent> contents = placement.row(model, row);
            for (int s = 0; s < slots; ++s) {
                bool contacted = contents[s].type == SlotContent::Contacted;
                assumptions.push_back(contacted ? placement.contacted(row, s) : !placement.contacted(row, s));
                for (const auto& [n, e] : placement.diffusion_net(row, s)) assumptions.push_back(model.eval(e, true).is_true() ? e : !e);
                if (contacted) terminal(contents[s].net, s);
                if (contents[s].type == SlotContent::Gate) terminal(in.cell.transistors[contents[s].transistor].gate, s);
            }
        }

        for (const auto& [net, span] : reach) {
            if (net == "VDD" || net == "VSS") continue;
            spans += span.first < span.second;
            for (int line = 0; line + 1 < slots; ++line) {
                bool crosses = span.first <= line && line < span.second;
                CAPTURE(net);
                CAPTURE(span.first);
                CAPTURE(span.second);
                CAPTURE(line);
                const auto& tracks = choices[{line, net}];
                REQUIRE_FALSE(tracks.empty());
                // A copied expr_vector shares its items, so this one is built afresh.
                z3::expr_vector without(ctx);
                for (const auto& a : assumptions) without.push_back(a);
                for (const auto& take : tracks) without.push_back(!take);
                Budget once{request.rlimit, 0};
                CHECK(check(solver, without, once) == (crosses ? z3::unsat : z3::sat));
            }
        }
    }
    CHECK(spans > 0);
}
