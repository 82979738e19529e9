#include <doctest/doctest.h>

#include <algorithm>
#include <functional>

#include "support.hpp"

using namespace agmat;

namespace {

const std::vector<int> diffusion_tracks = {1, 2, 3, 7, 8, 9, 10};
const std::vector<std::vector<std::string>> trunk3_stages = {{"MN1", "MN2", "MP1", "MP2"}, {"MN3", "MP3"}, {"MN4", "MN5", "MP4", "MP5"}};

// TRUNK3_STAGED in its three stages with Metal2 across every diffusion track and the trunks given.
Request trunk3(const std::vector<TrunkNet>& trunks) {
    Request r = cell_request("TRUNK3_STAGED", "tests/cases/staged/TRUNK3_STAGED.spice");
    r.stages = trunk3_stages;
    r.stage_rlimit = 200000000;
    r.top_rlimit = 50000000;
    r.stage_checks = 400;
    r.metal2_across = diffusion_tracks;
    r.trunks = trunks;
    r.optimise_rlimit = 1000000;  // the verdicts do not depend on it
    return r;
}


std::string split_fault(const Request& r) {
    Inputs in = prepare(r);
    try {
        split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

int element_of(const RoutingGraph& g, const std::function<bool(const Element&)>& is) {
    for (size_t e = 0; e < g.elements.size(); ++e)
        if (is(g.elements[e])) return static_cast<int>(e);
    return -1;
}

const Conflict* conflict_of(const RoutingGraph& g, int a, int b) {
    for (const auto& c : g.conflicts)
        if ((c.a == a && c.b == b) || (c.a == b && c.b == a)) return &c;
    return nullptr;
}

bool linked(const RoutingGraph& g, int a, int b) {
    return std::any_of(g.links.begin(), g.links.end(), [&](const Link& l) { return (l.a == a && l.b == b) || (l.a == b && l.b == a); });
}

// The window of stage k of a split at `origin`, as the engine's oracle builds it
Window window_of(const StagedCell& s, int k, int slots, int origin, Coord right = 0) {
    Window w;
    w.origin = origin;
    w.seam[0] = k > 0;
    w.seam[1] = k + 1 < static_cast<int>(s.cells.size());
    w.slots = slots + w.seam[0] + w.seam[1];
    w.right = right;
    w.trunks = s.frames[k].trunks;
    return w;
}

}  // namespace

TEST_CASE("trunks leave a column between the bands only two tracks or more apart and off the column's ends") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    // A column from track 3 to track 7 needs no trunk on 2 to 8; one from 3 to 8, none on 2 to 9.
    CHECK(trunks_leave_column({1}, t));
    CHECK(trunks_leave_column({9}, t));
    CHECK(trunks_leave_column({10}, t));
    CHECK_FALSE(trunks_leave_column({2}, t));
    CHECK_FALSE(trunks_leave_column({8}, t));
    CHECK(trunks_leave_column({1, 9}, t));
    CHECK(trunks_leave_column({10, 1}, t));
    CHECK_FALSE(trunks_leave_column({1, 8}, t));
    CHECK_FALSE(trunks_leave_column({2, 10}, t));
    // Two apart, but then nothing is left between them and the NMOS band
    CHECK_FALSE(trunks_leave_column({1, 3}, t));
    CHECK_FALSE(trunks_leave_column({9, 10}, t));
    CHECK_FALSE(trunks_leave_column({10, 9}, t));
    CHECK_FALSE(trunks_leave_column({1, 1}, t));
}

TEST_CASE("a trunk off the seams, on a rail, beside another or off metal2_across is refused with the trunk named") {
    CHECK(split_fault(trunk3({{"S", {1, 9, 10}}})).empty());
    CHECK(split_fault(trunk3({{"S", {1}}, {"n1", {9, 10}}})).empty());
    CHECK(split_fault(trunk3({{"VDD", {1}}})) == "a trunk on a rail: VDD is a supply");
    CHECK(split_fault(trunk3({{"S", {0}}})) == "a trunk on a rail: the trunk of S on track 0");
    CHECK(split_fault(trunk3({{"S", {12}}})) == "a trunk on a rail: the trunk of S on track 12");
    CHECK(split_fault(trunk3({{"S", {2}}})) == "the trunk of S on track 2 closes every Metal2 column between the diffusion bands");
    CHECK(split_fault(trunk3({{"S", {}}})) == "the trunk of S lists no track");
    CHECK(split_fault(trunk3({{"S", {9, 9}}})) == "the trunk of S lists track 9 twice");
    CHECK(split_fault(trunk3({{"Q", {9}}})) == "the trunk of Q: Q is no net of TRUNK3_STAGED");
    CHECK(split_fault(trunk3({{"S", {9}}, {"S", {1}}})) == "the trunk of S is declared twice");
    const std::string together =
        "the trunks of S and n1 lie on one track or neighbouring ones, or close every Metal2 column between the diffusion bands, whichever of "
        "their tracks they take";
    CHECK(split_fault(trunk3({{"S", {9}}, {"n1", {10}}})) == together);
    CHECK(split_fault(trunk3({{"S", {9, 10}}, {"n1", {9, 10}}})) == together);
    CHECK(split_fault(trunk3({{"S", {1}}, {"n1", {1}}})) == together);
    CHECK(split_fault(trunk3({{"S", {1}}, {"n1", {1, 9}}})).empty());
    CHECK(split_fault(trunk3({{"S", {1}}, {"n1", {9}}, {"A", {10}}})) == "3 trunks, over the two a cell may have");
    Request off = trunk3({{"S", {9}}});
    off.metal2_across = {2, 3, 7, 8, 10};
    CHECK(split_fault(off) == "the trunk of S on track 9: the cell's Metal2 does not run across on that track (metal2_across)");
    // A trunk needs stages to run between.
    Request flat = trunk3({{"S", {9}}});
    flat.stages.clear();
    CHECK_THROWS_WITH_AS(solve(flat), "TRUNK3_STAGED: trunks: a trunk runs from stage to stage, and the request declares no stages", StepError);
}

TEST_CASE("a trunk net must cross at least half the seams: two of three is enough, one of three is not") {
    // Four stages: n1 crosses the first two seams, Y only the last.
    Request r = trunk3({{"n1", {9}}});
    r.stages = {{"MN1", "MN2", "MP1", "MP2"}, {"MN3", "MP3"}, {"MN4", "MP4"}, {"MN5", "MP5"}};
    CHECK(split_fault(r).empty());
    r.trunks = {{"Y", {9}}};
    CHECK(split_fault(r) == "the trunk of Y crosses 1 of the 3 seams, fewer than half");
    r.trunks = {{"A", {9}}};
    CHECK(split_fault(r) == "the trunk of A crosses 0 of the 3 seams, fewer than half");
}

TEST_CASE("DFFR_X1's trunks run from their net's first stage to its last, and leave only the local nets at the seams (R3)") {
    Request r = cell_request("DFFR_X1");
    r.stages = {{"MNC1", "MPC1", "MNM1", "MPM1"}, {"MNM4", "MNM5", "MPM4", "MPM5"}, {"MNM2", "MNM3", "MPM2", "MPM3"},
                {"MNS1", "MPS1", "MNS2", "MPS2"}, {"MNS3", "MNS4", "MNS5", "MPS3", "MPS4", "MPS5"}, {"MNO1", "MPO1"}};
    r.metal2_across = diffusion_tracks;
    r.trunks = {{"CLK", {1, 9, 10}}, {"cn", {1, 9, 10}}};
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    REQUIRE(s.trunks.size() == 2);
    for (const auto& trunk : s.trunks) {
        CHECK(trunk.first == 0);
        CHECK(trunk.last == 4);
    }
    CHECK(s.crossing[0] == std::vector<std::string>{"mA"});
    CHECK(s.crossing[1] == std::vector<std::string>{"mA", "mb"});
    CHECK(s.crossing[2] == std::vector<std::string>{"RESET_B", "mb"});
    CHECK(s.crossing[3] == std::vector<std::string>{"RESET_B", "sA", "sb"});
    CHECK(s.crossing[4] == std::vector<std::string>{"sA"});
    // The output stage has no trunk, and the slave keeper's ends at its right seam.
    CHECK(s.frames[5].trunks.empty());
    REQUIRE(s.frames[4].trunks.size() == 2);
    CHECK(s.frames[4].trunks[0].onward[0]);
    CHECK_FALSE(s.frames[4].trunks[0].onward[1]);
    CHECK_FALSE(s.frames[0].trunks[0].onward[0]);
    CHECK(s.frames[0].trunks[0].onward[1]);
    CHECK(s.frames[2].trunks[0].onward[0]);
    CHECK(s.frames[2].trunks[0].onward[1]);
    // The master NAND has no terminal of either, yet both leave it.
    CHECK(std::count(s.cells[2].seam_nets.begin(), s.cells[2].seam_nets.end(), "CLK") == 1);

    // In the slave keeper's window the trunk stops half a spacing inside its right seam line and
    // reaches its left one; in the master NAND's it reaches both.
    Coord keep = (in.rules.nm("M2.b") + 1) / 2;
    auto ends = [&](int k, int origin) {
        Window w = window_of(s, k, 6, origin);
        RoutingGraph g = build_stage_graph(s.cells[k], in.tmpl, in.rules, w);
        int e = element_of(g, [](const Element& x) { return x.kind == Kind::Trunk && x.fixed_net == "CLK" && x.track == 9; });
        REQUIRE(e >= 0);
        const Rect& rect = g.elements[e].shapes.front().rect;
        return std::make_pair(rect.x1 - g.left, g.right - rect.x2);
    };
    CHECK(ends(4, 20) == std::make_pair(Coord{0}, keep));
    CHECK(ends(2, 12) == std::make_pair(Coord{0}, Coord{0}));
    RoutingGraph last = build_stage_graph(s.cells[5], in.tmpl, in.rules, window_of(s, 5, 3, 28, in.tmpl.width(27)));
    CHECK(element_of(last, [](const Element& x) { return x.kind == Kind::Trunk; }) < 0);

    // RESET_B crosses two of the five seams.
    r.trunks = {{"RESET_B", {9}}};
    CHECK(failure([&] { split_stages(in.cell, r.stages, in.tmpl, r.trunks); }) == "the trunk of RESET_B crosses 2 of the 5 seams, fewer than half");
}

TEST_CASE("a trunk closes its track to another net's column and the tracks beside it to another net's via (R1)") {
    Request r = trunk3({{"S", {1, 9, 10}}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    // The inverter's window, with the trunk running on through both seams
    RoutingGraph g = build_stage_graph(s.cells[1], in.tmpl, in.rules, window_of(s, 1, 4, 4));
    int trunk = element_of(g, [](const Element& x) { return x.kind == Kind::Trunk && x.track == 9; });
    REQUIRE(trunk >= 0);
    CHECK(g.elements[trunk].fixed_net == "S");
    const Rect& wire = g.elements[trunk].shapes.front().rect;
    CHECK(wire.x1 == g.left);
    CHECK(wire.x2 == g.right);

    int columns = 0, vias = 0, apart = 0;
    for (size_t e = 0; e < g.elements.size(); ++e) {
        const Element& x = g.elements[e];
        const Conflict* c = conflict_of(g, trunk, static_cast<int>(e));
        if (x.kind == Kind::M2Along && (x.track == 8 || x.track == 9)) {
            // Metal2 along a column across track 9: no other net may take it
            REQUIRE(c != nullptr);
            CHECK(c->rule == "short");
            ++columns;
        }
        if (x.kind == Kind::Via && (x.track == 8 || x.track == 10)) {
            // A via beside the trunk: its 0.72 um node overlaps the trunk, and its pad lies 0.175 um away
            REQUIRE(c != nullptr);
            int node = element_of(g, [&](const Element& y) { return y.kind == Kind::M2Node && y.column == x.column && y.track == x.track; });
            REQUIRE(node >= 0);
            CHECK(conflict_of(g, trunk, node) != nullptr);
            CHECK(linked(g, trunk, node));
            ++vias;
        }
        if ((x.kind == Kind::Via || x.kind == Kind::M2Node) && (x.track == 7 || x.track == 11)) {
            CHECK(c == nullptr);
            ++apart;
        }
    }
    CHECK(columns > 0);
    CHECK(vias > 0);
    CHECK(apart > 0);

    // On track 1 no via fits beside the VSS rail, so the trunk is reached through the node on track 2.
    int low = element_of(g, [](const Element& x) { return x.kind == Kind::Trunk && x.track == 1; });
    REQUIRE(low >= 0);
    int reached = 0;
    for (size_t e = 0; e < g.elements.size(); ++e)
        if (g.elements[e].kind == Kind::M2Node && linked(g, low, static_cast<int>(e))) {
            CHECK(g.elements[e].track == 2);
            ++reached;
        }
    CHECK(reached > 0);
}

TEST_CASE("a landing beside Metal2 of its own net, as beside its net's trunk, may not be used on that net (R4)") {
    Request r = trunk3({{"S", {1, 9, 10}}});
    Inputs in = prepare(r);
    StagedCell s = split_stages(in.cell, r.stages, in.tmpl, r.trunks);
    RoutingGraph g = build_stage_graph(s.cells[2], in.tmpl, in.rules, window_of(s, 2, 5, 10, in.tmpl.width(14)));
    int trunk = element_of(g, [](const Element& x) { return x.kind == Kind::Trunk && x.track == 9; });
    REQUIRE(trunk >= 0);
    int near = 0, far = 0;
    for (size_t e = 0; e < g.elements.size(); ++e) {
        const Element& x = g.elements[e];
        if (x.kind != Kind::Access) continue;
        const Conflict* c = conflict_of(g, trunk, static_cast<int>(e));
        if (x.track >= 8 && x.track <= 10) {
            REQUIRE(c != nullptr);
            CHECK_FALSE(c->same_net_ok);
            ++near;
        }
        if (x.track <= 7 && x.track >= 6) {
            CHECK(c == nullptr);
            ++far;
        }
    }
    CHECK(near > 0);
    CHECK(far > 0);
    // A landing and a via of one net at one point: the via's Metal2 would cover the landing.
    int landing = element_of(g, [](const Element& x) { return x.kind == Kind::Access && x.track == 5; });
    REQUIRE(landing >= 0);
    int via = element_of(g, [&](const Element& x) { return x.kind == Kind::Via && x.track == 5 && x.column == g.elements[landing].column; });
    REQUIRE(via >= 0);
    const Conflict* c = conflict_of(g, landing, via);
    REQUIRE(c != nullptr);
    CHECK_FALSE(c->same_net_ok);
}

TEST_CASE("a stage refuted under one trunk track is found under another, and its core names the trunk (R2)") {
    // The first NAND2 of TRUNK3_STAGED at 5 slots with n1 leaving on track 11: with S's trunk on
    // track 9 its refutation needs that trunk, and with the trunk on track 1 it is found.
    Request r = trunk3({{"S", {1, 9, 10}}});
    StageChoice on9, on1;
    on9.crossings = on1.crossings = {{1, 11, "n1"}};
    on9.trunks = {{"S", 9}};
    on1.trunks = {{"S", 1}};
    StageRun run = run_stage(r, {0, 5, 0, 0}, {on9, on1}, 0);
    REQUIRE(run.verdicts.size() == 2);
    CHECK(run.verdicts[0].outcome == StageVerdict::Refuted);
    const auto& core = run.verdicts[0].core;
    CHECK(std::any_of(core.begin(), core.end(), [](const ChoiceAtom& a) { return a.type == ChoiceAtom::Trunk && a.net == "S" && a.track == 9; }));
    CHECK(run.verdicts[1].outcome == StageVerdict::Found);
    REQUIRE(run.layout.has_value());
    // The layout holds the trunk on track 1 and reaches it from S's gates.
    int on_trunk = 0;
    for (size_t e = 0; e < run.layout->graph.elements.size(); ++e) {
        const Element& x = run.layout->graph.elements[e];
        int n = run.layout->element_net[e];
        if (x.kind == Kind::Trunk && n >= 0) {
            CHECK(run.layout->nets[n] == "S");
            CHECK(x.track == 1);
            ++on_trunk;
        }
    }
    CHECK(on_trunk == 1);
}
