#include "stage.hpp"

#include <algorithm>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>
#include <z3++.h>

#include "families.hpp"

namespace agmat {

bool trunks_leave_column(const std::vector<int>& tracks, const Template& tmpl) {
    for (size_t i = 0; i < tracks.size(); ++i)
        for (size_t j = i + 1; j < tracks.size(); ++j)
            if (std::abs(tracks[i] - tracks[j]) < 2) return false;
    for (int a = 1; a < tmpl.nmos_gate_track; ++a)
        for (int b = tmpl.pmos_gate_track + 1; b < tmpl.tracks; ++b) {
            bool open = true;
            for (int k : tracks) open &= k < a - 1 || k > b + 1;
            if (open) return true;
        }
    return false;
}

namespace {

// The declared trunks checked against the cell, the seams and the template, with each one's span.
std::vector<StagedTrunk> check_trunks(const SizedCell& cell, const std::vector<TrunkNet>& trunks, const std::vector<std::vector<std::string>>& crossing,
                                      const std::map<std::string, std::set<int>>& held_in, const Template& tmpl) {
    if (trunks.size() > 2) throw std::runtime_error(std::to_string(trunks.size()) + " trunks, over the two a cell may have");
    std::vector<std::string> nets = cell.nets();
    std::vector<StagedTrunk> out;
    for (const auto& trunk : trunks) {
        const std::string& n = trunk.net;
        std::string which = "the trunk of " + n;
        for (const auto& other : out)
            if (other.net == n) throw std::runtime_error(which + " is declared twice");
        if (n == "VDD" || n == "VSS") throw std::runtime_error("a trunk on a rail: " + n + " is a supply");
        if (std::find(nets.begin(), nets.end(), n) == nets.end()) throw std::runtime_error(which + ": " + n + " is no net of " + cell.name);
        if (trunk.tracks.empty()) throw std::runtime_error(which + " lists no track");
        std::set<int> seen;
        for (int k : trunk.tracks) {
            std::string on = which + " on track " + std::to_string(k);
            if (k <= 0 || k >= tmpl.tracks) throw std::runtime_error("a trunk on a rail: " + on);
            if (!seen.insert(k).second) throw std::runtime_error(which + " lists track " + std::to_string(k) + " twice");
            if (std::find(tmpl.metal2_across.begin(), tmpl.metal2_across.end(), k) == tmpl.metal2_across.end())
                throw std::runtime_error(on + ": the cell's Metal2 does not run across on that track (metal2_across)");
            if (!trunks_leave_column({k}, tmpl)) throw std::runtime_error(on + " closes every Metal2 column between the diffusion bands");
        }
        int crossed = 0, seams = static_cast<int>(crossing.size());
        for (const auto& at : crossing) crossed += std::count(at.begin(), at.end(), n) > 0;
        if (crossed == 0 || 2 * crossed < seams)
            throw std::runtime_error(which + " crosses " + std::to_string(crossed) + " of the " + std::to_string(seams) + " seams, fewer than half");
        const std::set<int>& in = held_in.at(n);
        out.push_back({n, trunk.tracks, *in.begin(), *in.rbegin()});
    }
    if (out.size() == 2) {
        bool fits = false;
        for (int a : out[0].tracks)
            for (int b : out[1].tracks) fits |= trunks_leave_column({a, b}, tmpl);
        if (!fits)
            throw std::runtime_error("the trunks of " + out[0].net + " and " + out[1].net +
                                     " lie on one track or neighbouring ones, or close every Metal2 column between the diffusion bands, "
                                     "whichever of their tracks they take");
    }
    return out;
}

}  // namespace

StagedCell split_stages(const SizedCell& cell, const std::vector<std::vector<std::string>>& stages, const Template& tmpl,
                        const std::vector<TrunkNet>& trunks) {
    StagedCell out;
    std::map<std::string, int> stage_of;
    std::set<std::string> devices;
    for (const auto& t : cell.transistors) devices.insert(t.device);
    for (size_t k = 0; k < stages.size(); ++k) {
        std::string which = "stage " + std::to_string(k + 1);
        if (stages[k].empty()) throw std::runtime_error(which + " holds no device");
        for (const auto& d : stages[k]) {
            if (!devices.count(d)) throw std::runtime_error(which + " names " + d + ", which is no device of " + cell.name);
            auto [it, fresh] = stage_of.emplace(d, static_cast<int>(k));
            if (!fresh) throw std::runtime_error(d + " lies in stage " + std::to_string(it->second + 1) + " and in " + which);
        }
    }
    for (const auto& d : devices)
        if (!stage_of.count(d)) throw std::runtime_error(d + " lies in no stage");

    int count = static_cast<int>(stages.size());
    out.members.assign(count, {});
    for (size_t i = 0; i < cell.transistors.size(); ++i) out.members[stage_of[cell.transistors[i].device]].push_back(static_cast<int>(i));
    for (int k = 0; k < count; ++k)
        if (static_cast<int>(out.members[k].size()) > stage_cap)
            throw std::runtime_error("stage " + std::to_string(k + 1) + " holds " + std::to_string(out.members[k].size()) +
                                     " fingers after sizing, over the " + std::to_string(stage_cap) + " a stage may hold");

    // The stages that hold a terminal of each net
    std::map<std::string, std::set<int>> held_in;
    for (int k = 0; k < count; ++k)
        for (int i : out.members[k]) {
            const auto& t = cell.transistors[i];
            for (const auto& n : {t.drain, t.gate, t.source}) held_in[n].insert(k);
        }
    std::vector<std::string> nets = cell.nets();
    out.crossing.assign(std::max(0, count - 1), {});
    for (int s = 0; s + 1 < count; ++s)
        for (const auto& n : nets) {
            if (n == "VDD" || n == "VSS" || !held_in.count(n)) continue;
            const auto& in = held_in[n];
            if (*in.begin() <= s && *in.rbegin() > s) out.crossing[s].push_back(n);
        }
    for (const auto& p : cell.ports) {
        if (p == "VDD" || p == "VSS") continue;
        const auto& in = held_in[p];
        out.pin_stages[p] = std::vector<int>(in.begin(), in.end());
    }

    // A trunk net crosses its seams on its trunk, so no seam assignment names it.
    out.trunks = check_trunks(cell, trunks, out.crossing, held_in, tmpl);
    for (const auto& trunk : out.trunks)
        for (auto& at : out.crossing) at.erase(std::remove(at.begin(), at.end(), trunk.net), at.end());

    std::vector<int> tracks;
    for (int k = 1; k < tmpl.tracks; ++k) tracks.push_back(k);
    for (int k = 0; k < count; ++k) {
        SizedCell c;
        c.name = cell.name + " stage " + std::to_string(k + 1);
        c.sizing = cell.sizing;
        c.stacked = cell.stacked;
        c.ports = {"VDD", "VSS"};
        c.directions = cell.directions;
        StageFrame f;
        f.seam[0] = k > 0;
        f.seam[1] = k + 1 < count;
        if (f.seam[0]) f.crossing[0] = out.crossing[k - 1];
        if (f.seam[1]) f.crossing[1] = out.crossing[k];
        f.tracks = tracks;
        for (const auto& [p, in] : out.pin_stages) {
            if (!std::count(in.begin(), in.end(), k)) continue;
            c.ports.push_back(p);
            if (in.size() > 1) f.optional_pins.push_back(p);
        }
        for (const auto& trunk : out.trunks)
            if (trunk.first <= k && k <= trunk.last) f.trunks.push_back({trunk.net, trunk.tracks, {k > trunk.first, k < trunk.last}});
        auto on_trunk = [&](const std::string& n) {
            return std::any_of(f.trunks.begin(), f.trunks.end(), [&](const StageTrunk& x) { return x.net == n; });
        };
        for (const auto& n : nets)
            if (std::count(f.crossing[0].begin(), f.crossing[0].end(), n) || std::count(f.crossing[1].begin(), f.crossing[1].end(), n) || on_trunk(n))
                c.seam_nets.push_back(n);
        for (int i : out.members[k]) c.transistors.push_back(cell.transistors[i]);
        out.cells.push_back(std::move(c));
        out.frames.push_back(std::move(f));
    }
    return out;
}

std::vector<ChoiceAtom> exact_atoms(const StageChoice& choice, const StageFrame& frame) {
    std::vector<ChoiceAtom> out;
    for (const auto& c : choice.crossings) out.push_back({ChoiceAtom::Cross, c.side, c.track, c.net, true});
    for (const auto& x : choice.trunks) out.push_back({ChoiceAtom::Trunk, 0, x.track, x.net, true});
    for (int side = 0; side < 2; ++side)
        if (frame.seam[side]) out.push_back({ChoiceAtom::Ring, side, 0, "", choice.ring[side]});
    for (const auto& p : frame.optional_pins)
        out.push_back({ChoiceAtom::Pin, 0, 0, p, std::count(choice.pins.begin(), choice.pins.end(), p) > 0});
    return out;
}

namespace {

// The top level's z3 model at one width.
class TopModel {
public:
    TopModel(const StagedCell& staged, const Template& t, const std::vector<int>& least, const std::vector<int>& tracks, int sites, unsigned seed)
        : staged_(staged), tracks_(tracks), solver_(ctx_) {
        z3::params p(ctx_);
        p.set("random_seed", seed);
        solver_.set(p);
        int count = static_cast<int>(staged.cells.size());
        slots_ = t.slots_for(sites);
        edge_ = t.width(sites) - t.slot_x(slots_ - 1);
        z3::expr total = ctx_.int_val(count - 1);
        for (int k = 0; k < count; ++k) {
            width_.push_back(ctx_.int_const(("width " + std::to_string(k + 1)).c_str()));
            solver_.add(width_[k] >= least[k]);
            total = total + width_[k];
        }
        solver_.add(total == slots_);
        // Seam k lies on the slot after stage k's own slots; stage k's window starts on seam k - 1.
        z3::expr at = ctx_.int_val(0);
        for (int k = 0; k + 1 < count; ++k) {
            at = at + width_[k];
            seam_slot_.push_back(at);
            at = at + 1;
        }
        for (int k = 0; k < count; ++k) origin_.push_back(k == 0 ? ctx_.int_val(0) : seam_slot_[k - 1]);

        // A cell no wider than the pitch needs no ring contact, and the staged space then holds none.
        bool narrow = t.width(sites) <= t.ring_contact_pitch;
        for (int s = 0; s + 1 < count; ++s) {
            ring_.push_back(ctx_.bool_const(("ring contact " + std::to_string(s + 1)).c_str()));
            if (narrow) solver_.add(!ring_.back());
            std::map<int, std::vector<z3::expr>> on_track;
            for (const auto& n : staged.crossing[s]) {
                std::vector<z3::expr> options;
                for (int track : tracks) {
                    z3::expr c = ctx_.bool_const(("seam " + std::to_string(s + 1) + " " + n + " " + std::to_string(track)).c_str());
                    cross_.emplace(std::make_tuple(s, n, track), c);
                    options.push_back(c);
                    on_track[track].push_back(c);
                    if (track == t.ring_track) solver_.add(z3::implies(ring_[s], !c));
                }
                solver_.add(exactly_one(ctx_, options));
            }
            for (auto& [track, list] : on_track) solver_.add(at_most_one(ctx_, list));
        }

        // A ring contact place at least every ring_contact_pitch: the cell's sides count as places.
        struct Place {
            z3::expr x, present;
            int seam;
        };
        std::vector<Place> places = {{ctx_.int_val(0), ctx_.bool_val(true), -1}};
        for (int s = 0; s + 1 < count; ++s)
            places.push_back({ctx_.int_val(static_cast<int>(t.first_slot)) + static_cast<int>(t.slot_pitch) * seam_slot_[s], ring_[s], s});
        places.push_back({ctx_.int_val(static_cast<int>(t.width(sites))), ctx_.bool_val(true), count});
        for (size_t i = 0; i < places.size(); ++i)
            for (size_t j = i + 1; j < places.size(); ++j) {
                std::vector<z3::expr> between;
                for (size_t m = i + 1; m < j; ++m) between.push_back(places[m].present);
                solver_.add(z3::implies(places[i].present && places[j].present && !any_of(ctx_, between),
                                        places[j].x - places[i].x <= static_cast<int>(t.ring_contact_pitch)));
            }

        for (const auto& [p, in] : staged.pin_stages) {
            if (in.size() < 2) continue;
            std::vector<z3::expr> options;
            for (int k : in) {
                z3::expr e = ctx_.bool_const(("pin " + p + " in " + std::to_string(k + 1)).c_str());
                pin_.emplace(std::make_pair(p, k), e);
                options.push_back(e);
            }
            solver_.add(exactly_one(ctx_, options));
        }

        // Each trunk on one of its tracks, and two only where they leave a column between the bands
        for (const auto& trunk : staged.trunks) {
            std::vector<z3::expr> options;
            for (int k : trunk.tracks) {
                z3::expr l = ctx_.bool_const(("trunk " + trunk.net + " " + std::to_string(k)).c_str());
                trunk_.emplace(TrunkTrack{trunk.net, k}, l);
                options.push_back(l);
            }
            solver_.add(exactly_one(ctx_, options));
        }
        if (staged.trunks.size() == 2)
            for (int a : staged.trunks[0].tracks)
                for (int b : staged.trunks[1].tracks)
                    if (!trunks_leave_column({a, b}, t)) solver_.add(!(trunk_.at({staged.trunks[0].net, a}) && trunk_.at({staged.trunks[1].net, b})));
    }

