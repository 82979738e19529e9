#include <doctest/doctest.h>

#include <filesystem>

#include "support.hpp"

using namespace agmat;

namespace {

// The drawing in a solve's answer, shapes only
Drawing drawing_of(const nlohmann::json& answer) {
    Drawing d;
    d.cell = answer.at("cell").get<std::string>();
    for (const auto& s : answer.at("shapes")) {
        const auto& r = s.at("rect");
        d.shapes.push_back({layer_from_name(s.at("layer").get<std::string>()), {r[0], r[1], r[2], r[3]}, s.at("net").get<std::string>(),
                            s.at("purpose").get<std::string>()});
    }
    return d;
}

// The cell solved under a copy of the rule table with one rule's value changed
nlohmann::json solve_with(const std::string& cell, const std::string& rule, double value) {
    auto table = nlohmann::json::parse(read_text(rules_path));
    bool found = false;
    for (auto& r : table.at("rules"))
        if (r.at("name") == rule) {
            r["value"] = value;
            found = true;
        }
    REQUIRE(found);
    auto path = std::filesystem::temp_directory_path() / ("agmat_witness_" + rule + ".json");
    std::ofstream(path) << table.dump(1);
    Request request = cell_request(cell);
    request.rules = path.string();
    auto answer = solve(request);
    std::filesystem::remove(path);
    return answer;
}

std::vector<std::string> metal1_spacing_faults(const Drawing& d, const RuleTable& rules) {
    std::vector<std::string> out;
    for (const auto& f : self_check(d, rules))
        if (f.rfind("M1.b", 0) == 0) out.push_back(f);
    return out;
}

}  // namespace

// The Metal1 spacing fault relaxes M1.b to 0.12 um, because with it INV_X1's layout changes and our
// own check against the real rule table finds Metal1 of two nets under M1.b. M1.e, the table's other
// Metal1 spacing, binds no shape the engine draws (no Metal1 is wider than its 0.30 um threshold),
// so relaxing it changes nothing.
TEST_CASE("a relaxed M1.b changes INV_X1 and leaves Metal1 under the real M1.b") {
    RuleTable real = RuleTable::load(rules_path);
    auto before = solve(cell_request("INV_X1"));
    CHECK(metal1_spacing_faults(drawing_of(before), real).empty());

    auto relaxed = solve_with("INV_X1", "M1.b", 0.12);
    CHECK(relaxed.at("shapes") != before.at("shapes"));
    auto faults = metal1_spacing_faults(drawing_of(relaxed), real);
    MESSAGE(faults.size() << " Metal1 pairs under M1.b" << (faults.empty() ? "" : ", first: " + faults.front()));
    CHECK_FALSE(faults.empty());

    auto wide_rule = solve_with("INV_X1", "M1.e", 0.16);
    CHECK(wide_rule.at("shapes") == before.at("shapes"));
}
