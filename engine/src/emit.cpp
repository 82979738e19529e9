#include "emit.hpp"

#include <algorithm>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace agmat {

namespace {

std::string um(Coord nm) {
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.3f", nm / 1000.0);
    std::string s = buf;
    while (s.size() > 1 && s.back() == '0') s.pop_back();
    if (s.back() == '.') s.pop_back();
    if (s == "-0") s = "0";
    return s;
}

// The group of each shape, where shapes that `meet` share a group.
std::vector<int> groups(const std::vector<const DrawnShape*>& shapes, const std::function<bool(const DrawnShape&, const DrawnShape&)>& meet) {
    std::vector<int> group(shapes.size());
    for (size_t i = 0; i < group.size(); ++i) group[i] = static_cast<int>(i);
    std::function<int(int)> root = [&](int i) { return group[i] == i ? i : group[i] = root(group[i]); };
    for (size_t i = 0; i < shapes.size(); ++i)
        for (size_t j = i + 1; j < shapes.size(); ++j)
            if (meet(*shapes[i], *shapes[j])) group[root(static_cast<int>(i))] = root(static_cast<int>(j));
    for (size_t i = 0; i < group.size(); ++i) group[i] = root(static_cast<int>(i));
    return group;
}

}  // namespace

void draw_template(Drawing& d, const Template& t, bool has_nmos) {
    Coord W = d.width, H = t.height;
    auto add = [&](Layer l, Rect r, const std::string& net = "") { d.shapes.push_back({l, r, net}); };

    add(Layer::prBoundary, {0, 0, W, H}, "");
    d.shapes.back().purpose = "boundary";
    add(Layer::Metal1, {0, -t.rail_width / 2, W, t.rail_width / 2}, "VSS");
    add(Layer::Metal1, {0, H - t.rail_width / 2, W, H + t.rail_width / 2}, "VDD");

    // Substrate tie under VSS, joined to the ring's sides and top strip.
    add(Layer::Activ, {0, -t.tap_half, W, t.tap_half}, "VSS");
    add(Layer::pSD, {0, -t.ptap_psd_half, W, t.ptap_psd_half});
    for (Coord x = t.site_width / 2; x + t.diff_half <= W + t.site_width / 2 && x < W; x += t.site_width)
        add(Layer::Cont, centred(x, 0, t.contact_half, t.contact_half), "VSS");
    for (Coord edge : {Coord(0), W}) {
        add(Layer::Activ, {edge - t.side_half, -t.tap_half, edge + t.side_half, t.ring_top}, "VSS");
        add(Layer::pSD, {edge - t.leg_half, -t.ptap_psd_half, edge + t.leg_half, t.ring_top + t.ptap_psd_half - t.tap_half});
    }
    add(Layer::Activ, {0, t.ring_bottom, W, t.ring_top}, "VSS");
    add(Layer::pSD, {0, t.ring_psd_bottom, W, t.psd_top});
    if (!has_nmos) add(Layer::pSD, {0, t.ptap_psd_half, W, t.ring_psd_bottom});

    // NWell and its tie under VDD.
    add(Layer::NWell, {0, t.nwell_bottom, W, t.nwell_top});
    Coord left = t.ntap_inset, right = W - t.ntap_inset;
    if (right - left >= 2 * t.diff_half) {
        add(Layer::Activ, {left, H - t.tap_half, right, H + t.tap_half}, "VDD");
        for (Coord x = t.site_width / 2; x < W; x += t.site_width)
            if (x - t.diff_half >= left && x + t.diff_half <= right) add(Layer::Cont, centred(x, H, t.contact_half, t.contact_half), "VDD");
    }
}

