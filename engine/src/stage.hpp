#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "bound.hpp"
#include "layout.hpp"
#include "placement.hpp"

namespace agmat {

// A cell of more than this many placed fingers is solved in stages, and no stage holds more.
const int stage_cap = 8;

// A cell split into the stages it declares, side by side in their order. Seam k lies between stage
// k and stage k + 1.
struct StagedCell {
    std::vector<std::vector<int>> members;            // the cell's transistors in each stage
    std::vector<std::vector<std::string>> crossing;  // per seam, the nets with terminals on both sides
    std::map<std::string, std::vector<int>> pin_stages;  // each signal port: the stages that hold a terminal of it
    std::vector<SizedCell> cells;                     // each stage as a cell of its own
    std::vector<StageFrame> frames;
};

// Stages name the topology's devices; every device lies in one stage, and no stage holds more than
// stage_cap fingers after sizing. A fault in the list is refused with the stage and device named.
StagedCell split_stages(const SizedCell& cell, const std::vector<std::vector<std::string>>& stages, const Template& tmpl);

// A stage's window as the top level sees it: its own slots, the phase of its first slot against
// the Metal2 columns (its origin modulo 4), and for the last stage the room from its last slot to the
// cell's right side. Windows with equal keys hold the same layouts, moved by whole columns.
struct StageKey {
    int stage = 0, slots = 0, phase = 0;
    Coord edge = 0;
    bool operator<(const StageKey& o) const { return std::tie(stage, slots, phase, edge) < std::tie(o.stage, o.slots, o.phase, o.edge); }
};

// One part of a seam assignment, as a stage sees it: a crossing of `net` on `track` at its `side`,
// a ring contact at a side (present or not), or the pin of `net` in this stage.
struct ChoiceAtom {
    enum Type { Cross, Ring, Pin } type = Cross;
    int side = 0, track = 0;
    std::string net;
    bool value = true;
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
StagedSearch search_widths(TopLevel& top, StageOracle& oracle, const std::string& cell, int first, int widest);

// A choice as text, the same for equal choices: a key, and the words of a message.
std::string choice_key(const StageChoice& choice);

// What open_right and open_both check: a choice's left side, ring contacts and forbidden
// combinations with its right side and pins open, and its ring contacts and forbidden combinations
// with both sides and pins open.
StageChoice right_open(const StageChoice& choice);
StageChoice sides_open(const StageChoice& choice);

// The atoms that pin down a stage's choice exactly, for blocking it.
std::vector<ChoiceAtom> exact_atoms(const StageChoice& choice, const StageFrame& frame);

}  // namespace agmat
