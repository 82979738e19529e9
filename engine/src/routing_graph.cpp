#include "routing_graph.hpp"

#include <algorithm>
#include <set>
#include <tuple>
#include <stdexcept>

namespace agmat {

bool is_vertex(Kind kind) {
    switch (kind) {
    case Kind::M1Across:
    case Kind::M1Along:
    case Kind::M2Along:
    case Kind::M2Across:
    case Kind::PolyBridge:
    case Kind::GateContact:
    case Kind::RingContact: return false;
    default: return true;
    }
}

bool is_terminal(Kind kind) {
    return kind == Kind::Rail || kind == Kind::GateStub || kind == Kind::DiffContact || kind == Kind::Seam || kind == Kind::Trunk;
}

Coord ring_pad_half(const Template& t, const RuleTable& rules) {
    Coord side = t.contact_half * 2 + 2 * rules.nm("M1.c");
    while (side * side < rules.nm2("M1.d")) side += 2 * t.grid;
    return side / 2;
}

std::string space_rule(Layer layer) {
    switch (layer) {
    case Layer::Activ: return "Act.b";
    case Layer::GatPoly: return "Gat.b";
    case Layer::Cont: return "Cnt.b";
    case Layer::Metal1: return "M1.b";
    case Layer::Via1: return "V1.b";
    case Layer::Metal2: return "M2.b";
    default: return "";
    }
}

Clash clash_between(const Element& a, const Element& b, const RuleTable& rules) {
    Clash c;
    for (const auto& sa : a.shapes)
        for (const auto& sb : b.shapes) {
            if (sa.layer != sb.layer) continue;
            std::string space = space_rule(sa.layer);
            if (space.empty()) continue;
            // Cuts of one net may not merge either: the PDK reads two squares that meet as a ContBar.
            bool cut = is_cut(sa.layer);
            if (cut && (joined(sa.rect, sb.rect) || too_close(sa.rect, sb.rect, rules.nm(space)))) {
                c.any = c.cut = true;
                c.rule = space;
            } else if (joined(sa.rect, sb.rect)) {
                c.any = c.overlap = true;
            } else if (too_close(sa.rect, sb.rect, rules.nm(space))) {
                c.any = true;
                if (c.rule.empty()) c.rule = space;
                c.gaps.push_back({sa.layer, bridge(sa.rect, sb.rect), sa.rect, sb.rect});
            } else {
                continue;
            }
            if (sa.layer == Layer::Metal2) c.metal2 = true;
        }
    if (c.overlap && !c.cut) c.rule = "short";
    return c;
}

Coord centre_x(const Element& e) {
    Coord lo = e.shapes.front().rect.x1, hi = e.shapes.front().rect.x2;
    for (const auto& s : e.shapes) {
        lo = std::min(lo, s.rect.x1);
        hi = std::max(hi, s.rect.x2);
    }
    return (lo + hi) / 2;
}

std::vector<std::set<int>> collisions(const RoutingGraph& graph) {
    std::vector<std::set<int>> out(graph.elements.size());
    for (const auto& c : graph.conflicts) {
        out[c.a].insert(c.b);
        out[c.b].insert(c.a);
    }
    return out;
}

bool links_collide(const std::vector<int>& a, const std::vector<int>& b, const std::vector<std::set<int>>& collide) {
    for (int x : a)
        for (int y : b)
            if (x == y || collide[x].count(y)) return true;
    return false;
}

std::vector<TrackCrossing> line_crossings(const RoutingGraph& graph, const Template& tmpl, int s, const std::vector<std::set<int>>& collide) {
    const auto& el = graph.elements;
    Coord line = (tmpl.slot_x(graph.origin + s) + tmpl.slot_x(graph.origin + s + 1)) / 2;
    auto left = [&](int v) { return centre_x(el[v]) < line; };
    std::map<std::tuple<int, bool, bool>, TrackCrossing> tracks;  // (track, poly, metal2)
    std::vector<TrackCrossing> out;
    for (const auto& link : graph.links) {
        if (el[link.a].kind == Kind::Rail || el[link.b].kind == Kind::Rail || left(link.a) == left(link.b)) continue;
        std::vector<int> elements = {link.a, link.b};
        if (link.element >= 0) elements.push_back(link.element);
        int track = el[link.a].track;
        bool poly = link.element >= 0 && el[link.element].kind == Kind::PolyBridge;
        bool metal2 = link.element >= 0 && el[link.element].kind == Kind::M2Across;
        if (track < 0 || track != el[link.b].track) {
            out.push_back({s, -1, poly, {elements}, true});  // a link's own elements carry one net
            continue;
        }
        TrackCrossing& t = tracks[{track, poly, metal2}];
        t.line = s;
        t.track = track;
        t.poly = poly;
        t.metal2 = metal2;
        t.links.push_back(elements);
    }
    for (auto& [key, t] : tracks) {
        t.exclusive = true;
        for (size_t i = 0; i < t.links.size() && t.exclusive; ++i)
            for (size_t j = i; j < t.links.size() && t.exclusive; ++j) t.exclusive = links_collide(t.links[i], t.links[j], collide);
        out.push_back(std::move(t));
    }
    return out;
}

std::vector<Shape> diffusion_contact_shapes(const Template& t, Row row, Coord x, Coord w) {
    int n = t.contacts_for(w);
    if (n < 1) throw std::runtime_error("a diffusion of " + std::to_string(w) + " nm holds no contact");
    Coord low = t.activ_low(row, w), enclosure = t.diff_half - t.contact_half;
    Coord span = n * 2 * t.contact_half + (n - 1) * (t.contact_pitch - 2 * t.contact_half);
    Coord room = w - 2 * enclosure;
    Coord slack = (room - span) / 2;
    slack -= slack % t.grid;
    Coord first = low + enclosure + slack;
    std::vector<Shape> shapes;
    for (int i = 0; i < n; ++i) {
        Coord y = first + i * t.contact_pitch;
        shapes.push_back({Layer::Cont, {x - t.contact_half, y, x + t.contact_half, y + 2 * t.contact_half}, true});
    }
    Coord top = first + (n - 1) * t.contact_pitch + 2 * t.contact_half;
    // The strip alone meets M1.d, so a contact never needs a stub of wire for its area.
    Coord bottom = first - t.m1_cap, end = top + t.m1_cap;
    Coord shortfall = t.m1_strip_length - (end - bottom);
    if (shortfall > 0) {
        Coord below = snap_up(shortfall / 2, t.grid);
        bottom -= below;
        end += shortfall - below;
    }
    shapes.push_back({Layer::Metal1, {x - t.m1_half, bottom, x + t.m1_half, end}, true});
    return shapes;
}

namespace {

struct Builder {
    const SizedCell& cell;
    const Template& t;
    const RuleTable& rules;
    RoutingGraph grid;
    std::vector<StageTrunk> trunks;

