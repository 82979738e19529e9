#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

TEST_CASE("the rule table reads its values in nanometres and its layers") {
    RuleTable rules = RuleTable::load(rules_path);
    CHECK(rules.kit() == "ihp-sg13g2");
    CHECK(rules.nm("pSD.d") == 180);
    CHECK(rules.nm2("M1.d") == 90000);
    CHECK(rules.gds(Layer::Metal1) == std::make_pair(8, 0));
    CHECK(rules.pin_gds(Layer::Metal1) == std::make_pair(8, 2));
    CHECK(rules.text_gds(Layer::Metal1) == std::make_pair(8, 25));
}

TEST_CASE("a missing, garbled or incomplete rule table fails with its name") {
    CHECK_THROWS_WITH_AS(RuleTable::load("tests/cases/engine/none.json"), doctest::Contains("none.json"), std::runtime_error);
    CHECK_THROWS_WITH_AS(RuleTable::parse("{\"kit\": ", "garbled.json"), doctest::Contains("garbled.json"), std::runtime_error);
    std::string text = read_text(rules_path);
    auto j = nlohmann::json::parse(text);
    j["rules"].erase(0);  // the drawing grid
    CHECK_THROWS_WITH_AS(RuleTable::parse(j.dump(), "gridless.json"), doctest::Contains("grid"), std::runtime_error);
    RuleTable rules = RuleTable::load(rules_path);
    CHECK_THROWS_WITH_AS(rules.nm("M9.z"), doctest::Contains("M9.z"), std::runtime_error);
}

TEST_CASE("a rule off the drawing grid is refused") {
    auto j = nlohmann::json::parse(read_text(rules_path));
    for (auto& rule : j["rules"])
        if (rule["name"] == "M1.b") rule["value"] = 0.1812;
    RuleTable rules = RuleTable::parse(j.dump(), "offgrid.json");
    CHECK_THROWS_WITH_AS(rules.nm("M1.b"), doctest::Contains("off the drawing grid"), std::runtime_error);
}

TEST_CASE("the template's bands follow from the rule table") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    CHECK(t.first_slot == 500);
    CHECK(t.nact_bottom == 480);
    CHECK(t.nact_top == 1460);
    CHECK(t.nwell_bottom == 2490);
    CHECK(t.pact_bottom == 2800);
    CHECK(t.pact_top == 4560);
    CHECK(t.psd_top == 4860);
    CHECK(t.pad_shift == 60);
    CHECK(t.break_slots == 1);
    CHECK(t.slots_for(4) == 3);
    CHECK(t.sites_for(3) == 4);
    CHECK(t.sites_for(4) == 5);
}

TEST_CASE("a template that breaks the rule table is refused with the rule") {
    auto j = nlohmann::json::parse(read_text(rules_path));
    for (auto& rule : j["rules"])
        if (rule["name"] == "M1.b") rule["value"] = 0.25;  // Metal1 no longer fits one per slot
    RuleTable rules = RuleTable::parse(j.dump(), "wide_m1.json");
    CHECK_THROWS_WITH_AS(plain_template(rules), doctest::Contains("M1.b"), std::runtime_error);
}

TEST_CASE("Act.c holds across two gates in neighbouring slots, and a rule 5 nm wider is refused") {
    auto with_act_c = [](double um) {
        auto j = nlohmann::json::parse(read_text(rules_path));
        for (auto& rule : j["rules"])
            if (rule["name"] == "Act.c") rule["value"] = um;
        return RuleTable::parse(j.dump(), "act_c.json");
    };
    CHECK_NOTHROW(plain_template(with_act_c(0.23)));
    CHECK_THROWS_WITH_AS(plain_template(with_act_c(0.235)), doctest::Contains("Act.c"), std::runtime_error);
}

TEST_CASE("the template names the rules that set its first slot") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    CHECK(t.margin_rules == std::vector<std::string>{"pSD.a", "pSD.d", "Cnt.a", "Cnt.c"});
    CHECK(t.first_slot == snap_up((rules.nm("pSD.a") + 1) / 2 + rules.nm("pSD.d") + rules.nm("Cnt.a") / 2 + rules.nm("Cnt.c"), 50));
}
