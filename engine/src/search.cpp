#include "search.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <set>

#include "crossing.hpp"

namespace agmat {

namespace {

Coord to_nm(double um) { return static_cast<Coord>(std::llround(um * 1000)); }

std::vector<std::string> family_names(const z3::expr_vector& core, const Families& families) {
    std::set<std::string> out;
    for (unsigned i = 0; i < core.size(); ++i) {
        std::string name = families.name_of(core[i]);
        if (!name.empty()) out.insert(name);
    }
    return {out.begin(), out.end()};
}

}  // namespace

WidthSearch::WidthSearch(const SizedCell& cell, const RuleTable& rules, const Template& tmpl, const Request& request, const Bound& bound,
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

void WidthSearch::run(std::uint64_t limit, const StageChoice* choice) {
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

StageChoice WidthSearch::taken(const StageChoice& choice) const {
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
    if (choice.open_trunks) {
        out.open_trunks = false;
        for (const auto& trunk : f.trunks)
            for (int track : trunk.tracks) {
                auto l = placement_->trunk(trunk.net, track);
                if (l && router_->holds(*l)) out.trunks.push_back({trunk.net, track});
            }
    }
    return out;
}

std::vector<ChoiceAtom> WidthSearch::atoms_of(const z3::expr_vector& core) const {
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
    for (const auto& trunk : f.trunks)
        for (int track : trunk.tracks) {
            auto l = placement_->trunk(trunk.net, track);
            if (l && in_core(*l)) out.push_back({ChoiceAtom::Trunk, 0, track, trunk.net, true});
        }
    for (const auto& p : f.optional_pins) {
        auto l = placement_->pin_here(p);
        if (l && in_core(*l)) out.push_back({ChoiceAtom::Pin, 0, 0, p, true});
    }
    return out;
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
        for (const auto& t : j.value("trunks", nlohmann::json::array())) r.trunks.push_back({t.at("net").get<std::string>(), t.at("tracks").get<std::vector<int>>()});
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

}  // namespace agmat
