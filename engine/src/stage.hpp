#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "bound.hpp"
#include "layout.hpp"
#include "placement.hpp"
#include "search.hpp"

namespace agmat {

// A cell of more than this many placed fingers is solved in stages, and no stage holds more.
const int stage_cap = 8;

// A trunk of a cell in stages: its net, the tracks it may take, and its first and last stage.
struct StagedTrunk {
    std::string net;
    std::vector<int> tracks;
    int first = 0, last = 0;
};

// A cell split into the stages it declares, side by side in their order. Seam k lies between stage
// k and stage k + 1.
struct StagedCell {
    std::vector<std::vector<int>> members;            // the cell's transistors in each stage
    std::vector<std::vector<std::string>> crossing;  // per seam, the nets with terminals on both sides, trunks aside
    std::map<std::string, std::vector<int>> pin_stages;  // each signal port: the stages that hold a terminal of it
    std::vector<SizedCell> cells;                     // each stage as a cell of its own
    std::vector<StageFrame> frames;
    std::vector<StagedTrunk> trunks;
};

// Stages name the topology's devices; every device lies in one stage, and no stage holds more than
// stage_cap fingers after sizing. A fault in the list is refused with the stage and device named.
// A trunk's net must cross at least half the seams, on tracks of the template's metal2_across where
// a Metal2 column stays open between the diffusion bands (trunks_leave_column); at most two trunks,
// whose tracks must admit such a pair. A fault there is refused with the trunk named.
StagedCell split_stages(const SizedCell& cell, const std::vector<std::vector<std::string>>& stages, const Template& tmpl,
                        const std::vector<TrunkNet>& trunks = {});

// Whether trunks on these tracks lie at least two tracks apart and leave a Metal2 column from a
// track of the NMOS band to one of the PMOS band, each with a via that no trunk closes: no trunk on
// the column's tracks or on the track beside either end.
bool trunks_leave_column(const std::vector<int>& tracks, const Template& tmpl);

// A stage's window as the top level sees it: its own slots, the phase of its first slot against
// the Metal2 columns (its origin modulo 4), and for the last stage the room from its last slot to the
// cell's right side. Windows with equal keys hold the same layouts, moved by whole columns.
struct StageKey {
    int stage = 0, slots = 0, phase = 0;
    Coord edge = 0;
    bool operator<(const StageKey& o) const { return std::tie(stage, slots, phase, edge) < std::tie(o.stage, o.slots, o.phase, o.edge); }
};

struct StageVerdict {
    enum Outcome { Found, Refuted, Exhausted } outcome = Refuted;
    std::vector<ChoiceAtom> core;  // a refutation: the assignment's parts it needed
    std::vector<std::string> families;
    std::uint64_t rlimit = 0;
    std::optional<StageChoice> taken;  // a layout found with open parts: the assignment it took
    bool layout = false;               // and the stage is found under what it took
    bool general = true;               // a refutation that needed none of the choice's forbidden combinations
};

// Settles a stage at a window under a seam assignment.
class StageOracle {
public:
    virtual ~StageOracle() = default;
    virtual StageVerdict check(const StageKey& key, const StageChoice& choice) = 0;
    // The stage at a window with both sides and its pins open, asked once per window before its
    // first assignment: a refutation there refutes the window under every assignment. An oracle
    // without this check answers nullopt, as for the next.
    virtual std::optional<StageVerdict> under_any(const StageKey& key) { return std::nullopt; }
    // The stage under the left side of `choice`, its right side and pins open. A refutation names
    // only parts of the left side; a layout found gives the assignment it took, under which the stage
    // is then found.
    virtual std::optional<StageVerdict> open_right(const StageKey& key, const StageChoice& choice) { return std::nullopt; }
    // The stage under the ring contacts of `choice`, both sides and its pins open. A refutation names
    // only ring contacts; a layout found gives the tracks it took at its left side, which the top
    // level then offers the stage on the left, but is no layout under them, as a net between two open
    // sides may be left unrouted.
    virtual std::optional<StageVerdict> open_both(const StageKey& key, const StageChoice& choice) { return std::nullopt; }
};

// How the top level settled one width.
struct StagedWidth {
    int sites = 0, slots = 0;
    std::string outcome;  // found, refuted, open (an exhausted stage kept an assignment), exhausted
    int assignments = 0, stage_checks = 0;
    std::uint64_t rlimit = 0;  // the top level's own
    std::vector<std::string> open;  // each open assignment: stage, window and choice
};

struct Assignment {
    std::vector<StageKey> keys;
    std::vector<StageChoice> choices;
    std::vector<int> origin;   // each stage's first slot of its window, on the cell's grid
    std::vector<bool> ring;    // per seam
    std::vector<TrunkTrack> trunks;
};

struct StagedSearchLimits {
    std::uint64_t top_rlimit = 0;  // per width, the top level's z3 checks
    int stage_checks = 0;           // per width, how many stage checks the top level may ask for
    unsigned seed = 0;
};

// The top level: a z3 master over stage widths, seam tracks, ring contacts and pin stages. A
// refuted stage gives a nogood over its window and the parts of the assignment its core named; an
// exhausted one blocks its whole assignment, which stays open.
class TopLevel {
public:
    TopLevel(const StagedCell& staged, const Template& tmpl, const std::vector<int>& least, StagedSearchLimits limits);

