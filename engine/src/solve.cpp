#include "solve.hpp"

#include "crossing.hpp"
#include "stage.hpp"

#include <chrono>
#include <cmath>
#include <map>
#include <memory>
#include <set>

namespace agmat {

namespace {

const size_t guide_orders = 64;

Coord to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000)); }

double since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::vector<std::string> family_names(const z3::expr_vector& core, const Families& families) {
    std::set<std::string> out;
    for (unsigned i = 0; i < core.size(); ++i) {
        std::string name = families.name_of(core[i]);
        if (!name.empty()) out.insert(name);
    }
    return {out.begin(), out.end()};
}

// Where a search places its cell: a whole cell `sites` wide, or a stage's window with its seams.
struct Frame {
    int sites = 0, slots = 0, usable = 0;
    const StageFrame* stage = nullptr;
    const Window* window = nullptr;
};

// One width: a master that proposes placements and a router that routes each with it held. A stage
// is searched under one seam assignment at a time, each assumed, so what it learns holds for all.
class WidthSearch {
    // First, so that every expression below, `held` too, is released before the context.
    z3::context ctx_;

public:
    WidthSearch(const SizedCell& cell, const RuleTable& rules, const Template& tmpl, const Request& request, const Bound& bound,
                const std::vector<GuideOrder>& orders, const Frame& frame, bool route)
        : families_(ctx_), master_(new_solver(ctx_, request.place, request.seed)) {
        record.sites = frame.sites;
        record.slots = frame.usable;
        placement_ = std::make_unique<Placement>(ctx_, families_, cell, tmpl, frame.slots, frame.usable, frame.stage);
        for (const auto& r : placement_->rules()) master_.add(r);
        if (request.counting)
            for (const auto& r : placement_->counting(bound)) master_.add(r);
        // In the free space, aligned placements are tried first, under an assumption that is dropped
        // once they are used up: the guide orders the search and never narrows the proof.
        std::string why;
        std::vector<z3::expr> aligned = placement_->aligned(why);
        if (request.space == Space::Aligned && !why.empty())
            throw StepError(cell.name, "placement", "the aligned space needs as many NMOS as PMOS gates on each net, and " + why);
        if (request.space == Space::Aligned) {
            for (const auto& r : aligned) master_.add(r);
        } else if (!aligned.empty()) {
            guide_ = std::make_unique<z3::expr>(ctx_.bool_const("guide aligned"));
            for (const auto& r : aligned) master_.add(z3::implies(*guide_, r));
        }
        // Guide orders come before all else, one at a time.
        for (size_t k = 0; k < orders.size(); ++k) {
            z3::expr literal = ctx_.bool_const(("guide order " + std::to_string(k)).c_str());
            for (const auto& r : placement_->in_order(orders[k].order, orders[k].flipped)) master_.add(z3::implies(literal, r));
            orders_.push_back(literal);
        }
        if (route) {
            RoutingGraph graph = frame.window ? build_stage_graph(cell, tmpl, rules, *frame.window) : build_routing_graph(cell, tmpl, rules, frame.sites);
            if (request.crossing) {
                for (const auto& r : crossing_rules(ctx_, families_, *placement_, cell, graph, tmpl)) master_.add(r);
                for (const auto& r : pad_rules(ctx_, families_, *placement_, cell, graph)) master_.add(r);
            }
            router_ = std::make_unique<Router>(ctx_, families_, cell, rules, std::move(graph), *placement_, request.seed,
                                               request.shrink_rlimit);
            router_->set_backends(request.route, request.optimise);
        }
    }