    int slots() const { return slots_; }
    Coord edge() const { return edge_; }
    z3::solver& solver() { return solver_; }
    z3::context& ctx() { return ctx_; }

    // The window and choice of stage k as an expression; nullopt where no assignment at this width has that window.
    std::optional<z3::expr> matches(int k, const StageKey& key, const std::vector<ChoiceAtom>& atoms) {
        int count = static_cast<int>(staged_.cells.size());
        if (k == count - 1 && key.edge != edge_) return std::nullopt;
        std::vector<z3::expr> parts = {width_[k] == key.slots};
        if (k > 0) parts.push_back(z3::mod(origin_[k], 4) == key.phase);
        for (const auto& a : atoms) {
            switch (a.type) {
            case ChoiceAtom::Cross: {
                int seam = a.side == 0 ? k - 1 : k;
                auto it = cross_.find({seam, a.net, a.track});
                if (it == cross_.end()) throw std::logic_error("a stage's core names a crossing the top level lacks");
                parts.push_back(a.value ? it->second : !it->second);
                break;
            }
            case ChoiceAtom::Ring: {
                int seam = a.side == 0 ? k - 1 : k;
                if (seam < 0 || seam >= static_cast<int>(ring_.size())) throw std::logic_error("a ring contact at a side with no seam");
                parts.push_back(a.value ? ring_[seam] : !ring_[seam]);
                break;
            }
            case ChoiceAtom::Pin: {
                auto it = pin_.find({a.net, k});
                if (it == pin_.end()) throw std::logic_error("a stage's core names a pin the top level does not place there");
                parts.push_back(a.value ? it->second : !it->second);
                break;
            }
            case ChoiceAtom::Trunk: {
                auto it = trunk_.find({a.net, a.track});
                if (it == trunk_.end()) throw std::logic_error("a stage's core names a trunk track the top level lacks");
                parts.push_back(a.value ? it->second : !it->second);
                break;
            }
            }
        }
        return z3::mk_and(vector_of(ctx_, parts));
    }