    Coord x_of(int slot) const { return t.slot_x(grid.origin + slot); }
    bool seam_slot(int slot) const { return (slot == 0 && grid.seam[0]) || (slot == grid.slots - 1 && grid.seam[1]); }
    // The crossing Metal1 at a seam reaches past the seam line, as the neighbour's does, and so does a
    // ring contact's pad: both stages hold these same shapes.
    bool at_seam(const Element& e) const {
        if (e.kind == Kind::Seam || e.kind == Kind::RingContact) return true;
        return e.kind == Kind::M1Across && (seam_slot(e.slot) || seam_slot(e.slot2));
    }

    Coord keep(Layer layer) const {
        std::string rule = space_rule(layer);
        return rule.empty() ? 0 : (rules.nm(rule) + 1) / 2;
    }

    // Drawn shapes on the routing layers must stay half a spacing inside the side edges, and Metal2
    // also inside the top and bottom, so that a neighbour or a flipped row never meets them. A router's
    // via beside a landing is the router's to keep clear of the neighbours.
    bool inside(const Element& e) const {
        if (at_seam(e)) return true;
        for (const auto& s : e.shapes) {
            if (!s.drawn || s.layer == Layer::Activ || s.layer == Layer::pSD || s.layer == Layer::NWell) continue;
            Coord k = keep(s.layer);
            if (s.rect.x1 < grid.left + k || s.rect.x2 > grid.right - k) return false;
            if (s.layer == Layer::Metal2 && (s.rect.y1 < k || s.rect.y2 > t.height - k)) return false;
        }
        return true;
    }

