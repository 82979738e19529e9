#include <doctest/doctest.h>

#include <set>

#include "euler.hpp"
#include "support.hpp"

using namespace agmat;

namespace {

// The 26-device flip-flop that DFFR_X1 was, with its groups
const std::string dffr26 = "tests/cases/engine/dffr26.spice";
const std::vector<std::vector<std::string>> dffr_groups = {
    {"MNC1", "MPC1", "MNC2", "MPC2"},
    {"MNM1", "MPM1", "MNM2", "MNM3", "MPM2", "MPM3", "MNM4", "MNM5", "MPM4", "MPM5"},
    {"MNS1", "MPS1", "MNS2", "MPS2", "MNS3", "MNS4", "MNS5", "MPS3", "MPS4", "MPS5"},
    {"MNO1", "MPO1"},
};

std::string left_of(const Transistor& t, bool flipped) { return flipped ? t.drain : t.source; }
std::string right_of(const Transistor& t, bool flipped) { return flipped ? t.source : t.drain; }

std::string guide_error(const std::string& cell, const std::vector<std::vector<std::string>>& groups, const std::string& netlist = "") {
    Inputs in = prepare(cell_request(cell, netlist));
    try {
        euler_orders(in.cell, lower_bound(in.cell, in.tmpl), groups, 8);
    } catch (const std::runtime_error& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST_CASE("DFFR26's guide orders hold both rows in one gate order, with the groups whole and the breaks counted") {
    Inputs in = prepare(cell_request("DFFR26", dffr26));
    Bound bound = lower_bound(in.cell, in.tmpl);
    auto orders = euler_orders(in.cell, bound, dffr_groups, 64);
    REQUIRE(orders.size() == 64);
    std::map<std::string, int> group_of;
    for (size_t g = 0; g < dffr_groups.size(); ++g)
        for (const auto& d : dffr_groups[g]) group_of[d] = static_cast<int>(g);

    for (const auto& o : orders) {
        for (int row = 0; row < 2; ++row) {
            REQUIRE(o.order[row].size() == 13);
            std::set<int> seen(o.order[row].begin(), o.order[row].end());
            CHECK(seen.size() == 13);
            int breaks = 0;
            std::set<int> closed;
            for (size_t i = 0; i < o.order[row].size(); ++i) {
                const auto& t = in.cell.transistors[o.order[row][i]];
                CHECK(static_cast<int>(t.type) == row);
                if (i == 0) continue;
                const auto& before = in.cell.transistors[o.order[row][i - 1]];
                if (right_of(before, o.flipped[row][i - 1]) != left_of(t, o.flipped[row][i])) ++breaks;
                int g = group_of.at(t.device), h = group_of.at(before.device);
                if (g != h) {
                    CHECK(closed.count(g) == 0);
                    closed.insert(h);
                }
            }
            CHECK(breaks == o.breaks[row]);
        }
        for (size_t i = 0; i < 13; ++i) CHECK(in.cell.transistors[o.order[0][i]].gate == in.cell.transistors[o.order[1][i]].gate);
    }
    for (size_t k = 1; k < orders.size(); ++k) {
        const GuideOrder &a = orders[k - 1], &b = orders[k];
        int x = a.breaks[0] + a.breaks[1], y = b.breaks[0] + b.breaks[1];
        CHECK((a.slots < b.slots || (a.slots == b.slots && (x < y || (x == y && a.span <= b.span)))));
    }
    // The bound's 32 slots hold only the orders with the PMOS row at its four trails. The first such
    // order has seven breaks, the least of any order that keeps the groups whole.
    CHECK(bound.slots == 32);
    CHECK(orders.front().slots == 32);
    CHECK(orders.front().breaks[1] == 3);
    CHECK(orders.front().breaks[0] + orders.front().breaks[1] == 7);
}

TEST_CASE("a cell with no groups has no guide orders") {
    Inputs in = prepare(cell_request("NAND2_X1"));
    CHECK(euler_orders(in.cell, lower_bound(in.cell, in.tmpl), {}, 8).empty());
}

TEST_CASE("groups that miss, repeat or misname a device, or that have no common gate order, are refused") {
    CHECK(guide_error("NAND2_X1", {{"MN1", "MP1"}, {"MN2", "MP2"}}).empty());
    CHECK(guide_error("NAND2_X1", {{"MN1", "MP1"}, {"MN2"}}).find("device MP2 is in no group") != std::string::npos);
    CHECK(guide_error("NAND2_X1", {{"MN1", "MP1", "MN2"}, {"MN2", "MP2"}}).find("MN2 is in more than one group") != std::string::npos);
    CHECK(guide_error("NAND2_X1", {{"MN1", "MP1"}, {"MN2", "MP2", "MN9"}}).find("names MN9, which is no device") != std::string::npos);
    CHECK(guide_error("NAND2_X1", {{"MN1", "MP2"}, {"MN2", "MP1"}}).find("group 1 has no common gate order") != std::string::npos);

    std::vector<std::string> all;
    for (const auto& g : dffr_groups) all.insert(all.end(), g.begin(), g.end());
    CHECK(guide_error("DFFR26", {all}, dffr26).find("group 1 has 13 transistors in one row, and at most 8 are ordered") != std::string::npos);

    CHECK(guide_error("NAND2_X1", {{"MN1", "MN2"}, {"MP1", "MP2"}}).find("group 1 has no common gate order") != std::string::npos);
    std::vector<std::vector<std::string>> single = {dffr_groups[1], dffr_groups[2]};
    for (const char* d : {"MNC1", "MPC1", "MNC2", "MPC2", "MNO1", "MPO1"}) single.push_back({d});
    CHECK(guide_error("DFFR26", single, dffr26).find("8 groups, and at most 6 are ordered") != std::string::npos);

    auto j = nlohmann::json::parse(read_text("tests/cases/engine/inv.json"));
    j["groups"] = "MN1 MP1";
    CHECK_THROWS_AS(Request::from_json(j, "inv.json"), std::runtime_error);
}

TEST_CASE("the guide orders the search and leaves the width and its proof as they were") {
    Request plain = inverter_request();
    plain.optimise_rlimit = 1000;
    plain.from_sites = 2;
    Request guided = plain;
    guided.groups = {{"MN", "MP"}};
    nlohmann::json a = solve(plain)["summary"], b = solve(guided)["summary"];
    CHECK(b["sites"] == a["sites"]);
    CHECK(b["proved_minimal"] == true);
    REQUIRE(b["widths"].size() == a["widths"].size());
    for (size_t k = 0; k < a["widths"].size(); ++k) CHECK(b["widths"][k]["outcome"] == a["widths"][k]["outcome"]);
    CHECK(b["widths"].back()["orders_tried"].get<int>() >= 1);
    CHECK(a["widths"].back()["orders_tried"] == 0);
}
