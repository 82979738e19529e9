#include <doctest/doctest.h>

#include "support.hpp"

using namespace agmat;

namespace {

// A cell eight sites wide with pin A's Metal1 and any other shapes given
Drawing with_pin(const Template& t, const std::vector<Rect>& metal1) {
    Drawing d;
    d.width = t.width(8);
    d.height = t.height;
    Pin pin;
    pin.name = "A";
    pin.use = "SIGNAL";
    pin.metal1 = metal1;
    for (const auto& r : metal1) d.shapes.push_back({Layer::Metal1, r, "A"});
    d.pins.push_back(pin);
    return d;
}

// A Metal1 wire along a track over `count` slots from `first`
Rect span(const Template& t, int first, int count, int track) {
    return {t.slot_x(first) - t.m1_half, t.track_y(track) - t.m1_half, t.slot_x(first + count - 1) + t.m1_half, t.track_y(track) + t.m1_half};
}

}  // namespace

// Slots lie 0.36 um apart and Metal2 columns 0.48 um, so four slots make every phase of a slot
// against the columns.
TEST_CASE("a span of three slots holds a landing at every slot phase, and a span of two at only some") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    std::set<Coord> phases;
    std::vector<int> two_slot_landings;
    for (int s = 1; s <= 4; ++s) {
        phases.insert((t.slot_x(s) - t.metal2_offset) % t.site_width);
        Drawing three = with_pin(t, {span(t, s, 3, 5)});
        CAPTURE(s);
        CHECK_FALSE(pin_landings(three, t, rules, three.pins[0]).empty());
        Drawing two = with_pin(t, {span(t, s, 2, 5)});
        two_slot_landings.push_back(static_cast<int>(pin_landings(two, t, rules, two.pins[0]).size()));
    }
    CHECK(phases.size() == 4);
    CHECK(std::count(two_slot_landings.begin(), two_slot_landings.end(), 0) == 2);
    Drawing two = with_pin(t, {span(t, 2, 2, 5)});
    CHECK(pin_faults(two, t, rules) == std::vector<std::string>{"pin A has no legal Via1 landing"});
}

TEST_CASE("a landing pad 5 nm off its Metal2 column is refused") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Coord x = t.metal2_x(3), y = t.track_y(5);
    Drawing on = with_pin(t, {centred(x, y, t.via_m1_long, t.via_m1_short)});
    CHECK(pin_landings(on, t, rules, on.pins[0]) == std::vector<std::pair<Coord, Coord>>{{x, y}});
    Drawing off = with_pin(t, {centred(x + 5, y, t.via_m1_long, t.via_m1_short)});
    CHECK(pin_landings(off, t, rules, off.pins[0]).empty());
}

TEST_CASE("a landing with another net's Metal1 at M1.b is kept, and 5 nm nearer refused") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Coord x = t.metal2_x(3), y = t.track_y(5);
    Rect pad = centred(x, y, t.via_m1_long, t.via_m1_short);
    for (Coord nearer : {0, 5}) {
        Drawing d = with_pin(t, {pad});
        Coord left = pad.x2 + rules.nm("M1.b") - nearer;
        d.shapes.push_back({Layer::Metal1, {left, y - 500, left + t.m1_half * 2, y + 500}, "B"});
        CAPTURE(nearer);
        CHECK(pin_landings(d, t, rules, d.pins[0]).empty() == (nearer > 0));
    }
}

TEST_CASE("a landing with another net's Metal2 at M2.b from its Metal2 is kept, and 5 nm nearer refused") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Coord x = t.metal2_x(3), y = t.track_y(5);
    for (Coord nearer : {0, 5}) {
        Drawing d = with_pin(t, {centred(x, y, t.via_m1_long, t.via_m1_short)});
        Coord right_edge = std::max(t.via_m2_short, t.m2_half);
        Coord left = x + right_edge + rules.nm("M2.b") - nearer;
        d.shapes.push_back({Layer::Metal2, {left, y - 500, left + 2 * t.m2_half, y + 500}, "B"});
        CAPTURE(nearer);
        CHECK(pin_landings(d, t, rules, d.pins[0]).empty() == (nearer > 0));
    }
}

// The LEF writes every Metal2 of the cell as an obstruction, a trunk among them, so a landing keeps
// clear of its own net's Metal2 as of another's: its via's node is 0.72 um tall.
TEST_CASE("a pin's only landing beside a trunk of its own net is refused, and one two tracks from it kept (R4)") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Coord x = t.metal2_x(3), y = t.track_y(8);
    for (int below : {1, 2}) {
        for (const std::string net : {"A", "B"}) {
            Drawing d = with_pin(t, {centred(x, y, t.via_m1_long, t.via_m1_short)});
            Coord trunk = t.track_y(8 - below);
            d.shapes.push_back({Layer::Metal2, {t.m2_half, trunk - t.m2_half, d.width - t.m2_half, trunk + t.m2_half}, net});
            CAPTURE(below);
            CAPTURE(net);
            CHECK(pin_landings(d, t, rules, d.pins[0]).empty() == (below == 1));
        }
    }
}
