#include "solve.hpp"

#include "crossing.hpp"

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

// One width: a master that proposes placements and a router that routes each with it held.
class WidthSearch {
    // First, so that every expression below, `held` too, is released before the context.
    z3::context ctx_;

public:
    WidthSearch(const Inputs& in, const Request& request, const Bound& bound, const std::vector<GuideOrder>& orders, int sites, int slots,
                int usable, bool route)
        : families_(ctx_), master_(new_solver(ctx_, request.place, request.seed)) {
        record.sites = sites;
        record.slots = usable;
        placement_ = std::make_unique<Placement>(ctx_, families_, in.cell, in.tmpl, slots, usable);
        for (const auto& r : placement_->rules()) master_.add(r);
        if (request.counting)
            for (const auto& r : placement_->counting(bound)) master_.add(r);
        // In the free space, aligned placements are tried first, under an assumption that is dropped
        // once they are used up: the guide orders the search and never narrows the proof.
        std::string why;
        std::vector<z3::expr> aligned = placement_->aligned(why);
        if (request.space == Space::Aligned && !why.empty())
            throw StepError(in.cell.name, "placement", "the aligned space needs as many NMOS as PMOS gates on each net, and " + why);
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
            RoutingGraph graph = build_routing_graph(in.cell, in.tmpl, in.rules, sites);
            if (request.crossing) {
                for (const auto& r : crossing_rules(ctx_, families_, *placement_, in.cell, graph, in.tmpl)) master_.add(r);
                for (const auto& r : pad_rules(ctx_, families_, *placement_, in.cell, graph)) master_.add(r);
            }
            router_ = std::make_unique<Router>(ctx_, families_, in.cell, in.rules, std::move(graph), *placement_, request.seed,
                                               request.shrink_rlimit);
            router_->set_backends(request.route, request.optimise);
        }
    }

    // Placements until one routes, the master refutes the rest, or the rlimit runs out.
    void run(std::uint64_t limit) {
        auto start = std::chrono::steady_clock::now();
        Budget budget{limit, 0};
        for (;;) {
            std::uint64_t before = budget.spent;
            z3::expr_vector assumptions = families_.all();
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
                record.core = family_names(master_.unsat_core(), families_);
                break;
            }
            ++record.placements;
            held = placement_->held(master_.get_model());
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

    WidthRecord record;
    Held held;

private:
    Families families_;
    std::unique_ptr<Placement> placement_;
    z3::solver master_;
    std::unique_ptr<Router> router_;
    std::unique_ptr<z3::expr> guide_;
    std::vector<z3::expr> orders_;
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
    WidthSearch search(in, request, bound, {}, sites, slots, usable, false);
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
    return r;
}

Inputs prepare(const Request& request) {
    RuleTable rules = RuleTable::load(request.rules);
    if (request.kit != rules.kit())
        throw StepError(request.cell, "rules", "the request is for kit '" + request.kit + "', and the rule table " + request.rules +
                                                   " is for '" + rules.kit() + "'");
    Template tmpl = Template::load(request.tmpl, rules, request.sizing.length);
    Topology topology = read_topology(request.netlist);
    if (!request.cell.empty() && topology.name != request.cell)
        throw StepError(request.cell, "netlist", request.netlist + " holds .subckt " + topology.name + ", not " + request.cell);
    SizedCell cell = size_cell(topology, request.sizing, tmpl, rules.grid());
    return {std::move(rules), std::move(tmpl), std::move(cell)};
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
        auto search = std::make_unique<WidthSearch>(in, request, bound, orders, sites, t.slots_for(sites), t.slots_for(sites), true);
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
    Drawing drawing = draw(cell, t, layout);
    auto faults = self_check(drawing, in.rules);
    for (const auto& f : pin_faults(drawing, t, in.rules)) faults.push_back(f);
    if (!faults.empty()) {
        std::string text;
        for (size_t i = 0; i < faults.size() && i < 8; ++i) text += (i ? "; " : "") + faults[i];
        throw StepError(cell.name, "self-check", text);
    }

    nlohmann::json out;
    out["cell"] = cell.name;
    out["kit"] = in.rules.kit();
    out["sites"] = found;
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
    nlohmann::json widths = nlohmann::json::array();
    std::uint64_t proof = 0;
    for (const auto& r : records) {
        widths.push_back(record_json(r));
        if (r.sites < found) proof += r.place_rlimit + r.route_rlimit;
    }
    nlohmann::json objectives = nlohmann::json::array();
    for (const auto& o : optimised.objectives) objectives.push_back({{"name", o.name}, {"value", o.value}, {"least", o.least}});
    auto row_bound = [&](int row) {
        const RowBound& b = bound.rows[row];
        return nlohmann::json{{"transistors", b.transistors}, {"trails", b.trails}, {"shared_junctions", b.shared_junctions}, {"slots", b.slots}};
    };
    out["summary"] = {
        {"engine", "placement master and router"},
        {"space", space_name(request.space)},
        {"lower_bound", {{"slots", bound.slots}, {"sites", bound.sites}, {"nmos", row_bound(0)}, {"pmos", row_bound(1)}}},
        {"sites", found},
        {"slots", layout.slots},
        {"width_um", drawing.width / 1000.0},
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