Drawing draw(const SizedCell& cell, const Template& t, const Layout& layout) {
    Drawing d;
    d.cell = cell.name;
    d.width = t.width(layout.sites);
    d.height = t.height;
    bool has_nmos = false;
    for (const auto& tr : cell.transistors) has_nmos |= tr.type == Row::N;
    draw_template(d, t, has_nmos);

    // Devices: each gate's Activ reaches the contacts beside it, or the next gate's edge across a shared junction.
    for (int row = 0; row < 2; ++row) {
        const auto& slots = layout.rows[row];
        Row r = static_cast<Row>(row);
        for (int s = 0; s < static_cast<int>(slots.size()); ++s) {
            if (slots[s].type != SlotContent::Gate) continue;
            const Transistor& tr = cell.transistors[slots[s].transistor];
            Coord x = t.slot_x(s);
            auto reach = [&](int side) {
                int o = s + side;
                if (slots[o].type == SlotContent::Contacted) return t.slot_x(o) + side * t.diff_half;
                if (slots[o].type == SlotContent::Uncontacted) o += side;
                return t.slot_x(o) - side * t.gate_length / 2;
            };
            d.shapes.push_back({Layer::Activ, {reach(-1), t.activ_low(r, tr.w), reach(1), t.activ_high(r, tr.w)}, ""});
            Coord yg = t.gate_track_y(r);
            Rect stub = r == Row::N ? Rect{x - t.gate_length / 2, t.activ_low(r, tr.w) - t.gate_overhang, x + t.gate_length / 2, yg}
                                    : Rect{x - t.gate_length / 2, yg, x + t.gate_length / 2, t.activ_high(r, tr.w) + t.gate_overhang};
            d.shapes.push_back({Layer::GatPoly, stub, tr.gate});
        }
    }

    const auto& el = layout.graph.elements;
    for (size_t e = 0; e < el.size(); ++e) {
        int n = layout.element_net[e];
        if (n < 0 || el[e].kind == Kind::Rail || el[e].kind == Kind::GateStub) continue;
        for (const auto& s : el[e].shapes)
            if (s.drawn) d.shapes.push_back({s.layer, s.rect, layout.nets[n]});
    }

    // Pins: every Metal1 shape of a port's net, with the label on a landing or the rail.
    std::map<std::string, std::vector<Rect>> m1, m2;
    for (const auto& s : d.shapes) {
        if (s.net.empty()) continue;
        if (s.layer == Layer::Metal1) m1[s.net].push_back(s.rect);
        if (s.layer == Layer::Metal2) m2[s.net].push_back(s.rect);
    }
    std::set<std::string> drives;
    std::map<std::string, double> gate_area;
    for (const auto& tr : cell.transistors) {
        drives.insert(tr.drain);
        drives.insert(tr.source);
        gate_area[tr.gate] += tr.w * cell.sizing.length / 1e6;
    }
    std::map<std::string, double> diff_area;
    for (int row = 0; row < 2; ++row) {
        const auto& slots = layout.rows[row];
        for (int s = 0; s < static_cast<int>(slots.size()); ++s)
            if (slots[s].type == SlotContent::Contacted) {
                Coord left = s > 0 && slots[s - 1].type == SlotContent::Gate ? t.slot_x(s - 1) + t.gate_length / 2 : t.slot_x(s) - t.diff_half;
                Coord right = s + 1 < static_cast<int>(slots.size()) && slots[s + 1].type == SlotContent::Gate
                                  ? t.slot_x(s + 1) - t.gate_length / 2 : t.slot_x(s) + t.diff_half;
                diff_area[slots[s].net] += (right - left) * slots[s].width / 1e6;
            }
    }
    for (const auto& port : cell.ports) {
        Pin pin;
        pin.name = port;
        if (port == "VDD" || port == "VSS") {
            pin.direction = "INOUT";
            pin.use = port == "VDD" ? "POWER" : "GROUND";
        } else {
            // As *.PININFO gives it, else an output wherever a drain or source meets the port
            auto given = cell.directions.find(port);
            if (given == cell.directions.end()) pin.direction = drives.count(port) ? "OUTPUT" : "INPUT";
            else pin.direction = given->second == 'I' ? "INPUT" : given->second == 'O' ? "OUTPUT" : "INOUT";
            pin.use = "SIGNAL";
            pin.gate_area = gate_area[port];
            pin.diff_area = diff_area[port];
        }
        pin.metal1 = m1[port];
        d.pins.push_back(pin);
        if (port == "VDD" || port == "VSS") {
            d.labels.push_back({port, Layer::Metal1, d.width / 2, port == "VDD" ? t.height : 0});
            continue;
        }
        for (size_t e = 0; e < el.size(); ++e)
            if (el[e].kind == Kind::Access && layout.element_net[e] >= 0 && layout.nets[layout.element_net[e]] == port) {
                d.labels.push_back({port, Layer::Metal1, t.metal2_x(el[e].column), t.track_y(el[e].track)});
                break;
            }
    }
    for (const auto& [net, rects] : m1)
        if (!cell.is_port(net)) d.obstruction_m1.insert(d.obstruction_m1.end(), rects.begin(), rects.end());
    for (const auto& [net, rects] : m2) d.obstruction_m2.insert(d.obstruction_m2.end(), rects.begin(), rects.end());
    for (const auto& pin : d.pins)
        for (const auto& r : pin.metal1) d.shapes.push_back({Layer::Metal1, r, pin.name, "pin"});
    return d;
}

