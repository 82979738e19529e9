#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "emit.hpp"
#include "search.hpp"
#include "stage.hpp"

namespace agmat {

// Every width under `found` lies under the bound or was refuted, and `found` was found.
bool proved_minimal(const std::vector<WidthRecord>& records, int bound_sites, int found);

// Layout rules among a core's families, with the margin spelt out as the rules that set it.
std::vector<std::string> binding_rules(const std::vector<std::string>& core, const RuleTable& rules, const Template& tmpl);

nlohmann::json solve(const Request& request);

}  // namespace agmat
