#include "router.hpp"

#include <algorithm>
#include <stdexcept>

namespace agmat {

Router::Router(z3::context& ctx, Families& families, const SizedCell& cell, const RuleTable& rules, RoutingGraph graph,
               const Placement& placement, unsigned seed, std::uint64_t shrink_rlimit)
    : ctx_(ctx), families_(families), cell_(cell), graph_(std::move(graph)), placement_(placement), seed_(seed), shrink_rlimit_(shrink_rlimit) {
    if (placement.slots() != graph_.slots) throw std::logic_error("the router's graph and placement differ in slots");
    m1_area_ = rules.nm2("M1.d");
    const auto& el = graph_.elements;
    for (int e = 0; e < static_cast<int>(el.size()); ++e) {
        allowed_.push_back(allowed_nets(el[e], cell_, placement_));
        if (el[e].kind == Kind::GateStub) stub_[{static_cast<int>(el[e].row), el[e].slot}] = e;
        if (el[e].kind == Kind::DiffContact) contact_[{static_cast<int>(el[e].row), el[e].slot, el[e].offset}] = e;
        if (el[e].kind == Kind::Rail) rails_[el[e].fixed_net == "VDD"] = e;
        if (el[e].kind == Kind::Seam) seam_[{el[e].slot == 0 ? 0 : 1, el[e].track}] = e;
        if (el[e].kind == Kind::Trunk) trunk_[{el[e].fixed_net, el[e].track}] = e;
    }
}

std::vector<int> allowed_nets(const Element& e, const SizedCell& cell, const Placement& placement) {
    std::set<int> out;
    int row = static_cast<int>(e.row);
    switch (e.kind) {
    case Kind::Rail: out.insert(placement.net(e.fixed_net)); break;
    case Kind::GateStub:
    case Kind::GateContact:
    case Kind::PolyBridge:
        for (int i : placement.members(row)) out.insert(placement.net(cell.transistors[i].gate));
        break;
    case Kind::DiffContact:
        for (int i : placement.members(row)) {
            out.insert(placement.net(cell.transistors[i].drain));
            out.insert(placement.net(cell.transistors[i].source));
        }
        break;
    case Kind::Access:
        for (const auto& p : cell.ports)
            if (p != "VDD" && p != "VSS") out.insert(placement.net(p));
        break;
    case Kind::Seam:
        for (const auto& n : placement.frame().crossing[e.slot == 0 ? 0 : 1]) out.insert(placement.net(n));
        break;
    case Kind::RingContact: out.insert(placement.net("VSS")); break;
    case Kind::Trunk: out.insert(placement.net(e.fixed_net)); break;
    default:
        for (size_t n = 0; n < placement.nets().size(); ++n) out.insert(static_cast<int>(n));
    }
    return {out.begin(), out.end()};
}

Router::Partial Router::partial(const Held& held, const std::vector<z3::expr>& literals) const {
    auto holds = [&](const z3::expr& l) {
        return std::any_of(literals.begin(), literals.end(), [&](const z3::expr& k) { return z3::eq(k, l); });
    };
    Partial part;
    for (int row = 0; row < 2; ++row) {
        const auto& members = placement_.members(row);
        for (size_t m = 0; m < members.size(); ++m) {
            const Transistor& tr = cell_.transistors[members[m]];
            int k = static_cast<int>(m), s = held.slot[row][m];
            bool flipped = held.flipped[row][m];
            part.slot[row].push_back(holds(placement_.gate_at(row, k, s)) ? s : -1);
            bool known = tr.drain == tr.source || holds(flipped ? placement_.flip(row, k) : !placement_.flip(row, k));
            part.flip[row].push_back(known ? flipped : -1);
        }
    }
    return part;
}

// An element is closed to a net where no placement that agrees with `part` lets it carry that net:
// a gate stub to any but the gates that may lie in its slot, a diffusion contact to any but the
// sides of the gates that may lie beside it, and an element in conflict with one that the placement
// draws (a rail, a held gate's stub, the contact at the end of an island) to any but that one's net.
std::vector<std::vector<bool>> Router::open_nets(const Partial& part) const {
    const auto& el = graph_.elements;
    int count = static_cast<int>(el.size()), slots = placement_.slots();
    int nets = static_cast<int>(placement_.nets().size());

    // the devices that may lie in each slot, and the one held there
    std::vector<std::vector<int>> may[2];
    std::vector<int> held_at[2];
    for (int row = 0; row < 2; ++row) {
        held_at[row].assign(slots, -1);
        std::vector<int> open;
        for (size_t m = 0; m < part.slot[row].size(); ++m) {
            if (part.slot[row][m] >= 0) held_at[row][part.slot[row][m]] = static_cast<int>(m);
            else open.push_back(static_cast<int>(m));
        }
        may[row].assign(slots, {});
        for (int s = 0; s < slots; ++s) {
            if (held_at[row][s] >= 0) may[row][s] = {held_at[row][s]};
            else if (s >= 1 && s + 1 < slots) may[row][s] = open;
        }
    }
    auto device = [&](int row, int m) -> const Transistor& { return cell_.transistors[placement_.members(row)[m]]; };
    auto side_nets = [&](int row, int m, bool right) {
        const Transistor& tr = device(row, m);
        int flip = part.flip[row][m];
        if (flip < 0) return std::vector<int>{placement_.net(tr.drain), placement_.net(tr.source)};
        return std::vector<int>{placement_.net(right != (flip == 1) ? tr.drain : tr.source)};
    };
    auto in_slot = [&](int row, int s) -> const std::vector<int>& {
        static const std::vector<int> none;
        return s >= 0 && s < slots ? may[row][s] : none;
    };
    auto held_in = [&](int row, int s) { return s >= 0 && s < slots ? held_at[row][s] : -1; };
    auto held_width = [&](int row, int s) -> Coord { return held_in(row, s) >= 0 ? device(row, held_in(row, s)).w : 0; };

    std::vector<std::vector<bool>> open(count, std::vector<bool>(nets, false));
    std::vector<std::vector<int>> drawn(count);  // the nets of an element that every such placement draws
    for (int e = 0; e < count; ++e) {
        const Element& x = el[e];
        int row = static_cast<int>(x.row);
        std::set<int> on;
        switch (x.kind) {
        case Kind::Rail:
            on.insert(placement_.net(x.fixed_net));
            drawn[e] = {placement_.net(x.fixed_net)};
            break;
        case Kind::GateStub:
            for (int m : in_slot(row, x.slot)) on.insert(placement_.net(device(row, m).gate));
            if (held_at[row][x.slot] >= 0) drawn[e] = {on.begin(), on.end()};
            break;
        case Kind::GateContact:
            if (!in_slot(row, x.slot).empty()) on.insert(allowed_[e].begin(), allowed_[e].end());
            break;
        case Kind::PolyBridge:
            if (!in_slot(row, x.slot).empty() && !in_slot(row, x.slot2).empty()) on.insert(allowed_[e].begin(), allowed_[e].end());
            break;
        case Kind::DiffContact: {
            // Its width class is that of a gate beside it, and no narrower than any.
            int c = x.slot;
            Coord w = x.offset;
            if (held_at[row][c] >= 0 || held_width(row, c - 1) > w || held_width(row, c + 1) > w) break;
            bool exact = false;
            for (int side : {-1, 1})
                for (int m : in_slot(row, c + side)) {
                    if (device(row, m).w > w) continue;
                    exact |= device(row, m).w == w;
                    for (int n : side_nets(row, m, side < 0)) on.insert(n);
                }
            if (!exact) on.clear();
            // A gate with no gate possible on its other side or at the contact's slot ends an island here.
            if (!on.empty() && in_slot(row, c).empty())
                for (int side : {-1, 1})
                    if (held_in(row, c + side) >= 0 && in_slot(row, c - side).empty() && held_width(row, c + side) == w)
                        drawn[e] = side_nets(row, held_in(row, c + side), side < 0);
            break;
        }
        default: on.insert(allowed_[e].begin(), allowed_[e].end());
        }
        for (int n : allowed_[e])
            if (on.count(n)) open[e][n] = true;
    }

    for (const auto& c : graph_.conflicts)
        for (auto [a, b] : {std::pair<int, int>{c.a, c.b}, std::pair<int, int>{c.b, c.a}}) {
            if (drawn[b].empty()) continue;
            for (int n = 0; n < nets; ++n)
                if (!c.same_net_ok || std::find(drawn[b].begin(), drawn[b].end(), n) == drawn[b].end()) open[a][n] = false;
        }
    return open;
}

std::map<int, std::vector<int>> Router::terminals(const Partial& part) const {
    auto open = open_nets(part);
    std::map<int, std::vector<int>> out;
    for (size_t e = 0; e < open.size(); ++e) {
        // A ring contact is drawn wherever its seam literal is assumed, so it stays open to VSS.
        Kind k = graph_.elements[e].kind;
        if (!is_terminal(k) && k != Kind::Access && k != Kind::RingContact) continue;
        for (size_t n = 0; n < open[e].size(); ++n)
            if (open[e][n]) out[static_cast<int>(n)].push_back(static_cast<int>(e));
    }
    return out;
}

Router::Nets Router::reach(const Partial& part, const std::map<int, std::vector<int>>& terminals) const {
    auto open = open_nets(part);
    int count = static_cast<int>(open.size());
    std::vector<std::vector<bool>> reached(count, std::vector<bool>(placement_.nets().size(), false));
    for (const auto& [n, from] : terminals) {
        std::vector<int> stack;
        for (int t : from)
            if (open[t][n] && !reached[t][n]) {
                reached[t][n] = true;
                stack.push_back(t);
            }
        while (!stack.empty()) {
            int x = stack.back();
            stack.pop_back();
            for (int l : graph_.incident[x]) {
                const Link& link = graph_.links[l];
                int y = link.a == x ? link.b : link.a;
                if (!open[y][n] || (link.element >= 0 && !open[link.element][n])) continue;
                if (link.element >= 0) reached[link.element][n] = true;
                if (!reached[y][n]) {
                    reached[y][n] = true;
                    stack.push_back(y);
                }
            }
        }
    }
    Nets out(count);
    for (int e = 0; e < count; ++e)
        for (size_t n = 0; n < reached[e].size(); ++n)
            if (reached[e][n]) out[e].push_back(static_cast<int>(n));
    return out;
}

Router::Nets Router::pruned(const Partial& part) const { return pruning_ ? reach(part, terminals(part)) : allowed_; }

void Router::build(Backend backend) {
    const auto& el = graph_.elements;
    const auto& names = placement_.nets();
    int count = static_cast<int>(el.size());
    solver_ = std::make_unique<z3::solver>(new_solver(ctx_, backend, seed_));
    backend_ = backend;
    paths_.clear();
    prunings_.clear();
    for (const auto& r : placement_.rules()) solver_->add(r);
    for (const auto& r : extra_) solver_->add(r);
    uses_.assign(count, {});
    used_.clear();
    for (int e = 0; e < count; ++e) {
        std::vector<z3::expr> all;
        for (int n : allowed_[e]) {
            z3::expr u = el[e].kind == Kind::Rail ? ctx_.bool_val(true) : ctx_.bool_const(("use " + std::to_string(e) + " " + names[n]).c_str());
            uses_[e].emplace(n, u);
            all.push_back(u);
        }
        used_.push_back(any_of(ctx_, all));
        if (el[e].kind != Kind::Rail) require("placement", at_most_one(ctx_, all));
    }

    // Placement decides the elements of gates and diffusion contacts, and their nets.
    for (int e = 0; e < count; ++e) {
        const Element& x = el[e];
        int row = static_cast<int>(x.row);
        if (x.kind == Kind::GateStub) {
            require("placement", used_[e] == placement_.any_gate(row, x.slot));
            for (auto& [n, u] : uses_[e]) {
                std::vector<z3::expr> gates;
                const auto& members = placement_.members(row);
                for (size_t m = 0; m < members.size(); ++m)
                    if (placement_.net(cell_.transistors[members[m]].gate) == n) gates.push_back(placement_.gate_at(row, static_cast<int>(m), x.slot));
                require("placement", u == any_of(ctx_, gates));
            }
        } else if (x.kind == Kind::DiffContact) {
            z3::expr here = placement_.contacted(row, x.slot) && placement_.variant(row, x.slot).at(x.offset);
            require("placement", used_[e] == here);
            const auto& on = placement_.diffusion_net(row, x.slot);
            for (auto& [n, u] : uses_[e]) {
                auto it = on.find(n);
                require("placement", u == (it == on.end() ? ctx_.bool_val(false) : here && it->second));
            }
        } else if (x.kind == Kind::GateContact) {
            require("placement", z3::implies(used_[e], placement_.any_gate(row, x.slot)));
        } else if (x.kind == Kind::PolyBridge) {
            require("placement", z3::implies(used_[e], placement_.any_gate(row, x.slot) && placement_.any_gate(row, x.slot2)));
        } else if (x.kind == Kind::Seam) {
            // A seam's track carries a net exactly where the seam assignment says it crosses there.
            int side = x.slot == 0 ? 0 : 1;
            for (auto& [n, u] : uses_[e]) {
                auto l = placement_.crossing(side, x.track, placement_.nets()[n]);
                require("seam", u == (l ? *l : ctx_.bool_val(false)));
            }
        } else if (x.kind == Kind::RingContact) {
            auto l = placement_.ring(x.slot == 0 ? 0 : 1);
            require("seam", used_[e] == (l ? *l : ctx_.bool_val(false)));
        } else if (x.kind == Kind::Trunk) {
            // A trunk is drawn on its net wherever its track is assumed, and nowhere else.
            auto l = placement_.trunk(x.fixed_net, x.track);
            require("seam", used_[e] == (l ? *l : ctx_.bool_val(false)));
        }
    }

    // A via's Metal2 pad alone breaks the area rule, so it always lands on a Metal2 node.
    std::map<std::pair<int, int>, int> m2_node;
    for (int e = 0; e < count; ++e)
        if (el[e].kind == Kind::M2Node) m2_node[{el[e].column, el[e].track}] = e;
    for (int e = 0; e < count; ++e) {
        if (el[e].kind != Kind::Via) continue;
        auto it = m2_node.find({el[e].column, el[e].track});
        if (it == m2_node.end()) {
            require("M2.d", !used_[e]);
            continue;
        }
        for (auto& [n, u] : uses_[e]) require("M2.d", z3::implies(u, uses_[it->second].at(n)));
    }

    // Conflicts, each under the rule that forbids it
    for (const auto& c : graph_.conflicts) {
        for (auto& [n, u] : uses_[c.a]) {
            auto other = uses_[c.b].find(n);
            require(c.rule, z3::implies(u && used_[c.b], other == uses_[c.b].end() ? ctx_.bool_val(false) : other->second));
        }
        if (!c.same_net_ok) {
            require(c.rule, !(used_[c.a] && used_[c.b]));
        } else if (!c.fillers.empty()) {
            for (auto& [n, u] : uses_[c.a]) {
                auto other = uses_[c.b].find(n);
                if (other == uses_[c.b].end()) continue;
                std::vector<z3::expr> fill;
                for (int f : c.fillers) {
                    auto it = uses_[f].find(n);
                    if (it != uses_[f].end()) fill.push_back(it->second);
                }
                require(c.rule, z3::implies(u && other->second, any_of(ctx_, fill)));
            }
        }
    }

    // A wire joins two vertices of its net. A node or via lies on a path between two others, and a
    // landing hangs off one. No contact needs a stub for M1.d, since its Metal1 is long enough alone.
    for (const auto& link : graph_.links) {
        if (link.element < 0) continue;
        for (auto& [n, u] : uses_[link.element]) {
            auto a = uses_[link.a].find(n), b = uses_[link.b].find(n);
            if (a == uses_[link.a].end() || b == uses_[link.b].end()) require("connectivity", !u);
            else require("connectivity", z3::implies(u, a->second && b->second));
        }
    }
    for (int e = 0; e < count; ++e) {
        Kind k = el[e].kind;
        if (!is_vertex(k) || is_terminal(k)) continue;
        unsigned least = k == Kind::Access ? 1 : 2;
        for (auto& [n, u] : uses_[e]) {
            std::vector<z3::expr> active;
            for (int l : graph_.incident[e]) {
                auto on = link_on(l, n, e);
                if (on) active.push_back(*on);
            }
            if (active.size() < least) require("connectivity", !u);
            else require("connectivity", z3::implies(u, z3::atleast(vector_of(ctx_, active), least)));
        }
    }

    // Via1 landing per signal port
    for (const auto& p : cell_.ports) {
        if (p == "VDD" || p == "VSS") continue;
        int n = placement_.net(p);
        std::vector<z3::expr> landings;
        for (int e = 0; e < count; ++e)
            if (el[e].kind == Kind::Access) {
                auto it = uses_[e].find(n);
                if (it != uses_[e].end()) landings.push_back(it->second);
            }
        auto here = placement_.pin_here(p);
        require("pin access", here ? z3::implies(*here, any_of(ctx_, landings)) : any_of(ctx_, landings));
    }

    // Routing elements start unused, so an answer holds few stray wires.
    for (int e = 0; e < count; ++e) {
        Kind k = el[e].kind;
        if (k == Kind::Rail || k == Kind::GateStub || k == Kind::DiffContact) continue;
        for (auto& [n, u] : uses_[e]) solver_->set_initial_value(u, false);
    }
}

z3::expr Router::pruning(const Nets& nets) {
    auto it = prunings_.find(nets);
    if (it != prunings_.end()) return it->second;
    z3::expr p = ctx_.bool_const(("prune " + std::to_string(stats_.prunings++)).c_str());
    for (size_t e = 0; e < nets.size(); ++e)
        for (auto& [n, u] : uses_[e])
            if (!std::binary_search(nets[e].begin(), nets[e].end(), n)) solver_->add(z3::implies(p, !u));
    prunings_.emplace(nets, p);
    return p;
}

std::optional<z3::expr> Router::link_on(int l, int n, int from) const {
    const Link& link = graph_.links[l];
    int other = link.a == from ? link.b : link.a;
    auto o = uses_[other].find(n);
    if (o == uses_[other].end()) return std::nullopt;
    if (link.element >= 0) {
        auto it = uses_[link.element].find(n);
        if (it == uses_[link.element].end()) return std::nullopt;
        return it->second;
    }
    return o->second;
}

std::vector<int> Router::answer_nets(const z3::model& m) const {
    std::vector<int> net(graph_.elements.size(), -1);
    for (size_t e = 0; e < net.size(); ++e)
        for (auto& [n, u] : uses_[e])
            if (m.eval(u, true).is_true()) net[e] = n;
    return net;
}

// A path of links that carry net n from one end to the other: each end meets one link of the path
// and every other vertex none or two. It is asked for only where both ends carry n, so it holds for
// every placement. A path to any landing (`to` -1) stands for pin access and takes that family.
void Router::add_path(int n, int from, int to, std::optional<z3::expr> when, const std::vector<int>* ends_at) {
    if (!paths_.insert({n, from, to}).second) return;
    const auto& el = graph_.elements;
    std::string family = to < 0 && !ends_at ? "pin access" : "connectivity";
    auto is_end = [&](size_t v) {
        if (ends_at) return std::find(ends_at->begin(), ends_at->end(), static_cast<int>(v)) != ends_at->end();
        return el[v].kind == Kind::Access;
    };
    std::string name = "path " + std::to_string(stats_.paths++) + " ";
    z3::expr guard = uses_[from].at(n);
    if (to >= 0) guard = guard && uses_[to].at(n);
    if (when) guard = guard && *when;

    std::vector<std::vector<z3::expr>> flows(el.size());
    for (size_t l = 0; l < graph_.links.size(); ++l) {
        const Link& link = graph_.links[l];
        if (!uses_[link.a].count(n) || !uses_[link.b].count(n)) continue;
        z3::expr carried = uses_[link.a].at(n) && uses_[link.b].at(n);
        if (link.element >= 0) {
            auto it = uses_[link.element].find(n);
            if (it == uses_[link.element].end()) continue;
            carried = carried && it->second;
        }
        z3::expr f = ctx_.bool_const((name + std::to_string(l)).c_str());
        require(family, z3::implies(f, carried && guard));
        flows[link.a].push_back(f);
        flows[link.b].push_back(f);
    }
    auto none_or_two = [&](const std::vector<z3::expr>& f) {
        std::vector<z3::expr> parts;
        if (f.size() > 2) parts.push_back(z3::atmost(vector_of(ctx_, f), 2));
        for (size_t i = 0; i < f.size(); ++i) {
            std::vector<z3::expr> others;
            for (size_t j = 0; j < f.size(); ++j)
                if (j != i) others.push_back(f[j]);
            parts.push_back(z3::implies(f[i], any_of(ctx_, others)));
        }
        return parts.empty() ? ctx_.bool_val(true) : z3::mk_and(vector_of(ctx_, parts));
    };
    std::vector<z3::expr> ends;
    for (size_t v = 0; v < el.size(); ++v) {
        const auto& f = flows[v];
        if (static_cast<int>(v) == from || static_cast<int>(v) == to) {
            require(family, z3::implies(guard, exactly_one(ctx_, f)));
        } else if (to < 0 && is_end(v) && uses_[v].count(n)) {
            z3::expr end = ctx_.bool_const((name + "end " + std::to_string(v)).c_str());
            ends.push_back(end);
            require(family, z3::implies(end, guard && uses_[v].at(n) && exactly_one(ctx_, f)));
            if (!f.empty()) require(family, z3::implies(!end, none_or_two(f)));
        } else if (!f.empty()) {
            require(family, none_or_two(f));
        }
    }
    if (to < 0) require(family, z3::implies(guard, exactly_one(ctx_, ends)));
}

// Paths from one terminal of each net to its others, and to a landing, for the placement held.
void Router::add_paths(const Held& held) {
    std::map<int, std::vector<int>> terminals;
    terminals[placement_.net("VSS")].push_back(rails_[0]);
    terminals[placement_.net("VDD")].push_back(rails_[1]);
    for (int row = 0; row < 2; ++row) {
        const auto& members = placement_.members(row);
        for (size_t m = 0; m < members.size(); ++m) {
            const Transistor& tr = cell_.transistors[members[m]];
            int s = held.slot[row][m];
            auto stub = stub_.find({row, s});
            if (stub != stub_.end()) terminals[placement_.net(tr.gate)].push_back(stub->second);
            bool flipped = held.flipped[row][m];
            for (int side : {-1, 1}) {
                const std::string& net = (side < 0) == flipped ? tr.drain : tr.source;
                for (Coord w : placement_.widths(row)) {
                    if (w < tr.w) continue;
                    auto c = contact_.find({row, s + side, w});
                    if (c != contact_.end()) terminals[placement_.net(net)].push_back(c->second);
                }
            }
        }
    }
    // A stage's crossings come after the placement's terminals, so a net with both is anchored on
    // the placement and its paths to the seams hold under every seam assignment.
    for (const auto& c : held.choice.crossings) {
        auto it = seam_.find({c.side, c.track});
        if (it == seam_.end()) throw std::logic_error("a crossing on a track with no seam element");
        terminals[placement_.net(c.net)].push_back(it->second);
    }
    // A trunk on its track is a terminal of its net, after those of the placement.
    for (const auto& x : held.choice.trunks) {
        auto it = trunk_.find(x);
        if (it == trunk_.end()) throw std::logic_error("a trunk on a track with no trunk element");
        terminals[placement_.net(x.net)].push_back(it->second);
    }
    // At an open side, each crossing net with a terminal here, on the placement or at the other
    // seam, has one path to whichever of the side's tracks it takes. A net with none, which passes
    // between two open sides, is left free: that admits every assignment, so it serves a refutation,
    // never a layout.
    std::vector<int> side_tracks[2];
    for (const auto& [key, e] : seam_) side_tracks[key.first].push_back(e);
    std::map<int, std::vector<int>> open_sides;
    for (int side = 0; side < 2; ++side)
        if (held.choice.open[side])
            for (const auto& net : placement_.frame().crossing[side]) {
                int n = placement_.net(net);
                if (terminals.count(n)) open_sides[n].push_back(side);
            }
    // With trunks open, a trunk net with a terminal here has one path to whichever of its trunk's
    // tracks it takes.
    std::map<int, std::vector<int>> open_trunks;
    if (held.choice.open_trunks)
        for (const auto& [key, e] : trunk_) {
            int n = placement_.net(key.net);
            if (terminals.count(n)) open_trunks[n].push_back(e);
        }
    for (auto& [n, list] : terminals) {
        std::vector<int> unique;
        for (int t : list)
            if (std::find(unique.begin(), unique.end(), t) == unique.end()) unique.push_back(t);
        int anchor = unique.front();
        for (size_t i = 1; i < unique.size(); ++i) add_path(n, anchor, unique[i]);
        for (int side : open_sides[n]) add_path(n, anchor, -2 - side, std::nullopt, &side_tracks[side]);
        if (open_trunks.count(n)) add_path(n, anchor, -4, std::nullopt, &open_trunks[n]);
        const std::string& name = placement_.nets()[n];
        if (!cell_.is_port(name) || name == "VDD" || name == "VSS") continue;
        auto here = placement_.pin_here(name);
        if (!here) add_path(n, anchor, -1);
        else if (held.choice.open_pins || std::find(held.choice.pins.begin(), held.choice.pins.end(), name) != held.choice.pins.end())
            add_path(n, anchor, -1, *here);
    }
}

// Each net of an answer in more than one piece gets a path between two of its terminals, where it
// has none yet, or else a separating cut between two of its pieces.
bool Router::join_pieces(const std::vector<int>& net) {
    const auto& el = graph_.elements;
    int count = static_cast<int>(el.size());
    auto carries = [&](int l, int n) {
        const Link& link = graph_.links[l];
        return net[link.a] == n && net[link.b] == n && (link.element < 0 || net[link.element] == n);
    };

    std::vector<z3::expr> cuts;
    bool added = false;
    for (int n = 0; n < static_cast<int>(placement_.nets().size()); ++n) {
        std::vector<int> piece(count, -1);
        std::vector<std::vector<int>> pieces;
        for (int e = 0; e < count; ++e) {
            if (!is_vertex(el[e].kind) || net[e] != n || piece[e] >= 0) continue;
            std::vector<int> stack = {e}, members;
            piece[e] = static_cast<int>(pieces.size());
            while (!stack.empty()) {
                int x = stack.back();
                stack.pop_back();
                members.push_back(x);
                for (int l : graph_.incident[x]) {
                    int y = graph_.links[l].a == x ? graph_.links[l].b : graph_.links[l].a;
                    if (carries(l, n) && piece[y] < 0) {
                        piece[y] = piece[e];
                        stack.push_back(y);
                    }
                }
            }
            pieces.push_back(members);
        }
        if (pieces.size() < 2) continue;

        auto terminal = [&](const std::vector<int>& members) {
            for (int x : members)
                if (is_terminal(el[x].kind)) return x;
            return -1;
        };
        bool joined = false;
        int first = -1;
        for (const auto& p : pieces) {
            int t = terminal(p);
            if (t < 0) continue;
            if (first < 0) {
                first = t;
            } else if (!paths_.count({n, first, t})) {
                add_path(n, first, t);
                joined = added = true;
            }
        }
        if (joined) continue;

        // Grow a region from one piece, layer by layer, over every vertex the net may use. Each region
        // holds the piece and not the other, so a path between them crosses its boundary: one cut
        // per layer, and together they ask for a whole path.
        auto representative = [&](const std::vector<int>& members) {
            int t = terminal(members);
            return t >= 0 ? t : members.front();
        };
        for (size_t i = 0; i + 1 < pieces.size(); ++i) {
            int from = representative(pieces[i]), to = representative(pieces[i + 1]);
            std::set<int> target(pieces[i + 1].begin(), pieces[i + 1].end());
            std::set<int> region(pieces[i].begin(), pieces[i].end());
            for (int layer = 0; layer < count; ++layer) {
                std::vector<z3::expr> ways;
                std::set<int> next;
                for (int x : region)
                    for (int l : graph_.incident[x]) {
                        int y = graph_.links[l].a == x ? graph_.links[l].b : graph_.links[l].a;
                        if (region.count(y)) continue;
                        auto on = link_on(l, n, x);
                        if (!on || !uses_[x].count(n)) continue;
                        ways.push_back(*on && uses_[x].at(n));
                        next.insert(y);
                    }
                if (ways.empty()) break;
                cuts.push_back(z3::implies(uses_[from].at(n) && uses_[to].at(n), any_of(ctx_, ways)));
                bool reached = false;
                for (int y : next) {
                    reached |= target.count(y) > 0;
                    region.insert(y);
                }
                if (reached) break;
            }
        }
    }
    for (const auto& c : cuts) require("connectivity", c);
    stats_.cuts += static_cast<int>(cuts.size());
    return added || !cuts.empty();
}

std::vector<z3::expr> Router::area_cuts(const std::vector<int>& net) {
    // Metal1 pieces of one net, from the drawn shapes of the elements that the answer uses
    const auto& el = graph_.elements;
    int count = static_cast<int>(el.size());
    auto metal = [&](int e) {
        std::vector<Rect> out;
        for (const auto& s : el[e].shapes)
            if (s.drawn && s.layer == Layer::Metal1) out.push_back(s.rect);
        return out;
    };
    auto touching = [&](int a, int b) {
        for (const auto& ra : metal(a))
            for (const auto& rb : metal(b))
                if (joined(ra, rb)) return true;
        return false;
    };
    std::vector<z3::expr> cuts;
    std::vector<bool> seen(count, false);
    for (int e = 0; e < count; ++e) {
        if (net[e] < 0 || seen[e] || metal(e).empty()) continue;
        int n = net[e];
        std::vector<int> piece = {e};
        seen[e] = true;
        for (size_t i = 0; i < piece.size(); ++i)
            for (int c = 0; c < count; ++c)
                if (!seen[c] && net[c] == n && !metal(c).empty() && touching(piece[i], c)) {
                    seen[c] = true;
                    piece.push_back(c);
                }
        std::vector<Rect> rects;
        bool rail = false;
        for (int x : piece) {
            auto r = metal(x);
            rects.insert(rects.end(), r.begin(), r.end());
            rail |= el[x].kind == Kind::Rail;
        }
        if (rail || union_area(rects) >= m1_area_) continue;
        // A piece under M1.d must take in one more shape of its net, or not be drawn as it is.
        std::vector<z3::expr> clause;
        std::set<int> inside(piece.begin(), piece.end());
        for (int x : piece) clause.push_back(!uses_[x].at(n));
        for (int c = 0; c < count; ++c) {
            if (inside.count(c) || !uses_[c].count(n) || metal(c).empty()) continue;
            for (int x : piece)
                if (touching(x, c)) {
                    clause.push_back(uses_[c].at(n));
                    break;
                }
        }
        cuts.push_back(families_.guard("M1.d", any_of(ctx_, clause)));
    }
    return cuts;
}

// Checks until an answer has every net in one piece and every Metal1 piece at M1.d, adding what each
// answer lacks. The families are taken afresh for each check, because a cut may bring a new one.
z3::check_result Router::solve(const std::vector<z3::expr>& held, Budget& budget) {
    for (;;) {
        z3::expr_vector assumptions = families_.all();
        for (const auto& l : held) assumptions.push_back(l);
        z3::check_result r = check(*solver_, assumptions, budget);
        if (r != z3::sat) return r;
        z3::model m = solver_->get_model();
        std::vector<int> nets = answer_nets(m);
        if (join_pieces(nets)) continue;
        auto cuts = area_cuts(nets);
        if (!cuts.empty()) {
            for (const auto& c : cuts) solver_->add(c);
            stats_.cuts += static_cast<int>(cuts.size());
            continue;
        }
        model_ = std::make_unique<z3::model>(m);
        return z3::sat;
    }
}

Router::Outcome Router::route(const Held& held, Budget& budget, std::optional<z3::expr>& nogood) {
    nogood.reset();
    model_.reset();
    if (!solver_ || backend_ != route_backend_) build(route_backend_);
    add_paths(held);
    // A stage's seam assignment is assumed beside the placement. The pruning counts every seam
    // terminal as reachable, whatever the assignment, so it depends on the placement alone.
    Nets reach = pruned(partial(held, held.literals));
    z3::expr pruned_for_held = pruning(reach);
    std::vector<z3::expr> assumed = held.literals;
    assumed.insert(assumed.end(), held.choices.begin(), held.choices.end());
    assumed.push_back(pruned_for_held);
    std::uint64_t before = budget.spent;
    z3::check_result r = solve(assumed, budget);
    if (r == z3::sat) return Outcome::Routed;
    if (r == z3::unknown) return Outcome::Exhausted;

    // Split the core into held literals, the seam assignment's literals and families. Where the core
    // needed the pruning, its literals cover every placement that agrees with them only if they alone
    // prune alike, and otherwise the nogood keeps every literal that the check was pruned for. The
    // seam literals in the core stay in the nogood, so it names the assignment that it needed.
    std::vector<z3::expr> kept, chosen, given, core;
    auto take = [&](const std::vector<z3::expr>& checked, const z3::expr* pruning_literal, const Nets& nets) {
        z3::expr_vector unsat = solver_->unsat_core();
        kept.clear();
        chosen.clear();
        given.clear();
        bool needed = false;
        auto in_core = [&](const z3::expr& l) {
            for (unsigned i = 0; i < unsat.size(); ++i)
                if (z3::eq(unsat[i], l)) return true;
            return false;
        };
        for (const auto& l : held.literals)
            if (in_core(l)) kept.push_back(l);
        for (const auto& l : held.choices)
            if (in_core(l)) chosen.push_back(l);
        for (unsigned i = 0; i < unsat.size(); ++i) {
            if (!families_.name_of(unsat[i]).empty()) given.push_back(unsat[i]);
            if (pruning_literal) needed |= z3::eq(unsat[i], *pruning_literal);
        }
        core = kept;
        if (needed && pruned(partial(held, kept)) != nets) kept = checked;
    };
    take(held.literals, &pruned_for_held, reach);
    auto assuming = [&](const std::vector<z3::expr>& placement, const z3::expr* pruning_literal) {
        z3::expr_vector assumptions = families_.all();
        for (const auto& l : placement) assumptions.push_back(l);
        for (const auto& l : held.choices) assumptions.push_back(l);
        if (pruning_literal) assumptions.push_back(*pruning_literal);
        return assumptions;
    };

    // A core that can't keep its pruning is checked once more with every net open, under as much
    // rlimit as the pruned check spent, since the solver has learnt most of that refutation. An
    // unpruned core holds for every placement.
    if (core.size() < kept.size()) {
        std::vector<z3::expr> trial = core;
        if (check(*solver_, assuming(trial, nullptr), budget, budget.spent - before) == z3::unsat) take(trial, nullptr, allowed_);
    }

    // Drop each held literal that the rest refutes without, each trial under the pruning of the rest
    // and its own small rlimit. A shrink rlimit of 0 keeps the nogood as it is.
    for (const auto& candidate : std::vector<z3::expr>(kept)) {
        if (shrink_rlimit_ == 0 || budget.left() == 0) break;
        auto it = std::find_if(kept.begin(), kept.end(), [&](const z3::expr& e) { return z3::eq(e, candidate); });
        if (it == kept.end()) continue;
        std::vector<z3::expr> trial;
        for (const auto& l : kept)
            if (!z3::eq(l, candidate)) trial.push_back(l);
        Nets nets = pruned(partial(held, trial));
        z3::expr literal = pruning(nets);
        ++stats_.shrink_checks;
        if (check(*solver_, assuming(trial, &literal), budget, shrink_rlimit_) == z3::unsat) take(trial, &literal, nets);
    }

    std::vector<z3::expr> options;
    for (const auto& l : kept) options.push_back(!l);
    for (const auto& l : chosen) options.push_back(!l);
    for (const auto& g : given) options.push_back(!g);
    nogood = any_of(ctx_, options);
    solver_->add(*nogood);
    ++stats_.nogoods;
    return Outcome::Unroutable;
}

Optimised Router::optimise(const Held& held, Budget& budget) {
    if (!model_) throw std::logic_error("optimise before a routed answer");
    if (optimise_backend_ != backend_) {
        build(optimise_backend_);
        add_paths(held);
    }
    const auto& el = graph_.elements;
    struct Terms {
        std::string name;
        std::vector<z3::expr> used;
        std::vector<int> weights;
    } metal2{"metal2", {}, {}}, vias{"vias", {}, {}}, wire{"wire", {}, {}};
    for (size_t e = 0; e < el.size(); ++e) {
        Kind k = el[e].kind;
        if (k == Kind::Rail || k == Kind::GateStub || k == Kind::DiffContact) continue;
        if (k == Kind::M2Node || k == Kind::M2Along || k == Kind::M2Across || k == Kind::Via) {
            metal2.used.push_back(used_[e]);
            metal2.weights.push_back(1);
        }
        if (k == Kind::Via) {
            vias.used.push_back(used_[e]);
            vias.weights.push_back(1);
        }
        wire.used.push_back(used_[e]);
        wire.weights.push_back(std::max(1, el[e].cost));
    }
    auto value = [&](const Terms& t, const z3::model& m) {
        long total = 0;
        for (size_t i = 0; i < t.used.size(); ++i)
            if (m.eval(t.used[i], true).is_true()) total += t.weights[i];
        return total;
    };
    auto at_most = [&](const Terms& t, long bound) {
        if (t.used.empty()) return ctx_.bool_val(bound >= 0);
        return z3::pble(vector_of(ctx_, t.used), t.weights.data(), static_cast<int>(bound));
    };

    Optimised out;
    std::vector<z3::expr> fixed;
    int step = 0;
    for (const Terms* t : {&metal2, &vias, &wire}) {
        Objective o{t->name, value(*t, *model_), false};
        z3::model kept = *model_;
        // Metal2 and vias are first asked for none at all, then, like wire length, one less at a
        // time until a lower value is refuted or the rlimit runs out. One step at a time from
        // NAND2_X1's first route (14 Metal2 units) spent the whole rlimit on the first step, while a
        // route with none was found in 0.3 M.
        bool floor = t != &wire;
        while (o.value > 0) {
            long goal = floor && o.value > 1 ? 0 : o.value - 1;
            floor = false;
            z3::expr tighter = ctx_.bool_const(("tighter " + std::to_string(step++)).c_str());
            solver_->add(z3::implies(tighter, at_most(*t, goal)));
            // No pruning is assumed. It would leave the least values as they are but change the
            // answers, and the M1.b witness of the design review (INV_X1 under a relaxed M1.b)
            // rests on these.
            std::vector<z3::expr> assume = held.literals;
            assume.insert(assume.end(), held.choices.begin(), held.choices.end());
            assume.insert(assume.end(), fixed.begin(), fixed.end());
            assume.push_back(tighter);
            z3::check_result r = solve(assume, budget);
            if (r == z3::unknown) break;
            if (r == z3::unsat && goal < o.value - 1) continue;
            if (r == z3::unsat) {
                o.least = true;
                z3::expr_vector core = solver_->unsat_core();
                for (unsigned i = 0; i < core.size(); ++i) {
                    std::string name = families_.name_of(core[i]);
                    if (!name.empty() && std::find(out.core.begin(), out.core.end(), name) == out.core.end()) out.core.push_back(name);
                }
                break;
            }
            o.value = value(*t, *model_);
            kept = *model_;
        }
        if (o.value == 0) o.least = true;
        model_ = std::make_unique<z3::model>(kept);
        z3::expr hold = ctx_.bool_const(("hold " + t->name).c_str());
        solver_->add(z3::implies(hold, at_most(*t, o.value)));
        fixed.push_back(hold);
        out.objectives.push_back(o);
    }
    std::sort(out.core.begin(), out.core.end());
    return out;
}

bool Router::holds(const z3::expr& e) const {
    if (!model_) throw std::logic_error("no routed answer to read");
    return model_->eval(e, true).is_true();
}

Layout Router::layout() const {
    if (!model_) throw std::logic_error("no routed answer to lay out");
    Layout out;
    out.sites = graph_.sites;
    out.slots = graph_.slots;
    out.graph = graph_;
    out.nets = placement_.nets();
    for (int row = 0; row < 2; ++row) out.rows[row] = placement_.row(*model_, row);
    out.element_net = answer_nets(*model_);
    return out;
}

}  // namespace agmat
