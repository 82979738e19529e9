#pragma once

#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>
#include <vector>

#include "bound.hpp"
#include "emit.hpp"
#include "euler.hpp"
#include "placement.hpp"
#include "router.hpp"
#include "stage.hpp"

namespace agmat {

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

// Every width under `found` lies under the bound or was refuted, and `found` was found.
bool proved_minimal(const std::vector<WidthRecord>& records, int bound_sites, int found);

// Layout rules among a core's families, with the margin spelt out as the rules that set it.
std::vector<std::string> binding_rules(const std::vector<std::string>& core, const RuleTable& rules, const Template& tmpl);

// The master alone at `slots` slots, of which `usable` lie inside the margins: its record, with no
// routing. Any answer is a fault of the bound or the margins.
WidthRecord place_only(const Inputs& in, const Request& request, const Bound& bound, int sites, int slots, int usable);

nlohmann::json solve(const Request& request);

// One stage of a request in stages, settled alone at a window under each seam assignment in turn in
// one search, and where the last is found, its layout moved to `origin` on the cell's grid (origin
// modulo 4 is the key's phase). For tests of the seams.
struct StageRun {
    std::vector<StageVerdict> verdicts;
    std::optional<Layout> layout;
};
StageRun run_stage(const Request& request, const StageKey& key, const std::vector<StageChoice>& choices, int origin);

}  // namespace agmat
