#include "rules.hpp"

#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>

namespace agmat {

namespace {
std::pair<int, int> pair_of(const nlohmann::json& j, const std::string& what) {
    if (!j.is_array() || j.size() != 2 || !j[0].is_number_integer() || !j[1].is_number_integer())
        throw std::runtime_error(what + " must be [layer, datatype]");
    return {j[0].get<int>(), j[1].get<int>()};
}
}  // namespace

RuleTable RuleTable::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("can't read the rule table " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

RuleTable RuleTable::parse(const std::string& text, const std::string& origin) {
    RuleTable table;
    nlohmann::json j;
    try {
        j = nlohmann::json::parse(text);
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(origin + ": " + e.what());
    }
    try {
        table.kit_ = j.at("kit").get<std::string>();
        for (const auto& item : j.at("rules")) {
            Rule rule{item.at("name").get<std::string>(), item.at("value").get<double>(),
                      item.at("section").get<std::string>(), item.value("text", "")};
            if (!(rule.value >= 0) || !std::isfinite(rule.value))
                throw std::runtime_error("rule " + rule.name + " has no usable value");
            if (!table.rules_.emplace(rule.name, rule).second)
                throw std::runtime_error("rule " + rule.name + " is given twice");
        }
        for (const auto& [name, layer] : j.at("layers").items()) {
            Layer l = layer_from_name(name);
            table.gds_[l] = pair_of(layer.at("gds"), name + ".gds");
            if (layer.contains("pin")) table.pin_[l] = pair_of(layer["pin"], name + ".pin");
            if (layer.contains("text")) table.text_[l] = pair_of(layer["text"], name + ".text");
        }
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(origin + ": " + e.what());
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(origin + ": " + e.what());
    }
    table.grid_ = 0;
    table.grid_ = static_cast<Coord>(std::llround(table.rule("grid").value * 1000));
    if (table.grid_ <= 0) throw std::runtime_error(origin + ": the drawing grid must be positive");
    return table;
}

const Rule& RuleTable::rule(const std::string& name) const {
    auto it = rules_.find(name);
    if (it == rules_.end()) throw std::runtime_error("the rule table has no rule " + name);
    return it->second;
}

Coord RuleTable::nm(const std::string& name) const {
    double um = rule(name).value;
    Coord value = static_cast<Coord>(std::llround(um * 1000));
    if (std::fabs(um * 1000 - value) > 1e-6 || (grid_ > 0 && value % grid_ != 0))
        throw std::runtime_error("rule " + name + " (" + std::to_string(um) + " um) is off the drawing grid");
    return value;
}

std::int64_t RuleTable::nm2(const std::string& name) const {
    return static_cast<std::int64_t>(std::llround(rule(name).value * 1e6));
}

std::pair<int, int> RuleTable::gds(Layer layer) const {
    auto it = gds_.find(layer);
    if (it == gds_.end()) throw std::runtime_error(std::string("the rule table has no GDS number for ") + layer_name(layer));
    return it->second;
}

std::pair<int, int> RuleTable::pin_gds(Layer layer) const {
    auto it = pin_.find(layer);
    if (it == pin_.end()) throw std::runtime_error(std::string("the rule table has no pin purpose for ") + layer_name(layer));
    return it->second;
}

std::pair<int, int> RuleTable::text_gds(Layer layer) const {
    auto it = text_.find(layer);
    if (it == text_.end()) throw std::runtime_error(std::string("the rule table has no text purpose for ") + layer_name(layer));
    return it->second;
}

}  // namespace agmat
