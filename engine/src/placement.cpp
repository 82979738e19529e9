#include "placement.hpp"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

namespace agmat {

const char* space_name(Space space) { return space == Space::Free ? "free" : "aligned"; }

Space space_from_name(const std::string& name) {
    if (name == "free") return Space::Free;
    if (name == "aligned") return Space::Aligned;
    throw std::runtime_error("unknown placement space '" + name + "': a cell's space is free or aligned");
}

std::string choice_key(const StageChoice& c) {
    std::ostringstream s;
    std::vector<SeamCrossing> crossings = c.crossings;
    std::sort(crossings.begin(), crossings.end());
    bool first = true;
    for (const auto& x : crossings) {
        s << (first ? "" : ", ") << x.net << " on track " << x.track << " at the " << (x.side == 0 ? "left" : "right") << " seam";
        first = false;
    }
    for (int side = 0; side < 2; ++side)
        if (c.ring[side]) {
            s << (first ? "" : ", ") << "a ring contact at the " << (side == 0 ? "left" : "right") << " seam";
            first = false;
        }
    std::vector<std::string> pins = c.pins;
    std::sort(pins.begin(), pins.end());
    for (const auto& p : pins) {
        s << (first ? "" : ", ") << "pin " << p << " here";
        first = false;
    }
    for (int side = 0; side < 2; ++side)
        if (c.open[side]) {
            s << (first ? "" : ", ") << "any track at the " << (side == 0 ? "left" : "right") << " seam";
            first = false;
        }
    if (c.open_rings) {
        s << (first ? "" : ", ") << "any ring contacts";
        first = false;
    }
    if (c.open_pins) {
        s << (first ? "" : ", ") << "any pins";
        first = false;
    }
    std::vector<TrunkTrack> trunks = c.trunks;
    std::sort(trunks.begin(), trunks.end());
    for (const auto& x : trunks) {
        s << (first ? "" : ", ") << "the trunk of " << x.net << " on track " << x.track;
        first = false;
    }
    if (c.open_trunks) {
        s << (first ? "" : ", ") << "any trunk tracks";
        first = false;
    }
    for (const auto& set : c.forbidden) {
        std::vector<SeamCrossing> sorted = set;
        std::sort(sorted.begin(), sorted.end());
        s << (first ? "" : ", ") << "not all of {";
        for (size_t i = 0; i < sorted.size(); ++i)
            s << (i ? ", " : "") << sorted[i].net << " on track " << sorted[i].track << " at the " << (sorted[i].side == 0 ? "left" : "right");
        s << "}";
        first = false;
    }
    return first ? "no seam" : s.str();
}

Placement::Placement(z3::context& ctx, Families& families, const SizedCell& cell, const Template& tmpl, int slots, int usable,
                     const StageFrame* frame)
    : ctx_(ctx), families_(families), cell_(cell), slots_(slots) {
    if (frame) frame_ = *frame;
    nets_ = cell.nets();
    for (size_t i = 0; i < nets_.size(); ++i) net_index_[nets_[i]] = static_cast<int>(i);
    for (size_t i = 0; i < cell.transistors.size(); ++i) members_[static_cast<int>(cell.transistors[i].type)].push_back(static_cast<int>(i));
    for (int row = 0; row < 2; ++row) {
        std::set<Coord> widths;
        for (int i : members_[row]) widths.insert(cell.transistors[i].w);
        widths_[row].assign(widths.begin(), widths.end());
    }
    build(tmpl, usable);

    // A seam slot holds nothing, so no diffusion island crosses the seam.
    for (int side = 0; side < 2; ++side) {
        if (!frame_.seam[side]) continue;
        int s = side == 0 ? 0 : slots_ - 1;
        for (int row = 0; row < 2; ++row) require("seam", !contacted_[row][s] && !uncontacted_[row][s]);
        std::string at = side == 0 ? "left" : "right";
        // A net crosses a seam on one track, so assuming one track excludes the others.
        for (const auto& net : frame_.crossing[side]) {
            std::vector<z3::expr> tracks;
            for (int track : frame_.tracks) {
                z3::expr l = ctx_.bool_const(("cross " + at + " " + std::to_string(track) + " " + net).c_str());
                crossing_.emplace(SeamCrossing{side, track, net}, l);
                tracks.push_back(l);
            }
            require("seam", at_most_one(ctx_, tracks));
            auto any = any_track_.find(side);
            if (any == any_track_.end()) any = any_track_.emplace(side, ctx_.bool_const(("any track " + at).c_str())).first;
            require("seam", z3::implies(any->second, any_of(ctx_, tracks)));
        }
        ring_.emplace(side, ctx_.bool_const(("ring contact " + at).c_str()));
    }
    for (const auto& p : frame_.optional_pins) pin_here_.emplace(p, ctx_.bool_const(("pin here " + p).c_str()));

    // A trunk takes one of its tracks, the same in every stage, which the top level assumes.
    std::vector<z3::expr> every;
    for (const auto& trunk : frame_.trunks) {
        std::vector<z3::expr> tracks;
        for (int track : trunk.tracks) {
            z3::expr l = ctx_.bool_const(("trunk " + trunk.net + " " + std::to_string(track)).c_str());
            trunk_.emplace(TrunkTrack{trunk.net, track}, l);
            tracks.push_back(l);
        }
        require("seam", at_most_one(ctx_, tracks));
        every.push_back(any_of(ctx_, tracks));
    }
    if (!frame_.trunks.empty()) {
        any_trunk_ = ctx_.bool_const("any trunk track");
        require("seam", z3::implies(*any_trunk_, z3::mk_and(vector_of(ctx_, every))));
    }
}

std::optional<z3::expr> Placement::trunk(const std::string& net, int track) const {
    auto it = trunk_.find({net, track});
    if (it == trunk_.end()) return std::nullopt;
    return it->second;
}

std::optional<z3::expr> Placement::crossing(int side, int track, const std::string& net) const {
    auto it = crossing_.find({side, track, net});
    if (it == crossing_.end()) return std::nullopt;
    return it->second;
}

std::optional<z3::expr> Placement::ring(int side) const {
    auto it = ring_.find(side);
    if (it == ring_.end()) return std::nullopt;
    return it->second;
}

std::optional<z3::expr> Placement::pin_here(const std::string& port) const {
    auto it = pin_here_.find(port);
    if (it == pin_here_.end()) return std::nullopt;
    return it->second;
}

std::pair<z3::expr, z3::expr> Placement::forbid(const std::vector<SeamCrossing>& set) {
    std::vector<z3::expr> all;
    std::string name = "forbid";
    for (const auto& c : set) {
        auto l = crossing(c.side, c.track, c.net);
        if (!l) throw std::logic_error("a forbidden crossing that the stage's frame lacks");
        all.push_back(*l);
        name += " " + std::to_string(c.side) + ":" + std::to_string(c.track) + ":" + c.net;
    }
    z3::expr lit = ctx_.bool_const(name.c_str());
    return {lit, z3::implies(lit, !z3::mk_and(vector_of(ctx_, all)))};
}

std::vector<z3::expr> Placement::assume(const StageChoice& choice) const {
    std::vector<z3::expr> out;
    for (int side = 0; side < 2; ++side) {
        if (!choice.open[side]) continue;
        auto it = any_track_.find(side);
        if (it != any_track_.end()) out.push_back(it->second);
    }
    if (choice.open_rings && (choice.ring[0] || choice.ring[1])) throw std::logic_error("a ring contact named where rings are open");
    if (choice.open_pins && !choice.pins.empty()) throw std::logic_error("pins named where they are open");
    for (const auto& c : choice.crossings) {
        if (choice.open[c.side]) throw std::logic_error("a crossing named at an open side");
        auto l = crossing(c.side, c.track, c.net);
        if (!l) throw std::logic_error("a seam assignment names a crossing that the stage's frame lacks");
        out.push_back(*l);
    }
    // A ring contact is assumed present or absent, since both stages at a seam draw it.
    for (int side = 0; side < 2; ++side) {
        auto l = ring(side);
        if (!l) {
            if (choice.ring[side]) throw std::logic_error("a ring contact at a side with no seam");
            continue;
        }
        if (choice.open_rings) continue;
        out.push_back(choice.ring[side] ? *l : !*l);
    }
    for (const auto& p : choice.pins) {
        auto l = pin_here(p);
        if (!l) throw std::logic_error("a pin landing that the stage's frame does not offer");
        out.push_back(*l);
    }
    // Every trunk takes a track: either each is named, or all are open.
    if (choice.open_trunks) {
        if (!choice.trunks.empty()) throw std::logic_error("a trunk's track named where trunks are open");
        if (any_trunk_) out.push_back(*any_trunk_);
    } else {
        for (const auto& trunk : frame_.trunks) {
            int named = 0;
            for (const auto& x : choice.trunks) named += x.net == trunk.net;
            if (named != 1) throw std::logic_error("a seam assignment that names no track, or two, for the trunk of " + trunk.net);
        }
        for (const auto& x : choice.trunks) {
            auto l = trunk(x.net, x.track);
            if (!l) throw std::logic_error("a seam assignment names a trunk track that the stage's frame lacks");
            out.push_back(*l);
        }
    }
    return out;
}

z3::expr Placement::any_gate(int row, int slot) const {
    std::vector<z3::expr> g;
    if (slot >= 0 && slot < slots_)
        for (const auto& at : gate_at_[row]) g.push_back(at[slot]);
    return any_of(ctx_, g);
}

// The net on a device's left is its source unless it is flipped, and on its right the other one.
z3::expr Placement::on_side(int row, int member, int net, bool right) const {
    const auto& tr = cell_.transistors[members_[row][member]];
    bool near = net_index_.at(right ? tr.drain : tr.source) == net, far = net_index_.at(right ? tr.source : tr.drain) == net;
    if (near && far) return ctx_.bool_val(true);
    if (near) return !flip_[row][member];
    if (far) return flip_[row][member];
    return ctx_.bool_val(false);
}

void Placement::build(const Template& t, int usable) {
    int slots = slots_;
    for (int row = 0; row < 2; ++row) {
        auto& members = members_[row];
        std::string r = row == 0 ? "N" : "P";
        diffusion_net_[row].assign(slots, {});
        variant_[row].assign(slots, {});
        for (int i : members) {
            flip_[row].push_back(ctx_.bool_const(("flip " + cell_.transistors[i].name).c_str()));
            std::vector<z3::expr> at;
            for (int s = 0; s < slots; ++s) at.push_back(ctx_.bool_const(("gate " + cell_.transistors[i].name + " " + std::to_string(s)).c_str()));
            gate_at_[row].push_back(at);
        }
        std::set<int> diffusion_nets;
        for (int i : members) {
            diffusion_nets.insert(net_index_[cell_.transistors[i].drain]);
            diffusion_nets.insert(net_index_[cell_.transistors[i].source]);
        }
        std::set<int> shareable;
        for (const auto& n : shareable_nets(cell_, static_cast<Row>(row))) shareable.insert(net_index_[n]);

        for (int s = 0; s < slots; ++s) {
            contacted_[row].push_back(ctx_.bool_const(("contacted " + r + std::to_string(s)).c_str()));
            uncontacted_[row].push_back(ctx_.bool_const(("uncontacted " + r + std::to_string(s)).c_str()));
            for (int n : diffusion_nets)
                diffusion_net_[row][s].emplace(n, ctx_.bool_const(("net " + r + std::to_string(s) + " " + nets_[n]).c_str()));
            for (Coord w : widths_[row])
                variant_[row][s].emplace(w, ctx_.bool_const(("width " + r + std::to_string(s) + " " + std::to_string(w)).c_str()));
        }
        if (members.empty()) {
            for (int s = 0; s < slots; ++s) require("placement", !contacted_[row][s] && !uncontacted_[row][s]);
            continue;
        }

        // One gate slot per device, one thing per slot
        for (size_t m = 0; m < members.size(); ++m) {
            require("placement", exactly_one(ctx_, gate_at_[row][m]));
            if (slots > 0) require("placement", !gate_at_[row][m][0] && !gate_at_[row][m][slots - 1]);
        }
        for (int s = 0; s < slots; ++s) {
            std::vector<z3::expr> here = {contacted_[row][s], uncontacted_[row][s]};
            for (size_t m = 0; m < members.size(); ++m) here.push_back(gate_at_[row][m][s]);
            require("placement", at_most_one(ctx_, here));
            if (s >= usable) require("margin", !any_of(ctx_, here));
        }

        // Diffusion slots
        for (int s = 0; s < slots; ++s) {
            std::vector<z3::expr> nets_here;
            for (auto& [n, e] : diffusion_net_[row][s]) nets_here.push_back(e);
            require("placement", z3::implies(contacted_[row][s], exactly_one(ctx_, nets_here)));
            require("placement", z3::implies(!contacted_[row][s], !any_of(ctx_, nets_here)));
            require("placement", z3::implies(contacted_[row][s], any_gate(row, s - 1) || any_gate(row, s + 1)));
            require("placement", z3::implies(uncontacted_[row][s], any_gate(row, s - 1) && any_gate(row, s + 1)));
            if (s == 0 || s == slots - 1) require("placement", !uncontacted_[row][s]);

            // Two islands need empty slots between them (Act.b).
            for (int d = 1; d <= t.break_slots && s + d < slots; ++d) require("Act.b", !(contacted_[row][s] && contacted_[row][s + d]));

            std::vector<z3::expr> variants;
            for (auto& [w, e] : variant_[row][s]) variants.push_back(e);
            require("placement", z3::implies(contacted_[row][s], exactly_one(ctx_, variants)));
            require("placement", z3::implies(!contacted_[row][s], !any_of(ctx_, variants)));
        }

        // Each gate's neighbours
        for (size_t m = 0; m < members.size(); ++m) {
            const auto& tr = cell_.transistors[members[m]];
            for (int s = 1; s + 1 < slots; ++s) {
                z3::expr g = gate_at_[row][m][s];
                for (int side : {-1, 1}) {
                    int o = s + side;
                    std::vector<z3::expr> neighbour = {contacted_[row][o], uncontacted_[row][o]};
                    for (size_t k = 0; k < members.size(); ++k)
                        if (k != m) neighbour.push_back(gate_at_[row][k][o]);
                    require("placement", z3::implies(g, any_of(ctx_, neighbour)));
                    for (int n : {net_index_[tr.source], net_index_[tr.drain]})
                        require("placement", z3::implies(g && contacted_[row][o] && on_side(row, m, n, side > 0), diffusion_net_[row][o].at(n)));
                    // The contact's width class is that of its wider neighbour.
                    std::vector<z3::expr> wide_enough;
                    for (auto& [w, e] : variant_[row][o])
                        if (w >= tr.w) wide_enough.push_back(e);
                    require("placement", z3::implies(g && contacted_[row][o], any_of(ctx_, wide_enough)));
                }
                // Gates in neighbouring slots, or across an uncontacted diffusion, share an internal net.
                for (size_t k = 0; k < members.size(); ++k) {
                    if (k == m) continue;
                    std::vector<z3::expr> shared;
                    for (int n : shareable) shared.push_back(on_side(row, k, n, true) && on_side(row, m, n, false));
                    z3::expr share = any_of(ctx_, shared);
                    require("placement", z3::implies(g && gate_at_[row][k][s - 1], share));
                    if (s >= 2) require("placement", z3::implies(g && uncontacted_[row][s - 1] && gate_at_[row][k][s - 2], share));
                }
            }
        }
        for (int s = 0; s < slots; ++s)
            for (auto& [w, e] : variant_[row][s]) {
                std::vector<z3::expr> of_width;
                for (size_t m = 0; m < members.size(); ++m)
                    if (cell_.transistors[members[m]].w == w) {
                        if (s > 0) of_width.push_back(gate_at_[row][m][s - 1]);
                        if (s + 1 < slots) of_width.push_back(gate_at_[row][m][s + 1]);
                    }
                require("placement", z3::implies(e, any_of(ctx_, of_width)));
            }
    }
}

namespace {

// A weighted sum of literals against a bound, which may have no terms at all.
z3::expr weighted(z3::context& ctx, const std::vector<z3::expr>& terms, const std::vector<int>& weights, const char* sense, int bound) {
    if (terms.empty()) return ctx.bool_val(sense[0] == '<' ? 0 <= bound : sense[0] == '>' ? 0 >= bound : bound == 0);
    auto v = vector_of(ctx, terms);
    if (sense[0] == '<') return z3::pble(v, weights.data(), bound);
    if (sense[0] == '>') return z3::pbge(v, weights.data(), bound);
    return z3::pbeq(v, weights.data(), bound);
}

}  // namespace

std::vector<z3::expr> Placement::counting(const Bound& bound) {
    std::vector<z3::expr> out;
    auto named = [&](const std::string& name, const z3::expr& value) {
        z3::expr b = ctx_.bool_const(name.c_str());
        out.push_back(families_.guard("bound", b == value));
        return b;
    };
    for (int row = 0; row < 2; ++row) {
        const RowBound& rb = bound.rows[row];
        int gates = static_cast<int>(members_[row].size());
        if (gates == 0) continue;
        std::string r = row == 0 ? "N" : "P";
        std::vector<z3::expr> starts, pairs;
        for (int s = 0; s < slots_; ++s) {
            starts.push_back(named("island " + r + std::to_string(s), contacted_[row][s] && !any_gate(row, s - 1)));
            if (s + 1 < slots_) pairs.push_back(named("pair " + r + std::to_string(s), any_gate(row, s) && any_gate(row, s + 1)));
        }
        std::vector<z3::expr> diffusions = contacted_[row];
        diffusions.insert(diffusions.end(), uncontacted_[row].begin(), uncontacted_[row].end());
        auto ones = [](size_t n) { return std::vector<int>(n, 1); };

        // islands at least the trails
        out.push_back(families_.guard("bound", weighted(ctx_, starts, ones(starts.size()), ">=", rb.trails)));

        // diffusion slots + unspaced pairs - islands = gates
        std::vector<z3::expr> terms = diffusions;
        terms.insert(terms.end(), pairs.begin(), pairs.end());
        std::vector<int> weights = ones(terms.size());
        for (const auto& st : starts) {
            terms.push_back(st);
            weights.push_back(-1);
        }
        out.push_back(families_.guard("bound", weighted(ctx_, terms, weights, "=", gates)));

        // unspaced pairs at most the shared junctions
        out.push_back(families_.guard("bound", weighted(ctx_, pairs, ones(pairs.size()), "<=", rb.shared_junctions)));

        // slot budget: gates, diffusions and the breaks between islands
        terms = diffusions;
        weights = ones(terms.size());
        for (const auto& st : starts) {
            terms.push_back(st);
            weights.push_back(bound.break_slots);
        }
        out.push_back(families_.guard("bound", weighted(ctx_, terms, weights, "<=", slots_ - gates + bound.break_slots)));
    }
    return out;
}

z3::expr Placement::position(int row, int m) const {
    z3::expr sum = ctx_.int_val(0);
    for (int s = 1; s < slots_; ++s) sum = sum + z3::ite(gate_at_[row][m][s], ctx_.int_val(s), ctx_.int_val(0));
    return sum;
}

std::vector<z3::expr> Placement::aligned(std::string& why) {
    std::vector<z3::expr> out;
    std::map<std::string, std::vector<int>> by_gate[2];
    for (int row = 0; row < 2; ++row)
        for (size_t m = 0; m < members_[row].size(); ++m) by_gate[row][cell_.transistors[members_[row][m]].gate].push_back(static_cast<int>(m));
    std::set<std::string> gates;
    for (int row = 0; row < 2; ++row)
        for (const auto& [g, list] : by_gate[row]) gates.insert(g);

    // Each NMOS gate is matched to a PMOS gate of its net.
    struct Match {
        int n, p;
        z3::expr when;
    };
    std::vector<Match> matches;
    for (const auto& g : gates) {
        const auto &ns = by_gate[0][g], &ps = by_gate[1][g];
        if (ns.size() != ps.size()) {
            why = "net " + g + " has " + std::to_string(ns.size()) + " NMOS and " + std::to_string(ps.size()) + " PMOS gates";
            return {};
        }
        if (ns.size() == 1) {
            matches.push_back({ns[0], ps[0], ctx_.bool_val(true)});
            continue;
        }
        std::map<int, std::vector<z3::expr>> of_n, of_p;
        for (int n : ns)
            for (int p : ps) {
                z3::expr m = ctx_.bool_const(("match " + cell_.transistors[members_[0][n]].name + " " + cell_.transistors[members_[1][p]].name).c_str());
                matches.push_back({n, p, m});
                of_n[n].push_back(m);
                of_p[p].push_back(m);
            }
        for (auto& [n, list] : of_n) out.push_back(families_.guard("space", exactly_one(ctx_, list)));
        for (auto& [p, list] : of_p) out.push_back(families_.guard("space", exactly_one(ctx_, list)));
    }
    for (size_t a = 0; a < matches.size(); ++a)
        for (size_t b = a + 1; b < matches.size(); ++b) {
            if (a == b || matches[a].n == matches[b].n || matches[a].p == matches[b].p) continue;
            z3::expr n_before = position(0, matches[a].n) < position(0, matches[b].n);
            z3::expr p_before = position(1, matches[a].p) < position(1, matches[b].p);
            out.push_back(families_.guard("space", z3::implies(matches[a].when && matches[b].when, n_before == p_before)));
        }
    return out;
}

std::vector<z3::expr> Placement::in_order(const std::vector<int> (&order)[2], const std::vector<bool> (&flipped)[2]) const {
    std::vector<z3::expr> out;
    for (int row = 0; row < 2; ++row) {
        if (order[row].size() != members_[row].size() || flipped[row].size() != members_[row].size())
            throw std::logic_error("an order must give every device of the row");
        std::vector<int> member;
        for (int t : order[row]) {
            auto it = std::find(members_[row].begin(), members_[row].end(), t);
            if (it == members_[row].end()) throw std::logic_error("an order names a device of the other row");
            member.push_back(static_cast<int>(it - members_[row].begin()));
        }
        for (size_t i = 0; i < member.size(); ++i) {
            const auto& tr = cell_.transistors[members_[row][member[i]]];
            if (tr.drain != tr.source) out.push_back(flipped[row][i] ? flip_[row][member[i]] : !flip_[row][member[i]]);
            if (i == 0) continue;
            // The earlier device's gate lies left of this one's.
            for (int s = 0; s < slots_; ++s) {
                std::vector<z3::expr> left;
                for (int t = 0; t < s; ++t) left.push_back(gate_at_[row][member[i - 1]][t]);
                out.push_back(z3::implies(gate_at_[row][member[i]][s], any_of(ctx_, left)));
            }
        }
    }
    return out;
}

Held Placement::held(const z3::model& m) const {
    std::vector<int> slot[2];
    std::vector<bool> flipped[2];
    for (int row = 0; row < 2; ++row)
        for (size_t k = 0; k < members_[row].size(); ++k) {
            int at = -1;
            for (int s = 0; s < slots_; ++s)
                if (m.eval(gate_at_[row][k][s], true).is_true()) at = s;
            slot[row].push_back(at);
            flipped[row].push_back(m.eval(flip_[row][k], true).is_true());
        }
    return hold(slot, flipped);
}

Held Placement::hold(const std::vector<int> (&slot)[2], const std::vector<bool> (&flipped)[2]) const {
    Held h;
    for (int row = 0; row < 2; ++row) {
        if (slot[row].size() != members_[row].size() || flipped[row].size() != members_[row].size())
            throw std::logic_error("a held placement must give every device of the row");
        h.slot[row] = slot[row];
        h.flipped[row] = flipped[row];
        for (size_t k = 0; k < members_[row].size(); ++k) {
            if (slot[row][k] < 0 || slot[row][k] >= slots_) throw std::logic_error("a held gate lies outside the row");
            h.literals.push_back(gate_at_[row][k][slot[row][k]]);
            const auto& tr = cell_.transistors[members_[row][k]];
            if (tr.drain != tr.source) h.literals.push_back(flipped[row][k] ? flip_[row][k] : !flip_[row][k]);
        }
    }
    return h;
}

std::vector<SlotContent> Placement::row(const z3::model& m, int row) const {
    auto truth = [&](const z3::expr& e) { return m.eval(e, true).is_true(); };
    std::vector<SlotContent> out(slots_);
    for (int s = 0; s < slots_; ++s) {
        SlotContent& c = out[s];
        for (size_t k = 0; k < members_[row].size(); ++k)
            if (truth(gate_at_[row][k][s])) {
                c.type = SlotContent::Gate;
                c.transistor = members_[row][k];
                c.flipped = truth(flip_[row][k]);
            }
        if (truth(contacted_[row][s])) {
            c.type = SlotContent::Contacted;
            for (auto& [n, e] : diffusion_net_[row][s])
                if (truth(e)) c.net = nets_[n];
            for (auto& [w, e] : variant_[row][s])
                if (truth(e)) c.width = w;
        } else if (truth(uncontacted_[row][s])) {
            c.type = SlotContent::Uncontacted;
        }
    }
    return out;
}

}  // namespace agmat
