#include <doctest/doctest.h>

#include <algorithm>
#include <map>
#include <tuple>

#include "support.hpp"

using namespace agmat;

namespace {
Element landing(const Template& t, Coord x, Coord y) {
    return {Kind::Access, Row::N, -1, -1, 1, -1, 0, 0,
            {{Layer::Metal1, centred(x, y, t.via_m1_long, t.via_m1_short), true}}, "", 1};
}
Element wire(Coord x1, Coord x2, Coord y) {
    return {Kind::M1Node, Row::N, 0, -1, 1, -1, -1, 0, {{Layer::Metal1, {x1, y - 80, x2, y + 80}, true}}, "", 1};
}
}  // namespace

TEST_CASE("a Via1 landing with M1.b to another wire is legal, and 5 nm nearer it is not") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    Coord x = 720, y = 2520;
    Coord edge = x + t.via_m1_long;  // the landing's Metal1 ends 0.145 um from its centre
    CHECK_FALSE(clash_between(landing(t, x, y), wire(edge + 180, edge + 500, y), rules).any);
    Clash near = clash_between(landing(t, x, y), wire(edge + 175, edge + 500, y), rules);
    CHECK(near.any);
    CHECK(near.rule == "M1.b");
    CHECK_FALSE(near.overlap);
    CHECK(clash_between(wire(edge + 175, edge + 500, y), landing(t, x, y), rules).any);
    Clash over = clash_between(landing(t, x, y), wire(edge - 10, edge + 500, y), rules);
    CHECK(over.rule == "short");
}

TEST_CASE("landings sit only on Metal2 columns and Metal1 tracks, inside the cell") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    SizedCell cell = prepare(inverter_request()).cell;
    RoutingGraph g = build_routing_graph(cell, t, rules, 4);
    int landings = 0;
    for (const auto& e : g.elements) {
        if (e.kind != Kind::Access) continue;
        ++landings;
        const Rect& r = e.shapes.front().rect;
        CHECK((r.x1 + r.x2) / 2 == t.metal2_x(e.column));
        CHECK((r.y1 + r.y2) / 2 == t.track_y(e.track));
        CHECK(r.x1 >= rules.nm("M1.b") / 2);
        CHECK(r.x2 <= g.width - rules.nm("M1.b") / 2);
    }
    CHECK(landings == 4 * 11);
}

TEST_CASE("every conflict names a rule of the table or a short") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    RoutingGraph g = build_routing_graph(prepare(inverter_request()).cell, t, rules, 4);
    REQUIRE_FALSE(g.conflicts.empty());
    for (const auto& c : g.conflicts) CHECK((c.rule == "short" || rules.has(c.rule)));
}

TEST_CASE("a relaxed Metal1 spacing lets more pairs of elements carry two nets") {
    RuleTable rules = RuleTable::load(rules_path);
    auto j = nlohmann::json::parse(read_text(rules_path));
    for (auto& rule : j["rules"])
        if (rule["name"] == "M1.b") rule["value"] = 0.14;
    RuleTable relaxed = RuleTable::parse(j.dump(), "relaxed.json");
    Template t = plain_template(rules);
    SizedCell cell = prepare(inverter_request()).cell;
    auto count = [&](const RuleTable& r) {
        int n = 0;
        for (const auto& c : build_routing_graph(cell, t, r, 4).conflicts) n += c.rule == "M1.b";
        return n;
    };
    CHECK(count(relaxed) < count(rules));
}

TEST_CASE("a one-contact diffusion's Metal1 meets M1.d alone, and a three-contact one is left as it is") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    auto metal = [&](Coord w) {
        for (const auto& s : diffusion_contact_shapes(t, Row::N, 1000, w))
            if (s.layer == Layer::Metal1) return s.rect;
        return Rect{};
    };
    Rect narrow = metal(300), wide = metal(980);
    CHECK(narrow.area_nm2() >= rules.nm2("M1.d"));
    CHECK(narrow.height() == 565);
    CHECK(wide.height() == 3 * 160 + 2 * 180 + 2 * 50);  // three contacts and their end caps
}

