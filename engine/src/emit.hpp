#pragma once

#include <string>
#include <vector>

#include "layout.hpp"
#include "rules.hpp"

namespace agmat {

struct DrawnShape {
    Layer layer;
    Rect rect;
    std::string net;  // empty where the shape carries no net of its own
    std::string purpose = "drawing";
};

struct Label {
    std::string text;
    Layer layer;
    Coord x = 0, y = 0;
};

struct Pin {
    std::string name, direction, use;
    std::vector<Rect> metal1;
    double gate_area = 0, diff_area = 0;  // um2
};

struct Drawing {
    std::string cell;
    Coord width = 0, height = 0;
    std::vector<DrawnShape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
    std::vector<Rect> obstruction_m1, obstruction_m2;
};

// The template's own shapes: rails, taps, ring, implants, wells and boundary.
void draw_template(Drawing& d, const Template& t, bool has_nmos);

Drawing draw(const SizedCell& cell, const Template& t, const Layout& layout);

// Our own check of the drawn shapes against the rule table's spacings and areas. It repeats what the
// model promises, on the final shapes, so a fault in the model shows as an error here rather than in DRC.
std::vector<std::string> self_check(const Drawing& d, const RuleTable& rules);

std::string cell_lef(const Drawing& d, const Template& t, bool spacer);
std::string site_lef(const Template& t);

}  // namespace agmat
