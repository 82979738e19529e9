#include "solve.hpp"

#include <chrono>
#include <cmath>
#include <iostream>
#include <map>
#include <memory>
#include <set>

namespace agmat {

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

namespace {

const size_t guide_orders = 64;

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

nlohmann::json staged_width_json(const StagedWidth& w) {
    return {{"sites", w.sites}, {"slots", w.slots}, {"outcome", w.outcome}, {"assignments", w.assignments},
            {"stage_checks", w.stage_checks}, {"top_rlimit", w.rlimit}, {"open", w.open}};
}

nlohmann::json solve_staged(const Request& request, const Inputs& in, const Bound& flat) {
    const SizedCell& cell = in.cell;
    const Template& t = in.tmpl;
    StagedCell staged;
    try {
        staged = split_stages(cell, request.stages, t, request.trunks);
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
    // Each width as it is settled, on stderr: a search that fails leaves these as its record.
    auto report = [&](const StagedWidth& w) {
        std::cerr << "agmat: " << cell.name << ": width " << w.sites << " sites: " << w.outcome << " after " << w.assignments << " assignments and "
                  << w.stage_checks << " stage checks, top rlimit " << w.rlimit << "; so far per stage (checks, rlimit):";
        for (size_t k = 0; k < staged.cells.size(); ++k)
            std::cerr << " " << k + 1 << " (" << oracle.checks(static_cast<int>(k)) << ", " << oracle.spent(static_cast<int>(k)) << ")";
        std::cerr << "\n";
        for (const auto& o : w.open) std::cerr << "agmat: " << cell.name << ": width " << w.sites << " sites: open: " << o << "\n";
    };
    StagedSearch search = search_widths(top, oracle, cell.name, first, widest, report);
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
    nlohmann::json trunks = nlohmann::json::array();
    for (const auto& trunk : staged.trunks)
        for (const auto& x : found->trunks)
            if (x.net == trunk.net) trunks.push_back({{"net", x.net}, {"track", x.track}, {"stages", {trunk.first + 1, trunk.last + 1}}});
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
        {"trunks", trunks},
        {"spent", {{"top", top_spent}, {"optimise", optimise_spent}}},
        {"limits", {{"stage", request.stage_rlimit}, {"top", request.top_rlimit}, {"stage_checks", request.stage_checks}, {"shrink", request.shrink_rlimit},
                    {"optimise", request.optimise_rlimit}}},
        {"rows", rows_json(cell, layout)},
        {"seed", request.seed},
    };
    return out;
}

// Widths from the bound up, each found, refuted or exhausted; an exhausted width ends the run.
nlohmann::json solve_flat(const Request& request, const Inputs& in, const Bound& bound) {
    const SizedCell& cell = in.cell;
    const Template& t = in.tmpl;
    int widest = request.max_sites > 0 ? request.max_sites : bound.sites + 8;
    int first = request.from_sites > 0 ? request.from_sites : bound.sites;
    if (widest < first)
        throw StepError(cell.name, "width", "no layout up to " + std::to_string(widest) + " sites: the lower bound is " +
                                                std::to_string(bound.sites) + " sites");

    std::vector<GuideOrder> orders;
    try {
        orders = euler_orders(cell, bound, request.groups, guide_orders);
    } catch (const std::runtime_error& e) {
        throw StepError(cell.name, "guide", e.what());
    }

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

}  // namespace

nlohmann::json solve(const Request& request) {
    Inputs in = prepare(request);
    const SizedCell& cell = in.cell;
    Bound bound = lower_bound(cell, in.tmpl);

    z3::set_param("smt.random_seed", static_cast<int>(request.seed));
    z3::set_param("sat.random_seed", static_cast<int>(request.seed));
    z3::set_param("parallel.enable", false);

    if (!request.stages.empty()) return solve_staged(request, in, bound);
    if (!request.trunks.empty())
        throw StepError(cell.name, "trunks", "a trunk runs from stage to stage, and the request declares no stages");
    if (static_cast<int>(cell.transistors.size()) > stage_cap)
        throw StepError(cell.name, "stages", std::to_string(cell.transistors.size()) + " fingers after sizing, over the " + std::to_string(stage_cap) +
                                                 " that one placement may hold: a larger cell declares its stages");
    return solve_flat(request, in, bound);
}

}  // namespace agmat
