#pragma once

#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>

#include "solve.hpp"

// Tests run from the project's root, where the rule table and the test cases lie.
inline const char* rules_path = "engine/rules/sg13g2.json";
inline const char* template_path = "engine/template/agmat12t.json";

inline std::string read_text(const std::string& path) {
    std::ifstream in(path);
    std::stringstream s;
    s << in.rdbuf();
    return s.str();
}

inline agmat::Request inverter_request() {
    return agmat::Request::from_json(nlohmann::json::parse(read_text("tests/cases/engine/inv.json")), "inv.json");
}

// The inverter's request for another netlist, with a stack factor of 1.2 as the library's gates have.
inline agmat::Request cell_request(const std::string& cell, const std::string& netlist = "") {
    auto j = nlohmann::json::parse(read_text("tests/cases/engine/inv.json"));
    j["cell"] = cell;
    j["netlist"] = netlist.empty() ? "cells/" + cell + ".spice" : netlist;
    j["sizing"]["stack"] = 1.2;
    return agmat::Request::from_json(j, cell + ".json");
}

inline agmat::Template plain_template(const agmat::RuleTable& rules) { return agmat::Template::load(template_path, rules, 130); }

// The message of what `f` throws, or "" where it throws nothing
inline std::string failure(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

namespace agmat {

// A placement by its gate slots and flips
struct Candidate {
    std::vector<int> slot[2];
    std::vector<bool> flipped[2];
};

// The first placements that the master gives at this width, told apart by gate slots and flips.
inline std::vector<Candidate> placements(const Inputs& in, const Bound& bound, int sites, size_t count, bool counting = true) {
    z3::context ctx;
    Families families(ctx);
    int slots = in.tmpl.slots_for(sites);
    Placement placement(ctx, families, in.cell, in.tmpl, slots, slots);
    z3::solver master(ctx);
    master.set(solver_params(ctx, 0));
    for (const auto& r : placement.rules()) master.add(r);
    if (counting)
        for (const auto& r : placement.counting(bound)) master.add(r);
    std::vector<Candidate> out;
    Budget budget{200000000, 0};
    while (out.size() < count && check(master, families.all(), budget) == z3::sat) {
        Held h = placement.held(master.get_model());
        Candidate c;
        for (int row = 0; row < 2; ++row) {
            c.slot[row] = h.slot[row];
            c.flipped[row] = h.flipped[row];
        }
        out.push_back(c);
        std::vector<z3::expr> other;
        for (const auto& l : h.literals) other.push_back(!l);
        master.add(any_of(ctx, other));
    }
    return out;
}

}  // namespace agmat