TEST_CASE("two pads of one gate at different offsets may not both be drawn, even on one net") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    RoutingGraph g = build_routing_graph(prepare(inverter_request()).cell, t, rules, 4);
    std::vector<int> pads;
    for (size_t e = 0; e < g.elements.size(); ++e)
        if (g.elements[e].kind == Kind::GateContact && g.elements[e].row == Row::N && g.elements[e].slot == 1) pads.push_back(static_cast<int>(e));
    REQUIRE(pads.size() == 3);
    int pairs = 0;
    for (const auto& c : g.conflicts)
        if (std::count(pads.begin(), pads.end(), c.a) && std::count(pads.begin(), pads.end(), c.b)) {
            ++pairs;
            CHECK(c.rule == "Cnt.b");
            CHECK_FALSE(c.same_net_ok);
        }
    CHECK(pairs == 3);
}

// The Metal2 columns of this template sit 0.02 um left of the library's, so the Metal1 of each
// landing and via on the first column would come within M1.b / 2 of the left edge.
TEST_CASE("no routing shape comes within half a spacing of a side edge, nor Metal2 of the top or bottom") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = Template::load("tests/cases/engine/near_edge.json", rules, 130);
    auto keep = [&](Layer layer) { return (rules.nm(space_rule(layer)) + 1) / 2; };
    REQUIRE(t.metal2_x(0) - t.via_m1_long < keep(Layer::Metal1));

    RoutingGraph g = build_routing_graph(prepare(inverter_request()).cell, t, rules, 4);
    int shapes = 0;
    for (const auto& e : g.elements) {
        if (e.kind == Kind::Rail) continue;
        for (const auto& s : e.shapes) {
            if (!s.drawn || space_rule(s.layer).empty() || s.layer == Layer::Activ) continue;
            CAPTURE(static_cast<int>(e.kind));
            CAPTURE(e.slot);
            CAPTURE(e.column);
            CAPTURE(e.track);
            CHECK(s.rect.x1 >= keep(s.layer));
            CHECK(s.rect.x2 <= g.width - keep(s.layer));
            if (s.layer == Layer::Metal2) CHECK((s.rect.y1 >= keep(s.layer) && s.rect.y2 <= t.height - keep(s.layer)));
            ++shapes;
        }
    }
    CHECK(shapes > 0);
}

TEST_CASE("Metal2 across columns runs only on the tracks the request names, and its conflicts come from the rule table") {
    RuleTable rules = RuleTable::load(rules_path);
    Template t = plain_template(rules);
    SizedCell cell = prepare(inverter_request()).cell;
    RoutingGraph plain = build_routing_graph(cell, t, rules, 6);
    CHECK(std::none_of(plain.elements.begin(), plain.elements.end(), [](const Element& e) { return e.kind == Kind::M2Across; }));
    t.metal2_across = {2, 9};
    RoutingGraph g = build_routing_graph(cell, t, rules, 6);
    std::map<std::tuple<int, int>, int> node;  // (column, track)
    int across = -1, count = 0;
    for (size_t e = 0; e < g.elements.size(); ++e) {
        const Element& x = g.elements[e];
        if (x.kind == Kind::M2Node) node[{x.column, x.track}] = static_cast<int>(e);
        if (x.kind != Kind::M2Across) continue;
        ++count;
        CHECK((x.track == 2 || x.track == 9));
        CHECK(x.column2 == x.column + 1);
        if (x.column == 1 && x.track == 2) across = static_cast<int>(e);
    }
    CHECK(count > 0);
    REQUIRE(across >= 0);
    // Its two ends are the Metal2 nodes of its columns on its track.
    int linked = 0;
    for (const auto& l : g.links)
        if (l.element == across) {
            CHECK(((l.a == node.at({1, 2}) && l.b == node.at({2, 2})) || (l.a == node.at({2, 2}) && l.b == node.at({1, 2}))));
            ++linked;
        }
    CHECK(linked == 1);
    auto conflict = [&](int a, int b) {
        for (const auto& c : g.conflicts)
            if ((c.a == a && c.b == b) || (c.a == b && c.b == a)) return true;
        return false;
    };
    // A node of another net on the next track at either of its columns overlaps it; one two
    // columns on keeps 0.28 um, and one two tracks away 0.38 um. Its end node, as every node, keeps
    // another net's node two tracks away at M2.b.
    CHECK(conflict(across, node.at({1, 3})));
    CHECK(conflict(across, node.at({2, 3})));
    CHECK_FALSE(conflict(across, node.at({3, 3})));
    CHECK_FALSE(conflict(across, node.at({1, 4})));
    CHECK(conflict(node.at({1, 2}), node.at({1, 4})));
}