std::vector<std::string> self_check(const Drawing& d, const RuleTable& rules) {
    std::vector<std::string> faults;
    std::map<Layer, std::vector<const DrawnShape*>> by_layer;
    for (const auto& s : d.shapes)
        if (s.purpose == "drawing") by_layer[s.layer].push_back(&s);
    auto where = [](const Rect& r) { return "(" + um((r.x1 + r.x2) / 2) + ", " + um((r.y1 + r.y2) / 2) + ")"; };

    std::map<Layer, std::pair<std::string, std::string>> width_space = {
        {Layer::GatPoly, {"Gat.a", "Gat.b"}}, {Layer::Cont, {"Cnt.a", "Cnt.b"}}, {Layer::Metal1, {"M1.a", "M1.b"}},
        {Layer::Via1, {"V1.a", "V1.b"}}, {Layer::Metal2, {"M2.a", "M2.b"}}};
    for (const auto& [layer, names] : width_space) {
        Coord width = rules.nm(names.first), space = rules.nm(names.second);
        const auto& shapes = by_layer[layer];
        for (const auto* s : shapes)
            if (std::min(s->rect.width(), s->rect.height()) < width)
                faults.push_back(names.first + " at " + where(s->rect));
        for (size_t i = 0; i < shapes.size(); ++i)
            for (size_t j = i + 1; j < shapes.size(); ++j) {
                const Rect &a = shapes[i]->rect, &b = shapes[j]->rect;
                bool other_net = shapes[i]->net != shapes[j]->net || shapes[i]->net.empty();
                bool cut = is_cut(layer);
                if ((other_net || cut) && (joined(a, b) || too_close(a, b, space))) {
                    faults.push_back(names.second + " between " + (shapes[i]->net.empty() ? "?" : shapes[i]->net) + " at " + where(a) +
                                     " and " + (shapes[j]->net.empty() ? "?" : shapes[j]->net) + " at " + where(b));
                } else if (!other_net && too_close(a, b, space)) {
                    // One net's shapes this close form a notch unless a third shape fills the gap.
                    Rect gap = bridge(a, b);
                    bool filled = std::any_of(shapes.begin(), shapes.end(), [&](const DrawnShape* c) {
                        return c->net == shapes[i]->net && c->rect.contains(gap) && joined(c->rect, a) && joined(c->rect, b);
                    });
                    if (!filled) faults.push_back(names.second + " notch in " + shapes[i]->net + " at " + where(a) + " and " + where(b));
                }
            }
    }

    // Each net is one piece through poly, contacts, Metal1, Via1 and Metal2.
    {
        std::vector<const DrawnShape*> conductors;
        for (const auto& s : d.shapes)
            if (s.purpose == "drawing" && !s.net.empty() &&
                (s.layer == Layer::GatPoly || s.layer == Layer::Cont || s.layer == Layer::Metal1 || s.layer == Layer::Via1 || s.layer == Layer::Metal2 ||
                 s.layer == Layer::Activ))
                conductors.push_back(&s);
        // Only the taps' Activ carries a net here, so a contact on the ring joins VSS through it.
        auto meets = [](const DrawnShape& a, const DrawnShape& b) {
            auto cut_on = [](Layer cut, Layer other) {
                return (cut == Layer::Cont && (other == Layer::GatPoly || other == Layer::Metal1 || other == Layer::Activ)) ||
                       (cut == Layer::Via1 && (other == Layer::Metal1 || other == Layer::Metal2));
            };
            if (a.layer == b.layer) return joined(a.rect, b.rect);
            bool overlap = gap_x(a.rect, b.rect) < 0 && gap_y(a.rect, b.rect) < 0;
            return overlap && (cut_on(a.layer, b.layer) || cut_on(b.layer, a.layer));
        };
        auto piece = groups(conductors, [&](const DrawnShape& a, const DrawnShape& b) { return a.net == b.net && meets(a, b); });
        std::map<std::string, std::set<int>> pieces;
        for (size_t i = 0; i < conductors.size(); ++i) pieces[conductors[i]->net].insert(piece[i]);
        for (const auto& [net, roots] : pieces)
            if (roots.size() > 1) faults.push_back("net " + net + " is drawn in " + std::to_string(roots.size()) + " pieces");
    }

    // Area of each joined piece of metal.
    for (const auto& [layer, rule] : std::map<Layer, std::string>{{Layer::Metal1, "M1.d"}, {Layer::Metal2, "M2.d"}, {Layer::GatPoly, "Gat.e"}}) {
        const auto& shapes = by_layer[layer];
        auto piece = groups(shapes, [](const DrawnShape& a, const DrawnShape& b) { return joined(a.rect, b.rect); });
        std::map<int, std::vector<Rect>> pieces;
        for (size_t i = 0; i < shapes.size(); ++i) pieces[piece[i]].push_back(shapes[i]->rect);
        for (const auto& [root, rects] : pieces)
            if (union_area(rects) < rules.nm2(rule)) faults.push_back(rule + " at " + where(rects.front()));
    }
    return faults;
}

