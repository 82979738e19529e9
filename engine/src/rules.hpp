#pragma once

#include <map>
#include <string>
#include <utility>

#include "geometry.hpp"

namespace agmat {

struct Rule {
    std::string name;
    double value = 0;  // um, or um2 for areas
    std::string section;
    std::string text;
};

class RuleTable {
public:
    static RuleTable load(const std::string& path);
    static RuleTable parse(const std::string& text, const std::string& origin);

    // A length rule in nanometres; it must lie on the drawing grid.
    Coord nm(const std::string& name) const;
    // An area rule in nm2.
    std::int64_t nm2(const std::string& name) const;
    const Rule& rule(const std::string& name) const;
    bool has(const std::string& name) const { return rules_.count(name) > 0; }

    std::pair<int, int> gds(Layer layer) const;
    std::pair<int, int> pin_gds(Layer layer) const;
    std::pair<int, int> text_gds(Layer layer) const;

    const std::string& kit() const { return kit_; }
    Coord grid() const { return grid_; }

private:
    std::string kit_;
    Coord grid_ = 5;
    std::map<std::string, Rule> rules_;
    std::map<Layer, std::pair<int, int>> gds_, pin_, text_;
};

}  // namespace agmat