    void add(Element e) {
        if (e.kind != Kind::Rail && e.kind != Kind::Trunk && !inside(e)) return;
        grid.elements.push_back(std::move(e));
    }

    void build(int sites) {
        grid.sites = sites;
        grid.width = t.width(sites);
        grid.slots = t.slots_for(sites);
        grid.left = 0;
        grid.right = grid.width;
        fill();
    }

    void build(const Window& w) {
        if (w.slots < 2 || w.origin < 0) throw std::logic_error("a stage's window needs two slots or more");
        grid.origin = w.origin;
        grid.slots = w.slots;
        grid.seam[0] = w.seam[0];
        grid.seam[1] = w.seam[1];
        grid.left = w.seam[0] ? x_of(0) : 0;
        grid.right = w.seam[1] ? x_of(w.slots - 1) : w.right;
        grid.width = grid.right;
        if (!w.seam[1] && grid.right < x_of(w.slots - 1) + t.first_slot) throw std::logic_error("a stage's window ends inside the margin");
        if (!w.seam[0] && w.origin != 0) throw std::logic_error("only the first stage starts at the cell's left side");
        for (const auto& trunk : w.trunks)
            for (int side = 0; side < 2; ++side)
                if (trunk.onward[side] && !w.seam[side]) throw std::logic_error("a trunk runs on past a side with no seam");
        trunks = w.trunks;
        fill();
    }