    // Placements until one routes, the master refutes the rest, or the rlimit runs out. A stage's
    // seam assignment is assumed in every check, master and router alike.
    void run(std::uint64_t limit, const StageChoice* choice = nullptr) {
        auto start = std::chrono::steady_clock::now();
        Budget budget{limit, 0};
        record.outcome.clear();
        record.core.clear();
        atoms.clear();
        general = true;
        std::vector<z3::expr> chosen, forbidding;
        if (choice) {
            chosen = placement_->assume(*choice);
            for (const auto& set : choice->forbidden) {
                StageChoice named;
                named.crossings = set;
                std::string key = choice_key(named);
                auto it = forbids_.find(key);
                if (it == forbids_.end()) {
                    auto [lit, rule] = placement_->forbid(set);
                    master_.add(rule);
                    if (router_) router_->add_rule(rule);
                    it = forbids_.emplace(key, lit).first;
                }
                chosen.push_back(it->second);
                forbidding.push_back(it->second);
            }
        }
        for (;;) {
            std::uint64_t before = budget.spent;
            z3::expr_vector assumptions = families_.all();
            for (const auto& l : chosen) assumptions.push_back(l);
            bool ordered = next_order_ < orders_.size();
            if (ordered) assumptions.push_back(orders_[next_order_]);
            else if (guide_) assumptions.push_back(*guide_);
            record.orders_tried = static_cast<int>(std::min(next_order_ + 1, orders_.size()));
            auto placing = std::chrono::steady_clock::now();
            z3::check_result r = check(master_, assumptions, budget);
            record.place_rlimit += budget.spent - before;
            record.place_seconds += since(placing);
            if (r == z3::unsat && ordered) {
                ++next_order_;
                continue;
            }
            if (r == z3::unsat && guide_) {
                guide_.reset();
                continue;
            }
            if (r == z3::unknown) {
                record.outcome = "exhausted";
                break;
            }
            if (r == z3::unsat) {
                record.outcome = "refuted";
                z3::expr_vector core = master_.unsat_core();
                record.core = family_names(core, families_);
                atoms = atoms_of(core);
                for (const auto& f : forbidding)
                    for (unsigned i = 0; i < core.size(); ++i)
                        if (z3::eq(core[i], f)) general = false;
                break;
            }
            ++record.placements;
            held = placement_->held(master_.get_model());
            if (choice) {
                held.choice = *choice;
                held.choices = chosen;
            }
            if (!router_) {
                record.outcome = "placed";
                break;
            }
            std::optional<z3::expr> nogood;
            before = budget.spent;
            auto routing = std::chrono::steady_clock::now();
            Router::Outcome o = router_->route(held, budget, nogood);
            record.route_rlimit += budget.spent - before;
            record.route_seconds += since(routing);
            if (o == Router::Outcome::Routed) {
                record.outcome = "found";
                break;
            }
            if (o == Router::Outcome::Exhausted) {
                record.outcome = "exhausted";
                break;
            }
            ++record.refuted;
            master_.add(*nogood);
        }
        if (router_) {
            record.paths = router_->stats().paths;
            record.cuts = router_->stats().cuts;
            record.shrink_checks = router_->stats().shrink_checks;
        }
        record.seconds = since(start);
    }

    Router& router() { return *router_; }
    const Placement& placement() const { return *placement_; }

    // The assignment that the last layout found took at the open parts of `choice`
    StageChoice taken(const StageChoice& choice) const {
        StageChoice out = choice;
        out.forbidden.clear();
        const StageFrame& f = placement_->frame();
        for (int side = 0; side < 2; ++side) {
            if (!choice.open[side]) continue;
            out.open[side] = false;
            out.crossings.erase(std::remove_if(out.crossings.begin(), out.crossings.end(), [&](const SeamCrossing& c) { return c.side == side; }),
                                out.crossings.end());
            for (const auto& n : f.crossing[side])
                for (int track : f.tracks) {
                    auto l = placement_->crossing(side, track, n);
                    if (l && router_->holds(*l)) out.crossings.push_back({side, track, n});
                }
        }
        if (choice.open_rings) {
            out.open_rings = false;
            for (int side = 0; side < 2; ++side) {
                auto ring = placement_->ring(side);
                out.ring[side] = ring && router_->holds(*ring);
            }
        }
        if (choice.open_pins) {
            out.open_pins = false;
            for (const auto& p : f.optional_pins) {
                auto l = placement_->pin_here(p);
                if (l && router_->holds(*l)) out.pins.push_back(p);
            }
        }
        return out;
    }