    Assignment read(const z3::model& m) const {
        int count = static_cast<int>(staged_.cells.size());
        Assignment a;
        auto value = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
        auto truth = [&](const z3::expr& e) { return m.eval(e, true).is_true(); };
        for (size_t s = 0; s < ring_.size(); ++s) a.ring.push_back(truth(ring_[s]));
        for (const auto& [x, e] : trunk_)
            if (truth(e)) a.trunks.push_back(x);
        for (int k = 0; k < count; ++k) {
            StageKey key;
            key.stage = k;
            key.slots = value(width_[k]);
            int origin = value(origin_[k]);
            key.phase = origin % 4;
            key.edge = k == count - 1 ? edge_ : 0;
            StageChoice c;
            for (int side = 0; side < 2; ++side) {
                int seam = side == 0 ? k - 1 : k;
                if (seam < 0 || seam + 1 >= count) continue;
                for (const auto& n : staged_.crossing[seam])
                    for (int track : tracks_)
                        if (truth(cross_.at({seam, n, track}))) c.crossings.push_back({side, track, n});
                c.ring[side] = a.ring[seam];
            }
            for (const auto& [p, in] : staged_.pin_stages)
                if (in.size() > 1 && pin_.count({p, k}) && truth(pin_.at({p, k}))) c.pins.push_back(p);
            for (const auto& x : a.trunks)
                for (const auto& trunk : staged_.frames[k].trunks)
                    if (trunk.net == x.net) c.trunks.push_back(x);
            a.keys.push_back(key);
            a.choices.push_back(c);
            a.origin.push_back(origin);
        }
        return a;
    }