    void fill() {
        int slots = grid.slots;
        const Coord h = t.m1_half, H = t.height;

        for (Row row : {Row::N, Row::P}) {
            std::set<Coord> widths;
            for (const auto& tr : cell.transistors)
                if (tr.type == row) widths.insert(tr.w);
            grid.diff_widths[static_cast<int>(row)].assign(widths.begin(), widths.end());
        }

        const Coord L = grid.left, R = grid.right;
        add({Kind::Rail, Row::N, -1, -1, 0, -1, -1, 0, {{Layer::Metal1, {L, -t.rail_width / 2, R, t.rail_width / 2}, true}}, "VSS", 0});
        add({Kind::Rail, Row::P, -1, -1, t.tracks, -1, -1, 0, {{Layer::Metal1, {L, H - t.rail_width / 2, R, H + t.rail_width / 2}, true}}, "VDD", 0});

        for (Row row : {Row::N, Row::P}) {
            Coord yg = t.gate_track_y(row);
            int track = row == Row::N ? t.nmos_gate_track : t.pmos_gate_track;
            for (int s = 1; s + 1 < slots; ++s) {
                if (seam_slot(s - 1) || seam_slot(s + 1)) continue;  // a gate needs a diffusion on each side
                Coord x = x_of(s);
                Rect stub = row == Row::N ? Rect{x - t.gate_length / 2, t.nact_bottom - t.gate_overhang, x + t.gate_length / 2, yg}
                                          : Rect{x - t.gate_length / 2, yg, x + t.gate_length / 2, t.pact_top + t.gate_overhang};
                add({Kind::GateStub, row, s, -1, track, -1, -1, 0, {{Layer::GatPoly, stub, true}}, "", 0});
                std::vector<Coord> offsets = {0};
                if (t.pad_shift) offsets = {-t.pad_shift, 0, t.pad_shift};
                for (Coord o : offsets) {
                    Coord cx = x + o;
                    add({Kind::GateContact, row, s, -1, track, -1, -1, o,
                         {{Layer::GatPoly, centred(cx, yg, t.pad_half, t.pad_half), true},
                          {Layer::Cont, centred(cx, yg, t.contact_half, t.contact_half), true},
                          {Layer::Metal1, centred(cx, yg, t.m1_half, t.contact_half + t.m1_cap), true}},
                         "", 2});
                }
                if (s + 2 < slots && !seam_slot(s + 2)) {
                    Coord x2 = x_of(s + 1);
                    add({Kind::PolyBridge, row, s, s + 1, track, -1, -1, 0,
                         {{Layer::GatPoly, {x - t.gate_length / 2, yg - t.gate_length / 2, x2 + t.gate_length / 2, yg + t.gate_length / 2}, true}},
                         "", static_cast<int>((x2 - x) / 10)});
                }
            }
            for (int s = 0; s < slots; ++s) {
                if (seam_slot(s)) continue;
                for (Coord w : grid.diff_widths[static_cast<int>(row)])
                    add({Kind::DiffContact, row, s, -1, -1, -1, -1, w, diffusion_contact_shapes(t, row, x_of(s), w), "", 0});
            }
        }

        Coord pad = ring_pad_half(t, rules);
        for (int s = 0; s < slots; ++s) {
            Coord x = x_of(s);
            for (int k = 1; k < t.tracks; ++k) {
                Coord y = t.track_y(k);
                add({seam_slot(s) ? Kind::Seam : Kind::M1Node, Row::N, s, -1, k, -1, -1, 0, {{Layer::Metal1, centred(x, y, h, h), true}}, "", 1});
                if (s + 1 < slots)
                    add({Kind::M1Across, Row::N, s, s + 1, k, -1, -1, 0,
                         {{Layer::Metal1, {x - h, y - h, x_of(s + 1) + h, y + h}, true}}, "", static_cast<int>(t.slot_pitch / 10)});
            }
            if (seam_slot(s)) {
                Coord y = t.track_y(t.ring_track);
                add({Kind::RingContact, Row::N, s, -1, t.ring_track, -1, -1, 0,
                     {{Layer::Cont, centred(x, y, t.contact_half, t.contact_half), true}, {Layer::Metal1, centred(x, y, pad, pad), true}}, "VSS", 0});
                continue;  // nothing runs along a seam slot
            }
            for (int k = 0; k < t.tracks; ++k)
                add({Kind::M1Along, Row::N, s, -1, k, k + 1, -1, 0,
                     {{Layer::Metal1, {x - h, t.track_y(k) - h, x + h, t.track_y(k + 1) + h}, true}}, "", static_cast<int>(t.track_pitch / 10)});
        }

        for (int j = 0; t.metal2_x(j) < grid.right; ++j) {
            Coord x = t.metal2_x(j);
            for (int k = 1; k < t.tracks; ++k) {
                Coord y = t.track_y(k);
                // The landing is drawn as the Metal1 of a Via1_XX, so the router's via of that shape lands
                // inside the pin. The cell's own Metal2 keeps clear of the via's Metal2 pad and of the
                // shortest Metal2 that meets M2.d there.
                add({Kind::Access, Row::N, -1, -1, k, -1, j, 0,
                     {{Layer::Metal1, centred(x, y, t.via_m1_long, t.via_m1_short), true},
                      {Layer::Metal2, centred(x, y, t.via_m2_long, t.via_m2_short), false},
                      {Layer::Metal2, centred(x, y, t.m2_half, t.m2_node_half), false}},
                     "", 1});
                // A via only where its Metal2 node, which carries the area rule, fits.
                Element node{Kind::M2Node, Row::N, -1, -1, k, -1, j, 0, {{Layer::Metal2, centred(x, y, t.m2_half, t.m2_node_half), true}}, "", 20};
                if (inside(node)) {
                    add({Kind::Via, Row::N, -1, -1, k, -1, j, 0,
                         {{Layer::Metal1, centred(x, y, t.via_m1_long, t.via_m1_short), true},
                          {Layer::Via1, centred(x, y, t.via_half, t.via_half), true},
                          {Layer::Metal2, centred(x, y, t.via_m2_short, t.via_m2_long), true}},
                         "", 40});
                    add(node);
                }
                if (k + 1 < t.tracks)
                    add({Kind::M2Along, Row::N, -1, -1, k, k + 1, j, 0,
                         {{Layer::Metal2, {x - t.m2_half, y - t.m2_half, x + t.m2_half, t.track_y(k + 1) + t.m2_half}, true}},
                         "", static_cast<int>(t.track_pitch / 5)});
                bool across = std::find(t.metal2_across.begin(), t.metal2_across.end(), k) != t.metal2_across.end();
                if (across && t.metal2_x(j + 1) < grid.right) {
                    Element wire{Kind::M2Across, Row::N, -1, -1, k, -1, j, 0,
                                 {{Layer::Metal2, {x - t.m2_half, y - t.m2_half, t.metal2_x(j + 1) + t.m2_half, y + t.m2_half}, true}},
                                 "", static_cast<int>(t.site_width / 5)};
                    wire.column2 = j + 1;
                    add(wire);
                }
            }
        }

        // A trunk ends half a spacing inside a side where it stops, and runs to the seam line where it
        // goes on, there to meet the next stage's piece of it.
        Coord keep2 = keep(Layer::Metal2);
        for (const auto& trunk : trunks)
            for (int k : trunk.tracks) {
                Coord x1 = trunk.onward[0] ? grid.left : grid.left + keep2, x2 = trunk.onward[1] ? grid.right : grid.right - keep2;
                Coord y = t.track_y(k);
                Element wire{Kind::Trunk, Row::N, -1, -1, k, -1, -1, 0, {{Layer::Metal2, {x1, y - t.m2_half, x2, y + t.m2_half}, true}}, trunk.net, 0};
                add(wire);
            }

        // Drop wires with no vertex at an end (cut off by the keep-out), then link what is left.
        if (!derive_links()) {
            grid.links.clear();
            derive_links();
        }
        derive_pairs();
    }