    WidthRecord record;
    Held held;
    bool general = true;  // a refutation that needed no forbidden combination
    std::vector<ChoiceAtom> atoms;  // a refuted stage: the parts of its seam assignment that the core needed

private:
    std::vector<ChoiceAtom> atoms_of(const z3::expr_vector& core) const {
        auto in_core = [&](const z3::expr& e) {
            for (unsigned i = 0; i < core.size(); ++i)
                if (z3::eq(core[i], e)) return true;
            return false;
        };
        std::vector<ChoiceAtom> out;
        const StageFrame& f = placement_->frame();
        for (int side = 0; side < 2; ++side) {
            for (const auto& n : f.crossing[side])
                for (int track : f.tracks) {
                    auto l = placement_->crossing(side, track, n);
                    if (l && in_core(*l)) out.push_back({ChoiceAtom::Cross, side, track, n, true});
                }
            auto ring = placement_->ring(side);
            if (ring && in_core(*ring)) out.push_back({ChoiceAtom::Ring, side, 0, "", true});
            if (ring && in_core(!*ring)) out.push_back({ChoiceAtom::Ring, side, 0, "", false});
        }
        for (const auto& p : f.optional_pins) {
            auto l = placement_->pin_here(p);
            if (l && in_core(*l)) out.push_back({ChoiceAtom::Pin, 0, 0, p, true});
        }
        return out;
    }

private:
    Families families_;
    std::unique_ptr<Placement> placement_;
    z3::solver master_;
    std::unique_ptr<Router> router_;
    std::unique_ptr<z3::expr> guide_;
    std::vector<z3::expr> orders_;
    std::map<std::string, z3::expr> forbids_;
    size_t next_order_ = 0;
};

nlohmann::json record_json(const WidthRecord& r) {
    nlohmann::json j = {{"sites", r.sites}, {"outcome", r.outcome}};
    if (r.outcome == "under the bound" && r.core.empty()) return j;
    j.update({{"slots", r.slots}, {"place_rlimit", r.place_rlimit}, {"route_rlimit", r.route_rlimit}, {"placements", r.placements},
              {"refuted", r.refuted}, {"orders_tried", r.orders_tried}, {"paths", r.paths}, {"cuts", r.cuts}, {"shrink_checks", r.shrink_checks},
              {"seconds", std::round(r.seconds * 1000) / 1000}, {"place_seconds", std::round(r.place_seconds * 1000) / 1000},
              {"route_seconds", std::round(r.route_seconds * 1000) / 1000}, {"core", r.core}});
    return j;
}

// Draws a placed and routed cell, checks the drawing, and returns the engine's answer without its summary.
nlohmann::json drawn_result(const Inputs& in, const Request& request, const Layout& layout) {
    const SizedCell& cell = in.cell;
    const Template& t = in.tmpl;
    Drawing drawing = draw(cell, t, layout);
    auto faults = self_check(drawing, in.rules);
    for (const auto& f : pin_faults(drawing, t, in.rules)) faults.push_back(f);
    for (const auto& f : tie_faults(drawing, t, in.rules)) faults.push_back(f);
    if (!faults.empty()) {
        std::string text;
        for (size_t i = 0; i < faults.size() && i < 8; ++i) text += (i ? "; " : "") + faults[i];
        throw StepError(cell.name, "self-check", text);
    }

    nlohmann::json out;
    out["cell"] = cell.name;
    out["kit"] = in.rules.kit();
    out["sites"] = layout.sites;
    out["width_nm"] = drawing.width;
    out["height_nm"] = drawing.height;
    nlohmann::json shapes = nlohmann::json::array();
    for (const auto& s : drawing.shapes) {
        auto gds = s.purpose == "pin" ? in.rules.pin_gds(s.layer) : in.rules.gds(s.layer);
        shapes.push_back({{"layer", layer_name(s.layer)}, {"purpose", s.purpose}, {"gds", {gds.first, gds.second}},
                          {"rect", {s.rect.x1, s.rect.y1, s.rect.x2, s.rect.y2}}, {"net", s.net}});
    }
    out["shapes"] = shapes;
    nlohmann::json labels = nlohmann::json::array();
    for (const auto& l : drawing.labels) {
        auto gds = in.rules.text_gds(l.layer);
        labels.push_back({{"text", l.text}, {"layer", layer_name(l.layer)}, {"gds", {gds.first, gds.second}}, {"x", l.x}, {"y", l.y}});
    }
    out["labels"] = labels;
    out["lef"] = cell_lef(drawing, t, request.spacer || cell.transistors.empty());
    out["schematic"] = schematic_text(cell);
    return out;
}