    z3::expr crossing(int seam, const std::string& net, int track) const { return cross_.at({seam, net, track}); }

    // Stage k's width, right side and pins as a layout found them, as literals to assume
    std::vector<z3::expr> hint(int k, const StageKey& key, const StageChoice& c) const {
        std::vector<z3::expr> out = {width_[k] == key.slots};
        int count = static_cast<int>(staged_.cells.size());
        if (k + 1 < count) {
            for (const auto& x : c.crossings)
                if (x.side == 1) out.push_back(cross_.at({k, x.net, x.track}));
        }
        for (const auto& [p, in] : staged_.pin_stages) {
            auto it = pin_.find({p, k});
            if (it == pin_.end()) continue;
            bool here = std::find(c.pins.begin(), c.pins.end(), p) != c.pins.end();
            out.push_back(here ? it->second : !it->second);
        }
        for (const auto& x : c.trunks) out.push_back(trunk_.at(x));
        return out;
    }

    // Assumptions that fix every decision of the top level to this assignment
    z3::expr_vector fixed(const Assignment& a) {
        z3::expr_vector out(ctx_);
        int count = static_cast<int>(staged_.cells.size());
        for (int k = 0; k < count; ++k) out.push_back(width_[k] == a.keys[k].slots);
        for (auto& [key, e] : cross_) {
            auto [seam, net, track] = key;
            bool on = false;
            for (const auto& c : a.choices[seam].crossings) on |= c.side == 1 && c.net == net && c.track == track;
            out.push_back(on ? e : !e);
        }
        for (size_t s = 0; s < ring_.size(); ++s) out.push_back(a.ring[s] ? ring_[s] : !ring_[s]);
        for (auto& [key, e] : pin_) {
            const auto& pins = a.choices[key.second].pins;
            out.push_back(std::count(pins.begin(), pins.end(), key.first) ? e : !e);
        }
        for (auto& [x, e] : trunk_) {
            bool on = std::any_of(a.trunks.begin(), a.trunks.end(), [&](const TrunkTrack& y) { return y.net == x.net && y.track == x.track; });
            out.push_back(on ? e : !e);
        }
        return out;
    }

