#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

namespace {
Drawing two_wires(Coord gap, const std::string& second_net) {
    Drawing d;
    d.shapes.push_back({Layer::Metal1, {0, 0, 160, 1000}, "A"});
    d.shapes.push_back({Layer::Metal1, {160 + gap, 0, 320 + gap, 1000}, second_net});
    return d;
}
}  // namespace

TEST_CASE("the self-check passes two nets at M1.b and fails them 5 nm nearer") {
    RuleTable rules = RuleTable::load(rules_path);
    CHECK(self_check(two_wires(180, "Y"), rules).empty());
    auto faults = self_check(two_wires(175, "Y"), rules);
    REQUIRE(faults.size() == 1);
    CHECK(faults[0].find("M1.b between") == 0);
}

TEST_CASE("the self-check fails one net's notch that nothing fills") {
    RuleTable rules = RuleTable::load(rules_path);
    auto faults = self_check(two_wires(175, "A"), rules);
    CHECK(std::find_if(faults.begin(), faults.end(), [](const std::string& f) { return f.find("notch") != std::string::npos; }) != faults.end());
    Drawing filled = two_wires(175, "A");
    filled.shapes.push_back({Layer::Metal1, {100, 0, 400, 1000}, "A"});
    CHECK(self_check(filled, rules).empty());
}

TEST_CASE("the self-check fails a piece of Metal1 under M1.d and passes one at it") {
    RuleTable rules = RuleTable::load(rules_path);
    Drawing small, enough;
    small.shapes.push_back({Layer::Metal1, {0, 0, 160, 560}, "A"});   // 0.0896 um2
    enough.shapes.push_back({Layer::Metal1, {0, 0, 160, 565}, "A"});  // 0.0904 um2
    CHECK(self_check(small, rules).size() == 1);
    CHECK(self_check(enough, rules).empty());
}

TEST_CASE("the self-check fails a wire under M1.a") {
    RuleTable rules = RuleTable::load(rules_path);
    Drawing thin;
    thin.shapes.push_back({Layer::Metal1, {0, 0, 155, 1000}, "A"});
    auto faults = self_check(thin, rules);
    CHECK(std::find_if(faults.begin(), faults.end(), [](const std::string& f) { return f.rfind("M1.a", 0) == 0; }) != faults.end());
}

TEST_CASE("the self-check fails a net drawn in two pieces and passes it joined through a contact") {
    RuleTable rules = RuleTable::load(rules_path);
    Drawing apart;
    apart.shapes.push_back({Layer::Metal1, {0, 0, 160, 600}, "A"});
    apart.shapes.push_back({Layer::Metal1, {1000, 0, 1160, 600}, "A"});
    auto faults = self_check(apart, rules);
    REQUIRE(faults.size() == 1);
    CHECK(faults[0] == "net A is drawn in 2 pieces");

    Drawing through;
    through.shapes.push_back({Layer::GatPoly, {0, 0, 1200, 300}, "A"});
    through.shapes.push_back({Layer::Cont, {70, 70, 230, 230}, "A"});
    through.shapes.push_back({Layer::Cont, {970, 70, 1130, 230}, "A"});
    through.shapes.push_back({Layer::Metal1, {70, 20, 230, 600}, "A"});
    through.shapes.push_back({Layer::Metal1, {970, 20, 1130, 600}, "A"});
    CHECK(self_check(through, rules).empty());
}

TEST_CASE("the self-check fails two contacts of one net that meet, and passes them at Cnt.b") {
    RuleTable rules = RuleTable::load(rules_path);
    auto contacts = [](Coord gap) {
        Drawing d;
        d.shapes.push_back({Layer::Cont, {0, 0, 160, 160}, "A"});
        d.shapes.push_back({Layer::Cont, {160 + gap, 0, 320 + gap, 160}, "A"});
        return d;
    };
    CHECK(self_check(contacts(180), rules).size() == 1);  // apart, the net is in two pieces
    auto merged = self_check(contacts(-60), rules);
    CHECK(std::find_if(merged.begin(), merged.end(), [](const std::string& f) { return f.rfind("Cnt.b between", 0) == 0; }) != merged.end());
    auto near = self_check(contacts(175), rules);
    CHECK(std::find_if(near.begin(), near.end(), [](const std::string& f) { return f.rfind("Cnt.b between", 0) == 0; }) != near.end());
}
