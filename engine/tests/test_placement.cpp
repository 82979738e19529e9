#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

namespace {

int width_of(Request request, bool counting) {
    request.counting = counting;
    request.from_sites = 1;
    request.optimise_rlimit = 1000;
    nlohmann::json out = solve(request);
    for (const auto& w : out["summary"]["widths"])
        if (w["sites"].get<int>() < out["sites"].get<int>()) {
            // Under the found width the master refutes alone, without a placement for the router.
            CHECK(w["outcome"] == "refuted");
            CHECK(w["placements"] == 0);
        }
    return out["sites"].get<int>();
}

WidthRecord place_at(const Request& request, int slots) {
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    return place_only(in, request, bound, 0, slots, slots);
}

}  // namespace

TEST_CASE("the counting constraints change no width: INV_X1, NAND2_X1 and a stack of three") {
    for (const auto& request : {inverter_request(), cell_request("NAND2_X1"), cell_request("STACK3", "tests/cases/engine/stack3.spice")}) {
        CAPTURE(request.cell);
        int with = width_of(request, true);
        CHECK(with == width_of(request, false));
        Inputs in = prepare(request);
        CHECK(with == lower_bound(in.cell, in.tmpl).sites);
    }
}

TEST_CASE("the master alone refuses one slot fewer than the bound and places the cell at the bound") {
    for (const auto& request : {inverter_request(), cell_request("NAND2_X1"), cell_request("STACK3", "tests/cases/engine/stack3.spice")}) {
        CAPTURE(request.cell);
        Inputs in = prepare(request);
        Bound bound = lower_bound(in.cell, in.tmpl);
        WidthRecord under = place_at(request, bound.slots - 1);
        CHECK(under.outcome == "refuted");
        CHECK(under.placements == 0);
        CHECK(place_at(request, bound.slots).outcome == "placed");

        Request plain = request;
        plain.counting = false;
        CHECK(place_at(plain, bound.slots - 1).outcome == "refuted");
    }
}

TEST_CASE("a stack of three is bounded with a spacer slot and a pair, and solved at the bound") {
    Request request = cell_request("STACK3", "tests/cases/engine/stack3.spice");
    request.optimise_rlimit = 1000;
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    CHECK(bound.rows[0].shared_junctions == 1);
    CHECK(bound.rows[0].slots == 6);  // contact, gate, spacer, gate, gate, contact
    nlohmann::json out = solve(request);
    CHECK(out["sites"] == bound.sites);
    auto nmos = out["summary"]["rows"]["nmos"].get<std::vector<std::string>>();
    int gates = 0, shared = 0, pairs = 0;
    for (size_t s = 0; s < nmos.size(); ++s) {
        bool gate = nmos[s].rfind("MN", 0) == 0;
        gates += gate;
        shared += nmos[s] == "shared";
        pairs += gate && s + 1 < nmos.size() && nmos[s + 1].rfind("MN", 0) == 0;
    }
    CHECK(gates == 3);
    CHECK(shared + pairs == 2);
    CHECK(pairs <= 1);
}

// At the bound the PMOS row sets the width and leaves the NMOS row a slot to spare, so the solve
// above need not pair two gates. Here the NMOS row is held to its six slots: contact, gate, spacer,
// gate, gate, contact.
TEST_CASE("a stack of three held to its fewest slots routes with the pair's pads pushed outward") {
    Request request = cell_request("STACK3", "tests/cases/engine/stack3.spice");
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    int slots = in.tmpl.slots_for(bound.sites);
    z3::context ctx;
    Families families(ctx);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    Router router(ctx, families, in.cell, in.rules, build_routing_graph(in.cell, in.tmpl, in.rules, bound.sites), placement, 0, 0);
    // MN1 to MN3 at 1, 3 and 4, all flipped; MP1 to MP3 at 1, 3 and 5
    std::vector<int> slot[2] = {{1, 3, 4}, {1, 3, 5}};
    std::vector<bool> flipped[2] = {{true, true, true}, {true, false, true}};
    Budget budget{request.rlimit, 0};
    std::optional<z3::expr> nogood;
    REQUIRE(router.route(placement.hold(slot, flipped), budget, nogood) == Router::Outcome::Routed);
    MESSAGE("routed in rlimit " << budget.spent);

    Layout layout = router.layout();
    CHECK(layout.rows[0][2].type == SlotContent::Uncontacted);
    std::map<int, Coord> offset;  // NMOS gate slot -> its pad's offset
    for (size_t e = 0; e < layout.graph.elements.size(); ++e) {
        const Element& x = layout.graph.elements[e];
        if (x.kind == Kind::GateContact && x.row == Row::N && layout.element_net[e] >= 0) offset[x.slot] = x.offset;
    }
    REQUIRE(offset.count(3) == 1);
    REQUIRE(offset.count(4) == 1);
    CHECK(offset[3] == -in.tmpl.pad_shift);
    CHECK(offset[4] == in.tmpl.pad_shift);

    Drawing drawing = draw(in.cell, in.tmpl, layout);
    auto faults = self_check(drawing, in.rules);
    CHECK_MESSAGE(faults.empty(), (faults.empty() ? "" : faults.front()));
}

