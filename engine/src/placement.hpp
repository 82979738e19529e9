#pragma once

#include <map>
#include <optional>
#include <tuple>
#include <string>
#include <vector>
#include <z3++.h>

#include "bound.hpp"
#include "families.hpp"
#include "layout.hpp"
#include "netlist.hpp"

namespace agmat {

// Which placements a cell's proof covers: any order, flip and break in each row, or both rows in one
// common order of gate nets.
enum class Space { Free, Aligned };
const char* space_name(Space space);
Space space_from_name(const std::string& name);

// A net that crosses a stage's seam (side 0 left, 1 right) on a Metal1 track.
struct SeamCrossing {
    int side = 0, track = 0;
    std::string net;
    bool operator<(const SeamCrossing& o) const { return std::tie(side, track, net) < std::tie(o.side, o.track, o.net); }
    bool operator==(const SeamCrossing& o) const { return side == o.side && track == o.track && net == o.net; }
};

// A net that a cell in stages carries on a Metal2 trunk from its first stage to its last, and the
// Metal1 tracks on which the trunk may run.
struct TrunkNet {
    std::string net;
    std::vector<int> tracks;
};

// The track a trunk takes.
struct TrunkTrack {
    std::string net;
    int track = 0;
    bool operator<(const TrunkTrack& o) const { return std::tie(net, track) < std::tie(o.net, o.track); }
    bool operator==(const TrunkTrack& o) const { return net == o.net && track == o.track; }
};

// What a stage's seams may hold: the nets that cross each seam, the tracks they may take, the
// ports whose pin may lie in this stage or in another, and the trunks that pass the stage.
struct StageFrame {
    bool seam[2] = {false, false};
    std::vector<std::string> crossing[2];
    std::vector<int> tracks;
    std::vector<std::string> optional_pins;
    std::vector<StageTrunk> trunks;
};

// One seam assignment of a stage, as it is assumed: each crossing net's track, a ring contact at
// each seam or not, and the optional pins that land in this stage.
struct StageChoice {
    std::vector<SeamCrossing> crossings;
    bool ring[2] = {false, false};
    std::vector<std::string> pins;
    // Parts left open for the stage to choose, so the choice names none of them: at an open side,
    // the track of each net that crosses there; open rings, the ring contact at each seam; open pins,
    // whether each shared pin lands here. An open part admits each of its values, so a refutation
    // holds for all of them.
    bool open[2] = {false, false};
    bool open_rings = false;
    bool open_pins = false;
    // Each trunk's track; with open trunks, none is named and each trunk takes any of its tracks.
    std::vector<TrunkTrack> trunks;
    bool open_trunks = false;
    // Combinations of crossings that the stage may not take all of, at an open side: what the
    // neighbour there was refuted under. A refutation that needs one of them names no assignment.
    std::vector<std::vector<SeamCrossing>> forbidden;
};

// One part of a seam assignment, as a stage sees it: a crossing of `net` on `track` at its `side`,
// a ring contact at a side (present or not), the pin of `net` in this stage, or the trunk of `net`
// on `track`.
struct ChoiceAtom {
    enum Type { Cross, Ring, Pin, Trunk } type = Cross;
    int side = 0, track = 0;
    std::string net;
    bool value = true;
};

// A choice as text, the same for equal choices: a key, and the words of a message.
std::string choice_key(const StageChoice& choice);

// What the router holds of a master answer: the gate slot and the flip of every device, and for a
// stage the seam assignment under which it is routed (`choices`, assumed beside `literals`).
struct Held {
    std::vector<int> slot[2];
    std::vector<bool> flipped[2];
    std::vector<z3::expr> literals;
    std::vector<z3::expr> choices;
    StageChoice choice;
};

// The placement variables of both rows at one width and the rules that tie them together. `slots`
// slots exist and those from `usable` on are forbidden under the margin family, so that a proof below
// the bound can name the margin.
class Placement {
public:
    Placement(z3::context& ctx, Families& families, const SizedCell& cell, const Template& tmpl, int slots, int usable,
              const StageFrame* frame = nullptr);