    // A clause that excludes every assignment equal to `a` in its decisions
    z3::expr differs(const Assignment& a) {
        z3::expr_vector f = fixed(a);
        return !z3::mk_and(f);
    }

private:
    const StagedCell& staged_;
    std::vector<int> tracks_;
    z3::context ctx_;
    z3::solver solver_;
    int slots_ = 0;
    Coord edge_ = 0;
    std::vector<z3::expr> width_, seam_slot_, origin_, ring_;
    std::map<std::tuple<int, std::string, int>, z3::expr> cross_;
    std::map<std::pair<std::string, int>, z3::expr> pin_;
    std::map<TrunkTrack, z3::expr> trunk_;
};

}  // namespace

StageChoice right_open(const StageChoice& choice) {
    StageChoice out = sides_open(choice);
    for (const auto& c : choice.crossings)
        if (c.side == 0) out.crossings.push_back(c);
    out.open[0] = false;
    return out;
}

StageChoice sides_open(const StageChoice& choice) {
    StageChoice out;
    out.ring[0] = choice.ring[0];
    out.ring[1] = choice.ring[1];
    out.trunks = choice.trunks;
    out.open_trunks = choice.open_trunks;
    out.open[0] = out.open[1] = out.open_pins = true;
    out.forbidden = choice.forbidden;
    return out;
}

TopLevel::TopLevel(const StagedCell& staged, const Template& tmpl, const std::vector<int>& least, StagedSearchLimits limits)
    : staged_(staged), tmpl_(tmpl), least_(least), limits_(limits) {
    if (least.size() != staged.cells.size()) throw std::logic_error("a least width for every stage");
    for (int k = 1; k < tmpl.tracks; ++k) tracks_.push_back(k);
}

int TopLevel::least_slots() const {
    int total = static_cast<int>(least_.size()) - 1;
    for (int w : least_) total += w;
    return total;
}

std::string TopLevel::describe(int stage, const StageKey& key, const StageChoice& choice) const {
    std::ostringstream s;
    s << "stage " << stage + 1 << " at " << key.slots << " slots, phase " << key.phase << ", under " << choice_key(choice);
    return s.str();
}

StagedWidth TopLevel::settle(int sites, StageOracle& oracle, std::optional<Assignment>& found) {
    found.reset();
    StagedWidth out;
    out.sites = sites;
    TopModel model(staged_, tmpl_, least_, tracks_, sites, limits_.seed);
    out.slots = model.slots();
    for (const auto& g : nogoods_) {
        auto m = model.matches(g.stage, g.key, g.atoms);
        if (m) model.solver().add(!*m);
    }
    Budget budget{limits_.top_rlimit, 0};
    // Each check counts against the width's limit; nullopt once it is used up
    auto ask = [&](auto&& call) -> std::optional<std::optional<StageVerdict>> {
        if (out.stage_checks >= limits_.stage_checks) return std::nullopt;
        std::optional<StageVerdict> v = call();
        if (v) ++out.stage_checks;
        return v;
    };
    // What the neighbour at a side of stage k was refuted under at its window in `a`, where its core
    // named only crossings of the seam between them, as crossings at that side of stage k
    auto forbidden_at = [&](int k, int side, const Assignment& a) {
        std::vector<std::vector<SeamCrossing>> sets;
        int count = static_cast<int>(a.keys.size());
        int other = side == 0 ? k - 1 : k + 1;
        if (other < 0 || other >= count) return sets;
        const StageKey& at = a.keys[other];
        for (const auto& g : nogoods_) {
            if (g.stage != other || g.atoms.empty()) continue;
            if (g.key.slots != at.slots || g.key.phase != at.phase || g.key.edge != at.edge) continue;
            std::vector<SeamCrossing> set;
            bool seam_only = true;
            for (const auto& x : g.atoms) {
                if (x.type != ChoiceAtom::Cross || x.side != 1 - side || !x.value) seam_only = false;
                set.push_back({side, x.track, x.net});
            }
            if (seam_only) sets.push_back(set);
        }
        return sets;
    };
    auto exclude = [&](const Nogood& g, bool lasting) {
        auto m = model.matches(g.stage, g.key, g.atoms);
        if (!m) throw std::logic_error("a stage's window does not match the assignment it came from");
        model.solver().add(!*m);
        if (lasting) nogoods_.push_back(g);
    };
    for (;;) {
        // What stages took with their right side open are hints: the master tries them first, and
        // while they leave it nothing it drops those in its core of the rightmost stage among them.
        std::vector<std::pair<int, z3::expr>> active;
        for (const auto& [k, h] : hints_)
            for (const auto& e : model.hint(k, h.first, h.second)) active.emplace_back(k, e);
        for (const auto& [seam, crossings] : left_hints_)
            for (const auto& x : crossings) active.emplace_back(seam + 1, model.crossing(seam, x.net, x.track));
        z3::check_result r;
        for (;;) {
            z3::expr_vector assumed(model.ctx());
            for (const auto& h : active) assumed.push_back(h.second);
            r = check(model.solver(), assumed, budget);
            if (r != z3::unsat || active.empty()) break;
            z3::expr_vector core = model.solver().unsat_core();
            auto in_core = [&](const z3::expr& e) {
                for (unsigned i = 0; i < core.size(); ++i)
                    if (z3::eq(core[i], e)) return true;
                return false;
            };
            int drop = -1;
            for (const auto& h : active)
                if (in_core(h.second)) drop = std::max(drop, h.first);
            if (drop < 0) break;
            active.erase(std::remove_if(active.begin(), active.end(), [&](const auto& h) { return h.first == drop && in_core(h.second); }),
                         active.end());
        }
        out.rlimit = budget.spent;
        if (r == z3::unknown) {
            out.outcome = "exhausted";
            return out;
        }
        if (r == z3::unsat) {
            out.outcome = out.open.empty() ? "refuted" : "open";
            return out;
        }
        Assignment a = model.read(model.solver().get_model());
        ++out.assignments;
        bool all = true;
        for (size_t k = 0; k < a.keys.size() && all; ++k) {
            const StageKey& key = a.keys[k];
            const StageChoice& choice = a.choices[k];
            int stage = static_cast<int>(k);
            // A window refuted under any assignment is refuted under this one, with no part of it named.
            if (k > 0) {
                auto window = windows_.find(key);
                if (window == windows_.end()) {
                    auto v = ask([&] { return oracle.under_any(key); });
                    if (!v) {
                        out.outcome = "exhausted";
                        return out;
                    }
                    window = windows_.emplace(key, *v).first;
                }
                if (window->second && window->second->outcome == StageVerdict::Refuted) {
                    all = false;
                    exclude({stage, key, {}}, true);
                    continue;
                }
            }
            auto id = std::make_pair(key, choice_key(choice));
            auto cached = verdicts_.find(id);
            if (cached != verdicts_.end() && cached->second.outcome == StageVerdict::Found) continue;
            // The stage under its left side, with its right side and pins open and kept off what the
            // stage on the right was refuted under
            if (cached == verdicts_.end()) {
                StageChoice probe = choice;
                probe.forbidden = forbidden_at(static_cast<int>(k), 1, a);
                auto oid = std::make_pair(key, choice_key(right_open(probe)));
                auto opened = opened_.find(oid);
                bool fresh = opened == opened_.end();
                if (fresh) {
                    auto v = ask([&] { return oracle.open_right(key, probe); });
                    if (!v) {
                        out.outcome = "exhausted";
                        return out;
                    }
                    opened = opened_.emplace(oid, *v).first;
                }
                const std::optional<StageVerdict> o = opened->second;
                if (o && o->outcome == StageVerdict::Refuted) {
                    if (o->general) exclude({stage, key, o->core}, true);
                    bool settled = o->general;  // this assignment is excluded, or hints will steer the next
                    // Which tracks at its left would do, under these ring contacts, for the stage on the left
                    if (fresh && k > 0) {
                        StageChoice both = probe;
                        for (const auto& f : forbidden_at(static_cast<int>(k), 0, a)) both.forbidden.push_back(f);
                        auto bid = std::make_pair(key, choice_key(sides_open(both)));
                        if (!opened_.count(bid)) {
                            auto v = ask([&] { return oracle.open_both(key, both); });
                            if (!v) {
                                out.outcome = "exhausted";
                                return out;
                            }
                            opened_.emplace(bid, *v);
                            if (*v && (*v)->outcome == StageVerdict::Refuted && (*v)->general) {
                                exclude({stage, key, (*v)->core}, true);
                                settled = true;
                            }
                            if (*v && (*v)->outcome == StageVerdict::Found && (*v)->taken) {
                                const StageChoice& taken = *(*v)->taken;
                                std::vector<SeamCrossing> left_side;
                                for (const auto& x : taken.crossings)
                                    if (x.side == 0) left_side.push_back(x);
                                // These tracks come after what the stage on the left took, and replace it as its hint.
                                left_hints_[stage - 1] = left_side;
                                auto older = hints_.find(stage - 1);
                                if (older != hints_.end()) {
                                    auto& c = older->second.second.crossings;
                                    c.erase(std::remove_if(c.begin(), c.end(), [](const SeamCrossing& x) { return x.side == 1; }), c.end());
                                }
                                if ((*v)->layout) {
                                    verdicts_[{key, choice_key(taken)}] = **v;
                                    hints_[stage] = {key, taken};
                                }
                                settled = true;
                            }
                        }
                    }
                    if (settled) {
                        all = false;
                        continue;
                    }
                }
                if (o && o->outcome == StageVerdict::Found && o->taken && o->layout) {
                    verdicts_[{key, choice_key(*o->taken)}] = *o;
                    if (fresh) hints_[stage] = {key, *o->taken};
                    if (choice_key(*o->taken) == choice_key(choice)) continue;
                    if (fresh) {
                        // Ask the master again, with this stage's right side as it was found
                        all = false;
                        continue;
                    }
                }
            }
            StageVerdict v;
            if (cached != verdicts_.end()) {
                v = cached->second;
            } else {
                auto asked = ask([&] { return std::optional<StageVerdict>(oracle.check(key, choice)); });
                if (!asked) {
                    out.outcome = "exhausted";
                    return out;
                }
                v = **asked;
                verdicts_[id] = v;
            }
            if (v.outcome == StageVerdict::Found) {
                hints_[stage] = {key, choice};
                continue;
            }
            all = false;
            Nogood g{stage, key, v.outcome == StageVerdict::Refuted ? v.core : exact_atoms(choice, staged_.frames[k])};
            if (v.outcome == StageVerdict::Exhausted) out.open.push_back(describe(stage, key, choice));
            // An open assignment is blocked for this search only; a refutation holds at every width.
            exclude(g, v.outcome == StageVerdict::Refuted);
        }
        if (all) {
            found = a;
            out.outcome = "found";
            return out;
        }
    }
}

StagedSearch search_widths(TopLevel& top, StageOracle& oracle, const std::string& cell, int first, int widest,
                           const std::function<void(const StagedWidth&)>& report) {
    StagedSearch out;
    for (int sites = first; sites <= widest && !out.found; ++sites) {
        out.widths.push_back(top.settle(sites, oracle, out.found));
        const StagedWidth& r = out.widths.back();
        if (report) report(r);
        if (r.outcome == "exhausted")
            throw StepError(cell, "width " + std::to_string(sites) + " sites",
                            "the top level exhausted its limits after " + std::to_string(r.assignments) + " assignments and " +
                                std::to_string(r.stage_checks) + " stage checks (" + std::to_string(r.rlimit) + " of its rlimit): neither found nor refuted");
    }
    if (!out.found) {
        for (const auto& r : out.widths)
            if (r.outcome == "open")
                throw StepError(cell, "width " + std::to_string(r.sites) + " sites", r.open.front() + ": exhausted, neither found nor refuted");
        throw StepError(cell, "width", "no layout up to " + std::to_string(widest) + " sites: every width from " + std::to_string(first) +
                                           " sites up was refuted");
    }
    // A narrower width that kept an open assignment is not refuted, and the width found would then
    // depend on the rlimit.
    int found = out.widths.back().sites;
    for (const auto& r : out.widths)
        if (r.sites < found && r.outcome == "open")
            throw StepError(cell, "width " + std::to_string(r.sites) + " sites",
                            r.open.front() + ": exhausted, neither found nor refuted, under a narrower total than the " + std::to_string(found) +
                                " sites found");
    return out;
}

std::vector<std::pair<Assignment, bool>> TopLevel::all_assignments(int sites) {
    TopModel plain(staged_, tmpl_, least_, tracks_, sites, limits_.seed);
    TopModel judged(staged_, tmpl_, least_, tracks_, sites, limits_.seed);
    for (const auto& g : nogoods_) {
        auto m = judged.matches(g.stage, g.key, g.atoms);
        if (m) judged.solver().add(!*m);
    }
    std::vector<std::pair<Assignment, bool>> out;
    while (plain.solver().check() == z3::sat) {
        Assignment a = plain.read(plain.solver().get_model());
        bool admitted = judged.solver().check(judged.fixed(a)) == z3::sat;
        out.push_back({a, admitted});
        plain.solver().add(plain.differs(a));
    }
    return out;
}

EngineOracle::EngineOracle(const Inputs& in, const StagedCell& staged, const Request& request)
    : in_(in), staged_(staged), request_(request) {
    for (const auto& c : staged.cells) bounds_.push_back(lower_bound(c, in.tmpl));
    spent_.assign(staged.cells.size(), 0);
    checks_.assign(staged.cells.size(), 0);
}

Window EngineOracle::window(const StageKey& key) const {
    int count = static_cast<int>(staged_.cells.size());
    Window w;
    w.seam[0] = key.stage > 0;
    w.seam[1] = key.stage + 1 < count;
    w.origin = key.stage == 0 ? 0 : key.phase;
    w.slots = key.slots + (w.seam[0] ? 1 : 0) + (w.seam[1] ? 1 : 0);
    if (!w.seam[1]) w.right = in_.tmpl.slot_x(w.origin + w.slots - 1) + key.edge;
    w.trunks = staged_.frames[key.stage].trunks;
    return w;
}

StageVerdict EngineOracle::check(const StageKey& key, const StageChoice& choice) {
    WidthSearch& search = search_for(key);
    search.run(request_.stage_rlimit, &choice);
    const WidthRecord& r = search.record;
    StageVerdict v;
    v.rlimit = r.place_rlimit + r.route_rlimit - spent_before_;
    spent_[key.stage] += v.rlimit;
    ++checks_[key.stage];
    if (r.outcome == "found") {
        v.outcome = StageVerdict::Found;
        found_.erase({key, choice_key(choice)});
        found_.emplace(std::make_pair(key, choice_key(choice)), search.held);
        if (choice.open[0] || choice.open[1] || choice.open_rings || choice.open_pins || choice.open_trunks) {
            StageChoice taken = search.taken(choice);
            // Between two open sides a net that only passes through is left unrouted, so where the
            // stage has such a net that is no layout under what it took.
            v.layout = !(choice.open[0] && choice.open[1]) || !passes_through(key.stage);
            if (v.layout) {
                Held held = search.held;
                held.choice = taken;
                held.choices = search.placement().assume(taken);
                found_.erase({key, choice_key(taken)});
                found_.emplace(std::make_pair(key, choice_key(taken)), held);
            }
            v.taken = taken;
        }
    } else if (r.outcome == "refuted") {
        v.outcome = StageVerdict::Refuted;
        v.core = search.atoms;
        v.families = r.core;
        v.general = search.general;
    } else {
        v.outcome = StageVerdict::Exhausted;
    }
    return v;
}

std::optional<StageVerdict> EngineOracle::under_any(const StageKey& key) {
    StageChoice any;
    any.open[0] = any.open[1] = any.open_rings = any.open_pins = any.open_trunks = true;
    StageVerdict v = check(key, any);
    if (v.outcome == StageVerdict::Refuted) v.core.clear();
    v.taken.reset();
    v.layout = false;
    return v;
}

Layout EngineOracle::place(const StageKey& key, const StageChoice& choice, int origin, Budget& budget, Optimised& optimised) {
    auto it = found_.find({key, choice_key(choice)});
    if (it == found_.end()) throw std::logic_error("a stage placed under a choice it was not found under");
    WidthSearch& search = search_for(key);
    std::optional<z3::expr> nogood;
    Budget again{request_.stage_rlimit, 0};
    if (search.router().route(it->second, again, nogood) != Router::Outcome::Routed)
        throw StepError(in_.cell.name, "stage " + std::to_string(key.stage + 1), "a found placement did not route again under its assignment");
    optimised = search.router().optimise(it->second, budget);
    Layout local = search.router().layout();

    const Template& t = in_.tmpl;
    int shift = origin - window(key).origin;
    Coord dx = shift * t.slot_pitch;
    if (shift < 0 || dx % t.site_width != 0) throw std::logic_error("a stage moved off its phase");
    int columns = static_cast<int>(dx / t.site_width);
    for (auto& e : local.graph.elements) {
        for (auto& s : e.shapes) {
            s.rect.x1 += dx;
            s.rect.x2 += dx;
        }
        if (e.slot >= 0) e.slot += origin;
        if (e.slot2 >= 0) e.slot2 += origin;
        if (e.column >= 0) e.column += columns;
    }
    for (int row = 0; row < 2; ++row)
        for (auto& c : local.rows[row])
            if (c.transistor >= 0) c.transistor = staged_.members[key.stage][c.transistor];
    return local;
}

bool EngineOracle::passes_through(int stage) const {
    const StageFrame& f = staged_.frames[stage];
    std::set<std::string> on;
    for (const auto& t : staged_.cells[stage].transistors) on.insert({t.gate, t.drain, t.source});
    for (const auto& n : f.crossing[0])
        if (!on.count(n) && std::find(f.crossing[1].begin(), f.crossing[1].end(), n) != f.crossing[1].end()) return true;
    return false;
}

WidthSearch& EngineOracle::search_for(const StageKey& key) {
    auto it = searches_.find(key);
    if (it == searches_.end()) {
        Window w = window(key);
        Request plain = request_;
        plain.space = Space::Free;
        Frame frame{0, w.slots, w.slots, &staged_.frames[key.stage], &w};
        it = searches_.emplace(key, std::make_unique<WidthSearch>(staged_.cells[key.stage], in_.rules, in_.tmpl, plain, bounds_[key.stage],
                                                                 std::vector<GuideOrder>{}, frame, true)).first;
    }
    const WidthRecord& r = it->second->record;
    spent_before_ = r.place_rlimit + r.route_rlimit;
    return *it->second;
}

StageRun run_stage(const Request& request, const StageKey& key, const std::vector<StageChoice>& choices, int origin) {
    Inputs in = prepare(request);
    StagedCell staged = split_stages(in.cell, request.stages, in.tmpl, request.trunks);
    EngineOracle oracle(in, staged, request);
    StageRun out;
    for (const auto& c : choices) out.verdicts.push_back(oracle.check(key, c));
    if (!out.verdicts.empty() && out.verdicts.back().outcome == StageVerdict::Found) {
        Budget budget{request.optimise_rlimit, 0};
        Optimised optimised;
        out.layout = oracle.place(key, choices.back(), origin, budget, optimised);
    }
    return out;
}

}  // namespace agmat