std::vector<std::pair<Coord, Coord>> pin_landings(const Drawing& d, const Template& t, const RuleTable& rules, const Pin& pin) {
    Coord m1_space = rules.nm("M1.b"), m2_space = rules.nm("M2.b"), keep = (m2_space + 1) / 2;
    auto covered = [&](const Rect& strip) {
        std::vector<Rect> parts;
        for (const auto& r : pin.metal1) {
            Rect c{std::max(r.x1, strip.x1), std::max(r.y1, strip.y1), std::min(r.x2, strip.x2), std::min(r.y2, strip.y2)};
            if (!c.empty()) parts.push_back(c);
        }
        return union_area(parts) == strip.area_nm2();
    };
    // The LEF writes all of the cell's Metal2 as obstructions, so on Metal2 the pin's own net is foreign too.
    auto clear = [&](const Rect& r, Layer layer, Coord space) {
        for (const auto& s : d.shapes)
            if (s.layer == layer && s.purpose == "drawing" && (s.net != pin.name || layer == Layer::Metal2) &&
                (joined(s.rect, r) || too_close(s.rect, r, space)))
                return false;
        return true;
    };
    std::vector<std::pair<Coord, Coord>> out;
    for (int j = 0; t.metal2_x(j) < d.width; ++j)
        for (int k = 1; k < t.tracks; ++k) {
            Coord x = t.metal2_x(j), y = t.track_y(k);
            Rect pad = centred(x, y, t.via_m1_long, t.via_m1_short);
            Rect m2_pad = centred(x, y, t.via_m2_short, t.via_m2_long), m2_node = centred(x, y, t.m2_half, t.m2_node_half);
            bool inside = true;
            for (const Rect& r : {m2_pad, m2_node}) inside &= r.x1 >= keep && r.x2 <= d.width - keep && r.y1 >= keep && r.y2 <= d.height - keep;
            if (inside && covered(centred(x, y, t.via_m1_long, t.m1_half)) && clear(pad, Layer::Metal1, m1_space) &&
                clear(m2_pad, Layer::Metal2, m2_space) && clear(m2_node, Layer::Metal2, m2_space))
                out.push_back({x, y});
        }
    return out;
}

std::vector<std::string> pin_faults(const Drawing& d, const Template& t, const RuleTable& rules) {
    std::vector<std::string> faults;
    for (const auto& pin : d.pins)
        if (pin.use == "SIGNAL" && pin_landings(d, t, rules, pin).empty()) faults.push_back("pin " + pin.name + " has no legal Via1 landing");
    return faults;
}

