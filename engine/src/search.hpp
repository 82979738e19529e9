#pragma once

#include <chrono>
#include <cstdint>
#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>
#include <vector>
#include <z3++.h>

#include "bound.hpp"
#include "euler.hpp"
#include "placement.hpp"
#include "router.hpp"
#include "routing_graph.hpp"

namespace agmat {

// Seconds since `start`, for the records
inline double since(std::chrono::steady_clock::time_point start) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// A failure that names the cell and the step, for a non-zero exit.
class StepError : public std::runtime_error {
public:
    StepError(const std::string& cell, const std::string& step, const std::string& what)
        : std::runtime_error(cell + ": " + step + ": " + what), cell_(cell), step_(step) {}
    const std::string& cell() const { return cell_; }
    const std::string& step() const { return step_; }

private:
    std::string cell_, step_;
};

struct Request {
    std::string cell, netlist, kit, rules, tmpl;
    Sizing sizing;
    Space space = Space::Free;
    std::uint64_t rlimit = 0, shrink_rlimit = 0, optimise_rlimit = 0;
    unsigned seed = 0;
    Backend place = Backend::Smt, route = Backend::Smt, optimise = Backend::Smt;
    int max_sites = 0;  // widest width tried; 0 lets the engine take the bound plus a margin
    bool spacer = false;
    // Devices grouped by function, whose Euler-path orders the master tries first
    std::vector<std::vector<std::string>> groups;
    // A cell solved in stages: its devices in groups, side by side in this order. stage_rlimit holds
    // for each stage check, top_rlimit for the top level at each width, and stage_checks counts the
    // stage checks the top level may ask for at one width.
    std::vector<std::vector<std::string>> stages;
    std::uint64_t stage_rlimit = 0, top_rlimit = 0;
    int stage_checks = 0;
    // Metal1 tracks on which the cell's Metal2 may also run across the columns, over the diffusions
    std::vector<int> metal2_across;
    // Nets of a cell in stages that cross their seams on a Metal2 trunk, each with its tracks
    std::vector<TrunkNet> trunks;

    // For tests of the bound only: the master without its counting constraints, and a first width
    // below the bound, each of which it must then refute alone.
    bool counting = true;
    int from_sites = 0;
    // For tests of the crossing rules only: the master without them.
    bool crossing = true;

    static Request from_json(const nlohmann::json& j, const std::string& origin);
};

struct Inputs {
    RuleTable rules;
    Template tmpl;
    SizedCell cell;
};

Inputs prepare(const Request& request);

// How one width was settled.
struct WidthRecord {
    int sites = 0, slots = 0;
    std::string outcome;  // found, refuted, exhausted or "under the bound"
    std::uint64_t place_rlimit = 0, route_rlimit = 0;
    int placements = 0, refuted = 0, paths = 0, cuts = 0, shrink_checks = 0;
    int orders_tried = 0;  // guide orders used up or in use, the found placement's among them
    double seconds = 0, place_seconds = 0, route_seconds = 0;
    std::vector<std::string> core;  // families of a refutation
};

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
                const std::vector<GuideOrder>& orders, const Frame& frame, bool route);

    // Placements until one routes, the master refutes the rest, or the rlimit runs out. A stage's
    // seam assignment is assumed in every check, master and router alike.
    void run(std::uint64_t limit, const StageChoice* choice = nullptr);

    Router& router() { return *router_; }
    const Placement& placement() const { return *placement_; }

    // The assignment that the last layout found took at the open parts of `choice`
    StageChoice taken(const StageChoice& choice) const;

    WidthRecord record;
    Held held;
    bool general = true;  // a refutation that needed no forbidden combination
    std::vector<ChoiceAtom> atoms;  // a refuted stage: the parts of its seam assignment that the core needed

private:
    std::vector<ChoiceAtom> atoms_of(const z3::expr_vector& core) const;

    Families families_;
    std::unique_ptr<Placement> placement_;
    z3::solver master_;
    std::unique_ptr<Router> router_;
    std::unique_ptr<z3::expr> guide_;
    std::vector<z3::expr> orders_;
    std::map<std::string, z3::expr> forbids_;
    size_t next_order_ = 0;
};

// The master alone at `slots` slots, of which `usable` lie inside the margins: its record, with no
// routing. Any answer is a fault of the bound or the margins.
WidthRecord place_only(const Inputs& in, const Request& request, const Bound& bound, int sites, int slots, int usable);

}  // namespace agmat