    // The lower bound of the staged space in slots: each stage's least own slots, and the seams.
    int least_slots() const;
    StagedWidth settle(int sites, StageOracle& oracle, std::optional<Assignment>& found);
    // Every assignment at a width, for tests: each with whether the top level still admits it.
    std::vector<std::pair<Assignment, bool>> all_assignments(int sites);

    std::string describe(int stage, const StageKey& key, const StageChoice& choice) const;

private:
    const StagedCell& staged_;
    const Template& tmpl_;
    std::vector<int> least_;
    StagedSearchLimits limits_;
    struct Nogood {
        int stage;
        StageKey key;
        std::vector<ChoiceAtom> atoms;
    };
    std::vector<Nogood> nogoods_;
    std::map<std::pair<StageKey, std::string>, StageVerdict> verdicts_;
    std::map<StageKey, std::optional<StageVerdict>> windows_;
    std::map<std::pair<StageKey, std::string>, std::optional<StageVerdict>> opened_;
    std::map<int, std::pair<StageKey, StageChoice>> hints_;  // per stage: its width, right side and pins as found
    std::map<int, std::vector<SeamCrossing>> left_hints_;     // per seam: the tracks the stage right of it took
    std::vector<int> tracks_;
};

// Widths from `first` up until one is found. An exhausted top level, no width found, or a width
// narrower than the one found that kept an open assignment ends the search with a StepError that
// names the cell, the width and, for an open one, the stage and its assignment.
struct StagedSearch {
    std::vector<StagedWidth> widths;
    std::optional<Assignment> found;
};
// `report`, where given, hears of each width as it is settled.
StagedSearch search_widths(TopLevel& top, StageOracle& oracle, const std::string& cell, int first, int widest,
                           const std::function<void(const StagedWidth&)>& report = nullptr);

// What open_right and open_both check: a choice's left side, ring contacts and forbidden
// combinations with its right side and pins open, and its ring contacts and forbidden combinations
// with both sides and pins open.
StageChoice right_open(const StageChoice& choice);
StageChoice sides_open(const StageChoice& choice);

// The atoms that pin down a stage's choice exactly, for blocking it.
std::vector<ChoiceAtom> exact_atoms(const StageChoice& choice, const StageFrame& frame);

// The engine's stage checks: one search per stage window, kept across seam assignments, each
// assignment assumed in turn.
class EngineOracle : public StageOracle {
public:
    EngineOracle(const Inputs& in, const StagedCell& staged, const Request& request);

    // The window of a key at its canonical origin: the first stage at slot 0, any other at its phase.
    Window window(const StageKey& key) const;

    StageVerdict check(const StageKey& key, const StageChoice& choice) override;
    std::optional<StageVerdict> under_any(const StageKey& key) override;
    std::optional<StageVerdict> open_right(const StageKey& key, const StageChoice& choice) override { return check(key, right_open(choice)); }
    std::optional<StageVerdict> open_both(const StageKey& key, const StageChoice& choice) override { return check(key, sides_open(choice)); }

    // The stage's layout under its choice, routed again with its placement held and optimised, its
    // slots and shapes moved to the stage's origin on the cell's grid.
    Layout place(const StageKey& key, const StageChoice& choice, int origin, Budget& budget, Optimised& optimised);

    // Whether a net crosses both seams of a stage with no terminal on its devices
    bool passes_through(int stage) const;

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
    WidthSearch& search_for(const StageKey& key);
};

// One stage of a request in stages, settled alone at a window under each seam assignment in turn in
// one search, and where the last is found, its layout moved to `origin` on the cell's grid (origin
// modulo 4 is the key's phase). For tests of the seams.
struct StageRun {
    std::vector<StageVerdict> verdicts;
    std::optional<Layout> layout;
};
StageRun run_stage(const Request& request, const StageKey& key, const std::vector<StageChoice>& choices, int origin);

}  // namespace agmat