    const std::vector<z3::expr>& rules() const { return rules_; }
    // A literal that forbids taking every crossing of `set` at once, and the rule that says so, which
    // the caller adds to each solver. One literal for each set.
    std::pair<z3::expr, z3::expr> forbid(const std::vector<SeamCrossing>& set);
    // Counting constraints from the lower bound: islands, diffusion slots, shared junctions, slot budget.
    std::vector<z3::expr> counting(const Bound& bound);
    // Both rows in one common order of gate nets. Where the rows' gate nets differ in number no order
    // can hold, and `why` says so; a cell with one gate per row needs no constraint at all.
    std::vector<z3::expr> aligned(std::string& why);

    // Each row in this order of transistors (indices into the cell's), each with its flip; the slots
    // and breaks are left to the master.
    std::vector<z3::expr> in_order(const std::vector<int> (&order)[2], const std::vector<bool> (&flipped)[2]) const;

    // A stage's seam literals: a crossing on a track, a ring contact at a seam, a pin landing here.
    // Each is assumed by the checks that need it, never asserted.
    const StageFrame& frame() const { return frame_; }
    std::optional<z3::expr> crossing(int side, int track, const std::string& net) const;
    std::optional<z3::expr> ring(int side) const;
    std::optional<z3::expr> pin_here(const std::string& port) const;
    std::optional<z3::expr> trunk(const std::string& net, int track) const;
    // The literals that assume this choice; a literal the frame lacks is a logic error.
    std::vector<z3::expr> assume(const StageChoice& choice) const;

    Held held(const z3::model& m) const;
    // The literals that hold these gate slots and flips.
    Held hold(const std::vector<int> (&slot)[2], const std::vector<bool> (&flipped)[2]) const;
    std::vector<SlotContent> row(const z3::model& m, int row) const;

    int slots() const { return slots_; }
    const std::vector<int>& members(int row) const { return members_[row]; }
    z3::expr gate_at(int row, int member, int slot) const { return gate_at_[row][member][slot]; }
    z3::expr flip(int row, int member) const { return flip_[row][member]; }
    z3::expr any_gate(int row, int slot) const;
    z3::expr contacted(int row, int slot) const { return contacted_[row][slot]; }
    // That slot's diffusion carries net n, and its contact is of width class w.
    const std::map<int, z3::expr>& diffusion_net(int row, int slot) const { return diffusion_net_[row][slot]; }
    const std::map<Coord, z3::expr>& variant(int row, int slot) const { return variant_[row][slot]; }
    const std::vector<Coord>& widths(int row) const { return widths_[row]; }
    int net(const std::string& name) const { return net_index_.at(name); }
    const std::vector<std::string>& nets() const { return nets_; }

private:
    z3::context& ctx_;
    Families& families_;
    const SizedCell& cell_;
    int slots_ = 0;
    StageFrame frame_;
    std::map<SeamCrossing, z3::expr> crossing_;
    std::map<int, z3::expr> ring_;
    std::map<int, z3::expr> any_track_;  // per side: every net that crosses there takes some track
    std::map<std::string, z3::expr> pin_here_;
    std::map<TrunkTrack, z3::expr> trunk_;
    std::optional<z3::expr> any_trunk_;  // every trunk takes one of its tracks
    std::vector<std::string> nets_;
    std::map<std::string, int> net_index_;
    std::vector<z3::expr> rules_;

    std::vector<int> members_[2];                            // transistor indices of each row
    std::vector<std::vector<z3::expr>> gate_at_[2];          // [member][slot]
    std::vector<z3::expr> flip_[2];
    std::vector<z3::expr> contacted_[2], uncontacted_[2];    // [slot]
    std::vector<std::map<int, z3::expr>> diffusion_net_[2];  // [slot][net]
    std::vector<std::map<Coord, z3::expr>> variant_[2];      // [slot][width]
    std::vector<Coord> widths_[2];

    void require(const std::string& family, const z3::expr& e) { rules_.push_back(families_.guard(family, e)); }
    z3::expr on_side(int row, int member, int net, bool right) const;
    z3::expr position(int row, int member) const;  // the slot of a device's gate
    void build(const Template& tmpl, int usable);
};

}  // namespace agmat