TEST_CASE("the aligned space holds both rows to one gate order") {
    Request request = cell_request("CROSSED", "tests/cases/engine/crossed.spice");
    Inputs in = prepare(request);
    Bound bound = lower_bound(in.cell, in.tmpl);
    CHECK(place_at(request, bound.slots).outcome == "placed");
    request.space = Space::Aligned;
    WidthRecord aligned = place_at(request, bound.slots);
    CHECK(aligned.outcome == "refuted");
    CHECK(std::find(aligned.core.begin(), aligned.core.end(), "space") != aligned.core.end());
    CHECK(place_at(request, bound.slots + 2).outcome == "placed");
}

TEST_CASE("an inverter in the aligned space needs no constraint and keeps its width") {
    Request request = inverter_request();
    request.space = Space::Aligned;
    request.optimise_rlimit = 1000;
    nlohmann::json out = solve(request);
    CHECK(out["sites"] == 4);
    CHECK(out["summary"]["space"] == "aligned");
}

TEST_CASE("a cell with more NMOS than PMOS gates on a net can't be aligned, and says so") {
    Request request = cell_request("NMOS_HEAVY", "tests/cases/engine/nmos_heavy.spice");
    request.space = Space::Aligned;
    CHECK_THROWS_WITH_AS(solve(request), doctest::Contains("net B has 1 NMOS and 0 PMOS gates"), StepError);
}

// NAND2_X1's PMOS pair in two islands, MP1 at slot 1 and MP2 right of it, with `gap` empty slots
// between the islands' contacts. The NMOS pair shares n1 at slots 1 and 2.
TEST_CASE("two diffusion islands need break_slots empty slots between them (Act.b)") {
    Request request = cell_request("NAND2_X1");
    Inputs in = prepare(request);
    REQUIRE(in.tmpl.break_slots >= 1);
    int slots = 6 + in.tmpl.break_slots;  // up to MP2's right contact
    auto islands = [&](int gap, std::vector<std::string>& core) {
        z3::context ctx;
        Families families(ctx);
        Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
        z3::solver solver(ctx);
        solver.set(solver_params(ctx, 0));
        for (const auto& r : placement.rules()) solver.add(r);
        z3::expr_vector assumptions = families.all();
        assumptions.push_back(placement.gate_at(0, 0, 1));
        assumptions.push_back(placement.gate_at(0, 1, 2));
        assumptions.push_back(placement.gate_at(1, 0, 1));
        assumptions.push_back(placement.gate_at(1, 1, 4 + gap));
        Budget budget{request.rlimit, 0};
        z3::check_result result = check(solver, assumptions, budget);
        if (result == z3::unsat) {
            z3::expr_vector found = solver.unsat_core();
            for (unsigned i = 0; i < found.size(); ++i) core.push_back(families.name_of(found[i]));
        }
        return result;
    };
    std::vector<std::string> core;
    CHECK(islands(in.tmpl.break_slots, core) == z3::sat);
    CHECK(islands(in.tmpl.break_slots - 1, core) == z3::unsat);
    CHECK(std::find(core.begin(), core.end(), "Act.b") != core.end());
}