    // Wires link the vertices at their ends; landings, vias and diffusion contacts attach to the
    // Metal1 nodes they overlap, and a via to the Metal2 node under it.
    bool derive_links() {
        const auto& el = grid.elements;
        int n = static_cast<int>(el.size());
        std::map<std::tuple<int, int>, int> m1, m2;
        std::map<std::tuple<int, int>, int> stub;
        int rails[2] = {-1, -1};
        for (int e = 0; e < n; ++e) {
            const auto& x = el[e];
            if (x.kind == Kind::M1Node || x.kind == Kind::Seam) m1[{x.slot, x.track}] = e;
            if (x.kind == Kind::M2Node) m2[{x.column, x.track}] = e;
            if (x.kind == Kind::GateStub) stub[{static_cast<int>(x.row), x.slot}] = e;
            if (x.kind == Kind::Rail) rails[x.fixed_net == "VDD"] = e;
        }
        auto metal2_meets = [&](const Element& a, const Element& b) {
            for (const auto& sa : a.shapes)
                for (const auto& sb : b.shapes)
                    if (sa.drawn && sb.drawn && sa.layer == Layer::Metal2 && sb.layer == Layer::Metal2 && joined(sa.rect, sb.rect)) return true;
            return false;
        };
        auto find = [](const std::map<std::tuple<int, int>, int>& m, int a, int b) {
            auto it = m.find({a, b});
            return it == m.end() ? -1 : it->second;
        };
        auto node1 = [&](int slot, int track) {
            if (track == 0) return rails[0];
            if (track == t.tracks) return rails[1];
            return find(m1, slot, track);
        };
        auto link = [&](int a, int b, int element) {
            if (a < 0 || b < 0) return false;
            grid.links.push_back({a, b, element});
            return true;
        };
        std::vector<bool> keep(n, true);
        for (int e = 0; e < n; ++e) {
            const auto& x = el[e];
            int row = static_cast<int>(x.row);
            bool ok = true;
            switch (x.kind) {
            case Kind::M1Across: ok = link(node1(x.slot, x.track), node1(x.slot2, x.track), e); break;
            case Kind::M1Along: ok = link(node1(x.slot, x.track), node1(x.slot, x.track2), e); break;
            case Kind::M2Along: ok = link(find(m2, x.column, x.track), find(m2, x.column, x.track2), e); break;
            case Kind::M2Across: ok = link(find(m2, x.column, x.track), find(m2, x.column2, x.track), e); break;
            case Kind::PolyBridge: ok = link(find(stub, row, x.slot), find(stub, row, x.slot2), e); break;
            case Kind::GateContact: ok = link(find(stub, row, x.slot), node1(x.slot, x.track), e); break;
            case Kind::Trunk:
                // A node on the trunk's track or on a track beside it overlaps the trunk, and so does a
                // via's pad on its track: the trunk's net is reached through any of them.
                for (int other = 0; other < n; ++other)
                    if ((el[other].kind == Kind::M2Node || el[other].kind == Kind::Via) && metal2_meets(x, el[other])) link(e, other, -1);
                break;
            case Kind::Via: ok = link(e, find(m2, x.column, x.track), -1); [[fallthrough]];
            case Kind::Access:
            case Kind::DiffContact:
                for (const auto& [key, node] : m1) {
                    bool touch = false;
                    for (const auto& s : x.shapes)
                        if (s.drawn && s.layer == Layer::Metal1 && joined(s.rect, el[node].shapes.front().rect)) touch = true;
                    if (touch) link(e, node, -1);
                }
                break;
            default: break;
            }
            keep[e] = ok;
        }
        if (std::find(keep.begin(), keep.end(), false) != keep.end()) {
            std::vector<Element> kept;
            for (int e = 0; e < n; ++e)
                if (keep[e]) kept.push_back(el[e]);
            grid.elements = std::move(kept);
            return false;
        }
        grid.incident.assign(n, {});
        for (size_t i = 0; i < grid.links.size(); ++i) {
            grid.incident[grid.links[i].a].push_back(static_cast<int>(i));
            grid.incident[grid.links[i].b].push_back(static_cast<int>(i));
        }
        return true;
    }

