#pragma once

#include <fstream>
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
