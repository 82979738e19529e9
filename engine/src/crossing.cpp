#include "crossing.hpp"

#include <cstdlib>
#include <map>
#include <set>

#include "bound.hpp"
#include "router.hpp"

namespace agmat {

namespace {

// Something the placement fixes on one net: a diffusion contact, a gate, or the pads of a gate that
// has no other gate of its net in the row to take its poly, of which it must use one.
struct Obstacle {
    enum Type { Contact, Gate, Pad, Trunk } type;
    int row = 0, slot = 0;
    Coord width = 0;
    std::vector<int> elements;  // a link collides with a pad only where it collides with every offset
};

// Nets with something to reach from a gate: a second terminal or a pin
std::set<std::string> reaching_nets(const SizedCell& cell) {
    std::map<std::string, int> terminals;
    for (const auto& tr : cell.transistors) {
        ++terminals[tr.gate];
        ++terminals[tr.drain];
        ++terminals[tr.source];
    }
    std::set<std::string> out;
    for (const auto& [net, count] : terminals)
        if (count > 1 || cell.leaves(net)) out.insert(net);
    return out;
}

}  // namespace

std::vector<z3::expr> crossing_rules(z3::context& ctx, Families& families, const Placement& placement, const SizedCell& cell,
                                     const RoutingGraph& graph, const Template& tmpl) {
    const auto& el = graph.elements;
    int count = static_cast<int>(el.size());
    int nets = static_cast<int>(placement.nets().size());
    std::vector<z3::expr> out;
    auto require = [&](const z3::expr& e) { out.push_back(families.guard("crossing", e)); };

    std::vector<std::set<int>> collides = collisions(graph);
    std::vector<std::set<int>> allowed(count);
    for (int e = 0; e < count; ++e) {
        auto a = allowed_nets(el[e], cell, placement);
        allowed[e].insert(a.begin(), a.end());
    }

    // A gate that is its net's only gate in the row must be contacted where it lies, unless the net
    // has nothing else to reach: no other gate, no diffusion and no pin.
    std::map<std::string, int> gates_of[2];
    for (int row = 0; row < 2; ++row)
        for (int i : placement.members(row)) ++gates_of[row][cell.transistors[i].gate];
    std::set<std::string> reaching = reaching_nets(cell);
    auto needs_pad = [&](int row, const std::string& g) { return gates_of[row][g] == 1 && reaching.count(g); };

    std::vector<Obstacle> obstacles;
    std::map<std::pair<int, int>, int> pad_of;  // (row, slot) -> obstacle
    for (int e = 0; e < count; ++e) {
        const Element& x = el[e];
        int row = static_cast<int>(x.row);
        if (x.kind == Kind::DiffContact) obstacles.push_back({Obstacle::Contact, row, x.slot, x.offset, {e}});
        if (x.kind == Kind::GateStub) obstacles.push_back({Obstacle::Gate, row, x.slot, 0, {e}});
        if (x.kind == Kind::Trunk) obstacles.push_back({Obstacle::Trunk, row, -1, 0, {e}});
        if (x.kind == Kind::GateContact) {
            auto it = pad_of.find({row, x.slot});
            if (it == pad_of.end()) {
                pad_of[{row, x.slot}] = static_cast<int>(obstacles.size());
                obstacles.push_back({Obstacle::Pad, row, x.slot, 0, {e}});
            } else {
                obstacles[it->second].elements.push_back(e);
            }
        }
    }
    // The obstacle holds its slot, or a trunk its track, on a net other than n.
    auto elsewhere = [&](const Obstacle& o, int n) {
        if (o.type == Obstacle::Trunk) {
            const Element& x = el[o.elements.front()];
            auto l = placement.trunk(x.fixed_net, x.track);
            return placement.net(x.fixed_net) == n || !l ? ctx.bool_val(false) : *l;
        }
        if (o.type == Obstacle::Contact) {
            const auto& on = placement.diffusion_net(o.row, o.slot);
            auto it = on.find(n);
            z3::expr other = it == on.end() ? ctx.bool_val(true) : !it->second;
            return placement.contacted(o.row, o.slot) && placement.variant(o.row, o.slot).at(o.width) && other;
        }
        std::vector<z3::expr> gates;
        const auto& members = placement.members(o.row);
        for (size_t m = 0; m < members.size(); ++m) {
            const std::string& g = cell.transistors[members[m]].gate;
            if (placement.net(g) == n) continue;
            if (o.type == Obstacle::Pad && !needs_pad(o.row, g)) continue;
            gates.push_back(placement.gate_at(o.row, static_cast<int>(m), o.slot));
        }
        return any_of(ctx, gates);
    };
    // A gate of net n at this slot of the row
    auto gate_of = [&](int n, int row, int slot) {
        std::vector<z3::expr> here;
        const auto& members = placement.members(row);
        for (size_t m = 0; m < members.size(); ++m)
            if (placement.net(cell.transistors[members[m]].gate) == n) here.push_back(placement.gate_at(row, static_cast<int>(m), slot));
        return any_of(ctx, here);
    };
    // A terminal of net n at this slot, in either row
    auto terminal = [&](int n, int slot) {
        std::vector<z3::expr> here;
        for (int row = 0; row < 2; ++row) {
            const auto& members = placement.members(row);
            for (size_t m = 0; m < members.size(); ++m)
                if (placement.net(cell.transistors[members[m]].gate) == n) here.push_back(placement.gate_at(row, static_cast<int>(m), slot));
            auto it = placement.diffusion_net(row, slot).find(n);
            if (it != placement.diffusion_net(row, slot).end()) here.push_back(placement.contacted(row, slot) && it->second);
        }
        return any_of(ctx, here);
    };

    std::set<int> supply;
    for (const auto& x : el)
        if (x.kind == Kind::Rail) supply.insert(placement.net(x.fixed_net));

    // Each line's tracks, with the obstacles that close each link on them
    struct Group {
        TrackCrossing tracks;
        std::vector<std::vector<int>> blocked_by;       // per link
        std::vector<std::pair<int, z3::expr>> takers;  // each net's choice of this track
    };
    std::vector<Group> groups;
    for (int s = 0; s + 1 < graph.slots; ++s) {
        size_t first = groups.size();
        for (auto& t : line_crossings(graph, tmpl, s, collides)) {
            Group g{std::move(t), {}, {}};
            for (const auto& link : g.tracks.links) {
                std::vector<int> blocked;
                for (size_t i = 0; i < obstacles.size(); ++i) {
                    bool all = true;
                    for (int o : obstacles[i].elements) all &= links_collide(link, {o}, collides);
                    if (all) blocked.push_back(static_cast<int>(i));
                }
                g.blocked_by.push_back(blocked);
            }
            groups.push_back(std::move(g));
        }

        for (int n = 0; n < nets; ++n) {
            if (supply.count(n)) continue;
            std::vector<z3::expr> before, after;
            for (int t = 0; t < graph.slots; ++t) (t <= s ? before : after).push_back(terminal(n, t));
            std::vector<z3::expr> options;
            for (size_t k = first; k < groups.size(); ++k) {
                Group& g = groups[k];
                std::vector<z3::expr> open;
                for (size_t l = 0; l < g.tracks.links.size(); ++l) {
                    bool carries = true;
                    for (int e : g.tracks.links[l]) carries &= allowed[e].count(n) > 0;
                    if (!carries) continue;
                    std::vector<z3::expr> closed;
                    for (int i : g.blocked_by[l]) closed.push_back(elsewhere(obstacles[i], n));
                    z3::expr free = !any_of(ctx, closed);
                    // The router draws a bridge on a net only where both its stubs carry it, so
                    // both ends must hold a gate of that net.
                    for (int e : g.tracks.links[l])
                        if (g.tracks.poly && el[e].kind == Kind::PolyBridge) {
                            int row = static_cast<int>(el[e].row);
                            free = free && gate_of(n, row, el[e].slot) && gate_of(n, row, el[e].slot2);
                        }
                    open.push_back(free);
                }
                if (open.empty()) continue;
                z3::expr take = ctx.bool_const(("cross " + std::to_string(s) + " " + placement.nets()[n] + " " + std::to_string(k)).c_str());
                require(z3::implies(take, any_of(ctx, open)));
                options.push_back(take);
                g.takers.emplace_back(n, take);
            }
            // A trunk crosses every line of the stage on its own track.
            for (const auto& trunk : placement.frame().trunks)
                if (placement.net(trunk.net) == n)
                    for (int track : trunk.tracks) options.push_back(*placement.trunk(trunk.net, track));
            require(z3::implies(any_of(ctx, before) && any_of(ctx, after), any_of(ctx, options)));
        }
    }

    // Two tracks of one line or of neighbouring lines collide where each link of one collides with
    // each link of the other; then no two nets take them both. An exclusive track holds one net.
    auto collide = [&](const Group& a, const Group& b) {
        for (const auto& la : a.tracks.links)
            for (const auto& lb : b.tracks.links)
                if (!links_collide(la, lb, collides)) return false;
        return true;
    };
    for (size_t i = 0; i < groups.size(); ++i) {
        if (groups[i].takers.empty()) continue;
        for (size_t j = i; j < groups.size(); ++j) {
            if (groups[j].takers.empty() || std::abs(groups[i].tracks.line - groups[j].tracks.line) > 1) continue;
            if (i == j ? !groups[i].tracks.exclusive : !collide(groups[i], groups[j])) continue;
            for (const auto& [n, a] : groups[i].takers)
                for (const auto& [m, b] : groups[j].takers)
                    if (n != m && (i != j || n < m)) require(!(a && b));
        }
    }
    return out;
}

std::vector<z3::expr> pad_rules(z3::context& ctx, Families& families, const Placement& placement, const SizedCell& cell, const RoutingGraph& graph) {
    const auto& el = graph.elements;
    std::vector<std::set<int>> collides = collisions(graph);
    std::vector<z3::expr> out;
    auto require = [&](const z3::expr& e) { out.push_back(families.guard("pads", e)); };

    std::set<std::string> reaching = reaching_nets(cell);
    for (int row = 0; row < 2; ++row) {
        const auto& members = placement.members(row);
        if (members.empty()) continue;
        std::string r = row == 0 ? "N" : "P";

        // The pads the routing graph offers at each slot
        std::vector<std::vector<int>> pads(graph.slots);
        for (int e = 0; e < static_cast<int>(el.size()); ++e)
            if (el[e].kind == Kind::GateContact && static_cast<int>(el[e].row) == row) pads[el[e].slot].push_back(e);
        auto apart = [&](int a, int b) { return !collides[a].count(b); };

        // Three gates lie side by side only where the middle one shares a net with each, so a row
        // without such a transistor needs the pairs alone.
        std::set<std::string> shareable;
        for (const auto& n : shareable_nets(cell, static_cast<Row>(row))) shareable.insert(n);
        bool threes = false;
        for (int i : members) {
            const auto& t = cell.transistors[i];
            threes |= t.drain != t.source && shareable.count(t.drain) && shareable.count(t.source);
        }
        std::vector<int> pairs, triples;
        for (int s = 0; s + 1 < graph.slots; ++s) {
            if (pads[s].empty() || pads[s + 1].empty()) continue;
            bool fits = false;
            for (int a : pads[s])
                for (int b : pads[s + 1]) fits |= apart(a, b);
            if (!fits) pairs.push_back(s);
        }
        // The outer two of three may share a net, so only each with the middle one is asked.
        for (int s = 1; threes && s + 1 < graph.slots; ++s) {
            if (pads[s - 1].empty() || pads[s].empty() || pads[s + 1].empty()) continue;
            bool fits = false;
            for (int m : pads[s]) {
                bool left = false, right = false;
                for (int a : pads[s - 1]) left |= apart(a, m);
                for (int b : pads[s + 1]) right |= apart(m, b);
                fits |= left && right;
            }
            if (!fits) triples.push_back(s);
        }
        if (pairs.empty() && triples.empty()) continue;

        // A gate of this net lies at the slot.
        auto net_at = [&](int slot, const std::string& g) {
            std::vector<z3::expr> here;
            if (slot >= 0 && slot < graph.slots)
                for (size_t m = 0; m < members.size(); ++m)
                    if (cell.transistors[members[m]].gate == g) here.push_back(placement.gate_at(row, static_cast<int>(m), slot));
            return any_of(ctx, here);
        };
        // A gate with something to reach and no gate of its net beside it has a pad of its own.
        std::vector<z3::expr> padded;
        for (int s = 0; s < graph.slots; ++s) padded.push_back(ctx.bool_const(("padded " + r + std::to_string(s)).c_str()));
        for (size_t m = 0; m < members.size(); ++m) {
            const std::string& g = cell.transistors[members[m]].gate;
            if (!reaching.count(g)) continue;
            for (int s = 0; s < graph.slots; ++s)
                require(z3::implies(placement.gate_at(row, static_cast<int>(m), s) && !net_at(s - 1, g) && !net_at(s + 1, g), padded[s]));
        }

        // Two or three such gates side by side, where no choice of pads keeps apart
        for (int s : pairs) require(!(padded[s] && padded[s + 1]));
        for (int s : triples) require(!(padded[s - 1] && padded[s] && padded[s + 1]));
    }
    return out;
}

}  // namespace agmat