    static Rect box_of(const Element& e) {
        Rect r = e.shapes.front().rect;
        for (const auto& s : e.shapes) {
            r.x1 = std::min(r.x1, s.rect.x1);
            r.y1 = std::min(r.y1, s.rect.y1);
            r.x2 = std::max(r.x2, s.rect.x2);
            r.y2 = std::max(r.y2, s.rect.y2);
        }
        return r;
    }

    // Fill the conflict and adjacency tables from each pair of shapes on one layer.
    void derive_pairs() {
        auto& el = grid.elements;
        int n = static_cast<int>(el.size());
        Coord reach = 0;
        for (Layer l : {Layer::GatPoly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2}) reach = std::max(reach, rules.nm(space_rule(l)));
        std::vector<Rect> boxes(n);
        std::vector<int> order(n);
        for (int i = 0; i < n; ++i) {
            boxes[i] = box_of(el[i]);
            order[i] = i;
        }
        std::sort(order.begin(), order.end(), [&](int a, int b) { return boxes[a].x1 < boxes[b].x1; });

        auto fillers_for = [&](int a, int b, const Gap& gap) {
            std::vector<int> found;
            const Rect& br = gap.bridge;
            for (int c = 0; c < n; ++c) {
                if (c == a || c == b || el[c].kind == Kind::Rail) continue;
                if (gap_x(boxes[c], br) > 0 || gap_y(boxes[c], br) > 0) continue;
                for (const auto& sc : el[c].shapes)
                    if (sc.drawn && sc.layer == gap.layer && sc.rect.contains(br) && joined(sc.rect, gap.a) && joined(sc.rect, gap.b)) {
                        found.push_back(c);
                        break;
                    }
            }
            return found;
        };

        for (int ia = 0; ia < n; ++ia) {
            int a = order[ia];
            for (int ib = ia + 1; ib < n; ++ib) {
                int b = order[ib];
                if (boxes[b].x1 > boxes[a].x2 + reach) break;
                if (gap_y(boxes[a], boxes[b]) > reach) continue;
                Clash c = clash_between(el[a], el[b], rules);
                std::vector<int> fillers;
                for (size_t g = 0; g < c.gaps.size(); ++g) {
                    auto f = fillers_for(a, b, c.gaps[g]);
                    if (g == 0) {
                        fillers = f;
                    } else {
                        std::vector<int> both;
                        std::set_intersection(fillers.begin(), fillers.end(), f.begin(), f.end(), std::back_inserter(both));
                        fillers = both;
                    }
                }
                bool same_net_ok = !c.cut && (c.gaps.empty() || !fillers.empty());
                // The LEF writes every Metal2 of the cell as an obstruction, whatever its net, so a
                // landing keeps clear of the cell's own Metal2 as of another net's.
                if (c.metal2 && (el[a].kind == Kind::Access || el[b].kind == Kind::Access)) same_net_ok = false;
                if (c.any) grid.conflicts.push_back({std::min(a, b), std::max(a, b), c.rule, same_net_ok, fillers});
            }
        }
    }
};

}  // namespace

RoutingGraph build_routing_graph(const SizedCell& cell, const Template& tmpl, const RuleTable& rules, int sites) {
    Builder b{cell, tmpl, rules, {}, {}};
    b.build(sites);
    return std::move(b.grid);
}

RoutingGraph build_stage_graph(const SizedCell& cell, const Template& tmpl, const RuleTable& rules, const Window& window) {
    Builder b{cell, tmpl, rules, {}, {}};
    b.build(window);
    return std::move(b.grid);
}

}  // namespace agmat
