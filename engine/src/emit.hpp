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

// Where a router's Via1 may land on a pin: a point on a Metal2 column and a Metal1 track where the
// pin's Metal1 covers the via's pad along the track (V1.c1 at both ends) for a wire's width, the
// pad keeps M1.b from every other net's Metal1, and the via's Metal2, with the shortest piece that
// meets M2.d, keeps M2.b from all of the cell's Metal2, which the LEF writes as obstructions, and
// half of it inside the cell's edges.
std::vector<std::pair<Coord, Coord>> pin_landings(const Drawing& d, const Template& t, const RuleTable& rules, const Pin& pin);
// A fault for each signal pin without a landing
std::vector<std::string> pin_faults(const Drawing& d, const Template& t, const RuleTable& rules);

// LU.d1 on the ring's top strip: every point of it lies within the rule's distance of a contact,
// measured along the tie Activ, through the ring's sides to the tap contacts under VSS or to a
// contact on the strip itself. A fault names the farthest point.
std::vector<std::string> tie_faults(const Drawing& d, const Template& t, const RuleTable& rules);

std::string cell_lef(const Drawing& d, const Template& t, bool spacer);
std::string site_lef(const Template& t);

}  // namespace agmat