nlohmann::json rows_json(const SizedCell& cell, const Layout& layout) {
    nlohmann::json rows;
    for (int row = 0; row < 2; ++row) {
        nlohmann::json order = nlohmann::json::array();
        for (const auto& c : layout.rows[row]) {
            switch (c.type) {
            case SlotContent::Gate: order.push_back(cell.transistors[c.transistor].name + (c.flipped ? " flipped" : "")); break;
            case SlotContent::Contacted: order.push_back("contact " + c.net); break;
            case SlotContent::Uncontacted: order.push_back("shared"); break;
            case SlotContent::Empty: order.push_back("empty"); break;
            }
        }
        rows[row == 0 ? "nmos" : "pmos"] = order;
    }
    return rows;
}

nlohmann::json bound_json(const Bound& bound) {
    auto row_bound = [&](int row) {
        const RowBound& b = bound.rows[row];
        return nlohmann::json{{"transistors", b.transistors}, {"trails", b.trails}, {"shared_junctions", b.shared_junctions}, {"slots", b.slots}};
    };
    return {{"slots", bound.slots}, {"sites", bound.sites}, {"nmos", row_bound(0)}, {"pmos", row_bound(1)}};
}

// The engine's stage checks: one search per stage window, kept across seam assignments, each
// assignment assumed in turn.
class EngineOracle : public StageOracle {
public:
    EngineOracle(const Inputs& in, const StagedCell& staged, const Request& request) : in_(in), staged_(staged), request_(request) {
        for (const auto& c : staged.cells) bounds_.push_back(lower_bound(c, in.tmpl));
        spent_.assign(staged.cells.size(), 0);
        checks_.assign(staged.cells.size(), 0);
    }

    // The window of a key at its canonical origin: the first stage at slot 0, any other at its phase.
    Window window(const StageKey& key) const {
        int count = static_cast<int>(staged_.cells.size());
        Window w;
        w.seam[0] = key.stage > 0;
        w.seam[1] = key.stage + 1 < count;
        w.origin = key.stage == 0 ? 0 : key.phase;
        w.slots = key.slots + (w.seam[0] ? 1 : 0) + (w.seam[1] ? 1 : 0);
        if (!w.seam[1]) w.right = in_.tmpl.slot_x(w.origin + w.slots - 1) + key.edge;
        return w;
    }