std::vector<std::string> tie_faults(const Drawing& d, const Template& t, const RuleTable& rules) {
    Coord limit = rules.nm("LU.d1"), ring_y = t.track_y(t.ring_track);
    std::vector<Coord> on_strip, under_vss;
    for (const auto& s : d.shapes) {
        if (s.layer != Layer::Cont || s.purpose != "drawing") continue;
        Coord x = (s.rect.x1 + s.rect.x2) / 2;
        if (s.rect.y1 >= t.ring_bottom && s.rect.y2 <= t.ring_top) on_strip.push_back(x);
        if (s.rect.y1 >= -t.tap_half && s.rect.y2 <= t.tap_half) under_vss.push_back(x);
    }
    // From a side of the cell down its ring side to the nearest tap contact under VSS
    auto down = [&](Coord edge) {
        Coord best = -1;
        for (Coord x : under_vss) {
            Coord dist = ring_y + std::abs(x - edge);
            if (best < 0 || dist < best) best = dist;
        }
        return best;
    };
    Coord left = down(0), right = down(d.width);
    Coord worst = -1, at = 0;
    for (Coord x = 0; x <= d.width; x += t.grid) {
        Coord best = -1;
        auto take = [&](Coord dist) {
            if (dist >= 0 && (best < 0 || dist < best)) best = dist;
        };
        for (Coord c : on_strip) take(std::abs(x - c));
        if (left >= 0) take(x + left);
        if (right >= 0) take(d.width - x + right);
        if (best < 0) return {"LU.d1: the ring's top strip has no contact within reach"};
        if (best > worst) {
            worst = best;
            at = x;
        }
    }
    if (worst > limit)
        return {"LU.d1: the ring's top strip at x = " + um(at) + " lies " + um(worst) + " um from its nearest contact, over " + um(limit)};
    return {};
}

std::string cell_lef(const Drawing& d, const Template& t, bool spacer) {
    std::ostringstream out;
    auto rect = [&](const Rect& r) { return "RECT " + um(r.x1) + " " + um(r.y1) + " " + um(r.x2) + " " + um(r.y2) + " ;"; };
    out << "# Generated by agmat from its own shapes of " << d.cell << "; remade by make, not edited.\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << d.cell << "\n";
    out << "  CLASS " << (spacer ? "CORE SPACER" : "CORE") << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << d.cell << " 0 0 ;\n";
    out << "  SIZE " << um(d.width) << " BY " << um(d.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << t.site << " ;\n";
    for (const auto& pin : d.pins) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << pin.direction << " ;\n";
        out << "    USE " << pin.use << " ;\n";
        if (pin.use != "SIGNAL") out << "    SHAPE ABUTMENT ;\n";
        char area[64];
        if (pin.gate_area > 0) {
            std::snprintf(area, sizeof area, "%.4f", pin.gate_area);
            out << "    ANTENNAGATEAREA " << area << " LAYER Metal1 ;\n";
        }
        if (pin.diff_area > 0) {
            std::snprintf(area, sizeof area, "%.4f", pin.diff_area);
            out << "    ANTENNADIFFAREA " << area << " LAYER Metal1 ;\n";
        }
        out << "    PORT\n      LAYER Metal1 ;\n";
        std::vector<Rect> rects = pin.metal1;
        std::sort(rects.begin(), rects.end());
        rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
        for (const auto& r : rects) out << "        " << rect(r) << "\n";
        out << "    END\n  END " << pin.name << "\n";
    }
    if (!d.obstruction_m1.empty() || !d.obstruction_m2.empty()) {
        out << "  OBS\n";
        for (auto [name, rects] : {std::make_pair("Metal1", d.obstruction_m1), std::make_pair("Metal2", d.obstruction_m2)}) {
            if (rects.empty()) continue;
            std::sort(rects.begin(), rects.end());
            rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
            out << "    LAYER " << name << " ;\n";
            for (const auto& r : rects) out << "      " << rect(r) << "\n";
        }
        out << "  END\n";
    }
    out << "END " << d.cell << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string site_lef(const Template& t) {
    std::ostringstream out;
    out << "# Generated by agmat from the row template " << t.site << "; remade by make, not edited.\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "SITE " << t.site << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(t.site_width) << " BY " << um(t.height) << " ;\nEND " << t.site
        << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace agmat