    StageVerdict check(const StageKey& key, const StageChoice& choice) override {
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
            if (choice.open[0] || choice.open[1] || choice.open_rings || choice.open_pins) {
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

    std::optional<StageVerdict> under_any(const StageKey& key) override {
        StageChoice any;
        any.open[0] = any.open[1] = any.open_rings = any.open_pins = true;
        StageVerdict v = check(key, any);
        if (v.outcome == StageVerdict::Refuted) v.core.clear();
        v.taken.reset();
        v.layout = false;
        return v;
    }

    std::optional<StageVerdict> open_right(const StageKey& key, const StageChoice& choice) override { return check(key, right_open(choice)); }

    std::optional<StageVerdict> open_both(const StageKey& key, const StageChoice& choice) override { return check(key, sides_open(choice)); }

    // The stage's layout under its choice, routed again with its placement held and optimised, its
    // slots and shapes moved to the stage's origin on the cell's grid.
    Layout place(const StageKey& key, const StageChoice& choice, int origin, Budget& budget, Optimised& optimised) {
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

    // Whether a net crosses both seams of a stage with no terminal on its devices
    bool passes_through(int stage) const {
        const StageFrame& f = staged_.frames[stage];
        std::set<std::string> on;
        for (const auto& t : staged_.cells[stage].transistors) on.insert({t.gate, t.drain, t.source});
        for (const auto& n : f.crossing[0])
            if (!on.count(n) && std::find(f.crossing[1].begin(), f.crossing[1].end(), n) != f.crossing[1].end()) return true;
        return false;
    }

    std::uint64_t spent(int stage) const { return spent_[stage]; }
    int checks(int stage) const { return checks_[stage]; }
    const Bound& bound(int stage) const { return bounds_[stage]; }

private:
    const Inputs& in_;
    const StagedCell& staged_;
    const Request& request_;
    std::vector<Bound> bounds_;
    std::map<StageKey, std::unique_ptr<WidthSearch>> searches_;
    std::map<std::pair<StageKey, std::string>, Held> found_;
    std::vector<std::uint64_t> spent_;
    std::vector<int> checks_;
    std::uint64_t spent_before_ = 0;

    // A stage's search is built once per key and kept, with all it has learned, for every assignment.
    WidthSearch& search_for(const StageKey& key) {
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
};

nlohmann::json staged_width_json(const StagedWidth& w) {
    return {{"sites", w.sites}, {"slots", w.slots}, {"outcome", w.outcome}, {"assignments", w.assignments},
            {"stage_checks", w.stage_checks}, {"top_rlimit", w.rlimit}, {"open", w.open}};
}

nlohmann::json solve_staged(const Request& request, const Inputs& in, const Bound& flat) {
    const SizedCell& cell = in.cell;
    const Template& t = in.tmpl;
    StagedCell staged;
    try {
        staged = split_stages(cell, request.stages, t);
    } catch (const std::runtime_error& e) {
        throw StepError(cell.name, "stages", e.what());
    }
    EngineOracle oracle(in, staged, request);
    std::vector<int> least;
    for (size_t k = 0; k < staged.cells.size(); ++k) least.push_back(std::max(1, oracle.bound(static_cast<int>(k)).slots));
    TopLevel top(staged, t, least, {request.top_rlimit, request.stage_checks, request.seed});
    int first = t.sites_for(top.least_slots());
    int widest = request.max_sites > 0 ? request.max_sites : first + 8;
    if (widest < first)
        throw StepError(cell.name, "width", "no layout up to " + std::to_string(widest) + " sites: the staged lower bound is " +
                                                std::to_string(first) + " sites");

    // Widths from the staged bound up; the first with an assignment whose every stage is found is the cell's.
    StagedSearch search = search_widths(top, oracle, cell.name, first, widest);
    const std::vector<StagedWidth>& records = search.widths;
    const std::optional<Assignment>& found = search.found;
    int sites = records.back().sites;

    // The cell on its own grid: each stage's layout at its origin.
    Layout layout;
    layout.sites = sites;
    layout.slots = t.slots_for(sites);
    layout.nets = cell.nets();
    layout.graph.sites = sites;
    layout.graph.slots = layout.slots;
    layout.graph.width = t.width(sites);
    layout.graph.right = layout.graph.width;
    for (int row = 0; row < 2; ++row) layout.rows[row].assign(layout.slots, SlotContent{});
    std::map<std::string, int> net_index;
    for (size_t n = 0; n < layout.nets.size(); ++n) net_index[layout.nets[n]] = static_cast<int>(n);
    nlohmann::json stages = nlohmann::json::array();
    std::uint64_t optimise_spent = 0;
    for (size_t k = 0; k < staged.cells.size(); ++k) {
        Budget budget{request.optimise_rlimit, 0};
        Optimised optimised;
        Layout local = oracle.place(found->keys[k], found->choices[k], found->origin[k], budget, optimised);
        optimise_spent += budget.spent;
        for (size_t e = 0; e < local.graph.elements.size(); ++e) {
            // The stage on the left of a seam already gave its crossings and ring contact.
            const Element& x = local.graph.elements[e];
            if (k > 0 && (x.kind == Kind::Seam || x.kind == Kind::RingContact) && x.slot == found->origin[k]) continue;
            layout.graph.elements.push_back(x);
            int n = local.element_net[e];
            layout.element_net.push_back(n < 0 ? -1 : net_index.at(local.nets[n]));
        }
        for (int row = 0; row < 2; ++row)
            for (size_t s = 0; s < local.rows[row].size(); ++s)
                if (local.rows[row][s].type != SlotContent::Empty) layout.rows[row][found->origin[k] + s] = local.rows[row][s];
        std::vector<std::string> devices;
        for (int i : staged.members[k])
            if (std::find(devices.begin(), devices.end(), cell.transistors[i].device) == devices.end()) devices.push_back(cell.transistors[i].device);
        nlohmann::json objectives = nlohmann::json::array();
        for (const auto& o : optimised.objectives) objectives.push_back({{"name", o.name}, {"value", o.value}, {"least", o.least}});
        const StageKey& key = found->keys[k];
        stages.push_back({{"devices", devices}, {"fingers", staged.members[k].size()}, {"lower_bound", bound_json(oracle.bound(static_cast<int>(k)))},
                          {"slots", key.slots}, {"origin", found->origin[k]}, {"phase", key.phase},
                          {"assignment", top.describe(static_cast<int>(k), key, found->choices[k])}, {"rlimit", oracle.spent(static_cast<int>(k))},
                          {"checks", oracle.checks(static_cast<int>(k))}, {"optimise", objectives}});
    }

    nlohmann::json out = drawn_result(in, request, layout);
    nlohmann::json widths = nlohmann::json::array();
    std::uint64_t top_spent = 0;
    bool proved = true;
    for (const auto& r : records) {
        widths.push_back(staged_width_json(r));
        top_spent += r.rlimit;
        if (r.sites < sites && r.outcome != "refuted") proved = false;
    }
    nlohmann::json rings = nlohmann::json::array();
    for (size_t s = 0; s < found->ring.size(); ++s)
        if (found->ring[s]) rings.push_back(t.slot_x(found->origin[s + 1]) / 1000.0);
    int staged_slots = top.least_slots();
    out["summary"] = {
        {"engine", "top-level master over stages, each a placement master and router"},
        {"space", "staged"},
        {"lower_bound", {{"staged", {{"slots", staged_slots}, {"sites", first}}}, {"cell", bound_json(flat)}}},
        {"sites", sites},
        {"slots", layout.slots},
        {"width_um", t.width(sites) / 1000.0},
        {"widths", widths},
        {"proved_minimal", proved && records.back().outcome == "found"},
        {"stages", stages},
        {"ring_contacts_um", rings},
        {"spent", {{"top", top_spent}, {"optimise", optimise_spent}}},
        {"limits", {{"stage", request.stage_rlimit}, {"top", request.top_rlimit}, {"stage_checks", request.stage_checks}, {"shrink", request.shrink_rlimit},
                    {"optimise", request.optimise_rlimit}}},
        {"rows", rows_json(cell, layout)},
        {"seed", request.seed},
    };
    return out;
}

}  // namespace

bool proved_minimal(const std::vector<WidthRecord>& records, int bound_sites, int found) {
    auto outcome = [&](int sites) -> std::string {
        for (const auto& r : records)
            if (r.sites == sites) return r.outcome;
        return "";
    };
    if (outcome(found) != "found") return false;
    for (int w = 1; w < found; ++w) {
        if (w < bound_sites) continue;
        if (outcome(w) != "refuted") return false;
    }
    return true;
}

std::vector<std::string> binding_rules(const std::vector<std::string>& core, const RuleTable& rules, const Template& tmpl) {
    std::set<std::string> out;
    for (const auto& name : core) {
        if (name == "margin") out.insert(tmpl.margin_rules.begin(), tmpl.margin_rules.end());
        else if (rules.has(name)) out.insert(name);
    }
    return {out.begin(), out.end()};
}

WidthRecord place_only(const Inputs& in, const Request& request, const Bound& bound, int sites, int slots, int usable) {
    WidthSearch search(in.cell, in.rules, in.tmpl, request, bound, {}, Frame{sites, slots, usable}, false);
    search.run(request.rlimit);
    return search.record;
}

Request Request::from_json(const nlohmann::json& j, const std::string& origin) {
    Request r;
    try {
        r.cell = j.at("cell").get<std::string>();
        r.netlist = j.at("netlist").get<std::string>();
        r.kit = j.at("kit").get<std::string>();
        r.rules = j.at("rules").get<std::string>();
        r.tmpl = j.at("template").get<std::string>();
        const auto& s = j.at("sizing");
        r.sizing.drive = s.at("drive").get<double>();
        r.sizing.ratio = s.at("ratio").get<double>();
        r.sizing.stack = s.at("stack").get<double>();
        r.sizing.base_width = to_nm(s.at("base_width").get<double>());
        r.sizing.length = to_nm(s.at("length").get<double>());
        r.space = space_from_name(j.at("space").get<std::string>());
        r.rlimit = j.at("rlimit").get<std::uint64_t>();
        r.shrink_rlimit = j.at("shrink_rlimit").get<std::uint64_t>();
        r.optimise_rlimit = j.at("optimise_rlimit").get<std::uint64_t>();
        r.seed = j.value("seed", 0u);
        r.max_sites = j.value("max_sites", 0);
        r.spacer = j.value("spacer", false);
        r.groups = j.value("groups", std::vector<std::vector<std::string>>{});
        r.stages = j.value("stages", std::vector<std::vector<std::string>>{});
        r.stage_rlimit = j.value("stage_rlimit", std::uint64_t{0});
        r.top_rlimit = j.value("top_rlimit", std::uint64_t{0});
        r.stage_checks = j.value("stage_checks", 0);
        r.metal2_across = j.value("metal2_across", std::vector<int>{});
        if (j.contains("solver")) {
            if (!j.at("solver").is_object()) throw std::runtime_error("solver must name a core for each of place, route and optimise");
            std::map<std::string, Backend*> steps = {{"place", &r.place}, {"route", &r.route}, {"optimise", &r.optimise}};
            for (const auto& item : j.at("solver").items()) {
                auto it = steps.find(item.key());
                if (it == steps.end())
                    throw std::runtime_error("unknown step '" + item.key() + "' in solver: the steps are place, route and optimise");
                *it->second = backend_from_name(item.value().get<std::string>(), item.key());
            }
        }
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(origin + ": " + e.what());
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(origin + ": " + e.what());
    }
    if (r.rlimit == 0 || r.optimise_rlimit == 0)
        throw std::runtime_error(origin + ": rlimit and optimise_rlimit must be positive counts");
    if (!r.stages.empty() && (r.stage_rlimit == 0 || r.top_rlimit == 0 || r.stage_checks <= 0))
        throw std::runtime_error(origin + ": a cell in stages needs stage_rlimit, top_rlimit and stage_checks, all positive counts");
    return r;
}

Inputs prepare(const Request& request) {
    RuleTable rules = RuleTable::load(request.rules);
    if (request.kit != rules.kit())
        throw StepError(request.cell, "rules", "the request is for kit '" + request.kit + "', and the rule table " + request.rules +
                                                   " is for '" + rules.kit() + "'");
    Template tmpl = Template::load(request.tmpl, rules, request.sizing.length);
    for (int k : request.metal2_across)
        if (k <= 0 || k >= tmpl.tracks || k == tmpl.nmos_gate_track || k == tmpl.ring_track || k == tmpl.pmos_gate_track)
            throw StepError(request.cell, "request", "metal2_across names track " + std::to_string(k) +
                                                         ": Metal2 runs across only on a track inside a diffusion band");
    tmpl.metal2_across = request.metal2_across;
    Topology topology = read_topology(request.netlist);
    if (!request.cell.empty() && topology.name != request.cell)
        throw StepError(request.cell, "netlist", request.netlist + " holds .subckt " + topology.name + ", not " + request.cell);
    SizedCell cell = size_cell(topology, request.sizing, tmpl, rules.grid());
    return {std::move(rules), std::move(tmpl), std::move(cell)};
}

StageRun run_stage(const Request& request, const StageKey& key, const std::vector<StageChoice>& choices, int origin) {
    Inputs in = prepare(request);
    StagedCell staged = split_stages(in.cell, request.stages, in.tmpl);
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

nlohmann::json solve(const Request& request) {
    Inputs in = prepare(request);
    const SizedCell& cell = in.cell;
    const Template& t = in.tmpl;
    Bound bound = lower_bound(cell, t);
    int widest = request.max_sites > 0 ? request.max_sites : bound.sites + 8;
    int first = request.from_sites > 0 ? request.from_sites : bound.sites;

    z3::set_param("smt.random_seed", static_cast<int>(request.seed));
    z3::set_param("sat.random_seed", static_cast<int>(request.seed));
    z3::set_param("parallel.enable", false);

    if (!request.stages.empty()) return solve_staged(request, in, bound);
    if (static_cast<int>(cell.transistors.size()) > stage_cap)
        throw StepError(cell.name, "stages", std::to_string(cell.transistors.size()) + " fingers after sizing, over the " + std::to_string(stage_cap) +
                                                 " that one placement may hold: a larger cell declares its stages");

    if (widest < first)
        throw StepError(cell.name, "width", "no layout up to " + std::to_string(widest) + " sites: the lower bound is " +
                                                std::to_string(bound.sites) + " sites");

    std::vector<GuideOrder> orders;
    try {
        orders = euler_orders(cell, bound, request.groups, guide_orders);
    } catch (const std::runtime_error& e) {
        throw StepError(cell.name, "guide", e.what());
    }

    // Widths from the bound up, each found, refuted or exhausted; an exhausted width ends the run.
    std::vector<WidthRecord> records;
    std::unique_ptr<WidthSearch> kept;
    for (int sites = first; sites <= widest && !kept; ++sites) {
        auto search = std::make_unique<WidthSearch>(cell, in.rules, t, request, bound, orders, Frame{sites, t.slots_for(sites), t.slots_for(sites)}, true);
        search->run(request.rlimit);
        records.push_back(search->record);
        const WidthRecord& r = search->record;
        if (r.outcome == "exhausted")
            throw StepError(cell.name, "width " + std::to_string(sites) + " sites",
                            "exhausted after " + std::to_string(r.place_rlimit + r.route_rlimit) + " of rlimit " + std::to_string(request.rlimit) +
                                " (" + std::to_string(r.placements) + " placements tried, " + std::to_string(r.refuted) +
                                " refuted): neither found nor refuted");
        if (r.outcome == "found") kept = std::move(search);
    }
    if (!kept)
        throw StepError(cell.name, "width", "no layout up to " + std::to_string(widest) + " sites: every width from " +
                                                std::to_string(first) + " sites up was refuted");
    int found = kept->record.sites;

    // One site narrower: a refutation names what sets the width; under the bound, the master with
    // every slot of the box asks for the margin.
    std::vector<std::string> core;
    if (found > 1) {
        bool refuted = false;
        for (const auto& r : records)
            if (r.sites == found - 1 && r.outcome == "refuted") {
                core = r.core;
                refuted = true;
            }
        if (!refuted) {
            WidthRecord below = place_only(in, request, bound, found - 1, t.slots_in_box(found - 1), t.slots_for(found - 1));
            if (below.outcome == "placed")
                throw StepError(cell.name, "proof", "the master places the cell in " + std::to_string(found - 1) +
                                                        " sites, under the lower bound of " + std::to_string(bound.sites));
            if (below.outcome != "refuted")
                throw StepError(cell.name, "proof", "the master exhausted its rlimit one site under the bound");
            below.outcome = "under the bound";
            core = below.core;
            records.insert(records.begin(), below);
        }
    }

    auto start = std::chrono::steady_clock::now();
    Budget optimise_budget{request.optimise_rlimit, 0};
    Optimised optimised = kept->router().optimise(kept->held, optimise_budget);
    double optimise_seconds = since(start);

    Layout layout = kept->router().layout();
    nlohmann::json out = drawn_result(in, request, layout);
    nlohmann::json rows = rows_json(cell, layout);
    nlohmann::json widths = nlohmann::json::array();
    std::uint64_t proof = 0;
    for (const auto& r : records) {
        widths.push_back(record_json(r));
        if (r.sites < found) proof += r.place_rlimit + r.route_rlimit;
    }
    nlohmann::json objectives = nlohmann::json::array();
    for (const auto& o : optimised.objectives) objectives.push_back({{"name", o.name}, {"value", o.value}, {"least", o.least}});
    out["summary"] = {
        {"engine", "placement master and router"},
        {"space", space_name(request.space)},
        {"lower_bound", bound_json(bound)},
        {"sites", found},
        {"slots", layout.slots},
        {"width_um", t.width(found) / 1000.0},
        {"widths", widths},
        {"proved_minimal", proved_minimal(records, bound.sites, found)},
        {"core_below", core},
        {"binding_rules", binding_rules(core, in.rules, t)},
        {"optimise", {{"objectives", objectives}, {"core", optimised.core}, {"binding_rules", binding_rules(optimised.core, in.rules, t)},
                      {"rlimit", optimise_budget.spent}, {"seconds", std::round(optimise_seconds * 1000) / 1000}}},
        {"spent", {{"place", kept->record.place_rlimit}, {"route", kept->record.route_rlimit}, {"proof", proof}, {"optimise", optimise_budget.spent}}},
        {"limits", {{"width", request.rlimit}, {"shrink", request.shrink_rlimit}, {"optimise", request.optimise_rlimit}}},
        {"solver", {{"place", backend_name(request.place)}, {"route", backend_name(request.route)}, {"optimise", backend_name(request.optimise)}}},
        {"rows", rows},
        {"seed", request.seed},
    };
    return out;
}

}  // namespace agmat
